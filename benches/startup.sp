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
vrst rst_source 0 pwl(0 0 2000n 0 2002n {vdd} 10000n {vdd} 10002n 0 11000n 0 11002n {vdd})

* second start: rst_n falls again and vint is pulled to 0 V before it rises
sforce vint 0 force 0 sforce_model
vforce force 0 pwl(0 0 10100n 0 10102n 1 10900n 1 10902n 0)
.model sforce_model sw vt=0.5 vh=0.1 ron=10 roff=1e12

.control
set num_threads=1
save vint
tran 0.5n 19u

* rest levels near the end of each frame, before the next reset
let rest1 = 1e30
let rest2 = 1e30
meas tran rest1 find v(vint) at=9.9u
meas tran rest2 find v(vint) at=18.9u
if rest1 > 1e29 or rest2 > 1e29
  echo "error: rest level measure failed"
  quit 1
end

* settling, judged on vint at the end of each slot's p2, where the array
* samples it: the switching spikes inside a slot are not rest-level errors
let settle1 = -1
let settle2 = -1
let slot = 1
while slot <= 18
  let t = slot * 1u + 0.9u
  let sample = 1e30
  meas tran sample find v(vint) at=$&t
  if sample > 1e29
    echo "error: slot-end sample measure failed"
    quit 1
  end
  if slot <= 9
    if abs(sample - rest1) > 0.5m
      let settle1 = -1
    else
      if settle1 < 0
        let settle1 = (t - 1u) * 1e6
      end
    end
  end
  if slot >= 10
    if abs(sample - rest2) > 0.5m
      let settle2 = -1
    else
      if settle2 < 0
        let settle2 = (t - 10u) * 1e6
      end
    end
  end
  let slot = slot + 1
end
if settle1 < 0 or settle2 < 0
  echo "error: settling measure failed"
  quit 1
end
let settle = settle1
if settle2 > settle1
  let settle = settle2
end
let rest_shift = abs(rest2 - rest1) * 1e3
echo "settle_us = $&settle"
echo "settle_ramp_us = $&settle1"
echo "settle_floor_us = $&settle2"
echo "rest_shift_mv = $&rest_shift"
.endc
.end
