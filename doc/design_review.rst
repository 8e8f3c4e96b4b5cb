Design review
=============

The plan was reviewed against the specification before design work began, and reviewed again after its fixes. Every finding below led to a fix in the plan, and each has a bench or a run that shows whether the fix holds. Rows named here are rows of the sign-off configuration. A row that is not met, and a test that is not built yet, stand in the pending list under the name given here.

First round
-----------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - A common mode of 0.5 V at the pfet_01v8 pair drives the tail into triode at ss_n40C_1v62, and I0 falls from 40 uA to under 10 uA.
     - blocker
     - The integrator is referred to ground. The OTA's non-inverting input, the top plates and the summing-node reset are vss, and Cf is reset passively between vss and vcm while vint is parked on vcm.
     - ``ota_op.tail_headroom_v`` at every corner (row ``tail_headroom``), beside ``ota_ac.gain_db``
   * - R2
     - A pfet_01v8 output mirror leaves its diode node near 0.15 V at ss_n40C_1v62, under what the left cascode and sink need.
     - blocker
     - Mirror and PMOS cascodes in pfet_01v8_lvt, diode node at least Vdsat,sink + Vdsat,casc + 0.1 V. The mirror later moved to pfet_01v8 at gm/ID of 15 to 18, where its diode node sits at 0.43 V at ss_n40C_1v62 (F3).
     - ``ota_op.casc_margin_v`` and ``ota_op.sink_margin_v`` at every corner, and the offset bench without mismatch (``offset.vos_mv``, row ``ota_systematic_offset``)
   * - R3
     - Top plates and input gates released on one edge at the end of p2 put code- and input-dependent charge on Cf, 7 to 10 mV over a frame of code -7.
     - major
     - p2e falls 10 ns before p2 and drives the top-plate-to-summing-node switch.
     - ``frame.sign_skew_mv``, the difference of the errors of two frames that both end at +0.4 V, one of code +7 at vin = 1.0 V and one of code -7 at vin = 0.6 V, at ss_n40C_1v62 and ff_125C_1v98 (row ``sign_skew``)
   * - R4
     - StrongARM kickback dips vth behind its 10 kOhm source by more than 0.1 V during a decision.
     - major
     - 1 pF of MIM on vth inside the cell.
     - ``latch.trip_mv`` at every corner with vth behind 10 kOhm (row ``latch_trip``), and ``patterns.wake_errors`` with frames 15 mV either side of vth
   * - R5
     - The gate between Cf and vint sits inside the loop and reaches about 60 kOhm at vint near 0.95 V at ss_n40C_1v62, costing more than 25 degrees.
     - major
     - The cfo gate is sized for at most 5 kOhm over 0.4 to 1.2 V at that corner (3.4 kOhm simulated).
     - ``loop.pm_deg``, worst of the hold and transfer configurations with vint from 0.4 to 1.2 V in 50 mV steps, at every corner
   * - R6
     - At ss_125C_1v62 the output stacks at gm/ID of about 7 need more than 0.4 V, so the output leaves saturation within vcm +- 0.4 V.
     - major
     - Sinks and mirror at higher gm/ID (see S4), and the swing held at ss_125C_1v62 as well.
     - ``swing.gain_db`` at ss_125C_1v62 (row ``output_swing_hot``) and ``frame.error_mv`` there
   * - R7
     - The reset step moved vint by up to 0.78 V and the top plates kicked a mid-rail reference by 140 fC.
     - minor
     - Closed by the fix of R1.
     - ``frame.restart_spread_mv``, the spread of the restart levels before p2 of slot 0 after rst_n and after frames of +0.4, -0.4 and +0.4 V, at every corner (row ``restart_spread``)
   * - R8
     - The finite-gain term was taken about the wrong level.
     - minor
     - With the reset to vcm the term is about 1 V over the gain, 0.25 mV at 72 dB.
     - ``model.gain_term_mv``, the finite-gain part of the model's +0.4 V frame, at every corner beside ``frame.error_mv``, with the model held to the transistors by row ``model_agreement``
   * - R9
     - The noise basis assumed low-gm sinks, while the sinks carry I0/2 + I2 and their flicker noise dominates.
     - minor
     - The sinks get the area.
     - ``noise.vn_uvrms`` at tt with the largest device contributions printed

