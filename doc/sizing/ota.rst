OTA and bias sizing
===================

The OTA is a single-ended folded cascode with a pfet_01v8 input pair, nfet_01v8
folding sinks and cascodes, and a wide-swing output mirror with its cascodes in
pfet_01v8_lvt. The tail carries I0 = 40 uA, each sink I0/2 + I2 = 30 uA and
each output branch I2 = 10 uA. The bias generator turns the 10 uA reference
into the four gate voltages and draws 40 uA from vdd. The devices were sized
from the gm/ID tables in ``sizing/tables`` (``sizing/gmid.py``, Vds magnitude 0.4 V)
and then adjusted in simulation.

Every figure below is from the schematic netlist (``blocks/korrmac_ota.spice``,
``blocks/korrmac_bias.spice``, ``blocks/korrmac_core.spice``), each bench run
alone with ``signoff sim`` at the corner named, and the operating points from
the same netlist in a plain ngspice operating point at that corner. No extracted
netlist has been simulated yet.

Sizes
-----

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
     - pfet_01v8_lvt
     - 2 x 18 / 1.5
     - 54
     - 12.0 / 10.6
   * - pmos cascodes (each side)
     - pfet_01v8_lvt
     - 2 x 54 / 2
     - 216
     - 15.1 / 13.3
   * - load CL
     - cap_mim_m3_1
     - 28 x 6.92 / 6.92
     - 
     - 2.8 pF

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
rather than two unrelated references. The supply current of the
core is 99.4 uA at tt_027C_1v80 (``ota_ac``), 95.8 uA at ss_n40C_1v62,
99.1 uA at ss_125C_1v62 and 102.2 uA at ff_125C_1v98.

Offset-aware sizing
-------------------

The input-referred offset is set by three matched pairs, each scaled by its
transconductance relative to the input pair (Lecture 35: Folded cascode opamp,
the offset slide)::

    sigma_vos^2 = sigma_vt12^2 + sigma_vt34^2 (gm3/gm1)^2 + sigma_vt910^2 (gm10/gm1)^2

with sigma(dVT) = sqrt(2) AVT / sqrt(WL) and the kit's AVT of 5.86 mV um
(pfet_01v8), 3.36 mV um (nfet_01v8) and 10.9 mV um (pfet_01v8_lvt). The pair
keeps 70 um² per device, which fixes its own term at 0.99 mV. Its length was cut
to 0.5 um because the pfet_01v8 gm/ID flattens near 15 to 17 at tt whatever
the width (the shoulder in ``sizing/gmid.png``), and the shorter device gives
gm1 = 337 uS per side at tt against 295 uS at L = 1 um, which shrinks both
scaled terms. The sinks are at gm/ID of about 14 with 135 um² each, and the
mirror at gm/ID of about 12 with 54 um² each. A larger mirror lowers its own
term but moves the mirror pole towards the crossover at ff_125C_1v98.

.. list-table:: Offset budget, ``offset`` deck, schematic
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
     - 0.74
     - 1.34
     - 0.11
   * - ss_n40C_1v62
     - 0.99
     - 0.49
     - 0.74
     - 1.33
     - 0.01
   * - ss_125C_1v62
     - 0.99
     - 0.50
     - 0.78
     - 1.36
     - 0.10
   * - ff_125C_1v98
     - 0.99
     - 0.50
     - 0.71
     - 1.32
     - 0.56

With mismatch, 40 seeds at tt_027C_1v80 (``signoff sim ... offset --samples 40``)
give a sigma of 1.14 mV and a mean of -0.35 mV, against the 2.5 mV limit and
the 1.5 mV stretch of the specification. The larger systematic offset at
ff_125C_1v98 comes from the left pmos cascode, which leaves saturation there
(see the mirror diode node below).

Swing limits
------------

The output stays in the linear range while both output stacks are saturated
(Lecture 35: Folded cascode opamp, the swing limits)::

    V(fold) + Vdsat(ncasc) < Vout < vdd - Vsd(mirror) - Vdsat(pcasc)

