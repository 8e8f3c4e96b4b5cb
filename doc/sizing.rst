Sizing of the korrmac blocks
============================

This document gives, block by block, the sizes chosen and the reasons for
them. The devices were first sized from gm/ID tables and then adjusted in
simulation.

What each figure comes from:

* the gm/ID tables and their plot: ``sizing/gmid.py``, which simulates each
  device in ngspice at the four corners of the specification;
* the switch resistances and their plot: ``sizing/switch_ron.py``, a dc sweep
  of each switch in ngspice;
* the bench figures: the schematic netlist (``blocks/*.spice``), each bench
  run by ``signoff sim`` at the corner named, or by the CI run named in the
  table's title; the operating points: the same netlist in a plain ngspice
  operating point at that corner.

No block has been drawn yet, so no figure here comes from an extracted netlist.

gm/ID tables
------------

``sizing/gmid.py`` sweeps Vgs of one 10 um wide device at \|Vds\| = 0.4 V, for
nfet_01v8, nfet_01v8_lvt and pfet_01v8 at L = 0.15, 0.5, 1 and 2 um and for
pfet_01v8_lvt at L = 0.35, 0.5, 1 and 2 um (0.35 um is that device's shortest
length in the kit), at tt_027C_1v80, ss_n40C_1v62, ss_125C_1v62 and
ff_125C_1v98. It writes one table a device and corner to ``sizing/tables/``
(columns: L, Vgs, ID/W, gm/ID, gm/gds, VT, Vdsat) and draws
``sizing/gmid.png``: gm/ID against ID/W above and against the overdrive below,
with the four lengths at tt and L = 1 um at the other corners.

.. image:: ../sizing/gmid.png
   :width: 100%

Read off the tables at tt_027C_1v80:

.. list-table:: Current density at three gm/ID values, interpolated in the tables, tt_027C_1v80, Vds magnitude 0.4 V
   :header-rows: 1

   * - Device, L
     - gm/ID = 20
     - gm/ID = 15
     - gm/ID = 10
     - gm/gds at gm/ID = 15
   * - pfet_01v8, 0.5 um (OTA pair)
     - 0.005 uA/um
     - 0.52 uA/um
     - 2.2 uA/um
     - 95
   * - nfet_01v8, 2 um (near the sinks' 3 um)
     - 0.26 uA/um
     - 0.90 uA/um
     - 2.4 uA/um
     - 138
   * - nfet_01v8_lvt, 1 um (latch pair)
     - 0.49 uA/um
     - 1.6 uA/um
     - 4.6 uA/um
     - 84
   * - pfet_01v8_lvt, 2 um (pmos cascodes)
     - 0.005 uA/um
     - 0.083 uA/um
     - 0.39 uA/um
     - 108

The pfet_01v8 curve has a shoulder near gm/ID = 15 to 17 over two decades of
current density at tt (the plot's third column): a wider pair does not buy
much gm there, which is why the pair is short rather than wide.

OTA and bias
------------

The OTA is a single-ended folded cascode with a pfet_01v8 input pair, nfet_01v8
folding sinks and cascodes, a wide-swing output mirror in pfet_01v8 and its
cascodes in pfet_01v8_lvt. The tail carries I0 = 40 uA, each sink I0/2 + I2 = 30 uA and
each output branch I2 = 10 uA. The bias generator turns the 10 uA reference
into the four gate voltages and draws 40 uA from vdd.

Sizes
~~~~~

Each device is made of the listed number of separate instances, so that the
pair can be drawn common-centroid and the mirror interdigitated. Widths and
lengths are per instance, in um.

.. list-table:: korrmac_ota
   :header-rows: 1

   * - Devices
     - Type
     - Instances x W / L
     - WL per device (um²)
     - gm/ID, tt / ss_125C_1v62
   * - tail
     - pfet_01v8
     - 4 x 16 / 2
     - 128
     - 9.7 / 8.2
   * - input pair (each side)
     - pfet_01v8
     - 4 x 35 / 0.5
     - 70
     - 17.1 / 14.3
   * - folding sinks (each side)
     - nfet_01v8
     - 3 x 15 / 3
     - 135
     - 14.3 / 11.7
   * - nmos cascodes (each side)
     - nfet_01v8
     - 2 x 24 / 1.5
     - 72
     - 21.5 / 17.2
   * - output mirror (each side)
     - pfet_01v8
     - 2 x 18 / 1
     - 36
     - 14.9 / 12.2
   * - pmos cascodes (each side)
     - pfet_01v8_lvt
     - 2 x 54 / 2
     - 216
     - 15.1 / 13.3
   * - load CL
     - cap_mim_m3_1
     - 40 x 6.92 / 6.92
     - 
     - 4.0 pF

.. list-table:: korrmac_bias
   :header-rows: 1

   * - Devices
     - Type
     - Instances x W / L
     - Function
   * - xirefdiode, xpullvbp, xpullvbpc
     - nfet_01v8
     - 1 x 7.5 / 2 each
     - reference diode on iref and its two 10 uA mirrors
   * - xtailunit, xfeedvbnc, xfeedvbn
     - pfet_01v8
     - 1 x 16 / 2 each
     - one tail unit as the vbp diode, and two 10 uA copies
   * - xvbncdiode
     - nfet_01v8
     - 1 x 2.2 / 2
     - vbnc diode
   * - xcascnrep, xsinkunit
     - nfet_01v8
     - 2 x 24 / 1.5, 1 x 15 / 3
     - one sink unit under a replica cascode, diode-connected through the cascode, gives vbn
   * - xcascptop, xcascprep
     - pfet_01v8_lvt
     - 1 x 9 / 2, 2 x 54 / 2
     - triode device under a replica pmos cascode, both gates on vbpc

The tail is four tail units, and the sink unit is fed by a copy of the tail
unit, so each sink (three sink units) carries three times the current of one
tail unit. I2 = 3 Iunit - 2 Iunit = Iunit therefore follows the tail current
rather than two unrelated references. The supply current of the core is in
the open-loop table below (``core_current_ua``).

Offset-aware sizing
~~~~~~~~~~~~~~~~~~~

The input-referred offset is set by three matched pairs, each scaled by its
transconductance relative to the input pair (Lecture 35: Folded cascode opamp,
the offset slide)::

    sigma_vos^2 = sigma_vt12^2 + sigma_vt34^2 (gm3/gm1)^2 + sigma_vt910^2 (gm10/gm1)^2

with sigma(dVT) = sqrt(2) AVT / sqrt(WL) and the kit's AVT of 5.86 mV um
(pfet_01v8) and 3.36 mV um (nfet_01v8). The pair
keeps 70 um² per device, which fixes its own term at 0.99 mV. Its length was cut
to 0.5 um because the pfet_01v8 gm/ID flattens near 15 to 17 at tt whatever
the width (the shoulder in ``sizing/gmid.png``), and the shorter device gives
gm1 = 337 uS per side at tt against 295 uS at L = 1 um, which shrinks both
scaled terms. The sinks are at gm/ID of about 14 with 135 um² each, and the
mirror at gm/ID of about 15 with 36 um² each. The mirror was pfet_01v8_lvt
(AVT 10.9 mV um) with 54 um² until it moved to pfet_01v8 for headroom (see the
mirror diode node below). The lower AVT let its length fall from 1.5 to 1 um for
a higher mirror pole, at a term of 0.6 mV instead of 0.45 mV at 1.5 um.

.. list-table:: Offset budget, ``offset`` deck without mismatch, single-corner runs, schematic
   :header-rows: 1

   * - Corner
     - pair_term_mv
     - sink_term_mv
     - mirror_term_mv
     - budget (rss), mV
     - systematic vos_mv
   * - tt_027C_1v80
     - 0.99
     - 0.51
     - 0.61
     - 1.27
     - -0.013
   * - ss_n40C_1v62
     - 0.99
     - 0.49
     - 0.60
     - 1.26
     - -0.068
   * - ss_125C_1v62
     - 0.99
     - 0.50
     - 0.59
     - 1.26
     - -0.023
   * - ff_125C_1v98
     - 0.99
     - 0.50
     - 0.59
     - 1.26
     - 0.056

With mismatch, 40 seeds at tt_027C_1v80 (row ota_offset, ``signoff sim ...
offset --corner tt_027C_1v80``, schematic) give a sigma of 1.15 mV and a mean
of -0.31 mV, against the 2.5 mV limit and the 1.5 mV stretch of the
specification. With the lvt mirror the systematic offset was 0.56 mV at
ff_125C_1v98, where the left pmos cascode left saturation.

Swing limits
~~~~~~~~~~~~

The output stays in the linear range while both output stacks are saturated
(Lecture 35: Folded cascode opamp, the swing limits)::

    V(fold) + Vdsat(ncasc) < Vout < vdd - Vsd(mirror) - Vdsat(pcasc)

The sink drain sits at V(fold) = Vdsat(sink) + 0.09 V, set by vbnc, and the
mirror at Vsd(mirror) = Vdsat(mirror) + 0.10 to 0.15 V, set by vbpc. The triode
device on top of the vbpc replica makes the mirror's drop follow its Vdsat from
cold to hot, which a diode or a poly resistor did not
(``doc/notes/cascode-bias-tracking.md``). It was sized for the lvt mirror, whose
Vdsat is higher, so the pfet_01v8 mirror keeps 0.10 V (ss_n40C_1v62) to 0.15 V
(ff_125C_1v98) above its Vdsat. A wider triode device that gives part of this
to the pmos cascode lowered the gain (``doc/notes/swing-hot-corner.md``).

.. list-table:: Output stacks at out = 0.8 V, right branch, operating point, schematic
   :header-rows: 1

   * - Corner
     - V(fold)
     - Vdsat ncasc
     - lower limit
     - Vsd mirror
     - Vdsat pcasc
     - upper limit
   * - ss_n40C_1v62
     - 0.184
     - 0.051
     - 0.24
     - 0.181
     - 0.075
     - 1.36
   * - ss_125C_1v62
     - 0.256
     - 0.086
     - 0.34
     - 0.248
     - 0.116
     - 1.26

.. list-table:: ``swing`` deck, lowest gain over out = 0.4 to 1.2 V and slowest slew, single-corner runs, schematic, CL = 3.2 pF (an earlier design; the gain does not depend on CL, and the slew with 4.0 pF is given under Slew)
   :header-rows: 1

   * - Corner
     - gain_db (lowest)
     - rising slew (V/us)
     - falling slew (V/us)
   * - tt_027C_1v80
     - 69.1
     - 4.07
     - 4.04
   * - ss_n40C_1v62
     - 72.3
     - 3.73
     - 3.75
   * - ss_125C_1v62
     - 60.6
     - 3.58
     - 3.51
   * - ff_125C_1v98
     - 60.8
     - 4.43
     - 4.34

The locked row (60 dB at ss_n40C_1v62) holds with 12 dB to spare, and the
row at ss_125C_1v62 with 0.6 dB. At 125 C the lowest gain is at out = 0.4 V,
where the right nmos cascode keeps 0.06 V above Vdsat. The top of the swing
gives 67.6 dB at out = 1.2 V there, because the pfet_01v8 mirror has about four
times the output resistance of the lvt mirror that limited it before
(``doc/notes/swing-hot-corner.md``).

Slew
~~~~

The slew limit is min(I0, 2 I2)/C (Lecture 35: Folded cascode opamp, the slew
slide), and with I2 = I0/4 it is 2 I2 = 20 uA that sets it. The ``swing`` deck
steps the output by 0.4 V in an integrator loop (Cf = 2.8 pF behind the Cf
output gate, 0.3 pF on the summing node, a 2.8 pF kick capacitor), so the OTA
drives CL = 4.0 pF, 70 fF of pin and latch load and Cf in series with 3.1 pF,
about 5.5 pF in all, and the formula gives 3.6 V/us. The deck measures 3.20 V/us at
ss_n40C_1v62 and 3.02 V/us at ss_125C_1v62 (slowest edge, 20 % to 80 %,
single-corner runs with CL = 4.0 pF, schematic). The plan's 5 V/us target is
not met and has no limit. In the integrator's own hold configuration the
load is about 4.3 pF, or 4.6 V/us, and the largest step that the OTA makes is
50 mV a tap, which takes about 15 ns of the 440 ns of p2e.

Tail headroom
~~~~~~~~~~~~~

With both inputs at 0 V the common source sits at Vsg of the pair, 1.10 V at
ss_n40C_1v62 and 0.95 V at tt_027C_1v80. The wide, short pair runs near weak
inversion, so its Vsg is lower than the 1.25 V the plan assumed, which leaves
the tail more room.

.. list-table:: ``ota_op`` deck, inputs at 0 V, out = 0.8 V, single-corner runs, schematic
   :header-rows: 1

   * - Corner
     - tail_headroom_v
     - casc_margin_v
     - sink_margin_v
     - pcasc_margin_v
     - diode_node_v
   * - tt_027C_1v80
     - 0.67
     - 0.45
     - 0.086
     - 0.75
     - 0.73
   * - ss_n40C_1v62
     - 0.37
     - 0.19
     - 0.084
     - 0.93
     - 0.43
   * - ss_125C_1v62
     - 0.64
     - 0.35
     - 0.094
     - 0.56
     - 0.69
   * - ff_125C_1v98
     - 1.03
     - 0.74
     - 0.087
     - 0.51
     - 1.08

Mirror diode node
~~~~~~~~~~~~~~~~~

The diode node is vdd - Vsg(mirror). It must stay above Vdsat(sink) +
Vdsat(ncasc) + 0.1 V, about 0.25 V, at ss_n40C_1v62, and Vsg(mirror) must
exceed Vsd(mirror) + Vdsat(pcasc) at ff_125C_1v98, where thresholds are
lowest. The lvt mirror met the first with room (0.84 V) but not the second: its
Vsg fell to 0.34 V at ff_125C_1v98, the left pmos cascode ran in triode
(pcasc_margin_v = -0.05 V), and the systematic offset rose to 0.56 mV.

The pfet_01v8 mirror runs at gm/ID of about 18 at ss_n40C_1v62, near weak
inversion, so its Vsg there is about 1.19 V and the diode node sits at 0.43 V,
which leaves the left nmos cascode 0.19 V above Vdsat. Its threshold falls far
less with temperature than the lvt device's, so at ff_125C_1v98 the left pmos
cascode keeps 0.51 V above Vdsat (``doc/notes/lvt-mirror-headroom-hot.md``).

Loop poles
~~~~~~~~~~

The ``loop`` bench breaks the integrator loop at the OTA's inverting input and
injects voltage and current there (Middlebrook's double injection), with the
array's switches, Cf, the summing node's load and CL in place. It runs the
hold configuration (p1, top plates on vss) and the transfer configuration (p2,
top plates on the summing node) at vint from vcm - 0.4 V to vcm + 0.4 V and
prints the worst phase margin with where it was found. The phase margin sets
CL. With the lvt mirror, 2.8 pF gave 58.0 deg at ff_125C_1v98 and CL was
raised to 4.0 pF (``doc/notes/phase-margin-ff-hot.md``). The shorter pfet_01v8
mirror has a higher pole, and with 32 units (3.2 pF) the worst CI corner was
ss_n40C_1v62 at 66.6 deg (table below), where the Cf output gate's resistance
peaks. The crossings then showed 61.2 deg at ss_n40C_1v62_lowrc on the extracted
core, where every MIM capacitor is about a fifth smaller than at the high-cap CI
corner, so CL went back to 40 units (``doc/notes/phase-margin-low-cap-crossing.md``).
The figures of the final 40-unit design on the schematic and the extracted core
are in the README's results.

.. list-table:: ``loop`` deck, worst over both configurations and vint = 0.4 to 1.2 V, CL = 3.2 pF (an earlier design), single-corner runs, schematic
   :header-rows: 1

   * - Corner
     - pm_deg (worst)
     - crossover there (MHz)
     - at vint (V), in hold
   * - tt_027C_1v80
     - 69.9
     - 12.9
     - 1.10
   * - ss_n40C_1v62
     - 66.6
     - 13.8
     - 0.85
   * - ss_125C_1v62
     - 71.3
     - 9.7
     - 0.95
   * - ff_125C_1v98
     - 68.5
     - 12.6
     - 1.20

Open-loop figures
~~~~~~~~~~~~~~~~~

.. list-table:: ``ota_ac`` deck, out = 0.8 V, CL = 4.0 pF plus 70 fF, single-corner runs, schematic
   :header-rows: 1

   * - Corner
     - gain_db
     - ugf_mhz
     - open_phase_margin_deg
     - core_current_ua
   * - tt_027C_1v80
     - 75.0
     - 12.4
     - 72.9
     - 99.4
   * - ss_n40C_1v62
     - 75.7
     - 13.0
     - 73.5
     - 95.8
   * - ss_125C_1v62
     - 73.8
     - 9.1
     - 74.9
     - 99.1
   * - ff_125C_1v98
     - 73.3
     - 12.3
     - 70.6
     - 102.2

Both output stacks limit the gain. They run their sink and mirror close to
saturation for swing, so gm/gds of the sinks is about 54 at tt. The pfet_01v8
mirror has about four times the output resistance of the lvt mirror it
replaced, which added 2 to 3 dB, and the pmos cascodes are 2 um long to hold
the gain above 73 dB.

Noise
~~~~~

.. list-table:: ``noise`` deck, input-referred, 1 kHz to 1 MHz, .noise, single-corner run, schematic
   :header-rows: 1

   * - Corner
     - vn_uvrms
     - sinks
     - pair
     - mirror
   * - tt_027C_1v80
     - 26.1
     - 22.8
     - 10.2
     - 7.4

The sinks' flicker noise dominates, as planned, and every other group stays
below 1 uVrms. The integrator is clocked, so these figures are an estimate
from .noise of the OTA alone. The row is judged at tt_027C_1v80 only.
Single-corner runs of the same deck give 21.5, 31.3 and 30.8 uVrms at
ss_n40C_1v62, ss_125C_1v62 and ff_125C_1v98.

Capacitor array and switches
----------------------------

Every capacitor is cap_mim_m3_1 built from one unit, a 6.92 um square of
100 fF (2 fF/um² with the kit's edge growth). The input capacitors are Cu, 2 Cu
and 4 Cu, so a code of magnitude m puts m Cu, at most 0.7 pF, on the input
plate. Cf is 28 Cu = 2.8 pF, so each tap adds m Cu (vin - vcm) / Cf to vint, and
eight taps of +7 at vin - vcm = 0.2 V give the full 0.4 V of swing. The unit
is the smallest whose kT/C and bottom-plate parasitic the accumulation budget
allows: by hand, kT/C on the 0.7 pF of a full code is 77 uVrms at the plate,
or 19 uVrms at vint after the 0.25 charge ratio, and about 0.08 mV over eight
taps with both phases counted, against the 2.5 mV budget. vth gets 1 pF and
vcm 2 pF of decoupling from the same unit: the latch kicks vth, behind its
10 kOhm source, at every strobe, and the array draws up to 0.7 pF of charge
from vcm at each phase edge.

.. list-table:: Switches, their worst on-resistance over the signal range, ``sizing/switch_ron.py``
   :header-rows: 1

   * - Switch
     - Devices (W / L, um)
     - Signal range
     - tt_027C_1v80
     - ss_n40C_1v62
     - ff_125C_1v98
   * - input plate to vin or vcm (6 gates), Cf output plate tie to vcm
     - nfet_01v8_lvt 2 / 0.15, pfet_01v8_lvt 4 / 0.35
     - 0.4 to 1.2 V
     - 2.05 kOhm
     - 7.70 kOhm
     - 1.12 kOhm
   * - Cf output plate to vint, park of vint on vcm
     - nfet_01v8_lvt 4 / 0.15, pfet_01v8_lvt 8 / 0.35
     - 0.4 to 1.2 V
     - 0.96 kOhm
     - 3.41 kOhm
     - 0.54 kOhm
   * - top plates to vss or to the summing node, Cf summing plate
     - nfet_01v8_lvt 1 / 0.15
     - -0.1 to 0.1 V
     - 0.81 kOhm
     - 0.83 kOhm
     - 0.85 kOhm

.. image:: ../sizing/switch_ron.png
   :width: 100%

The input plates swing with vin over 0.6 to 1.0 V, and the plot shows the
reason for lvt on both halves of the transmission gates: at ss_n40C_1v62 the
nMOS and the pMOS both fade near 0.85 V, and the plain devices would leave a
gap there. The worst 7.70 kOhm against the 0.4 pF of bit 2 and its wiring is a
time constant of 3.1 ns, which the 390 ns of p1e settles a hundred times
over. The pair of the Cf tie (n 2 / p 4, 7.7 kOhm worst) settles 2.8 pF to
0.1 mV in 8.3 time constants, 180 ns, inside p1.

The top-plate switches sit at the summing node, which the OTA's pmos pair keeps
near 0 V, so a lone 1 um nMOS gives 0.8 kOhm at every corner, a time constant
of 0.6 ns against 0.7 pF, with little channel charge. Each has a half-size
dummy with source and drain tied, on the side that floats after its release,
which takes back half of its channel charge. The switch to the summing node
opens with both of its sides holding charge, so it has a half-size dummy on the
top plate as well. Without it the top plate's half of the charge was wiped by
the next p1e and cost 0.36 mV a tap at tt. The Cf output gate lies inside
the integrator loop; its 3.4 kOhm at ss_n40C_1v62 in series with Cf puts a
zero near 17 MHz, and the ``loop`` bench, which holds these switches, gives the
phase margin with it.

Latch
-----

A StrongARM latch with an nfet_01v8_lvt input pair and a NAND set-reset latch.
The review case on its offset gave the latch a budget of 3 mV sigma. The pair
is 10 um by 1 um: with the kit's AVT of 5.46 mV um for nfet_01v8_lvt,
sigma(dVT) = sqrt(2) 5.46 / sqrt(10) = 2.44 mV. The regenerative nMOS (1 / 0.5) add
about 0.05 mV per mV of their own mismatch at the input, and the pMOS less than
0.01 mV per mV, so the pair's term dominates. The tail is a weak 0.42 / 2
device: the pair stays near weak inversion during the integration phase, where
its gm/ID is highest and its gate charge smallest. Each input has a clocked
dummy of the pair's device (1.8 / 1) with source and drain on clk, which gives
back on the rising strobe about the gate charge that the pair draws before the
decision; its width nulls the trip shift at tt_027C_1v80 and ss_n40C_1v62. Two
minimum inverters on each side keep the load of setb and resetb the same at
every strobe: the set-reset latch on those nodes directly gave 12 mV of
hysteresis.

The deck walks vint in 0.5 mV steps from 20 mV below vth to 20 mV above and
back, one step a strobe, and takes the trip point half-way between the steps
where the decision changes, so a trip_mv of +-0.25 mV is the resolution. Over 40 mismatch seeds at tt_027C_1v80
(row latch_offset of the CI run of 2026-12-25 on commit 3248725) the trip point has a sigma of 2.50 mV
and a mean of 0.66 mV, from -3.25 to 6.25 mV, against the 3 mV budget; the
pair's area alone predicts 2.44 mV.

.. list-table:: ``latch`` deck, vth = 1.0 V behind 10 kOhm, CI run of 2026-12-25 on commit 3248725, schematic
   :header-rows: 1

   * - Corner
     - trip_mv
     - hysteresis_mv
     - decide_ns
     - kick_mv
     - idle_na
   * - tt_027C_1v80
     - 0.25
     - 0.00
     - 5.73
     - 16.7
     - 8.7
   * - ss_n40C_1v62
     - -0.25
     - 0.00
     - 7.88
     - 13.5
     - 6.5
   * - ss_125C_1v62
     - 0.25
     - 0.00
     - 9.44
     - 12.3
     - 29.9
   * - ff_125C_1v98
     - -0.25
     - 0.00
     - 5.56
     - 18.9
     - 711.5

Drive
-----

korrmac_drive turns the logic's outputs into switch gate voltages with kit
standard cells (sky130_fd_sc_hd) at transistor level. Each control gets an
inv_1 input stage, an inverter for the nMOS gate and one more for the pMOS
gate, so the pMOS half of a gate, and a top-plate dummy, always follows its
nMOS half by one stage. inv_4 drives the top-plate switch to vss and to the
summing node, whose turn-off sets the sampling instant, and the Cf output gate;
inv_2 drives the input gates and the dummies; inv_8 drives the park and tie
gates, which load their node with the widest devices. The phases from outside
keep their breaks at least 10 ns ahead of their makes, so the array switches
need no delay of their own. The Cf switches break and make on the same phase
edge: each is the NAND of its control and a copy delayed by eight
clkdlybuf4s50_1 cells, the slowest kit delay cell that runs at every corner,
so it turns off at once and on only after the delay line. The latch strobe
goes through buf_4 and wake through buf_2.
