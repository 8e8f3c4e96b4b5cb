korrmac one full-scale frame of +0.4 V, repeated over mismatch seeds
.include $ROOT/blocks/korrmac_core.spice
.include $ROOT/blocks/korrmac.spice
.include $ROOT/benches/stimulus/fullscale.inc
.include $ROOT/benches/fixture.inc
vdd vdd 0 {vdd}

.control
set num_threads=1
save vint wake
tran 0.5n 9.6u
wrdata frame_wave.txt v(vint) v(wake)
.endc
.end
