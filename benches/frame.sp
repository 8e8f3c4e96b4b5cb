korrmac reference frames at full scale: +0.4 V, -0.4 V, and +0.4 V from negative codes
.include $ROOT/blocks/korrmac_core.spice
.include $ROOT/blocks/korrmac.spice
.include $ROOT/benches/stimulus/reference.inc
.include $ROOT/benches/fixture.inc
vdd vdd 0 {vdd}

.control
set num_threads=1
save vint wake vdd#branch
tran 0.5n 25.6u

let idd = 1e30
meas tran idd avg i(vdd) from=1u to=25u
if idd > 1e29
  echo "error: supply current measure failed"
else
  let idd_ua = -idd * 1e6
  echo "idd_ua = $&idd_ua"
end

wrdata frame_wave.txt v(vint) v(wake)
.endc
.end
