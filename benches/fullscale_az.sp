korrmac one full-scale frame of +0.4 V in the auto-zero mode, repeated over mismatch seeds
.include $ROOT/blocks/korrmac_core.spice
.include $ROOT/blocks/korrmac.spice
.include $ROOT/benches/stimulus/fullscale_az.inc
.include $ROOT/benches/fixture.inc
.param az_mode=1
vdd vdd 0 {vdd}

.control
set num_threads=1
save vint wake vdd#branch
* The step limit of 5 ns instead of the default 0.5 ns moves the frame errors by 0.011 mV
* at most against the default and takes less than half the time.
tran 0.5n 11.6u 0 5n

* mean supply current over the nine slots of the frame
let idd = 1e30
meas tran idd avg i(vdd) from=1u to=10u
if idd > 1e29
  echo "error: supply current measure failed"
  quit 1
end
let idd_ua = -idd * 1e6
echo "idd_ua = $&idd_ua"
wrdata frame_wave.txt v(vint) v(wake)
.endc
.end
