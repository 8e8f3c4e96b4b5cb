korrmac reference frames at full scale: +0.4 V, -0.4 V, and +0.4 V from negative codes
.include $ROOT/blocks/korrmac_core.spice
.include $ROOT/blocks/korrmac.spice
.include $ROOT/benches/stimulus/reference.inc
.include $ROOT/benches/fixture.inc
vdd vdd 0 {vdd}

.control
set num_threads=1
save vint wake vdd#branch vcm vcm_source
* The step limit of 5 ns instead of the default 0.5 ns moves the frame errors by 0.011 mV
* at most against the default and takes less than half the time.
tran 0.5n 25.6u 0 5n

let idd = 1e30
meas tran idd avg i(vdd) from=1u to=25u
if idd > 1e29
  echo "error: supply current measure failed"
else
  let idd_ua = -idd * 1e6
  echo "idd_ua = $&idd_ua"
end

* largest step of the cell's vcm away from its source, from the reset's charge and the plates'
let vcm_high = 1e30
let vcm_low = 1e30
meas tran vcm_high max v(vcm) from=1u to=25u
meas tran vcm_low min v(vcm) from=1u to=25u
if vcm_high > 1e29 or vcm_low > 1e29
  echo "error: vcm measure failed"
else
  let vcm_excursion_mv = 1e3 * (vcm_high - v(vcm_source)[0])
  let vcm_below_mv = 1e3 * (v(vcm_source)[0] - vcm_low)
  if vcm_below_mv > vcm_excursion_mv
    let vcm_excursion_mv = vcm_below_mv
  end
  echo "vcm_excursion_mv = $&vcm_excursion_mv"
end

wrdata frame_wave.txt v(vint) v(wake)
.endc
.end
