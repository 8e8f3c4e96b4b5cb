* korrmac_array: binary-weighted input capacitors, feedback capacitor, their switches and the cell's decoupling

.subckt korrmac_array vdd vss vin vcm vth sum vint
+ gnd_n gnd_p sum_n sum_p
+ vin2_n vin2_p vin1_n vin1_p vin0_n vin0_p
+ vcm2_n vcm2_p vcm1_n vcm1_p vcm0_n vcm0_p
+ cfs_n cfs_p cfo_n cfo_p tie_n tie_p park_n park_p

* unit capacitor: 6.92 um square gives 100 fF with the kit's 0.15 um edge growth
* top plate (c0) faces the summing side, where parasitics would cost charge

* bit 0, Cu
xc0a top plate0 sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92

* bit 1, 2 Cu
xc1a top plate1 sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xc1b top plate1 sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92

* bit 2, 4 Cu
xc2a top plate2 sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xc2b top plate2 sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xc2c top plate2 sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xc2d top plate2 sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92

* feedback capacitor, 28 Cu
xcf01 cfs cfo sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcf02 cfs cfo sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcf03 cfs cfo sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcf04 cfs cfo sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcf05 cfs cfo sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcf06 cfs cfo sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcf07 cfs cfo sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcf08 cfs cfo sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcf09 cfs cfo sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcf10 cfs cfo sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcf11 cfs cfo sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcf12 cfs cfo sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcf13 cfs cfo sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcf14 cfs cfo sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcf15 cfs cfo sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcf16 cfs cfo sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcf17 cfs cfo sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcf18 cfs cfo sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcf19 cfs cfo sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcf20 cfs cfo sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcf21 cfs cfo sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcf22 cfs cfo sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcf23 cfs cfo sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcf24 cfs cfo sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcf25 cfs cfo sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcf26 cfs cfo sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcf27 cfs cfo sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcf28 cfs cfo sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92

* input plate gates
* lvt on both halves: vin spans 0.6 to 1.0 V, where neither plain device conducts at ss, -40 C, 1.62 V
* n 2 um / p 4 um keeps Ron under 7.7 kOhm over 0.4 to 1.2 V at that corner
xn2i plate2 vin2_n vin vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp2i plate2 vin2_p vin vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn2c plate2 vcm2_n vcm vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp2c plate2 vcm2_p vcm vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn1i plate1 vin1_n vin vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp1i plate1 vin1_p vin vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn1c plate1 vcm1_n vcm vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp1c plate1 vcm1_p vcm vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn0i plate0 vin0_n vin vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp0i plate0 vin0_p vin vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn0c plate0 vcm0_n vcm vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp0c plate0 vcm0_p vcm vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58

* top-plate switches
* 1 um lvt is 760 Ohm at 0 V at ss, -40 C, so 1 ns against 0.7 pF, and its channel charge stays small
* each half-size dummy takes back the half of its switch's channel charge that lands on one side
xngnd top gnd_n vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xngndd top gnd_p top vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* xnsum opens with both sides on charge-holding nodes, so it gets a dummy on each: the
* top-side half would otherwise be wiped by the next p1e and never reach Cf
xnsum top sum_n sum vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnsumd sum sum_p sum vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xnsumt top sum_p top vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* feedback capacitor switches
* cfs side stays near 0 V, so single nMOS
xncfs cfs cfs_n sum vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xntie cfs tie_n vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* cfo gate sits inside the loop: n 4 um / p 8 um gives 3.4 kOhm worst over 0.4 to 1.2 V at ss, -40 C
xncfo cfo cfo_n vint vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpcfo cfo cfo_p vint vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58

* cfo tie to vcm, 7.7 kOhm worst, settles 2.8 pF to 0.1 mV well inside p1
xnctie cfo tie_n vcm vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpctie cfo tie_p vcm vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58

* park holds vint on vcm while the loop is open, same size as the cfo gate
* its own gate lines, because the auto-zero mode opens it before the ties
xnpark vint park_n vcm vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xppark vint park_p vcm vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58

* decoupling
* 1 pF on vth so the latch's kickback through the 10 kOhm source stays small
xdth01 vth vss sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xdth02 vth vss sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xdth03 vth vss sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xdth04 vth vss sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xdth05 vth vss sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xdth06 vth vss sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xdth07 vth vss sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xdth08 vth vss sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xdth09 vth vss sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xdth10 vth vss sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92

* 2 pF on vcm: the array draws up to 0.7 pF of charge from it at each phase edge
xdcm01 vcm vss sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xdcm02 vcm vss sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xdcm03 vcm vss sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xdcm04 vcm vss sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xdcm05 vcm vss sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xdcm06 vcm vss sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xdcm07 vcm vss sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xdcm08 vcm vss sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xdcm09 vcm vss sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xdcm10 vcm vss sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xdcm11 vcm vss sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xdcm12 vcm vss sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xdcm13 vcm vss sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xdcm14 vcm vss sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xdcm15 vcm vss sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xdcm16 vcm vss sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xdcm17 vcm vss sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xdcm18 vcm vss sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xdcm19 vcm vss sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xdcm20 vcm vss sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92

* estimated wire loads
* metal3 bottom plates to substrate, about 4 fF per unit, and the routing of the shared nodes
cwplate2 plate2 vss 16f
cwplate1 plate1 vss 8f
cwplate0 plate0 vss 4f
cwtop top vss 15f
cwsum sum vss 10f
cwcfo cfo vss 112f
cwvint vint vss 10f

.ends korrmac_array
