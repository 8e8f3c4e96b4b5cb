* korrmac switch drivers

* make delay line
* clkdlybuf4s50_1 is the slowest kit delay cell that runs at every corner
* (dlygate4sd3_1 stops ngspice at ss with a bsim parameter error).
.subckt korrmac_drive_late in out vdd vss
x1 in vss vss vdd vdd n1 sky130_fd_sc_hd__clkdlybuf4s50_1
x2 n1 vss vss vdd vdd n2 sky130_fd_sc_hd__clkdlybuf4s50_1
x3 n2 vss vss vdd vdd n3 sky130_fd_sc_hd__clkdlybuf4s50_1
x4 n3 vss vss vdd vdd n4 sky130_fd_sc_hd__clkdlybuf4s50_1
x5 n4 vss vss vdd vdd n5 sky130_fd_sc_hd__clkdlybuf4s50_1
x6 n5 vss vss vdd vdd n6 sky130_fd_sc_hd__clkdlybuf4s50_1
x7 n6 vss vss vdd vdd n7 sky130_fd_sc_hd__clkdlybuf4s50_1
x8 n7 vss vss vdd vdd out sky130_fd_sc_hd__clkdlybuf4s50_1
.ends korrmac_drive_late

.subckt korrmac_drive vdd vss az top_gnd top_sum vin2 vin1 vin0 vcm2 vcm1 vcm0
+ cfs_join cfo_join cf_tie park az_join strobe wake_in
+ gnd_n gnd_p sum_n sum_p vin2_n vin2_p vin1_n vin1_p vin0_n vin0_p
+ vcm2_n vcm2_p vcm1_n vcm1_p vcm0_n vcm0_p cfs_n cfs_p cfo_n cfo_p tie_n tie_p
+ park_n park_p az_n az_p az_tie clk wake

* The array switches get plain buffers. The phases keep their breaks at
* least 10 ns ahead of their makes (20 ns after a code change), and a delay
* line per control would triple the transistor count of the frame bench.
* Each p gate follows its n gate by one inverter, so a top-plate dummy never
* turns on before its switch has turned off.

* top plates to vss, sampling instant for positive codes
xgnd_b top_gnd vss vss vdd vdd gnd_b sky130_fd_sc_hd__inv_1
* inv_4 gives the 1 um top-plate switch a sharp turn-off, which is the sampling instant;
* inv_2 for its half-size dummy
xgnd_n gnd_b vss vss vdd vdd gnd_n sky130_fd_sc_hd__inv_4
xgnd_p gnd_n vss vss vdd vdd gnd_p sky130_fd_sc_hd__inv_2

* top plates to the summing node, sampling instant for negative codes
xsum_b top_sum vss vss vdd vdd sum_b sky130_fd_sc_hd__inv_1
xsum_n sum_b vss vss vdd vdd sum_n sky130_fd_sc_hd__inv_4
xsum_p sum_n vss vss vdd vdd sum_p sky130_fd_sc_hd__inv_2

* input plates to vin
* inv_2 for transmission gates of a few um
xvin2_b vin2 vss vss vdd vdd vin2_b sky130_fd_sc_hd__inv_1
xvin2_n vin2_b vss vss vdd vdd vin2_n sky130_fd_sc_hd__inv_2
xvin2_p vin2_n vss vss vdd vdd vin2_p sky130_fd_sc_hd__inv_2

xvin1_b vin1 vss vss vdd vdd vin1_b sky130_fd_sc_hd__inv_1
xvin1_n vin1_b vss vss vdd vdd vin1_n sky130_fd_sc_hd__inv_2
xvin1_p vin1_n vss vss vdd vdd vin1_p sky130_fd_sc_hd__inv_2

xvin0_b vin0 vss vss vdd vdd vin0_b sky130_fd_sc_hd__inv_1
xvin0_n vin0_b vss vss vdd vdd vin0_n sky130_fd_sc_hd__inv_2
xvin0_p vin0_n vss vss vdd vdd vin0_p sky130_fd_sc_hd__inv_2

* input plates to vcm
xvcm2_b vcm2 vss vss vdd vdd vcm2_b sky130_fd_sc_hd__inv_1
xvcm2_n vcm2_b vss vss vdd vdd vcm2_n sky130_fd_sc_hd__inv_2
xvcm2_p vcm2_n vss vss vdd vdd vcm2_p sky130_fd_sc_hd__inv_2

