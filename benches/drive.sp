korrmac control logic and switch drivers, two frames after reset

* stand-in gate loads
.param c_top=35f c_dummy=20f c_plate=15f c_cfs=20f c_cfo=120f c_tie=60f c_park=120f
+ c_az=5f c_az_tie=5f c_clk=30f

* auto-zero mode, 1 for the frames of nine slots
.param az_mode=0
.csparam az_high={az_mode}

vdd vdd 0 {vdd}
vss vss 0 0

vaz az_src 0 {az_mode*vdd}
raz az_src az 100

* clock phases of a 1 us slot
vp1 p1_src 0 pulse(0 {vdd} 50n 2n 2n 398n 1u)
vp1e p1e_src 0 pulse(0 {vdd} 50n 2n 2n 388n 1u)
vp2 p2_src 0 pulse(0 {vdd} 500n 2n 2n 448n 1u)
vp2e p2e_src 0 pulse(0 {vdd} 500n 2n 2n 438n 1u)
rp1 p1_src p1 100
rp1e p1e_src p1e 100
rp2 p2_src p2 100
rp2e p2e_src p2e 100

* reset released at 1 us, so slot s runs from 1 + s us
vrst rst_src 0 pwl(0 0 1u 0 1.002u {vdd})
rrst rst_src rst_n 100

* codes: mag = s mod 8, sgn alternating and inverted in the second frame,
* so that every signed code appears once
vmag0 mag0_low 0 pulse(0 {vdd} 2u 2n 2n 998n 2u)
vmag1 mag1_low 0 pulse(0 {vdd} 3u 2n 2n 1998n 4u)
vmag2 mag2_low 0 pulse(0 {vdd} 5u 2n 2n 3998n 8u)
vsgn sgn_low 0 pwl(0 0 2u 0 2.002u {vdd} 3u {vdd} 3.002u 0 4u 0 4.002u {vdd}
+ 5u {vdd} 5.002u 0 6u 0 6.002u {vdd} 7u {vdd} 7.002u 0 8u 0 8.002u {vdd}
+ 10u {vdd} 10.002u 0 11u 0 11.002u {vdd} 12u {vdd} 12.002u 0 13u 0 13.002u {vdd}
+ 14u {vdd} 14.002u 0 15u 0 15.002u {vdd} 16u {vdd} 16.002u 0)

* codes in the mode, slot R at 1, 10 and 19 us: taps of mag 5 2 4 6 0 3 1 7,
* sgn alternating and inverted in the second frame, and +7 or -7 in slot R,
* which the plates must ignore
* Bit 2 is set in taps 0 and 7, so its plate crosses both edges of slot R.
vmag0_az mag0_az 0 pwl(0 {vdd} 3u {vdd} 3.002u 0 7u 0 7.002u {vdd} 12u {vdd} 12.002u 0
+ 16u 0 16.002u {vdd})
vmag1_az mag1_az 0 pwl(0 {vdd} 2u {vdd} 2.002u 0 3u 0 3.002u {vdd} 4u {vdd} 4.002u 0
+ 5u 0 5.002u {vdd} 6u {vdd} 6.002u 0 7u 0 7.002u {vdd} 8u {vdd} 8.002u 0 9u 0 9.002u {vdd}
+ 11u {vdd} 11.002u 0 12u 0 12.002u {vdd} 13u {vdd} 13.002u 0 14u 0 14.002u {vdd}
+ 15u {vdd} 15.002u 0 16u 0 16.002u {vdd} 17u {vdd} 17.002u 0 18u 0 18.002u {vdd})
vmag2_az mag2_az 0 pwl(0 {vdd} 3u {vdd} 3.002u 0 4u 0 4.002u {vdd} 6u {vdd} 6.002u 0
+ 9u 0 9.002u {vdd} 12u {vdd} 12.002u 0 13u 0 13.002u {vdd} 15u {vdd} 15.002u 0
+ 18u 0 18.002u {vdd})
vsgn_az sgn_az 0 pwl(0 0 3u 0 3.002u {vdd} 4u {vdd} 4.002u 0 5u 0 5.002u {vdd}
+ 6u {vdd} 6.002u 0 7u 0 7.002u {vdd} 8u {vdd} 8.002u 0 9u 0 9.002u {vdd}
+ 12u {vdd} 12.002u 0 13u 0 13.002u {vdd} 14u {vdd} 14.002u 0 15u 0 15.002u {vdd}
+ 16u {vdd} 16.002u 0 17u 0 17.002u {vdd} 18u {vdd} 18.002u 0)

bmag0 mag0_src 0 v = (1 - az_mode)*v(mag0_low) + az_mode*v(mag0_az)
bmag1 mag1_src 0 v = (1 - az_mode)*v(mag1_low) + az_mode*v(mag1_az)
bmag2 mag2_src 0 v = (1 - az_mode)*v(mag2_low) + az_mode*v(mag2_az)
bsgn sgn_src 0 v = (1 - az_mode)*v(sgn_low) + az_mode*v(sgn_az)
rmag0 mag0_src mag0 100
rmag1 mag1_src mag1 100
rmag2 mag2_src mag2 100
rsgn sgn_src sgn 100

* latch output stand-in, high through the first frame's strobe in either mode
vdec dec_src 0 pwl(0 {vdd} 12u {vdd} 12.002u 0)
rdec dec_src decision 100

.model korrmac_ctrl_logic d_cosim simulation="ivlng"
+ sim_args=["$ROOT/build/rtl/korrmac_ctrl.vvp"] delay=1p
xctrl vdd vss p1 p1e p2 p2e rst_n az sgn mag2 mag1 mag0 decision
+ top_gnd top_sum vin2 vin1 vin0 vcm2 vcm1 vcm0 cfs_join cfo_join cf_tie park az_join strobe wake_in
+ korrmac_ctrl

xdrive vdd vss az top_gnd top_sum vin2 vin1 vin0 vcm2 vcm1 vcm0
+ cfs_join cfo_join cf_tie park az_join strobe wake_in
+ gnd_n gnd_p sum_n sum_p vin2_n vin2_p vin1_n vin1_p vin0_n vin0_p
+ vcm2_n vcm2_p vcm1_n vcm1_p vcm0_n vcm0_p cfs_n cfs_p cfo_n cfo_p tie_n tie_p
+ park_n park_p az_n az_p az_tie clk wake
+ korrmac_drive

