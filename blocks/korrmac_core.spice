.subckt korrmac_core vdd vss iref inp inn out
xota vdd vss inp inn out vbp vbpc vbnc vbn korrmac_ota
xbias vdd vss iref vbp vbpc vbnc vbn korrmac_bias
.ends korrmac_core
