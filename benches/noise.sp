korrmac ota input-referred noise from 1 kHz to 1 MHz
* The integrator is clocked and ngspice has no periodic noise analysis, so the
* noise of the clocked circuit is an estimate taken from this .noise of the OTA.
.include $ROOT/benches/core_schematic.inc
.option sparse

vdd vdd 0 {vdd}
iref 0 iref 10u
* auto-zero mode off: the storage node tied to vcm, the az switch open
vvcm vcm 0 0.8
xdut vdd 0 iref 0 inn out vcm out azs 0 vdd vdd core_schematic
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
let out_op = v(out)
if abs(out_op - 0.8) > 1m
  echo "error: output at $&out_op V, not 0.8 V"
  quit 1
end

noise v(out) vhold dec 20 1k 1meg 1
* the integrated noise is the current plot after the analysis
let vn_uvrms = 1e6 * inoise_total

* integrated input noise of each device group, summed in power
let pair = 0
foreach device xinp1 xinp2 xinp3 xinp4 xinn1 xinn2 xinn3 xinn4
  set name = "inoise_total.m.xdut.xota.{$device}.msky130_fd_pr__pfet_01v8"
  let pair = pair + "$name"^2
end
let sinks = 0
foreach device xsinkl1 xsinkl2 xsinkl3 xsinkr1 xsinkr2 xsinkr3
  set name = "inoise_total.m.xdut.xota.{$device}.msky130_fd_pr__nfet_01v8"
  let sinks = sinks + "$name"^2
end
let ncascodes = 0
foreach device xcascnl1 xcascnl2 xcascnr1 xcascnr2
  set name = "inoise_total.m.xdut.xota.{$device}.msky130_fd_pr__nfet_01v8"
  let ncascodes = ncascodes + "$name"^2
end
let mirror = 0
foreach device xmirrorl1 xmirrorl2 xmirrorr1 xmirrorr2
  set name = "inoise_total.m.xdut.xota.{$device}.msky130_fd_pr__pfet_01v8"
  let mirror = mirror + "$name"^2
end
let pcascodes = 0
foreach device xcascpl1 xcascpl2 xcascpr1 xcascpr2
  set name = "inoise_total.m.xdut.xota.{$device}.msky130_fd_pr__pfet_01v8_lvt"
  let pcascodes = pcascodes + "$name"^2
end
let tail = 0
foreach device xtail1 xtail2 xtail3 xtail4
  set name = "inoise_total.m.xdut.xota.{$device}.msky130_fd_pr__pfet_01v8"
  let tail = tail + "$name"^2
end
let bias = 0
foreach device xirefdiode xpullvbp xpullvbpc xvbncdiode xcascnrep1 xcascnrep2 xsinkunit
  set name = "inoise_total.m.xdut.xbias.{$device}.msky130_fd_pr__nfet_01v8"
  let bias = bias + "$name"^2
end
foreach device xtailunit xfeedvbnc xfeedvbn
  set name = "inoise_total.m.xdut.xbias.{$device}.msky130_fd_pr__pfet_01v8"
  let bias = bias + "$name"^2
end
foreach device xcascptop xcascprep1 xcascprep2
  set name = "inoise_total.m.xdut.xbias.{$device}.msky130_fd_pr__pfet_01v8_lvt"
  let bias = bias + "$name"^2
end

let auxiliary = 0
foreach device xauxr1 xauxr2 xauxs1 xauxs2
  set name = "inoise_total.m.xdut.xota.{$device}.msky130_fd_pr__nfet_01v8_lvt"
  let auxiliary = auxiliary + "$name"^2
end
let auxiliary = auxiliary + inoise_total.m.xdut.xota.xauxtail.msky130_fd_pr__nfet_01v8^2
let auxiliary = auxiliary + inoise_total.m.xdut.xnazt.msky130_fd_pr__nfet_01v8_lvt^2

* every device must sit in a group, or the breakdown misleads
let listed = pair + sinks + ncascodes + mirror + pcascodes + tail + bias + auxiliary
let unlisted = abs(inoise_total^2 - listed) / inoise_total^2
if unlisted > 0.01
  echo "error: the device groups miss part of the noise"
  quit 1
end

let sinks_uvrms = 1e6 * sqrt(sinks)
let pair_uvrms = 1e6 * sqrt(pair)
let mirror_uvrms = 1e6 * sqrt(mirror)
let ncascodes_uvrms = 1e6 * sqrt(ncascodes)
let pcascodes_uvrms = 1e6 * sqrt(pcascodes)
let tail_uvrms = 1e6 * sqrt(tail)
let bias_uvrms = 1e6 * sqrt(bias)
let auxiliary_uvrms = 1e6 * sqrt(auxiliary)
* noise that the auto-zero port adds to the OTA's own, in percent
let auxiliary_added_pct = 100 * (inoise_total / sqrt(inoise_total^2 - auxiliary) - 1)
echo "vn_uvrms = $&vn_uvrms"
echo "sinks_uvrms = $&sinks_uvrms"
echo "pair_uvrms = $&pair_uvrms"
echo "mirror_uvrms = $&mirror_uvrms"
echo "ncascodes_uvrms = $&ncascodes_uvrms"
echo "pcascodes_uvrms = $&pcascodes_uvrms"
echo "tail_uvrms = $&tail_uvrms"
echo "bias_uvrms = $&bias_uvrms"
echo "auxiliary_uvrms = $&auxiliary_uvrms"
echo "auxiliary_added_pct = $&auxiliary_added_pct"
.endc
.end