cgn gnd_n 0 {c_top}
cgp gnd_p 0 {c_dummy}
csn sum_n 0 {c_top}
csp sum_p 0 {c_dummy}
cvin2n vin2_n 0 {c_plate}
cvin2p vin2_p 0 {c_plate}
cvin1n vin1_n 0 {c_plate}
cvin1p vin1_p 0 {c_plate}
cvin0n vin0_n 0 {c_plate}
cvin0p vin0_p 0 {c_plate}
cvcm2n vcm2_n 0 {c_plate}
cvcm2p vcm2_p 0 {c_plate}
cvcm1n vcm1_n 0 {c_plate}
cvcm1p vcm1_p 0 {c_plate}
cvcm0n vcm0_n 0 {c_plate}
cvcm0p vcm0_p 0 {c_plate}
ccfsn cfs_n 0 {c_cfs}
ccfsp cfs_p 0 {c_cfs}
ccfon cfo_n 0 {c_cfo}
ccfop cfo_p 0 {c_cfo}
ctien tie_n 0 {c_tie}
ctiep tie_p 0 {c_tie}
cparkn park_n 0 {c_park}
cparkp park_p 0 {c_park}
cazn az_n 0 {c_az}
cazp az_p 0 {c_az}
caztie az_tie 0 {c_az_tie}
cclk clk 0 {c_clk}
xwakeload wake vss vss vdd vdd wake_out sky130_fd_sc_hd__buf_2

.control
set num_threads=1
save p1 p1e p2 p2e vdd top_gnd top_sum vin2 vcm2 cfs_join cfo_join cf_tie park az_join
+ gnd_n gnd_p sum_n sum_p vin2_n vin2_p vin1_n vin1_p vin0_n vin0_p
+ vcm2_n vcm2_p vcm1_n vcm1_p vcm0_n vcm0_p cfs_n cfs_p cfo_n cfo_p tie_n tie_p
+ park_n park_p az_n az_p az_tie clk wake
if az_high
  tran 1n 20.2u
else
  tran 1n 17.6u
end

let vs = v(vdd)[0]
let lo = 0.1*vs
let mid = 0.5*vs
let hi = 0.9*vs
define larger(one, two) (one + two + abs(one - two))/2
define smaller(one, two) (one + two - abs(one - two))/2

if az_high

* auto-zero mode: slot R at 1, 10 and 19 us, taps 0 to 7 after each

* every measure starts from -1, which no time or delay here can be
set timing = ( az_off_n_r az_off_p_r park_on_n_r park_on_p_r
+ park_off_n_a park_off_p_a az_on_n_a az_on_p_a
+ park_off_n_b park_off_p_b az_on_n_b az_on_p_b
+ park_off_n_c park_off_p_c az_on_n_c az_on_p_c
+ az_off_n_a az_off_p_a cfs_leave_n_a cfs_leave_p_a
+ az_off_n_b az_off_p_b cfs_leave_n_b cfs_leave_p_b
+ az_off_n_c az_off_p_c cfs_leave_n_c cfs_leave_p_c
+ p2e_fall_a cfs_off_a p2_fall_a p2e_fall_b cfs_off_b p2_fall_b
+ p2e_fall_c cfs_off_c p2_fall_c
+ cfo_off_n_b cfo_off_p_b tie_on_n_b tie_on_p_b park_on_n_b park_on_p_b
+ cfo_off_n_c cfo_off_p_c tie_on_n_c tie_on_p_c park_on_n_c park_on_p_c
+ tie_off_n_a tie_off_p_a cfs_on_n_a cfs_on_p_a cfo_on_n_a cfo_on_p_a
+ tie_off_n_b tie_off_p_b cfs_on_n_b cfs_on_p_b cfo_on_n_b cfo_on_p_b
+ tie_off_n_c tie_off_p_c cfs_on_n_c cfs_on_p_c cfo_on_n_c cfo_on_p_c
+ gnd_off_n gnd_off_p sum_on_n sum_on_p sum_off_n sum_off_p gnd_on_n gnd_on_p
+ vcm2_off_n_a vcm2_off_p_a vin2_on_n_a vin2_on_p_a vin2_off_n_b vin2_off_p_b vcm2_on_n_b vcm2_on_p_b
+ vin2_off_n_c vin2_off_p_c vcm2_on_n_c vcm2_on_p_c vcm2_off_n_d vcm2_off_p_d vin2_on_n_d vin2_on_p_d
+ strobe_on_a strobe_off_a strobe_on_b strobe_off_b )
foreach name $timing
  let $name = -1
end

* first p1 after the release: the az switch breaks, the park makes
meas tran az_off_n_r when v(az_n)=$&lo fall=1 td=1.04u > /dev/null
meas tran az_off_p_r when v(az_p)=$&hi rise=1 td=1.04u > /dev/null
meas tran park_on_n_r when v(park_n)=$&lo rise=1 td=1.04u > /dev/null
meas tran park_on_p_r when v(park_p)=$&hi fall=1 td=1.04u > /dev/null

* p2 rise of slot R: the park breaks, the az switch makes
meas tran park_off_n_a when v(park_n)=$&lo fall=1 td=1.49u > /dev/null
meas tran park_off_p_a when v(park_p)=$&hi rise=1 td=1.49u > /dev/null
meas tran az_on_n_a when v(az_n)=$&lo rise=1 td=1.49u > /dev/null
meas tran az_on_p_a when v(az_p)=$&hi fall=1 td=1.49u > /dev/null
meas tran park_off_n_b when v(park_n)=$&lo fall=1 td=10.49u > /dev/null
meas tran park_off_p_b when v(park_p)=$&hi rise=1 td=10.49u > /dev/null
meas tran az_on_n_b when v(az_n)=$&lo rise=1 td=10.49u > /dev/null
meas tran az_on_p_b when v(az_p)=$&hi fall=1 td=10.49u > /dev/null
meas tran park_off_n_c when v(park_n)=$&lo fall=1 td=19.49u > /dev/null
meas tran park_off_p_c when v(park_p)=$&hi rise=1 td=19.49u > /dev/null
meas tran az_on_n_c when v(az_n)=$&lo rise=1 td=19.49u > /dev/null
meas tran az_on_p_c when v(az_p)=$&hi fall=1 td=19.49u > /dev/null

