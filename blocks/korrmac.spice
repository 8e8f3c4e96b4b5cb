* korrmac: charge-domain correlator cell

.subckt korrmac vdd vss iref vin vcm vth p1 p1e p2 p2e rst_n az sgn mag2 mag1 mag0 wake vint

* integrator
* the OTA's non-inverting input is vss: the integrator is referred to ground
xcore vdd vss iref vss sum vint vcm vint azs az_n az_p az_tie korrmac_core

xarray vdd vss vin vcm vth sum vint
+ gnd_n gnd_p sum_n sum_p
+ vin2_n vin2_p vin1_n vin1_p vin0_n vin0_p
+ vcm2_n vcm2_p vcm1_n vcm1_p vcm0_n vcm0_p
+ cfs_n cfs_p cfo_n cfo_p tie_n tie_p park_n park_p korrmac_array

* decision
xlatch vdd vss vint vth clk decision decision_b korrmac_latch

* control
xctrl vdd vss p1 p1e p2 p2e rst_n az sgn mag2 mag1 mag0 decision
+ top_gnd top_sum vin2 vin1 vin0 vcm2 vcm1 vcm0 cfs_join cfo_join cf_tie park az_join strobe wake_reg korrmac_ctrl

xdrive vdd vss az top_gnd top_sum vin2 vin1 vin0 vcm2 vcm1 vcm0 cfs_join cfo_join cf_tie park az_join strobe wake_reg
+ gnd_n gnd_p sum_n sum_p vin2_n vin2_p vin1_n vin1_p vin0_n vin0_p
+ vcm2_n vcm2_p vcm1_n vcm1_p vcm0_n vcm0_p cfs_n cfs_p cfo_n cfo_p tie_n tie_p
+ park_n park_p az_n az_p az_tie clk wake korrmac_drive

.ends korrmac
