korrmac ota input offset and its mismatch budget
.include $ROOT/benches/core_schematic.inc

vdd vdd 0 {vdd}
iref 0 iref 10u
* auto-zero mode off: the storage node tied to vcm, the az switch open
vvcm vcm 0 0.8
xdut vdd 0 iref 0 inn out vcm out azs 0 vdd vdd core_schematic
cload out 0 70f

* servo: inn settles where out sits at vset
vset set 0 0.8
eservo inn 0 out set 1000

.control
set num_threads=1
op

let out_op = v(out)
if abs(out_op - 0.8) > 1m
  echo "error: output at $&out_op V, not 0.8 V"
  quit 1
end
let vos_mv = 1000 * v(inn)

* budget terms: sigma(dVT) of each matched pair, referred to the input by (gm/gm1)^2
let gm_pair = 0
let area_pair = 0
foreach device xinp1 xinp2 xinp3 xinp4
  let gm_pair = gm_pair + @m.xdut.xota.{$device}.msky130_fd_pr__pfet_01v8[gm]
  let area_pair = area_pair + @m.xdut.xota.{$device}.msky130_fd_pr__pfet_01v8[w] * @m.xdut.xota.{$device}.msky130_fd_pr__pfet_01v8[l] * 1e12
end
let gm_sink = 0
let area_sink = 0
foreach device xsinkl1 xsinkl2 xsinkl3
  let gm_sink = gm_sink + @m.xdut.xota.{$device}.msky130_fd_pr__nfet_01v8[gm]
  let area_sink = area_sink + @m.xdut.xota.{$device}.msky130_fd_pr__nfet_01v8[w] * @m.xdut.xota.{$device}.msky130_fd_pr__nfet_01v8[l] * 1e12
end
let gm_mirror = 0
let area_mirror = 0
foreach device xmirrorl1 xmirrorl2
  let gm_mirror = gm_mirror + @m.xdut.xota.{$device}.msky130_fd_pr__pfet_01v8[gm]
  let area_mirror = area_mirror + @m.xdut.xota.{$device}.msky130_fd_pr__pfet_01v8[w] * @m.xdut.xota.{$device}.msky130_fd_pr__pfet_01v8[l] * 1e12
end
let gm_aux = 0
let area_aux = 0
foreach device xauxs1 xauxs2
  let gm_aux = gm_aux + @m.xdut.xota.{$device}.msky130_fd_pr__nfet_01v8_lvt[gm]
  let area_aux = area_aux + @m.xdut.xota.{$device}.msky130_fd_pr__nfet_01v8_lvt[w] * @m.xdut.xota.{$device}.msky130_fd_pr__nfet_01v8_lvt[l] * 1e12
end

* kit AVT per device in mV*um
let pair_term_mv = sqrt(2) * 5.86 / sqrt(area_pair)
let sink_term_mv = sqrt(2) * 3.36 / sqrt(area_sink) * gm_sink / gm_pair
let mirror_term_mv = sqrt(2) * 5.86 / sqrt(area_mirror) * gm_mirror / gm_pair
let aux_term_mv = sqrt(2) * 5.46 / sqrt(area_aux) * gm_aux / gm_pair
let budget_mv = sqrt(pair_term_mv^2 + sink_term_mv^2 + mirror_term_mv^2 + aux_term_mv^2)
let gm_ratio = gm_pair / gm_aux

echo "vos_mv = $&vos_mv"
echo "pair_term_mv = $&pair_term_mv"
echo "sink_term_mv = $&sink_term_mv"
echo "mirror_term_mv = $&mirror_term_mv"
echo "aux_term_mv = $&aux_term_mv"
echo "gm_ratio = $&gm_ratio"
echo "budget_mv = $&budget_mv"
.endc
.end
