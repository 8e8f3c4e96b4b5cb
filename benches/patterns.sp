korrmac seeded pattern set, mixed codes and frames 15 mV either side of vth
.include $ROOT/blocks/korrmac_core.spice
.include $ROOT/blocks/korrmac.spice
.include $ROOT/benches/stimulus/patterns.inc
.include $ROOT/benches/fixture.inc
vdd vdd 0 {vdd}

.control
set num_threads=1
save vint wake vdd#branch
* The step limit of 5 ns instead of the default 0.5 ns moves the frame errors by 0.011 mV
* at most against the default and takes less than half the time.
tran 0.5n 65.6u 0 5n

let idd = 1e30
meas tran idd avg i(vdd) from=1u to=65u
if idd > 1e29
  echo "error: supply current measure failed"
else
  let idd_ua = -idd * 1e6
  echo "idd_ua = $&idd_ua"
end

wrdata frame_wave.txt v(vint) v(wake)
.endc
.end
