korrmac ota gain over the output swing and slew rate in an integrator loop
.include $ROOT/benches/core_schematic.inc

vdd vdd 0 {vdd}

* open loop for the small-signal gain at each output level, its input found by
* the servo and then frozen
iref 0 iref 10u
* auto-zero mode off: the storage node tied to vcm, the az switch open
vvcm vcm 0 0.8
xdut vdd 0 iref 0 inn out vcm out azs 0 vdd vdd core_schematic
cload out 0 70f
vset set 0 0.8
eservo inn hold out set 100
vhold hold 0 dc 0 ac 1

* integrator loop for the slew: cf through the output gate, summing node load,
* and a charge kick of 2.8 pF x 0.4 V for each 0.4 V output step
iref_loop 0 iref_loop 10u
xloop vdd 0 iref_loop 0 sum vint vcm vint azs_loop 0 vdd vdd core_schematic
cload_loop vint 0 70f
rgate vint cfo 5k
cf cfo sum 2.8p
csum sum 0 0.3p
ckick kick sum 2.8p
vkick kick 0 pwl(0 0 100n 0 102n -0.4 1100n -0.4 1102n 0 2100n 0 2102n 0.4 3100n 0.4 3102n 0)
vset_loop set_loop 0 0.8
eservo_loop drive_loop 0 vint set_loop 100
lservo_loop drive_loop sum 1g

.control
set num_threads=1

* lowest dc gain from vcm - 0.4 V to vcm + 0.4 V in 50 mV steps
set worst = 1e9
set level = 0.4
repeat 17
  alter vset dc = $level
  alter eservo gain = 100
  alter vhold dc = 0
  op
  let inn_op = v(inn)
  alter eservo gain = 0
  alter vhold dc = $&inn_op
  op
  let error = v(out) - $level
  if abs(error) > 1m
    echo "error: output missed $level V"
    quit 1
  end
  ac lin 1 1 1
  let gain = db(v(out))
  echo "gain at $level V: $&gain dB"
  if gain < $worst
    set worst = "$&gain"
  end
  let next = $level + 0.05
  set level = "$&next"
end
let gain_db = $worst
if gain_db > 1e8
  echo "error: no gain was measured"
  quit 1
end
echo "gain_db = $&gain_db"

tran 0.5n 4u
* sentinels stay put if a measure fails
let up_high = -1
let down_high = -1
let down_low = -1
let up_low = -1
* each edge is timed from its own kick, because the kick first throws vint the wrong way through cf
meas tran up_high trig v(vint) val=0.88 td=100n rise=1 targ v(vint) val=1.12 td=100n rise=1 > /dev/null
meas tran down_high trig v(vint) val=1.12 td=1100n fall=1 targ v(vint) val=0.88 td=1100n fall=1 > /dev/null
meas tran down_low trig v(vint) val=0.72 td=2100n fall=1 targ v(vint) val=0.48 td=2100n fall=1 > /dev/null
meas tran up_low trig v(vint) val=0.48 td=3100n rise=1 targ v(vint) val=0.72 td=3100n rise=1 > /dev/null
if up_high <= 0 | down_high <= 0 | down_low <= 0 | up_low <= 0
  echo "error: an output step did not cross 20 % to 80 %"
  quit 1
end
let slowest = max(max(up_high, down_high), max(down_low, up_low))
let slew_v_per_us = 0.24 / slowest / 1e6
let slew_rise_v_per_us = 0.24 / max(up_high, up_low) / 1e6
let slew_fall_v_per_us = 0.24 / max(down_high, down_low) / 1e6

echo "slew_v_per_us = $&slew_v_per_us"
echo "slew_rise_v_per_us = $&slew_rise_v_per_us"
echo "slew_fall_v_per_us = $&slew_fall_v_per_us"
.endc
.end
