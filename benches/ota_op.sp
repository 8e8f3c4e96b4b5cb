korrmac ota operating margins of single devices, schematic
.include $ROOT/benches/core_schematic.inc

vdd vdd 0 {vdd}
iref 0 iref 10u
* auto-zero mode off: the storage node tied to vcm, the az switch open
vvcm vcm 0 0.8
xdut vdd 0 iref 0 inn out vcm out azs 0 vdd vdd core_schematic

* pin load and latch input
cload out 0 70f

* servo finds the input that holds out at vset, then is frozen at that input
vset set 0 0.8
eservo inn hold out set 100
vhold hold 0 dc 0

.control
set num_threads=1
op
let inn_op = v(inn)
alter eservo gain = 0
alter vhold dc = $&inn_op
op

* the frozen input must have settled the output before the margins mean anything
let out_op = v(out)
if abs(out_op - 0.8) > 1m
  echo "error: output at $&out_op V, not 0.8 V"
  quit 1
end

let tail_headroom_v = abs(@m.xdut.xota.xtail1.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xota.xtail1.msky130_fd_pr__pfet_01v8[vdsat])
let casc_margin_v = @m.xdut.xota.xcascnl1.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xota.xcascnl1.msky130_fd_pr__nfet_01v8[vdsat]
let sink_left = @m.xdut.xota.xsinkl1.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xota.xsinkl1.msky130_fd_pr__nfet_01v8[vdsat]
let sink_right = @m.xdut.xota.xsinkr1.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xota.xsinkr1.msky130_fd_pr__nfet_01v8[vdsat]
let sink_margin_v = min(sink_left, sink_right)
let pcasc_margin_v = abs(@m.xdut.xota.xcascpl1.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xota.xcascpl1.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let diode_node_v = v(xdut.xota.diode)
let core_current_ua = -i(vdd) * 1e6
let aux_current_ua = 1e6 * @m.xdut.xota.xauxtail.msky130_fd_pr__nfet_01v8[id]
let aux_tail_margin_v = @m.xdut.xota.xauxtail.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xota.xauxtail.msky130_fd_pr__nfet_01v8[vdsat]
echo "aux_current_ua = $&aux_current_ua"
echo "aux_tail_margin_v = $&aux_tail_margin_v"
echo "tail_headroom_v = $&tail_headroom_v"
echo "casc_margin_v = $&casc_margin_v"
echo "sink_margin_v = $&sink_margin_v"
echo "pcasc_margin_v = $&pcasc_margin_v"
echo "diode_node_v = $&diode_node_v"
echo "core_current_ua = $&core_current_ua"

.endc
.end
