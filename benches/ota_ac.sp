korrmac ota open-loop gain and unity-gain frequency
.include $ROOT/blocks/korrmac_core.spice

vdd vdd 0 {vdd}
iref 0 iref 10u
* auto-zero mode off: the storage node tied to vcm, the az switch open
vvcm vcm 0 0.8
xdut vdd 0 iref 0 inn out vcm out azs 0 vdd vdd korrmac_core

* pin load and latch input
cload out 0 70f

* servo finds the input that holds out at vset, then is frozen at that input
vset set 0 0.8
eservo inn hold out set 100
vhold hold 0 dc 0 ac 0

.control
set num_threads=1
op
let inn_op = v(inn)
alter eservo gain = 0
alter vhold dc = $&inn_op
alter vhold ac = 1
op

* the frozen input must have settled the output before the gain means anything
let out_op = v(out)
if abs(out_op - 0.8) > 1m
  echo "error: output at $&out_op V, not 0.8 V"
  quit 1
end

let core_current_ua = -i(vdd) * 1e6
echo "core_current_ua = $&core_current_ua"

ac dec 20 1 1g
let gain = db(v(out))
let phase = 180 / pi * cph(-v(out))
wrdata ota_bode.txt gain phase

* sentinels stay put if a measure fails
let gain_db = -1e9
let ugf = -1
let phase_ugf = -1e9
meas ac gain_db find gain at=1 > /dev/null
meas ac ugf when gain=0 > /dev/null
meas ac phase_ugf find phase when gain=0 > /dev/null
if gain_db < -1e8
  echo "error: gain measure failed"
  quit 1
end
if ugf < 0
  echo "error: unity-gain measure failed"
  quit 1
end
if phase_ugf < -1e8
  echo "error: phase measure failed"
  quit 1
end
let ugf_mhz = ugf / 1e6
let open_phase_margin_deg = 180 + phase_ugf

echo "gain_db = $&gain_db"
echo "ugf_mhz = $&ugf_mhz"
echo "open_phase_margin_deg = $&open_phase_margin_deg"
.endc
.end
