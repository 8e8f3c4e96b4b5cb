korrmac auto-zero loop on the core, then its residual input offset
.include $ROOT/benches/core_schematic.inc

vdd vdd 0 {vdd}
iref 0 iref 10u
vvcm vcm 0 0.8
xdut vdd 0 iref 0 inn out vcm out azs az_n az_p az_tie core_schematic

* pin load and latch input
cload out 0 70f

* az switch closed from 10 ns to 2 us with 2 ns edges, its dummy on the complement,
* and the tie open; both are at their open levels at time zero, so in the operating point
vazn az_n_source 0 pwl(0 0 10n 0 12n {vdd} 2u {vdd} 2.002u 0)
vazp az_p_source 0 pwl(0 {vdd} 10.5n {vdd} 12.5n 0 2.0005u 0 2.0025u {vdd})
razn az_n_source az_n 100
razp az_p_source az_p 100
vaztie az_tie 0 0

* the main input sits at vss through the transient; the servo is off until the operating point
vset set 0 0.8
eservo inn hold out set 0
vhold hold 0 dc 0

* the storage node is forced to its stored level in the operating point alone
sforce azs force control 0 force_switch
vforce force 0 dc 0.8
vcontrol control 0 dc 0
.model force_switch sw vt=0.5 vh=0.1 ron=1 roff=1e13

.control
set num_threads=1
save azs out inn
tran 0.5n 2.2u 0 5n
let stored = 1e30
meas tran stored find v(azs) at=2.15u
if stored > 1e29
  echo "error: storage node measure failed"
  quit 1
end
let correction_mv = 1e3 * (stored - 0.8)
echo "correction_mv = $&correction_mv"

* the input that holds out at 0.8 V with the stored level on the auxiliary pair
alter vforce dc = $&stored
alter vcontrol dc = 1
alter eservo gain = 1000
op
let out_op = v(out)
if abs(out_op - 0.8) > 1m
  echo "error: output at $&out_op V, not 0.8 V"
  quit 1
end
let vos_mv = 1000 * v(inn)
echo "vos_mv = $&vos_mv"
.endc
.end