Second round
------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - S1
     - At I2 = 20 uA the lvt mirror needed about 135 um^2 a device for its offset term, which put its pole near 28 MHz and left about 62 degrees in hold.
     - major
     - I2 = I0/4 = 10 uA, so the mirror meets its term with about 35 um^2 and its pole sits near 45 MHz.
     - ``offset.pair_term_mv``, ``offset.sink_term_mv`` and ``offset.mirror_term_mv`` at tt, ``loop.pm_deg`` at ss_n40C_1v62, and ``loop.pm_deg`` at the ss_n40C_1v62_lowrc and ff_n40C_1v98 crossings (crossings/crossings.md)
   * - S2
     - The summing node floated through the reset, so vint restarted tens of mV off after power-up or an overloaded frame.
     - major
     - The summing node is tied to vss through cfs during the reset and while rst_n is low, and is released alone at p1e.
     - ``startup.settle_us`` at every corner, from the supply ramp and from vint forced to 0 V before rst_n rises
   * - S3
     - Opening the cfo gate and cfs on one edge carried charge of the last frame into the next.
     - major
     - The reset order of the plan, with every break before its make in korrmac_drive.
     - ``frame.restart_spread_mv`` at every corner (row ``restart_spread``), and ``model.delta_mv`` over every restart and every tap of the same frames (row ``model_agreement``)
   * - S4
     - Both output stacks needed more than 0.35 V at 125 C at gm/ID of about 10.
     - minor
     - Sinks at gm/ID of about 13, cascodes at 18 or more, mirror at about 12.
     - ``swing.gain_db`` at ss_125C_1v62 (row ``output_swing_hot``), the 125 C crossings at 1.62 V (crossings/crossings.md, first missed at ff, sf and fs, met at every crossing since F3), and ``frame.error_mv`` at ss_125C_1v62

Cases from a later reading of the plan
--------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - L1
     - The latch's random offset had no budget. A usual input pair of 2 um by 0.15 um has an offset sigma of about 8.7 mV, so a frame 15 mV from vth would be decided wrongly about once in 17.
     - major
     - A latch offset budget of 3 mV sigma. The nfet_01v8_lvt pair is 10 um by 1 um, 2.4 mV sigma by its area.
     - ``latch.trip_mv`` over 40 mismatch seeds at tt (row ``latch_offset``)
   * - L2
     - The release of rst_n had no timing, so the user and the cell could count different slots as slot 0.
     - major
     - Slot 0 is the slot of the first p1 rise after rst_n rises, and rst_n must rise while p1 is low, at least 20 ns before that edge.
     - The frame, pattern and start-up benches release rst_n 48 ns before a p1 rise. The logic bench (tests/logic/korrmac_ctrl_tb.sv, row ``logic_bench``) releases rst_n at 7 points across the slot while p1 is low, 5, 30, 460, 480, 600, 945 and 990 ns into it, and checks every output through the next three frames against the README's timing, with slot 0 as the slot of the first p1 rise after the release

Review of the first cut
-----------------------

