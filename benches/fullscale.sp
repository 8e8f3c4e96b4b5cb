korrmac one full-scale frame of +0.4 V, repeated over mismatch seeds
.include $ROOT/blocks/korrmac_core.spice
.include $ROOT/blocks/korrmac.spice
.include $ROOT/benches/stimulus/fullscale.inc
.include $ROOT/benches/fixture.inc
vdd vdd 0 {vdd}

.control
set num_threads=1
save vint wake
* The step limit of 5 ns instead of the default 0.5 ns moves the frame errors by 0.011 mV
* at most against the default and takes less than half the time.
tran 0.5n 9.6u 0 5n
wrdata frame_wave.txt v(vint) v(wake)
.endc
.end
