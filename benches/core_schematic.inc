* the core as its schematic blocks, for the benches whose rows the specification
* judges on the schematic and which read the operating point of single devices
.subckt core_schematic vdd vss iref inp inn out vcm az_in azs az_n az_p az_tie
xota vdd vss inp inn out vbp vbpc vbnc vbn vcm azs korrmac_ota
xbias vdd vss iref vbp vbpc vbnc vbn korrmac_bias

* auto-zero switch from vint, with a half-size dummy on the storage side
* lvt at 1 um is under 10 kOhm near 0.8 V at ss, -40 C, a pole far above the az loop's 1 MHz crossover;
* its gate sits at vss while vint swings, so it stays off by 0.4 V or more and leaks only its junctions
xnaz az_in az_n azs vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnazd azs az_p azs vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* storage node tied to vcm while the mode is off
xnazt azs az_tie vcm vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* storage capacitor, 10 units of 100 fF, bottom plates on vss
* 1 pF keeps the switch's charge under 0.2 mV at azs, 0.03 mV at the input
xcaz1 azs vss sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcaz2 azs vss sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcaz3 azs vss sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcaz4 azs vss sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcaz5 azs vss sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcaz6 azs vss sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcaz7 azs vss sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcaz8 azs vss sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcaz9 azs vss sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcaz10 azs vss sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
.ends core_schematic