* p2e fall of slot R: the az switch breaks, then cfs releases the summing node
* The release counts from the first move of either cfs gate.
meas tran az_off_n_a when v(az_n)=$&lo fall=1 td=1.93u > /dev/null
meas tran az_off_p_a when v(az_p)=$&hi rise=1 td=1.93u > /dev/null
meas tran cfs_leave_n_a when v(cfs_n)=$&hi fall=1 td=1.93u > /dev/null
meas tran cfs_leave_p_a when v(cfs_p)=$&lo rise=1 td=1.93u > /dev/null
meas tran az_off_n_b when v(az_n)=$&lo fall=1 td=10.93u > /dev/null
meas tran az_off_p_b when v(az_p)=$&hi rise=1 td=10.93u > /dev/null
meas tran cfs_leave_n_b when v(cfs_n)=$&hi fall=1 td=10.93u > /dev/null
meas tran cfs_leave_p_b when v(cfs_p)=$&lo rise=1 td=10.93u > /dev/null
meas tran az_off_n_c when v(az_n)=$&lo fall=1 td=19.93u > /dev/null
meas tran az_off_p_c when v(az_p)=$&hi rise=1 td=19.93u > /dev/null
meas tran cfs_leave_n_c when v(cfs_n)=$&hi fall=1 td=19.93u > /dev/null
meas tran cfs_leave_p_c when v(cfs_p)=$&lo rise=1 td=19.93u > /dev/null
meas tran p2e_fall_a when v(p2e)=$&mid fall=1 td=1.93u > /dev/null
meas tran cfs_off_a when v(cfs_n)=$&mid fall=1 td=1.93u > /dev/null
meas tran p2_fall_a when v(p2)=$&mid fall=1 td=1.93u > /dev/null
meas tran p2e_fall_b when v(p2e)=$&mid fall=1 td=10.93u > /dev/null
meas tran cfs_off_b when v(cfs_n)=$&mid fall=1 td=10.93u > /dev/null
meas tran p2_fall_b when v(p2)=$&mid fall=1 td=10.93u > /dev/null
meas tran p2e_fall_c when v(p2e)=$&mid fall=1 td=19.93u > /dev/null
meas tran cfs_off_c when v(cfs_n)=$&mid fall=1 td=19.93u > /dev/null
meas tran p2_fall_c when v(p2)=$&mid fall=1 td=19.93u > /dev/null

* p1 rise of the later slots R: cfo breaks, the ties and the park make
meas tran cfo_off_n_b when v(cfo_n)=$&lo fall=1 td=10.04u > /dev/null
meas tran cfo_off_p_b when v(cfo_p)=$&hi rise=1 td=10.04u > /dev/null
meas tran tie_on_n_b when v(tie_n)=$&lo rise=1 td=10.04u > /dev/null
meas tran tie_on_p_b when v(tie_p)=$&hi fall=1 td=10.04u > /dev/null
meas tran park_on_n_b when v(park_n)=$&lo rise=1 td=10.04u > /dev/null
meas tran park_on_p_b when v(park_p)=$&hi fall=1 td=10.04u > /dev/null
meas tran cfo_off_n_c when v(cfo_n)=$&lo fall=1 td=19.04u > /dev/null
meas tran cfo_off_p_c when v(cfo_p)=$&hi rise=1 td=19.04u > /dev/null
meas tran tie_on_n_c when v(tie_n)=$&lo rise=1 td=19.04u > /dev/null
meas tran tie_on_p_c when v(tie_p)=$&hi fall=1 td=19.04u > /dev/null
meas tran park_on_n_c when v(park_n)=$&lo rise=1 td=19.04u > /dev/null
meas tran park_on_p_c when v(park_p)=$&hi fall=1 td=19.04u > /dev/null

* p2 fall of slot R: the ties break, cfs and cfo make
meas tran tie_off_n_a when v(tie_n)=$&lo fall=1 td=1.945u > /dev/null
meas tran tie_off_p_a when v(tie_p)=$&hi rise=1 td=1.945u > /dev/null
meas tran cfs_on_n_a when v(cfs_n)=$&lo rise=1 td=1.945u > /dev/null
meas tran cfs_on_p_a when v(cfs_p)=$&hi fall=1 td=1.945u > /dev/null
meas tran cfo_on_n_a when v(cfo_n)=$&lo rise=1 td=1.945u > /dev/null
meas tran cfo_on_p_a when v(cfo_p)=$&hi fall=1 td=1.945u > /dev/null
meas tran tie_off_n_b when v(tie_n)=$&lo fall=1 td=10.945u > /dev/null
meas tran tie_off_p_b when v(tie_p)=$&hi rise=1 td=10.945u > /dev/null
meas tran cfs_on_n_b when v(cfs_n)=$&lo rise=1 td=10.945u > /dev/null
meas tran cfs_on_p_b when v(cfs_p)=$&hi fall=1 td=10.945u > /dev/null
meas tran cfo_on_n_b when v(cfo_n)=$&lo rise=1 td=10.945u > /dev/null
meas tran cfo_on_p_b when v(cfo_p)=$&hi fall=1 td=10.945u > /dev/null
meas tran tie_off_n_c when v(tie_n)=$&lo fall=1 td=19.945u > /dev/null
meas tran tie_off_p_c when v(tie_p)=$&hi rise=1 td=19.945u > /dev/null
meas tran cfs_on_n_c when v(cfs_n)=$&lo rise=1 td=19.945u > /dev/null
meas tran cfs_on_p_c when v(cfs_p)=$&hi fall=1 td=19.945u > /dev/null
meas tran cfo_on_n_c when v(cfo_n)=$&lo rise=1 td=19.945u > /dev/null
meas tran cfo_on_p_c when v(cfo_p)=$&hi fall=1 td=19.945u > /dev/null

* top plates in the first slot 0
meas tran gnd_off_n when v(gnd_n)=$&lo fall=1 td=2.43u > /dev/null
meas tran gnd_off_p when v(gnd_p)=$&hi rise=1 td=2.43u > /dev/null
meas tran sum_on_n when v(sum_n)=$&lo rise=1 td=2.43u > /dev/null
meas tran sum_on_p when v(sum_p)=$&hi fall=1 td=2.43u > /dev/null
meas tran sum_off_n when v(sum_n)=$&lo fall=1 td=2.93u > /dev/null
meas tran sum_off_p when v(sum_p)=$&hi rise=1 td=2.93u > /dev/null
meas tran gnd_on_n when v(gnd_n)=$&lo rise=1 td=2.93u > /dev/null
meas tran gnd_on_p when v(gnd_p)=$&hi fall=1 td=2.93u > /dev/null

