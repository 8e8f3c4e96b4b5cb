korrmac start-up, from the supply ramp and from vint forced to its floor
.include $ROOT/blocks/korrmac_core.spice
.include $ROOT/blocks/korrmac.spice
.include $ROOT/benches/fixture.inc

* supply ramps over the first 1 us, the power-on reset releases rst_n one slot later
vdd vdd 0 pwl(0 0 1u {vdd})
vvin vin_source 0 0.8
vvth vth_source 0 1.0
vsgn sgn_source 0 0
vmag0 mag0_source 0 {vdd}
vmag1 mag1_source 0 {vdd}
vmag2 mag2_source 0 {vdd}
vrst rst_source 0 pwl(0 0 2000n 0 2002n {vdd} 18000n {vdd} 18002n 0 19000n 0 19002n {vdd})

* second start: rst_n falls again and vint is pulled to 0 V before it rises
sforce vint 0 force 0 sforce_model
vforce force 0 pwl(0 0 18100n 0 18102n 1 18900n 1 18902n 0)
.model sforce_model sw vt=0.5 vh=0.1 ron=10 roff=1e12

.control
set num_threads=1
save vint
* The step limit of 5 ns instead of the default 0.5 ns moves the frame errors by 0.011 mV
* at most against the default and takes less than half the time.
tran 0.5n 27u 0 5n

* Each slot-end sample of the first frame after a start is compared with the
* same slot of the second frame after power-up, which is the steady one. The
* charge that every tap injects makes vint drift within a frame, so a single
* rest level would count that drift as settling.
let first = 1e30
let floor = 1e30
let slot = 0
let worst_first = 0
let worst_floor = 0
while slot < 8
  let t_first = (2 + slot) * 1u + 0.9u
  let t_steady = t_first + 8u
  let t_floor = t_first + 17u
  let v_first = 1e30
  let v_steady = 1e30
  let v_floor = 1e30
  meas tran v_first find v(vint) at=$&t_first
  meas tran v_steady find v(vint) at=$&t_steady
  meas tran v_floor find v(vint) at=$&t_floor
  if v_first > 1e29 or v_steady > 1e29 or v_floor > 1e29
    echo "error: slot-end sample measure failed"
    quit 1
  end
  if abs(v_first - v_steady) > 0.5m
    let first = 1e30
  else
    if first > 1e29
      let first = t_first
    end
  end
  if abs(v_floor - v_steady) > 0.5m
    let floor = 1e30
  else
    if floor > 1e29
      let floor = t_floor
    end
  end
  if abs(v_first - v_steady) > worst_first
    let worst_first = abs(v_first - v_steady)
  end
  if abs(v_floor - v_steady) > worst_floor
    let worst_floor = abs(v_floor - v_steady)
  end
  let slot = slot + 1
end

* a start that never matches counts from the end of the steady frame
if first > 1e29
  let first = 17.9u
end
if floor > 1e29
  let floor = 26.9u
end

* times from the ramp end, and from one slot before the second release
let settle1 = (first - 1u) * 1e6
let settle2 = (floor - 18u) * 1e6
let settle = settle1
if settle2 > settle1
  let settle = settle2
end
let first_mv = worst_first * 1e3
let floor_mv = worst_floor * 1e3
echo "settle_us = $&settle"
echo "settle_ramp_us = $&settle1"
echo "settle_floor_us = $&settle2"
echo "ramp_worst_mv = $&first_mv"
echo "floor_worst_mv = $&floor_mv"
.endc
.end
