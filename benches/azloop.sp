korrmac auto-zero loop gain, the az switch closed in slot R
.include $ROOT/blocks/korrmac_core.spice
vdd vdd 0 {vdd}
iref 0 iref 10u
vvcm vcm 0 0.8

* loop broken between the OTA output and the az switch by double injection
xcore vdd 0 iref 0 0 out vcm gate azs vdd 0 0 korrmac_core
vi gate out dc 0 ac 0
ii 0 gate dc 0 ac 0

* pin load and latch input; the cfo gate is open and the park off in this part of slot R
cload out 0 70f

.control
set num_threads=1
op
let correction_mv = 1e3 * (v(azs) - 0.8)
echo "correction_mv = $&correction_mv"
alter vi acmag=1
alter ii acmag=0
ac dec 40 1k 10g
set voltage_run = $curplot
alter vi acmag=0
alter ii acmag=1
ac dec 40 1k 10g
let tv = -{$voltage_run}.v(out)/{$voltage_run}.v(gate)
let ti = i(vi)/(1 - i(vi))
let loopgain = (tv*ti - 1)/(tv + ti + 2)
let loopdb = db(loopgain)
let loopph = 180/pi*cph(loopgain)
let dc_gain_db = loopdb[0]
let fc = -1
meas ac fc when loopdb=0 fall=1
if fc < 0
  echo "error: no unity-gain crossing of the az loop"
  quit 1
end
let phase = -1e3
meas ac phase find loopph at=fc
let az_pm_deg = 180 + phase
let az_ugf_mhz = fc / 1e6
echo "az_pm_deg = $&az_pm_deg"
echo "az_ugf_mhz = $&az_ugf_mhz"
echo "az_loop_gain_db = $&dc_gain_db"
.endc
.end