* input plate of bit 2: out of slot R into +5, within that slot,
* out of -7 into slot R, and within -5
meas tran vcm2_off_n_a when v(vcm2_n)=$&lo fall=1 td=1.94u > /dev/null
meas tran vcm2_off_p_a when v(vcm2_p)=$&hi rise=1 td=1.94u > /dev/null
meas tran vin2_on_n_a when v(vin2_n)=$&lo rise=1 td=1.94u > /dev/null
meas tran vin2_on_p_a when v(vin2_p)=$&hi fall=1 td=1.94u > /dev/null
meas tran vin2_off_n_b when v(vin2_n)=$&lo fall=1 td=2.44u > /dev/null
meas tran vin2_off_p_b when v(vin2_p)=$&hi rise=1 td=2.44u > /dev/null
meas tran vcm2_on_n_b when v(vcm2_n)=$&lo rise=1 td=2.44u > /dev/null
meas tran vcm2_on_p_b when v(vcm2_p)=$&hi fall=1 td=2.44u > /dev/null
meas tran vin2_off_n_c when v(vin2_n)=$&lo fall=1 td=9.94u > /dev/null
meas tran vin2_off_p_c when v(vin2_p)=$&hi rise=1 td=9.94u > /dev/null
meas tran vcm2_on_n_c when v(vcm2_n)=$&lo rise=1 td=9.94u > /dev/null
meas tran vcm2_on_p_c when v(vcm2_p)=$&hi fall=1 td=9.94u > /dev/null
meas tran vcm2_off_n_d when v(vcm2_n)=$&lo fall=1 td=11.44u > /dev/null
meas tran vcm2_off_p_d when v(vcm2_p)=$&hi rise=1 td=11.44u > /dev/null
meas tran vin2_on_n_d when v(vin2_n)=$&lo rise=1 td=11.44u > /dev/null
meas tran vin2_on_p_d when v(vin2_p)=$&hi fall=1 td=11.44u > /dev/null

* latch strobe after p2 of slot 7, until p1 of slot R
meas tran strobe_on_a trig v(p2) val=$&mid fall=1 td=9.9u targ v(clk) val=$&mid rise=1 td=9.9u > /dev/null
meas tran strobe_off_a trig v(p1) val=$&mid rise=1 td=10.0u targ v(clk) val=$&mid fall=1 td=10.0u > /dev/null
meas tran strobe_on_b trig v(p2) val=$&mid fall=1 td=18.9u targ v(clk) val=$&mid rise=1 td=18.9u > /dev/null
meas tran strobe_off_b trig v(p1) val=$&mid rise=1 td=19.0u targ v(clk) val=$&mid fall=1 td=19.0u > /dev/null

let meas_failures = 0
foreach name $timing
  if $name lt 0
    echo "failed measure: $name"
    let meas_failures = meas_failures + 1
  end
end

* break before make, negative is a gap
let overlap_az_park = larger(az_off_n_r, az_off_p_r) - smaller(park_on_n_r, park_on_p_r)
let overlap_park_az = larger(larger(larger(park_off_n_a, park_off_p_a) - smaller(az_on_n_a, az_on_p_a), larger(park_off_n_b, park_off_p_b) - smaller(az_on_n_b, az_on_p_b)), larger(park_off_n_c, park_off_p_c) - smaller(az_on_n_c, az_on_p_c))
let overlap_az = larger(overlap_az_park, overlap_park_az)
let overlap_az_cfs = larger(larger(larger(az_off_n_a, az_off_p_a) - smaller(cfs_leave_n_a, cfs_leave_p_a), larger(az_off_n_b, az_off_p_b) - smaller(cfs_leave_n_b, cfs_leave_p_b)), larger(az_off_n_c, az_off_p_c) - smaller(cfs_leave_n_c, cfs_leave_p_c))
let cfo_break_b = larger(cfo_off_n_b, cfo_off_p_b)
let cfo_break_c = larger(cfo_off_n_c, cfo_off_p_c)
let overlap_cfo_tie = larger(cfo_break_b - smaller(smaller(tie_on_n_b, tie_on_p_b), smaller(park_on_n_b, park_on_p_b)), cfo_break_c - smaller(smaller(tie_on_n_c, tie_on_p_c), smaller(park_on_n_c, park_on_p_c)))
let tie_break_a = larger(tie_off_n_a, tie_off_p_a)
let tie_break_b = larger(tie_off_n_b, tie_off_p_b)
let tie_break_c = larger(tie_off_n_c, tie_off_p_c)
let overlap_tie_cfs = larger(larger(tie_break_a - smaller(cfs_on_n_a, cfs_on_p_a), tie_break_b - smaller(cfs_on_n_b, cfs_on_p_b)), tie_break_c - smaller(cfs_on_n_c, cfs_on_p_c))
let overlap_tie_cfo = larger(larger(tie_break_a - smaller(cfo_on_n_a, cfo_on_p_a), tie_break_b - smaller(cfo_on_n_b, cfo_on_p_b)), tie_break_c - smaller(cfo_on_n_c, cfo_on_p_c))
let overlap_reset = larger(larger(overlap_cfo_tie, overlap_tie_cfs), overlap_tie_cfo)
let overlap_top = larger(larger(gnd_off_n, gnd_off_p) - smaller(sum_on_n, sum_on_p), larger(sum_off_n, sum_off_p) - smaller(gnd_on_n, gnd_on_p))
let overlap_vin_vcm = larger(larger(larger(vcm2_off_n_a, vcm2_off_p_a) - smaller(vin2_on_n_a, vin2_on_p_a), larger(vin2_off_n_b, vin2_off_p_b) - smaller(vcm2_on_n_b, vcm2_on_p_b)), larger(larger(vin2_off_n_c, vin2_off_p_c) - smaller(vcm2_on_n_c, vcm2_on_p_c), larger(vcm2_off_n_d, vcm2_off_p_d) - smaller(vin2_on_n_d, vin2_on_p_d)))

* cfs release, from p2e and ahead of p2
let cfs_release = larger(larger(cfs_off_a - p2e_fall_a, cfs_off_b - p2e_fall_b), cfs_off_c - p2e_fall_c)
let cfs_lead = smaller(smaller(p2_fall_a - cfs_off_a, p2_fall_b - cfs_off_b), p2_fall_c - cfs_off_c)

let strobe_delay = larger(strobe_on_a, strobe_on_b)
let strobe_end = larger(strobe_off_a, strobe_off_b)

else

