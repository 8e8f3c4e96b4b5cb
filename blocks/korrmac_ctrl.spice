* korrmac control logic, co-simulated in Icarus

.subckt korrmac_ctrl vdd vss p1 p1e p2 p2e rst_n az sgn mag2 mag1 mag0 decision
+ top_gnd top_sum vin2 vin1 vin0 vcm2 vcm1 vcm0 cfs_join cfo_join cf_tie park az_join strobe wake

* inputs, sliced at half of the supply parameter
ain [p1 p1e p2 p2e rst_n az sgn mag2 mag1 mag0 decision]
+ [d_p1 d_p1e d_p2 d_p2e d_rst_n d_az d_sgn d_mag2 d_mag1 d_mag0 d_decision] ctrl_slicer
.model ctrl_slicer adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p

* logic
actrl [d_p1 d_p1e d_p2 d_p2e d_rst_n d_az d_sgn d_mag2 d_mag1 d_mag0 d_decision]
+ [d_top_gnd d_top_sum d_vin2 d_vin1 d_vin0 d_vcm2 d_vcm1 d_vcm0
+ d_cfs_join d_cfo_join d_cf_tie d_park d_az_join d_strobe d_wake] korrmac_ctrl_logic

* outputs, referred to ground
aout [d_top_gnd d_top_sum d_vin2 d_vin1 d_vin0 d_vcm2 d_vcm1 d_vcm0
+ d_cfs_join d_cfo_join d_cf_tie d_park d_az_join d_strobe d_wake]
+ [top_gnd top_sum vin2 vin1 vin0 vcm2 vcm1 vcm0 cfs_join cfo_join cf_tie park az_join strobe wake] ctrl_driver
.model ctrl_driver dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2}
+ t_rise=100p t_fall=100p

.ends korrmac_ctrl
