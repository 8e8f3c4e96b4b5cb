korrmac auto-zero loop settling in slot R of the second reference frame
.include $ROOT/blocks/korrmac_core.spice
.include $ROOT/blocks/korrmac.spice
.include $ROOT/benches/stimulus/reference_az.inc
.include $ROOT/benches/fixture.inc
.param az_mode=1
vdd vdd 0 {vdd}

.control
set num_threads=1
save vint vcm xdut.azs
tran 0.5n 11u 0 5n

* Slot R of the second frame runs from 10 to 11 us, and p2e falls at 10.938 us. Three
* samples of the storage node 100 ns apart give the loop's settled level by Aitken's
* extrapolation, since one pole sets its settling.
let a0 = 1e30
let a1 = 1e30
let a2 = 1e30
let vcm_end = 1e30
meas tran a0 find v(xdut.azs) at=10.738u
meas tran a1 find v(xdut.azs) at=10.838u
meas tran a2 find v(xdut.azs) at=10.938u
meas tran vcm_end find v(vcm) at=10.938u
if a0 > 1e29 or a1 > 1e29 or a2 > 1e29 or vcm_end > 1e29
  echo "error: storage node measure failed"
  quit 1
end
let step1 = a1 - a0
let step2 = a2 - a1
if abs(step1 - step2) < 1e-9 or step1 * step2 <= 0
  echo "error: the storage node does not settle as one pole"
  quit 1
end
let settled = a2 - step2^2 / (step2 - step1)
let correction_mv = 1e3 * (settled - vcm_end)
let az_tau_ns = 100 / ln(step1 / step2)
* the loop's residual at the main input as a share of the offset that it cancels
let az_settle_pct = 100 * abs(a2 - settled) / abs(settled - vcm_end)
echo "correction_mv = $&correction_mv"
echo "az_tau_ns = $&az_tau_ns"
echo "az_settle_pct = $&az_settle_pct"
.endc
.end