xvcm1_b vcm1 vss vss vdd vdd vcm1_b sky130_fd_sc_hd__inv_1
xvcm1_n vcm1_b vss vss vdd vdd vcm1_n sky130_fd_sc_hd__inv_2
xvcm1_p vcm1_n vss vss vdd vdd vcm1_p sky130_fd_sc_hd__inv_2

xvcm0_b vcm0 vss vss vdd vdd vcm0_b sky130_fd_sc_hd__inv_1
xvcm0_n vcm0_b vss vss vdd vdd vcm0_n sky130_fd_sc_hd__inv_2
xvcm0_p vcm0_n vss vss vdd vdd vcm0_p sky130_fd_sc_hd__inv_2

* The feedback capacitor switches break and make on the same phase edge.
* Each is the nand of its input and a late copy, so it turns off at once and
* on only after the delay line. The input goes to pin a, next to the output.

* cf summing plate to the summing node
* In slot R of the auto-zero mode the summing node is released on the same
* edge that opens the az switch, so the late copy of az_join holds cfs on
* until the az switch has broken. Without the mode az_late stays low.
xcfs_keep cfs_join az_late vss vss vdd vdd cfs_keep sky130_fd_sc_hd__or2_1
xcfs_late cfs_keep cfs_late vdd vss korrmac_drive_late
xcfs_off cfs_keep cfs_late vss vss vdd vdd cfs_off sky130_fd_sc_hd__nand2_1
xcfs_n cfs_off vss vss vdd vdd cfs_n sky130_fd_sc_hd__inv_2
xcfs_p cfs_n vss vss vdd vdd cfs_p sky130_fd_sc_hd__inv_2

* cf output plate to vint
* inv_4 on each half of the n 4 um / p 8 um cfo gate, the widest gate driven on a phase edge
xcfo_late cfo_join cfo_late vdd vss korrmac_drive_late
xcfo_off cfo_join cfo_late vss vss vdd vdd cfo_off sky130_fd_sc_hd__nand2_1
xcfo_n cfo_off vss vss vdd vdd cfo_n sky130_fd_sc_hd__inv_4
xcfo_p cfo_n vss vss vdd vdd cfo_p sky130_fd_sc_hd__inv_4

* reset ties
xtie_late cf_tie tie_late vdd vss korrmac_drive_late
xtie_off cf_tie tie_late vss vss vdd vdd tie_off sky130_fd_sc_hd__nand2_2
xtie_n tie_off vss vss vdd vdd tie_n sky130_fd_sc_hd__inv_8
xtie_p tie_n vss vss vdd vdd tie_p sky130_fd_sc_hd__inv_8

* park of vint on vcm
* its own chain, because in the auto-zero mode it breaks at the rise of p2 of
* slot R while the ties hold; inv_4 on each half of the n 4 um / p 8 um gate
xpark_late park park_late vdd vss korrmac_drive_late
xpark_off park park_late vss vss vdd vdd park_off sky130_fd_sc_hd__nand2_1
xpark_n park_off vss vss vdd vdd park_n sky130_fd_sc_hd__inv_4
xpark_p park_n vss vss vdd vdd park_p sky130_fd_sc_hd__inv_4

* az switch from vint to the storage node, and its half-size dummy
* breaks at once and makes after the delay line, so it never overlaps the park
xaz_late az_join az_late vdd vss korrmac_drive_late
xaz_off az_join az_late vss vss vdd vdd az_off sky130_fd_sc_hd__nand2_1
xaz_n az_off vss vss vdd vdd az_n sky130_fd_sc_hd__inv_2
xaz_p az_n vss vss vdd vdd az_p sky130_fd_sc_hd__inv_2

* storage node tied to vcm while the mode is off
xaz_tie az vss vss vdd vdd az_tie sky130_fd_sc_hd__inv_1

* latch strobe and wake
xclk strobe vss vss vdd vdd clk sky130_fd_sc_hd__buf_4
xwake wake_in vss vss vdd vdd wake sky130_fd_sc_hd__buf_2

.ends korrmac_drive