The sink drain sits at V(fold) = Vdsat(sink) + 0.09 V, set by vbnc, and the
mirror at Vsd(mirror) = Vdsat(mirror) + 0.08 V, set by vbpc. The triode device
on top of the vbpc replica makes the mirror's drop follow its Vdsat from cold to
hot, which a diode or a poly resistor did not (``doc/notes/cascode-bias-tracking.md``).

.. list-table:: Output stacks at out = 0.8 V, operating point, schematic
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

.. list-table:: Lowest small-signal gain over out = 0.4 to 1.2 V, ``swing`` deck, schematic
   :header-rows: 1

   * - Corner
     - gain_db (lowest)
     - at 0.4 V
     - at 0.8 V
     - at 1.2 V
   * - tt_027C_1v80
     - 67.6
     - 67.6
     - 72.0
     - 71.4
   * - ss_n40C_1v62
     - 69.2
     - 70.0
     - 72.2
     - 69.2
   * - ss_125C_1v62
     - 59.3
     - 60.0
     - 71.1
     - 59.3
   * - ff_125C_1v98
     - 60.2
     - 60.2
     - 71.1
     - 71.5

The locked row (60 dB at ss_n40C_1v62) holds with 9 dB to spare. The design
target of 60 dB at ss_125C_1v62 is missed by 0.7 dB at the top of the swing
(``doc/notes/swing-hot-corner.md``).

Slew
----

The slew limit is min(I0, 2 I2)/C (Lecture 35: Folded cascode opamp, the slew
slide), and with I2 = I0/4 it is 2 I2 = 20 uA that sets it. The ``swing`` deck
steps the output by 0.4 V in an integrator loop (Cf = 2.8 pF behind 5 kOhm,
0.3 pF on the summing node, a 2.8 pF kick capacitor), so the OTA drives CL,
70 fF of pin and latch load and Cf in series with 3.1 pF, about 4.3 pF in all,
and the formula gives 4.6 V/us. The deck measures 4.10 V/us at ss_n40C_1v62,
3.79 V/us at ss_125C_1v62, 4.42 V/us at tt_027C_1v80 and 4.45 V/us at
ff_125C_1v98 (slowest edge, 20 % to 80 %). In the integrator's own hold
configuration the load is about 3.1 pF, or 6.4 V/us.

Tail headroom
-------------

With both inputs at 0 V the common source sits at Vsg of the pair, 1.10 V at
ss_n40C_1v62 and 0.95 V at tt_027C_1v80. The wide, short pair runs near weak
inversion, so its Vsg is lower than the 1.25 V the plan assumed, which leaves
the tail more room.

.. list-table:: ``ota_ac`` deck, inputs at 0 V, out = 0.8 V, schematic
   :header-rows: 1

   * - Corner
     - tail_headroom_v
     - casc_margin_v
     - sink_margin_v
     - pcasc_margin_v
     - diode_node_v
   * - tt_027C_1v80
     - 0.67
     - 0.94
     - 0.086
     - 0.26
     - 1.22
   * - ss_n40C_1v62
     - 0.37
     - 0.61
     - 0.086
     - 0.52
     - 0.84
   * - ss_125C_1v62
     - 0.64
     - 0.78
     - 0.095
     - 0.14
     - 1.12
   * - ff_125C_1v98
     - 1.03
     - 1.30
     - 0.087
     - -0.05
     - 1.64

Mirror diode node
-----------------

The diode node is vdd - Vsg(mirror). With the lvt mirror it is 0.84 V at
ss_n40C_1v62, far above Vdsat(sink) + Vdsat(ncasc) + 0.1 V = 0.25 V, so the
left nmos cascode keeps 0.61 V of margin there. At the hot corners the lvt
threshold falls instead, and at ff_125C_1v98 Vsg(mirror) is only 0.34 V, less
than Vdsat(mirror) + Vdsat(pcasc) = 0.32 V plus any margin. The left pmos
cascode then runs in triode (pcasc_margin_v = -0.05 V). The right branch, which
sets the gain, keeps 0.79 V of margin, and the cost is the systematic offset
and the lower mirror pole at that corner
(``doc/notes/lvt-mirror-headroom-hot.md``).

