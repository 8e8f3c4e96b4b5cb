korrmac one full-scale frame of +0.4 V in the auto-zero mode, repeated over mismatch seeds
.include $ROOT/blocks/korrmac_core.spice
.include $ROOT/blocks/korrmac.spice
.include $ROOT/benches/stimulus/fullscale_az.inc
.include $ROOT/benches/fixture.inc
.param az_mode=1
vdd vdd 0 {vdd}

.control
set num_threads=1
save vint wake
tran 0.5n 10.6u 0 5n
wrdata frame_wave.txt v(vint) v(wake)
.endc
.end