* every measure starts from -1, which no time or delay here can be
set timing = ( cfo_off_n_a cfo_off_p_a tie_on_n_a tie_on_p_a park_on_n_a park_on_p_a
+ cfo_off_n_b cfo_off_p_b tie_on_n_b tie_on_p_b park_on_n_b park_on_p_b
+ tie_off_n_a tie_off_p_a park_off_n_a park_off_p_a cfs_on_n_a cfs_on_p_a cfo_on_n_a cfo_on_p_a
+ tie_off_n_b tie_off_p_b park_off_n_b park_off_p_b cfs_on_n_b cfs_on_p_b cfo_on_n_b cfo_on_p_b
+ tie_off_n_c tie_off_p_c park_off_n_c park_off_p_c cfs_on_n_c cfs_on_p_c cfo_on_n_c cfo_on_p_c
+ p1e_fall_a cfs_off_a p1_fall_a p1e_fall_b cfs_off_b p1_fall_b
+ p1e_fall_c cfs_off_c p1_fall_c
+ gnd_off_n gnd_off_p sum_on_n sum_on_p sum_off_n sum_off_p gnd_on_n gnd_on_p
+ vin2_off_n vin2_off_p vcm2_on_n vcm2_on_p vcm2_off_n vcm2_off_p vin2_on_n vin2_on_p
+ make_tie make_park make_cfs make_cfo
+ off_tie off_park off_gnd off_sum off_vin2 off_vcm2 off_cfs off_cfo
+ skew_gnd skew_sum skew_vin2 skew_vcm2 skew_cfs skew_cfo skew_tie skew_park
+ strobe_on_a strobe_off_a strobe_on_b strobe_off_b )
foreach name $timing
  let $name = -1
end

* Without the mode the park follows the tie on its own gate lines, so each
* figure of the ties takes the park as one of them.

* p1 rise of slot 0: cfo breaks, the ties make
meas tran cfo_off_n_a when v(cfo_n)=$&lo fall=1 td=9.04u > /dev/null
meas tran cfo_off_p_a when v(cfo_p)=$&hi rise=1 td=9.04u > /dev/null
meas tran tie_on_n_a when v(tie_n)=$&lo rise=1 td=9.04u > /dev/null
meas tran tie_on_p_a when v(tie_p)=$&hi fall=1 td=9.04u > /dev/null
meas tran park_on_n_a when v(park_n)=$&lo rise=1 td=9.04u > /dev/null
meas tran park_on_p_a when v(park_p)=$&hi fall=1 td=9.04u > /dev/null
meas tran cfo_off_n_b when v(cfo_n)=$&lo fall=1 td=17.04u > /dev/null
meas tran cfo_off_p_b when v(cfo_p)=$&hi rise=1 td=17.04u > /dev/null
meas tran tie_on_n_b when v(tie_n)=$&lo rise=1 td=17.04u > /dev/null
meas tran tie_on_p_b when v(tie_p)=$&hi fall=1 td=17.04u > /dev/null
meas tran park_on_n_b when v(park_n)=$&lo rise=1 td=17.04u > /dev/null
meas tran park_on_p_b when v(park_p)=$&hi fall=1 td=17.04u > /dev/null

* p1 fall of slot 0: the ties break, cfs and cfo make
meas tran tie_off_n_a when v(tie_n)=$&lo fall=1 td=1.445u > /dev/null
meas tran tie_off_p_a when v(tie_p)=$&hi rise=1 td=1.445u > /dev/null
meas tran park_off_n_a when v(park_n)=$&lo fall=1 td=1.445u > /dev/null
meas tran park_off_p_a when v(park_p)=$&hi rise=1 td=1.445u > /dev/null
meas tran cfs_on_n_a when v(cfs_n)=$&lo rise=1 td=1.445u > /dev/null
meas tran cfs_on_p_a when v(cfs_p)=$&hi fall=1 td=1.445u > /dev/null
meas tran cfo_on_n_a when v(cfo_n)=$&lo rise=1 td=1.445u > /dev/null
meas tran cfo_on_p_a when v(cfo_p)=$&hi fall=1 td=1.445u > /dev/null
meas tran tie_off_n_b when v(tie_n)=$&lo fall=1 td=9.445u > /dev/null
meas tran tie_off_p_b when v(tie_p)=$&hi rise=1 td=9.445u > /dev/null
meas tran park_off_n_b when v(park_n)=$&lo fall=1 td=9.445u > /dev/null
meas tran park_off_p_b when v(park_p)=$&hi rise=1 td=9.445u > /dev/null
meas tran cfs_on_n_b when v(cfs_n)=$&lo rise=1 td=9.445u > /dev/null
meas tran cfs_on_p_b when v(cfs_p)=$&hi fall=1 td=9.445u > /dev/null
meas tran cfo_on_n_b when v(cfo_n)=$&lo rise=1 td=9.445u > /dev/null
meas tran cfo_on_p_b when v(cfo_p)=$&hi fall=1 td=9.445u > /dev/null
meas tran tie_off_n_c when v(tie_n)=$&lo fall=1 td=17.445u > /dev/null
meas tran tie_off_p_c when v(tie_p)=$&hi rise=1 td=17.445u > /dev/null
meas tran park_off_n_c when v(park_n)=$&lo fall=1 td=17.445u > /dev/null
meas tran park_off_p_c when v(park_p)=$&hi rise=1 td=17.445u > /dev/null
meas tran cfs_on_n_c when v(cfs_n)=$&lo rise=1 td=17.445u > /dev/null
meas tran cfs_on_p_c when v(cfs_p)=$&hi fall=1 td=17.445u > /dev/null
meas tran cfo_on_n_c when v(cfo_n)=$&lo rise=1 td=17.445u > /dev/null
meas tran cfo_on_p_c when v(cfo_p)=$&hi fall=1 td=17.445u > /dev/null

* p1e fall of slot 0: cfs leaves the summing node ahead of p1
meas tran p1e_fall_a when v(p1e)=$&mid fall=1 td=1.43u > /dev/null
meas tran cfs_off_a when v(cfs_n)=$&mid fall=1 td=1.43u > /dev/null
meas tran p1_fall_a when v(p1)=$&mid fall=1 td=1.43u > /dev/null
meas tran p1e_fall_b when v(p1e)=$&mid fall=1 td=9.43u > /dev/null
meas tran cfs_off_b when v(cfs_n)=$&mid fall=1 td=9.43u > /dev/null
meas tran p1_fall_b when v(p1)=$&mid fall=1 td=9.43u > /dev/null
meas tran p1e_fall_c when v(p1e)=$&mid fall=1 td=17.43u > /dev/null
meas tran cfs_off_c when v(cfs_n)=$&mid fall=1 td=17.43u > /dev/null
meas tran p1_fall_c when v(p1)=$&mid fall=1 td=17.43u > /dev/null

