* reference current pushed into the cell
iiref 0 iref dc 10u

* baseband and threshold behind their source impedances
.param vcm_source_ohm=1k
rvin vin_source vin 2k
vvcm vcm_source 0 0.8
rvcm vcm_source vcm {vcm_source_ohm}
rvth vth_source vth 10k

* phases, 2 ns edges behind 100 Ohm
vp1 p1_source 0 pulse(0 {vdd} 50n 2n 2n 398n 1u)
vp1e p1e_source 0 pulse(0 {vdd} 50n 2n 2n 388n 1u)
vp2 p2_source 0 pulse(0 {vdd} 500n 2n 2n 448n 1u)
vp2e p2e_source 0 pulse(0 {vdd} 500n 2n 2n 438n 1u)
rp1 p1_source p1 100
rp1e p1e_source p1e 100
rp2 p2_source p2 100
rp2e p2e_source p2e 100
rrst rst_source rst_n 100
rsgn sgn_source sgn 100
rmag0 mag0_source mag0 100
rmag1 mag1_source mag1 100
rmag2 mag2_source mag2 100

* auto-zero mode pin, held for the whole run
.param az_mode=0
vaz az_source 0 {az_mode*vdd}
raz az_source az 100

xdut vdd 0 iref vin vcm vth p1 p1e p2 p2e rst_n az sgn mag2 mag1 mag0 wake vint korrmac

* loads
cvint vint 0 50f
xwake wake 0 0 vdd vdd wake_load sky130_fd_sc_hd__buf_2

.include $ROOT/benches/cosim.inc