The first cut was read block by block and run from a clean clone, and its frame waveforms were read at ss_n40C_1v62. The cell worked at every corner on the schematic.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - F1
     - Nothing in CI printed the pending list, so a CI log did not show what was open.
     - major
     - ``make signoff`` prints signoff/pending after the verdicts of every configuration, also when a run fails.
     - The CI log of ``make test``
   * - F2
     - The break-before-make bench ran nowhere, so a change of the drivers was never checked at a corner.
     - minor
     - The ``drive`` bench runs in the main configuration at every corner.
     - Rows ``bbm_reset``, ``bbm_top_plates`` and ``bbm_input_plates`` (every break at least 1 ns ahead of its make) and ``drive_decode``, ``drive_sequence`` and ``drive_reset_state`` (no errors), at every corner and at the crossings
   * - F3
     - The left pmos cascode left saturation at ff_125C_1v98 (0.56 mV of systematic offset and a lower mirror pole), and the swing gain at ss_125C_1v62 was 59.3 dB.
     - major
     - The output mirror is pfet_01v8, 2 x 18 / 1 um a side, whose Vsg exceeds its Vdsat by far more than the lvt device's at the hot corners. CL stays at 4.0 pF, which the ss low-cap crossing needs.
     - Rows ``ota_systematic_offset`` and ``output_swing_hot``, ``ota_op.pcasc_margin_v`` at every corner, ``loop.pm_deg`` on the extracted core at every corner, and the hot 1.62 V crossings (``make crossings``)
   * - F4
     - The error with mismatch was unknown, while the OTA offset reaches vint about three times over.
     - major
     - None in the circuit, because offsets are untrimmed by specification. The spread is measured and stated.
     - Row ``frame_mismatch`` (stretch): one full-scale frame over 8 seeds at tt, beside the model's prediction, ``model.offset_gain`` times the sigma of row ``ota_offset`` (datasheet, Error with mismatch)
   * - F5
     - The README said that later commits changed no bench, while a bench script had changed.
     - minor
     - The results table comes from one CI run and names its commit, and says what the commits after it changed.
     - The README against that run's values.csv

Review of the output-mirror change
----------------------------------

The plan's blocks and budgets still describe the pfet_01v8_lvt mirror that F3 replaced. The plan is kept as it was reviewed, and the mirror of the design is the one given here and in the sizing document.