Loop poles
----------

The hold configuration (Cf = 2.8 pF through 5 kOhm from out to inn, 0.3 pF on
inn, beta about 0.9) and the transfer configuration (1.0 pF on inn, beta about
0.74) were checked with a stand-in loop deck kept outside the project, which
measures the loop gain by Middlebrook's voltage and current injection at inn.
The mirror pole is the -3 dB point of v(diode)/v(inn), and the folding pole
that of v(fold_right)/v(inn) referred to 1 MHz. These are schematic figures
from a stand-in; the project's own loop bench is separate and was not run here.

.. list-table:: Hold (beta 0.9) and transfer (beta 0.74), stand-in loop deck, schematic
   :header-rows: 1

   * - Corner
     - mirror pole (MHz)
     - folding pole (MHz)
     - hold crossover (MHz)
     - crossover / mirror pole
     - hold PM (deg)
     - transfer PM (deg)
     - transfer tau (ns)
   * - tt_027C_1v80
     - 82
     - 142
     - 13.1
     - 0.16
     - 74.9
     - 72.4
     - 16.1
   * - ss_n40C_1v62
     - 98
     - 151
     - 13.8
     - 0.14
     - 77.4
     - 73.3
     - 15.1
   * - ss_125C_1v62
     - 69
     - 113
     - 10.1
     - 0.15
     - 76.7
     - 75.0
     - 21.1
   * - ff_125C_1v98
     - 47
     - 116
     - 12.0
     - 0.26
     - 66.2
     - 66.4
     - 17.4

The crossover stays at 0.14 of the mirror pole at the cold corner, well under
0.45, and the transfer settling time constant at ss_125C_1v62 is 21 ns against
30 ns. The smallest margin is at ff_125C_1v98, where the mirror pole is lowest.
CL was raised from 2.4 pF to 2.8 pF to keep 66 deg there before extraction.

The same hold network driven from inp (the noise gain) peaks by less than
0.01 dB at tt_027C_1v80 and by 0.7 dB at ff_125C_1v98, which agrees with these
margins. A charge step into the summing node gives a different picture: the
output first moves the wrong way and then overshoots its final value by about
30 % before it settles to 1 % within 55 ns at tt_027C_1v80 and 80 ns at
ff_125C_1v98. That shape comes from the feedforward path through Cf, a
right-half-plane zero near the crossover, and not from the loop's damping, so a
loop bench that judges margin from a charge step will read it as low.

Open-loop figures
-----------------

.. list-table:: ``ota_ac`` deck, out = 0.8 V, CL plus 70 fF, schematic
   :header-rows: 1

   * - Corner
     - gain_db
     - ugf_mhz
     - open_phase_margin_deg
   * - tt_027C_1v80
     - 72.0
     - 17.2
     - 62.8
   * - ss_n40C_1v62
     - 72.2
     - 18.1
     - 66.0
   * - ss_125C_1v62
     - 71.1
     - 12.7
     - 65.7
   * - ff_125C_1v98
     - 71.1
     - 15.4
     - 54.2

Both output stacks limit the gain. They run their sink and mirror close to
saturation for swing, so gm/gds of the sinks is about
54 and of the mirror about 21 at tt, and the pmos cascodes are 2 um long to
hold the gain above 71 dB.

Noise
-----

.. list-table:: ``noise`` deck, input-referred, 1 kHz to 1 MHz, .noise, schematic
   :header-rows: 1

   * - Corner
     - vn_uvrms
     - sinks
     - pair
     - mirror
   * - tt_027C_1v80
     - 25.7
     - 22.8
     - 10.2
     - 6.1
   * - ss_n40C_1v62
     - 21.2
     - 18.8
     - 8.4
     - 4.9
   * - ss_125C_1v62
     - 31.0
     - 27.2
     - 12.5
     - 8.1
   * - ff_125C_1v98
     - 30.5
     - 26.7
     - 12.4
     - 7.8

The sinks' flicker noise dominates, as planned, and every other group stays
below 1 uVrms. The integrator is clocked, so these figures are an estimate
from .noise of the OTA alone.