* top plates and input plates of bit 2, slot 4 (+4) and slot 12 (-4)
meas tran gnd_off_n when v(gnd_n)=$&lo fall=1 td=5.43u > /dev/null
meas tran gnd_off_p when v(gnd_p)=$&hi rise=1 td=5.43u > /dev/null
meas tran sum_on_n when v(sum_n)=$&lo rise=1 td=5.43u > /dev/null
meas tran sum_on_p when v(sum_p)=$&hi fall=1 td=5.43u > /dev/null
meas tran sum_off_n when v(sum_n)=$&lo fall=1 td=5.93u > /dev/null
meas tran sum_off_p when v(sum_p)=$&hi rise=1 td=5.93u > /dev/null
meas tran gnd_on_n when v(gnd_n)=$&lo rise=1 td=5.93u > /dev/null
meas tran gnd_on_p when v(gnd_p)=$&hi fall=1 td=5.93u > /dev/null
meas tran vin2_off_n when v(vin2_n)=$&lo fall=1 td=5.44u > /dev/null
meas tran vin2_off_p when v(vin2_p)=$&hi rise=1 td=5.44u > /dev/null
meas tran vcm2_on_n when v(vcm2_n)=$&lo rise=1 td=5.44u > /dev/null
meas tran vcm2_on_p when v(vcm2_p)=$&hi fall=1 td=5.44u > /dev/null
meas tran vcm2_off_n when v(vcm2_n)=$&lo fall=1 td=13.44u > /dev/null
meas tran vcm2_off_p when v(vcm2_p)=$&hi rise=1 td=13.44u > /dev/null
meas tran vin2_on_n when v(vin2_n)=$&lo rise=1 td=13.44u > /dev/null
meas tran vin2_on_p when v(vin2_p)=$&hi fall=1 td=13.44u > /dev/null

* make and turn-off delays, logic output to n gate, 50% to 50%
meas tran make_tie trig v(cf_tie) val=$&mid rise=1 td=9.04u targ v(tie_n) val=$&mid rise=1 td=9.04u > /dev/null
meas tran make_park trig v(park) val=$&mid rise=1 td=9.04u targ v(park_n) val=$&mid rise=1 td=9.04u > /dev/null
meas tran make_cfs trig v(cfs_join) val=$&mid rise=1 td=9.445u targ v(cfs_n) val=$&mid rise=1 td=9.445u > /dev/null
meas tran make_cfo trig v(cfo_join) val=$&mid rise=1 td=9.445u targ v(cfo_n) val=$&mid rise=1 td=9.445u > /dev/null
meas tran off_tie trig v(cf_tie) val=$&mid fall=1 td=9.445u targ v(tie_n) val=$&mid fall=1 td=9.445u > /dev/null
meas tran off_park trig v(park) val=$&mid fall=1 td=9.445u targ v(park_n) val=$&mid fall=1 td=9.445u > /dev/null
meas tran off_gnd trig v(top_gnd) val=$&mid fall=1 td=9.43u targ v(gnd_n) val=$&mid fall=1 td=9.43u > /dev/null
meas tran off_sum trig v(top_sum) val=$&mid fall=1 td=9.93u targ v(sum_n) val=$&mid fall=1 td=9.93u > /dev/null
meas tran off_vin2 trig v(vin2) val=$&mid fall=1 td=5.44u targ v(vin2_n) val=$&mid fall=1 td=5.44u > /dev/null
meas tran off_vcm2 trig v(vcm2) val=$&mid fall=1 td=5.94u targ v(vcm2_n) val=$&mid fall=1 td=5.94u > /dev/null
meas tran off_cfs trig v(cfs_join) val=$&mid fall=1 td=9.43u targ v(cfs_n) val=$&mid fall=1 td=9.43u > /dev/null
meas tran off_cfo trig v(cfo_join) val=$&mid fall=1 td=9.04u targ v(cfo_n) val=$&mid fall=1 td=9.04u > /dev/null

* p gate after n gate at turn-off
meas tran skew_gnd trig v(gnd_n) val=$&mid fall=1 td=9.43u targ v(gnd_p) val=$&mid rise=1 td=9.43u > /dev/null
meas tran skew_sum trig v(sum_n) val=$&mid fall=1 td=9.93u targ v(sum_p) val=$&mid rise=1 td=9.93u > /dev/null
meas tran skew_vin2 trig v(vin2_n) val=$&mid fall=1 td=5.44u targ v(vin2_p) val=$&mid rise=1 td=5.44u > /dev/null
meas tran skew_vcm2 trig v(vcm2_n) val=$&mid fall=1 td=5.94u targ v(vcm2_p) val=$&mid rise=1 td=5.94u > /dev/null
meas tran skew_cfs trig v(cfs_n) val=$&mid fall=1 td=9.43u targ v(cfs_p) val=$&mid rise=1 td=9.43u > /dev/null
meas tran skew_cfo trig v(cfo_n) val=$&mid fall=1 td=9.04u targ v(cfo_p) val=$&mid rise=1 td=9.04u > /dev/null
meas tran skew_tie trig v(tie_n) val=$&mid fall=1 td=9.445u targ v(tie_p) val=$&mid rise=1 td=9.445u > /dev/null
meas tran skew_park trig v(park_n) val=$&mid fall=1 td=9.445u targ v(park_p) val=$&mid rise=1 td=9.445u > /dev/null

* latch strobe after p2 of slot 7, until p1 of slot 0
meas tran strobe_on_a trig v(p2) val=$&mid fall=1 td=8.9u targ v(clk) val=$&mid rise=1 td=8.9u > /dev/null
meas tran strobe_off_a trig v(p1) val=$&mid rise=1 td=9.0u targ v(clk) val=$&mid fall=1 td=9.0u > /dev/null
meas tran strobe_on_b trig v(p2) val=$&mid fall=1 td=16.9u targ v(clk) val=$&mid rise=1 td=16.9u > /dev/null
meas tran strobe_off_b trig v(p1) val=$&mid rise=1 td=17.0u targ v(clk) val=$&mid fall=1 td=17.0u > /dev/null

let meas_failures = 0
foreach name $timing
  if $name lt 0
    echo "failed measure: $name"
    let meas_failures = meas_failures + 1
  end
end

