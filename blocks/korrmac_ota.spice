.subckt korrmac_ota vdd vss inp inn out vbp vbpc vbnc vbn vcm azs

* tail, I0 = 40 uA
xtail1 common vbp vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ L = 2 for output resistance, gm/ID near 10 leaves 0.37 V of tail headroom at ss_n40C_1v62
xtail2 common vbp vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xtail3 common vbp vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xtail4 common vbp vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58

* input pair in its own well on the common source
xinp1 fold_left inp common common sky130_fd_pr__pfet_01v8 w=35 l=0.5 ad=10.15 as=10.15 pd=70.58 ps=70.58 $ 70 um2 a side for a 1.0 mV pair term, L = 0.5 for gm/ID near 17
xinp2 fold_left inp common common sky130_fd_pr__pfet_01v8 w=35 l=0.5 ad=10.15 as=10.15 pd=70.58 ps=70.58
xinp3 fold_left inp common common sky130_fd_pr__pfet_01v8 w=35 l=0.5 ad=10.15 as=10.15 pd=70.58 ps=70.58
xinp4 fold_left inp common common sky130_fd_pr__pfet_01v8 w=35 l=0.5 ad=10.15 as=10.15 pd=70.58 ps=70.58
xinn1 fold_right inn common common sky130_fd_pr__pfet_01v8 w=35 l=0.5 ad=10.15 as=10.15 pd=70.58 ps=70.58
xinn2 fold_right inn common common sky130_fd_pr__pfet_01v8 w=35 l=0.5 ad=10.15 as=10.15 pd=70.58 ps=70.58
xinn3 fold_right inn common common sky130_fd_pr__pfet_01v8 w=35 l=0.5 ad=10.15 as=10.15 pd=70.58 ps=70.58
xinn4 fold_right inn common common sky130_fd_pr__pfet_01v8 w=35 l=0.5 ad=10.15 as=10.15 pd=70.58 ps=70.58

* folding sinks, I0/2 + I2 = 30 uA each
xsinkl1 fold_left vbn vss vss sky130_fd_pr__nfet_01v8 w=15 l=3 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ 135 um2 a side, flicker noise and a 0.5 mV scaled term, gm/ID near 14 for swing
xsinkl2 fold_left vbn vss vss sky130_fd_pr__nfet_01v8 w=15 l=3 ad=4.35 as=4.35 pd=30.58 ps=30.58
xsinkl3 fold_left vbn vss vss sky130_fd_pr__nfet_01v8 w=15 l=3 ad=4.35 as=4.35 pd=30.58 ps=30.58
xsinkr1 fold_right vbn vss vss sky130_fd_pr__nfet_01v8 w=15 l=3 ad=4.35 as=4.35 pd=30.58 ps=30.58
xsinkr2 fold_right vbn vss vss sky130_fd_pr__nfet_01v8 w=15 l=3 ad=4.35 as=4.35 pd=30.58 ps=30.58
xsinkr3 fold_right vbn vss vss sky130_fd_pr__nfet_01v8 w=15 l=3 ad=4.35 as=4.35 pd=30.58 ps=30.58

* nmos cascodes, I2 = 10 uA
xcascnl1 diode vbnc fold_left vss sky130_fd_pr__nfet_01v8 w=24 l=1.5 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ gm/ID near 21 so the stack needs little room, L = 1.5 for gain
xcascnl2 diode vbnc fold_left vss sky130_fd_pr__nfet_01v8 w=24 l=1.5 ad=6.96 as=6.96 pd=48.58 ps=48.58
xcascnr1 out vbnc fold_right vss sky130_fd_pr__nfet_01v8 w=24 l=1.5 ad=6.96 as=6.96 pd=48.58 ps=48.58
xcascnr2 out vbnc fold_right vss sky130_fd_pr__nfet_01v8 w=24 l=1.5 ad=6.96 as=6.96 pd=48.58 ps=48.58

* wide-swing output mirror, gates on the diode node
xmirrorl1 mirror_left diode vdd vdd sky130_fd_pr__pfet_01v8 w=18 l=1 ad=5.22 as=5.22 pd=36.58 ps=36.58 $ standard vt so the left cascode stays saturated at 125 C, diode node 0.43 V at ss_n40C_1v62, 36 um2 for a 0.6 mV scaled term
xmirrorl2 mirror_left diode vdd vdd sky130_fd_pr__pfet_01v8 w=18 l=1 ad=5.22 as=5.22 pd=36.58 ps=36.58
xmirrorr1 mirror_right diode vdd vdd sky130_fd_pr__pfet_01v8 w=18 l=1 ad=5.22 as=5.22 pd=36.58 ps=36.58
xmirrorr2 mirror_right diode vdd vdd sky130_fd_pr__pfet_01v8 w=18 l=1 ad=5.22 as=5.22 pd=36.58 ps=36.58

* pmos cascodes
xcascpl1 diode vbpc mirror_left vdd sky130_fd_pr__pfet_01v8_lvt w=54 l=2 ad=15.66 as=15.66 pd=108.58 ps=108.58 $ lvt, wide for a low Vdsat at the top of the swing, L = 2 for gain
xcascpl2 diode vbpc mirror_left vdd sky130_fd_pr__pfet_01v8_lvt w=54 l=2 ad=15.66 as=15.66 pd=108.58 ps=108.58
xcascpr1 out vbpc mirror_right vdd sky130_fd_pr__pfet_01v8_lvt w=54 l=2 ad=15.66 as=15.66 pd=108.58 ps=108.58
xcascpr2 out vbpc mirror_right vdd sky130_fd_pr__pfet_01v8_lvt w=54 l=2 ad=15.66 as=15.66 pd=108.58 ps=108.58

* auto-zero port, about an eighth of the pair's gm, on the mirror's low-impedance nodes
* the azs side pulls on the output branch, so a rise of azs lowers out and the az loop is negative
xauxr1 mirror_left vcm aux_common vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 16 um a side at 2 uA sits near gm/ID 22, gm/gm_aux 7 to 8 at every corner; 16 um2 keeps its scaled term at 0.26 mV
xauxr2 mirror_left vcm aux_common vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xauxs1 mirror_right azs aux_common vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xauxs2 mirror_right azs aux_common vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xauxtail aux_common vbn vss vss sky130_fd_pr__nfet_01v8 w=6 l=3 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 0.4 of a sink unit, 4 uA; its drain sits 0.25 to 0.35 V up, above the unit's 0.14 V Vdsat

* load, 40 units of 100 fF
xload1 out vss sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92 $ 4.0 pF keeps 65 deg in hold at the ss low-cap crossing, where 3.2 pF left 61 deg
xload2 out vss sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xload3 out vss sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xload4 out vss sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xload5 out vss sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xload6 out vss sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xload7 out vss sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xload8 out vss sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xload9 out vss sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xload10 out vss sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xload11 out vss sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xload12 out vss sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xload13 out vss sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xload14 out vss sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xload15 out vss sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xload16 out vss sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xload17 out vss sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xload18 out vss sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xload19 out vss sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xload20 out vss sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xload21 out vss sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xload22 out vss sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xload23 out vss sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xload24 out vss sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xload25 out vss sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xload26 out vss sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xload27 out vss sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xload28 out vss sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xload29 out vss sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xload30 out vss sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xload31 out vss sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xload32 out vss sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xload33 out vss sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xload34 out vss sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xload35 out vss sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xload36 out vss sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xload37 out vss sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xload38 out vss sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xload39 out vss sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xload40 out vss sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92

.ends korrmac_ota
