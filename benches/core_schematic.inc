* the core as its schematic blocks, for the benches whose rows the specification
* judges on the schematic and which read the operating point of single devices
.subckt core_schematic vdd vss iref inp inn out
xota vdd vss inp inn out vbp vbpc vbnc vbn korrmac_ota
xbias vdd vss iref vbp vbpc vbnc vbn korrmac_bias
.ends core_schematic