* break before make, negative is a gap
let tie_make_a = smaller(smaller(tie_on_n_a, tie_on_p_a), smaller(park_on_n_a, park_on_p_a))
let tie_make_b = smaller(smaller(tie_on_n_b, tie_on_p_b), smaller(park_on_n_b, park_on_p_b))
let overlap_cfo_tie = larger(larger(cfo_off_n_a, cfo_off_p_a) - tie_make_a, larger(cfo_off_n_b, cfo_off_p_b) - tie_make_b)
let tie_break_a = larger(larger(tie_off_n_a, tie_off_p_a), larger(park_off_n_a, park_off_p_a))
let tie_break_b = larger(larger(tie_off_n_b, tie_off_p_b), larger(park_off_n_b, park_off_p_b))
let tie_break_c = larger(larger(tie_off_n_c, tie_off_p_c), larger(park_off_n_c, park_off_p_c))
let overlap_tie_cfs = larger(larger(tie_break_a - smaller(cfs_on_n_a, cfs_on_p_a), tie_break_b - smaller(cfs_on_n_b, cfs_on_p_b)), tie_break_c - smaller(cfs_on_n_c, cfs_on_p_c))
let overlap_tie_cfo = larger(larger(tie_break_a - smaller(cfo_on_n_a, cfo_on_p_a), tie_break_b - smaller(cfo_on_n_b, cfo_on_p_b)), tie_break_c - smaller(cfo_on_n_c, cfo_on_p_c))
let overlap_top = larger(larger(gnd_off_n, gnd_off_p) - smaller(sum_on_n, sum_on_p), larger(sum_off_n, sum_off_p) - smaller(gnd_on_n, gnd_on_p))
let overlap_vin_vcm = larger(larger(vin2_off_n, vin2_off_p) - smaller(vcm2_on_n, vcm2_on_p), larger(vcm2_off_n, vcm2_off_p) - smaller(vin2_on_n, vin2_on_p))
let overlap_reset = larger(larger(overlap_cfo_tie, overlap_tie_cfs), overlap_tie_cfo)

* cfs release, from p1e and ahead of p1
let cfs_release = larger(larger(cfs_off_a - p1e_fall_a, cfs_off_b - p1e_fall_b), cfs_off_c - p1e_fall_c)
let cfs_lead = smaller(smaller(p1_fall_a - cfs_off_a, p1_fall_b - cfs_off_b), p1_fall_c - cfs_off_c)

let make_min = smaller(smaller(smaller(make_tie, make_park), make_cfs), make_cfo)
let make_max = larger(larger(larger(make_tie, make_park), make_cfs), make_cfo)
let off_max = larger(larger(larger(larger(off_tie, off_park), off_gnd), larger(off_sum, off_vin2)), larger(larger(off_vcm2, off_cfs), off_cfo))
let off_top = larger(off_gnd, off_sum)
let skew_max = larger(larger(larger(skew_gnd, skew_sum), larger(skew_vin2, skew_vcm2)), larger(larger(skew_cfs, skew_cfo), larger(skew_tie, skew_park)))
let strobe_delay = larger(strobe_on_a, strobe_on_b)
let strobe_end = larger(strobe_off_a, strobe_off_b)

end

* levels on a 1 ns grid, four samples a slot: p1, gap, p2, gap
linearize p1 vdd gnd_n gnd_p sum_n sum_p vin2_n vin2_p vin1_n vin1_p vin0_n vin0_p
+ vcm2_n vcm2_p vcm1_n vcm1_p vcm0_n vcm0_p cfs_n cfs_p cfo_n cfo_p tie_n tie_p
+ park_n park_p az_n az_p az_tie clk wake
let vs = v(vdd)[0]
define bad(level, expect) abs(level - expect*vs) gt 0.1*vs
define pair(gate_n, gate_p, expect) bad(gate_n, expect) + bad(gate_p, 1 - expect)

if tran1.az_high

* held in reset with the az loop running, then the ties and the az switch
* through the release, and the top plates on vss until the first p1e
let k = 500
let reset_errors = pair(gnd_n[k], gnd_p[k], 1) + pair(sum_n[k], sum_p[k], 0)
+ + pair(vin2_n[k], vin2_p[k], 0) + pair(vin1_n[k], vin1_p[k], 0) + pair(vin0_n[k], vin0_p[k], 0)
+ + pair(vcm2_n[k], vcm2_p[k], 1) + pair(vcm1_n[k], vcm1_p[k], 1) + pair(vcm0_n[k], vcm0_p[k], 1)
+ + pair(cfs_n[k], cfs_p[k], 1) + pair(cfo_n[k], cfo_p[k], 0) + pair(tie_n[k], tie_p[k], 1)
+ + pair(park_n[k], park_p[k], 0) + pair(az_n[k], az_p[k], 1) + bad(az_tie[k], 0)
+ + bad(clk[k], 0) + bad(wake[k], 0)
let k = 1025
let reset_errors = reset_errors + pair(gnd_n[k], gnd_p[k], 1) + pair(sum_n[k], sum_p[k], 0)
+ + pair(tie_n[k], tie_p[k], 1) + pair(cfo_n[k], cfo_p[k], 0)
+ + pair(park_n[k], park_p[k], 0) + pair(az_n[k], az_p[k], 1)
let tie_hold_min = vecmin(tie_n[500,1940])
let cfo_hold_max = vecmax(cfo_n[500,1940])

* slot R at s = 0 and 9, taps after each
compose mags values 7 5 2 4 6 0 3 1 7 7 5 2 4 6 0 3 1 7
compose sgns values 0 0 1 0 1 0 1 0 1 1 1 0 1 0 1 0 1 0
let decode_errors = 0
let sequence_errors = 0
let s = 0
while s lt 18
  let m0 = mags[s] - 2*floor(mags[s]/2)
  let m1 = floor(mags[s]/2) - 2*floor(mags[s]/4)
  let m2 = floor(mags[s]/4)
  let sg = sgns[s]
  let reset_slot = (s eq 0) or (s eq 9)
  let tap = 1 - reset_slot
  let last = (s eq 8) or (s eq 17)
  foreach at 250 475 750 975
    let k = 1000 + 1000*s + $at
    let a1 = $at eq 250
    let a2 = $at eq 750
    let gap = ($at eq 475) + ($at eq 975)
    let sel = tap*((1 - sg)*a1 + sg*a2)
    let other = tap*(sg*a1 + (1 - sg)*a2) + reset_slot*(1 - ($at eq 975))
    let gnd_e = reset_slot + tap*(a1 + ($at eq 975))
    let decode_errors = decode_errors + pair(gnd_n[k], gnd_p[k], gnd_e) + pair(sum_n[k], sum_p[k], tap*a2)
    + + pair(vin2_n[k], vin2_p[k], m2*sel) + pair(vcm2_n[k], vcm2_p[k], 1 - m2*(1 - other))
    + + pair(vin1_n[k], vin1_p[k], m1*sel) + pair(vcm1_n[k], vcm1_p[k], 1 - m1*(1 - other))
    + + pair(vin0_n[k], vin0_p[k], m0*sel) + pair(vcm0_n[k], vcm0_p[k], 1 - m0*(1 - other))
    let tie_e = reset_slot*($at ne 975)
    let park_e = reset_slot*(a1 + ($at eq 475))
    let az_e = reset_slot*a2
    let clk_e = last*($at eq 975)
    let wake_e = s ge 9
    let sequence_errors = sequence_errors + pair(tie_n[k], tie_p[k], tie_e)
    + + pair(cfo_n[k], cfo_p[k], 1 - tie_e) + pair(cfs_n[k], cfs_p[k], 1)
    + + pair(park_n[k], park_p[k], park_e) + pair(az_n[k], az_p[k], az_e) + bad(az_tie[k], 0)
    + + bad(clk[k], clk_e) + bad(wake[k], wake_e)
  end
  * cfs opens for some 10 ns after the fall of p2e, between the samples
  if reset_slot
    let first = 1000 + 1000*s + 940
    let last_k = first + 30
    let cfs_open = (vecmin(cfs_n[$&first,$&last_k]) lt 0.1*vs) * (vecmax(cfs_p[$&first,$&last_k]) gt 0.9*vs)
    let sequence_errors = sequence_errors + 1 - cfs_open
  end
  let s = s + 1