The change of F3 (a pfet_01v8 output mirror, and CL cut to 3.2 pF at the time) was reviewed against the specification and the plan by working its headroom, swing, offset, noise, start-up and phase margin through the CI corners and the crossings, with short decks on the kit's models and the project's benches. The review found no blocker or major fault. The diode node stays at 0.40 V or more (0.398 V at sf_n40C_1v62, the slowest pfet), the left nmos cascode keeps 0.17 V above Vdsat there, and the systematic offset stays within ±0.081 mV over ten corners.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - M1
     - With CL = 3.2 pF the hold phase margin on the extracted core at ss_n40C_1v62 with low cap was 61.2 degrees, against 65.3 before the change, because the load had been chosen on the high-cap CI corner alone.
     - minor
     - CL back to 40 units of 100 fF (65.7 degrees there in the review, 66.0 in the project's run).
     - ``loop.pm_deg`` at ss_n40C_1v62_lowrc in ``make crossings``, and ``doc/notes/phase-margin-low-cap-crossing.md``
   * - M2
     - The plan's slew target of 5 V/us is met at no corner (3.0 to 4.4 V/us in the ``swing`` deck), because min(I0, 2I2)/C leaves out the feedback network that the OTA also drives.
     - minor
     - None needed. With 2I2 = 20 uA and about 5.5 pF at vint the deck gives 3.0 V/us at ss_125C_1v62, and the largest step of 50 mV a tap takes about 15 ns of the 440 ns of p2e. The target has no row.
     - ``swing.slew_v_per_us`` at every corner and crossing (printed, not judged)

Review of the drawn cell
------------------------

The cell with its core drawn was run from a clean clone, its netlists, benches, model, layout script and documents were read, and it was run on frames, seeds and source impedances that CI does not use. Every row held as CI said. Nine findings followed.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - G1
     - ``make frame`` on a fresh clone stops because it does not build the layout, and ``make test`` needs Python packages that only the CI script installed.
     - major
     - ``frame`` depends on the layout, and the unit tests and the layout depend on a rule that installs requirements.txt.
     - ``make frame`` then ``make test`` on a fresh clone with an empty HOME
   * - G2
     - The layout picture showed a load of 4 by 8 units while the script draws 4 by 10.
     - minor
     - The picture is redrawn, in the same commit as any change of the layout.
     - The picture against ``make layout-png``
   * - G3
     - The two 8-seed figures of the frame's spread (6.42 and 2.23 mV) were unlucky draws, and the model's offset gain of 3.11 missed the measured 3.45.
     - major
     - The stretch row runs 16 seeds, ``make mismatch`` runs 40 and records them, and the model gains the term that was missing. During the reset the OTA drives its open-loop current into the park, and it flows out through the source impedance of vcm, so the cfo tie stores vcm plus that drop on Cf.
     - Row ``frame_mismatch``, doc/mismatch.md, ``model.offset_gain`` and ``model.park_conductance_us``
   * - G4
     - The fixed charge of the top plate's switch to the summing node set most of the nominal error, because half of it lands on the top plate, which p1e then resets.
     - major
     - A half-size dummy on the top side of that switch as well.
     - Row ``accumulation_error_nominal`` (1.0 mV) at every corner
   * - G5
     - Every reset returns about 2.8 pC to vcm, and behind 10 kOhm restart_spread reaches 9.61 mV.
     - major
     - Three attempts at taking the park's charge elsewhere missed (doc/notes/vcm-source-impedance.md). The Ports table limits the source of vcm to 2.2 kOhm, the largest that holds every row at every corner, and the frame bench prints the largest step of vcm.
     - Rows ``soft_vcm_error``, ``soft_vcm_restart``, ``soft_vcm_sign_skew`` and ``soft_vcm_wake`` at ss_n40C_1v62 and ff_125C_1v98 with vcm behind 2.2 kOhm, and ``frame.vcm_excursion_mv``
   * - G6
     - A bit that clears after a negative tap at vin = 1.0 V pulls the floating top plate to -0.195 V, and the off switch leaks the summing node (0.90 mV on a frame at ff_125C_1v98).
     - minor
     - top_gnd holds the top plate on vss from the fall of p2 to the rise of p1e.
     - Row ``code_change`` at ff_125C_1v98, the logic bench and the drive bench
   * - G7
     - The model gave the first tap's extra charge to the positive sign and separated frames of code +1 and -1 by 0.6 mV.
     - minor
     - A first-tap charge by sign, and a calibration of two frames that start with opposite signs.
     - Row ``model_agreement`` and ``model.sign_split_mv``
   * - G8
     - The README's results opened with a page of provenance.
     - minor
     - One sentence names the run, then the tables follow.
     - Reading
   * - G9
     - A bare ``make`` started the 20-minute crossings and rewrote the committed table.
     - minor
     - The default goal is the cheap build of the logic and the layout.
     - ``make -n`` on a clean clone

Review of the auto-zero plan
----------------------------

The plan of the auto-zero mode was worked through by hand and with single-device runs. The auxiliary pair has headroom at every corner, its noise adds about 1.4 % and its loop has about 85 deg of margin. Two findings changed the plan.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test
   * - A1
     - With the park open, the az switch shares the last frame's vint (up to ±0.4 V) with Caz, so the loop starts about 0.32 V off, and 390 ns leave 1.2 to 3.5 mV at the main input, a residual that follows the last decision.
     - major
     - A reset slot R ahead of every frame in the mode, with the park in its p1 and the loop in its p2, so the loop always starts from vint at vcm and leaves a fixed share of the offset.
     - Row ``az_settle`` at ss_125C_1v62 and ff_125C_1v98, on the second frame of the reference pattern
   * - A2
     - The reference pattern has no mismatch, so the mode removes at most 0.17 mV there, while a residual mean of ±0.2 mV adds up to 0.6 mV, and a target on the mode's own error could not be met at ff_125C_1v98.
     - minor
     - The mode is held within 0.3 mV of the az-low error at each corner, and its residual mean within ±0.1 mV.
     - Rows ``az_accumulation_error`` and ``az_offset_mean`` at every corner
