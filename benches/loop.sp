korrmac integrator loop gain, hold and transfer configurations
.include $ROOT/blocks/korrmac_core.spice
.param vset=0.8 hold=1
vdd vdd 0 {vdd}
iiref 0 iref dc 10u

* loop broken at the OTA's inverting input by double injection
xcore vdd 0 iref 0 gate vint vcm vint azs 0 vdd vdd korrmac_core
vi gate sum dc 0 ac 0
ii 0 gate dc 0 ac 0

xarray vdd 0 vin vcm vth sum vint
+ gnd_n gnd_p sum_n sum_p
+ vin2_n vin2_p vin1_n vin1_p vin0_n vin0_p
+ vcm2_n vcm2_p vcm1_n vcm1_p vcm0_n vcm0_p
+ cfs_n cfs_p cfo_n cfo_p tie_n tie_p tie_n tie_p korrmac_array
xlatch vdd 0 vint vth 0 q qb korrmac_latch
cvint vint 0 50f

* operating point only: vint held at vset and the summing node at 0 V, both open for ac
lset vint vset_node 1e6
vvset vset_node 0 {vset}
lsum sum 0 1e6

rvin vin_source vin 2k
vvin vin_source 0 0.8
rvcm vcm_source vcm 1k
vvcm vcm_source 0 0.8
rvth vth_source vth 10k
vvth vth_source 0 1.0

* switch states: hold is p1 with top plates on vss, transfer is p2 with top plates on the summing node
vgndn gnd_n 0 {vdd*hold}
vgndp gnd_p 0 {vdd*(1-hold)}
vsumn sum_n 0 {vdd*(1-hold)}
vsump sum_p 0 {vdd*hold}
vcfsn cfs_n 0 {vdd}
vcfsp cfs_p 0 0
vcfon cfo_n 0 {vdd}
vcfop cfo_p 0 0
vtien tie_n 0 0
vtiep tie_p 0 {vdd}
vvin2n vin2_n 0 0
vvin2p vin2_p 0 {vdd}
vvin1n vin1_n 0 0
vvin1p vin1_p 0 {vdd}
vvin0n vin0_n 0 0
vvin0p vin0_p 0 {vdd}
vvcm2n vcm2_n 0 {vdd}
vvcm2p vcm2_p 0 0
vvcm1n vcm1_n 0 {vdd}
vvcm1p vcm1_p 0 0
vvcm0n vcm0_n 0 {vdd}
vvcm0p vcm0_p 0 0

.control
set num_threads=1
set worst = 1000
set worst_ugf = 0
set worst_vint = 0
set worst_hold = 0
set failed = 0
foreach h 1 0
  foreach v 0.40 0.45 0.50 0.55 0.60 0.65 0.70 0.75 0.80 0.85 0.90 0.95 1.00 1.05 1.10 1.15 1.20
    alterparam hold=$h
    alterparam vset=$v
    reset
    alter vi acmag=1
    alter ii acmag=0
    ac dec 40 10k 10g
    set voltage_run = $curplot
    alter vi acmag=0
    alter ii acmag=1
    ac dec 40 10k 10g
    let tv = -{$voltage_run}.v(sum)/{$voltage_run}.v(gate)
    let ti = i(vi)/(1 - i(vi))
    let loopgain = (tv*ti - 1)/(tv + ti + 2)
    let loopdb = db(loopgain)
    let loopph = 180/pi*cph(loopgain)
    let fc = -1
    meas ac fc when loopdb=0 fall=1
    if fc < 0
      echo "error: no unity-gain crossing at vint=$v hold=$h"
      set failed = 1
    else
      let phase = -1e3
      meas ac phase find loopph at=fc
      let pm = 180 + phase
      let ugf = fc/1e6
      if pm < $worst
        set worst = "$&pm"
        set worst_ugf = "$&ugf"
        set worst_vint = $v
        set worst_hold = $h
      end
    end
  end
end
if $failed = 0
  echo "pm_deg = $worst"
  echo "pm_ugf_mhz = $worst_ugf"
  echo "pm_vint_v = $worst_vint"
  echo "pm_in_hold = $worst_hold"
end
.endc
.end