end

else

* held in reset, top plates kept on vss until the first p1e and the ties
* through p1 of the first slot 0
let k = 500
let reset_errors = pair(gnd_n[k], gnd_p[k], 1) + pair(sum_n[k], sum_p[k], 0)
+ + pair(vin2_n[k], vin2_p[k], 0) + pair(vin1_n[k], vin1_p[k], 0) + pair(vin0_n[k], vin0_p[k], 0)
+ + pair(vcm2_n[k], vcm2_p[k], 1) + pair(vcm1_n[k], vcm1_p[k], 1) + pair(vcm0_n[k], vcm0_p[k], 1)
+ + pair(cfs_n[k], cfs_p[k], 1) + pair(cfo_n[k], cfo_p[k], 0) + pair(tie_n[k], tie_p[k], 1)
+ + pair(park_n[k], park_p[k], 1) + pair(az_n[k], az_p[k], 0) + bad(az_tie[k], 1)
+ + bad(clk[k], 0) + bad(wake[k], 0)
let k = 1025
let reset_errors = reset_errors + pair(gnd_n[k], gnd_p[k], 1) + pair(sum_n[k], sum_p[k], 0)
let tie_hold_min = vecmin(tie_n[500,1440])
let park_hold_min = vecmin(park_n[500,1440])
let tie_hold_min = (tie_hold_min + park_hold_min - abs(tie_hold_min - park_hold_min))/2
let cfo_hold_max = vecmax(cfo_n[500,1440])

compose sgns values 0 1 0 1 0 1 0 1 1 0 1 0 1 0 1 0
let decode_errors = 0
let sequence_errors = 0
let s = 0
while s lt 16
  let m0 = s - 2*floor(s/2)
  let m1 = floor(s/2) - 2*floor(s/4)
  let m2 = floor(s/4) - 2*floor(s/8)
  let sg = sgns[s]
  let first = (s eq 0) or (s eq 8)
  let last = (s eq 7) or (s eq 15)
  foreach at 250 475 750 975
    let k = 1000 + 1000*s + $at
    let a1 = $at eq 250
    let a2 = $at eq 750
    let sel = (1 - sg)*a1 + sg*a2
    let other = sg*a1 + (1 - sg)*a2
    let gnd_e = a1 + ($at eq 975)
    let decode_errors = decode_errors + pair(gnd_n[k], gnd_p[k], gnd_e) + pair(sum_n[k], sum_p[k], a2)
    + + pair(vin2_n[k], vin2_p[k], m2*sel) + pair(vcm2_n[k], vcm2_p[k], 1 - m2*(1 - other))
    + + pair(vin1_n[k], vin1_p[k], m1*sel) + pair(vcm1_n[k], vcm1_p[k], 1 - m1*(1 - other))
    + + pair(vin0_n[k], vin0_p[k], m0*sel) + pair(vcm0_n[k], vcm0_p[k], 1 - m0*(1 - other))
    let tie_e = first*a1
    let clk_e = last*($at eq 975)
    let wake_e = s ge 8
    let sequence_errors = sequence_errors + pair(tie_n[k], tie_p[k], tie_e)
    + + pair(park_n[k], park_p[k], tie_e) + pair(az_n[k], az_p[k], 0) + bad(az_tie[k], 1)
    + + pair(cfo_n[k], cfo_p[k], 1 - tie_e) + pair(cfs_n[k], cfs_p[k], 1)
    + + bad(clk[k], clk_e) + bad(wake[k], wake_e)
  end
  let s = s + 1
end

end

* one strobe a frame
let high = clk gt 0.5*vs
let last_index = length(high) - 1
let rises = high[1,$&last_index] gt high[0,$&last_index - 1]
let strobe_count = mean(rises)*length(rises)

setplot tran1
let reset_errors = tran2.reset_errors
let decode_errors = tran2.decode_errors
let sequence_errors = tran2.sequence_errors
let strobe_count = tran2.strobe_count
let tie_hold_min = tran2.tie_hold_min
let cfo_hold_max = tran2.cfo_hold_max

* each gap runs from the end of a break to the start of its make
let gap_cfo_tie_ns = -overlap_cfo_tie*1e9
let gap_tie_cfs_ns = -overlap_tie_cfs*1e9
let gap_tie_cfo_ns = -overlap_tie_cfo*1e9
let gap_reset_ns = -overlap_reset*1e9
let gap_top_ns = -overlap_top*1e9
let gap_input_ns = -overlap_vin_vcm*1e9
let cfs_release_ns = cfs_release*1e9
let cfs_lead_ns = cfs_lead*1e9
let strobe_delay_ns = strobe_delay*1e9
let strobe_end_ns = strobe_end*1e9
let tie_hold_min_v = tie_hold_min
let cfo_hold_max_v = cfo_hold_max
if az_high
  let gap_az_ns = -overlap_az*1e9
  let gap_az_release_ns = -overlap_az_cfs*1e9
  print gap_az_ns gap_az_release_ns
else
  let make_delay_ns = make_min*1e9
  let make_delay_max_ns = make_max*1e9
  let off_delay_ns = off_max*1e9
  let top_off_delay_ns = off_top*1e9
  let np_skew_ns = skew_max*1e9
  print make_delay_ns make_delay_max_ns off_delay_ns top_off_delay_ns np_skew_ns
end
print gap_cfo_tie_ns gap_tie_cfs_ns gap_tie_cfo_ns gap_reset_ns gap_top_ns gap_input_ns
print cfs_release_ns cfs_lead_ns strobe_delay_ns strobe_end_ns strobe_count
print tie_hold_min_v cfo_hold_max_v reset_errors decode_errors sequence_errors meas_failures
if meas_failures gt 0
  quit 1
end
.endc

.end
