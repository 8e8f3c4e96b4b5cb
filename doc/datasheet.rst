korrmac datasheet
=================

korrmac is a charge-domain correlator cell for the wake-up receiver of a low-power radio, in SKY130 1.8 V devices. In every 1 us slot it weighs one baseband sample by a signed 3-bit code and adds the charge to a switched-capacitor integrator. After eight slots a StrongARM latch compares the integrator output vint with the threshold vth, and the logic updates wake at the start of the next frame. Frames follow one another without a gap, so a frame is 8 us long.

The ideal output after the eighth tap is

.. math::

   v_{int} = v_{cm} + \frac{1}{28} \sum_{k=0}^{7} \mathrm{sgn}_k \, \mathrm{mag}_k \, (v_{in,k} - v_{cm})

so a full-scale input of ±0.2 V with code ±7 on every tap gives vcm ± 0.4 V.

Design
------

The integrator is a PMOS-input folded-cascode OTA with a wide-swing cascode bias and a 4.0 pF load. Its non-inverting input is vss, so the summing node sits at ground and the top-plate switches are single nMOS devices. The weight array holds 1, 2 and 4 units of a 100 fF cap_mim_m3_1 on one shared top plate, and Cf is 28 of the same units. Each input plate takes vin on one phase and vcm on the other, and a negative code swaps the two phases, so the sign costs no second array. The top plate is released from vss (p1e) and from the summing node (p2e) 10 ns before the plates are switched, so the charge injection of the plate switches does not reach Cf. The switch from the top plate to the summing node carries a half-size dummy on each side, because both of its sides hold charge when it opens. Between slots, from the fall of p2 to the rise of p1e, the top plate is held on vss, so a plate that changes code cannot pull it below ground.

Between frames Cf is reset. The summing node is tied to vss through cfs, cfo is tied to vcm and vint is parked on vcm during p1 of slot 0. The summing node is released alone at the fall of p1e, and the ties open at the fall of p1. korrmac_drive buffers every switch control with kit standard cells and puts each break at least 1 ns ahead of its make. The reset returns up to about 2.8 pC to vcm (CL through the park and Cf through the cfo tie), and vcm must settle before the tie opens, so its source impedance must not exceed 2.2 kOhm. At that impedance the nominal error stays under 1.0 mV at every sign-off corner, and reaches 1.02 mV at the ff_n40C_1v98 crossing.

.. code-block:: text

                 p1 p1e p2 p2e rst_n az sgn mag[2:0]
                        |         |       |
                  +-----v---------v-------v-----+      +----------------+
                  | korrmac_ctrl (SystemVerilog)|----->| korrmac_drive  |
                  +-----------------------------+      +--+-------+--+--+
                                        decision ^        |       |  |  wake
         vin ---+   +-----------------------+    |        |switch |  +-----> wake
         vcm ---+-->| korrmac_array         |<------------+       |clk
         vth ---+   | Cu 2Cu 4Cu, Cf = 28 Cu|    |                |
                    +---+---------------+---+    |    +-----------v-------+
                     sum|               |cfo     +----| korrmac_latch     |
                    +---v---------------+---+         | StrongARM + SR    |<-- vth
             vss -->| korrmac_core          |-------->|                   |
            iref -->| OTA, bias, 4.0 pF     |  vint   +-------------------+
                    +-----------------------+---------------------------------> vint

The blocks, their sizes and the reasons for them are described in doc/sizing.rst, and the layout of the drawn core in doc/layout.rst.

Auto-zero mode
~~~~~~~~~~~~~~

With az high the OTA's offset is stored in every frame. korrmac_ota holds an auxiliary nfet_01v8_lvt pair (16 um by 1 um a side, 4 uA of tail from the bias) whose drains sit on the two low-impedance nodes of the output mirror, so that it steers the output current at about an eighth of the input pair's gm (gm/gm_aux is 7.2 to 8.0 over the corners). One gate is on vcm, the other on the storage node azs, which holds Caz, ten MIM units (1 pF) to vss. korrmac_core also holds the az switch from vint to azs (nfet_01v8_lvt, 1 um) with a half-size dummy on azs, and the tie that holds azs on vcm while the mode is off.

A frame in the mode is nine slots long. In the reset slot R ahead of slot 0, the ties and the park make in p1 as in the reset of the eight-slot frame. At the rise of p2 the park breaks and the az switch makes, so the auxiliary pair closes a unity-gain loop around the OTA while both main inputs sit at vss, and vint settles near vcm minus gm/gm_aux times the offset. The az switch breaks at the fall of p2e, the summing node is released after it, and the ties open at the fall of p2. korrmac_drive orders each of these breaks at least 1 ns ahead of the make or release that follows it. Slots 0 to 7 carry their taps without a reset. Because the loop always starts from vint at vcm, the share of the offset that it leaves at the end of p2e is the same in every frame. While rst_n is low in the mode the loop runs, so azs has settled before the first frame.

With az low azs is tied to vcm, the frame is the eight slots of the specification's cell, and every row of the specification is judged in that state. The auxiliary pair then adds its own offset divided by gm/gm_aux, about 2 % of noise and its tail current. The mode costs one slot in nine.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 14 10 20 56

   * - Port
     - Direction
     - Level
     - Function
   * - vdd, vss
     - supply
     - 1.62 to 1.98 V
     - one supply
   * - iref
     - in
     - about 0.7 V
     - 10 uA reference current, pushed in
   * - vin
     - in
     - vcm ± 0.2 V
     - baseband sample, held for the whole slot
   * - vcm
     - in
     - 0.80 V
     - zero of the dot product and rest level of vint
   * - vth
     - in
     - vcm to vcm + 0.4 V
     - wake threshold
   * - p1, p1e, p2, p2e
     - in
     - 0 / vdd
     - non-overlapping phases of the 1 us slot
   * - rst_n
     - in
     - 0 / vdd
     - logic reset, active low
   * - az
     - in
     - 0 / vdd
     - auto-zero mode, high to store the OTA's offset in a reset slot ahead of every frame; changed only while rst_n is low
   * - sgn, mag[2:0]
     - in
     - 0 / vdd
     - code of the current sample
   * - wake
     - out
     - 0 / vdd
     - decision of the last frame
   * - vint
     - out
     - vcm ± 0.4 V
     - integrator output, for test, at most 50 fF of load

Timing
------

.. list-table::
   :header-rows: 1
   :widths: 40 20 20

   * - Event within the 1000 ns slot
     - Rise (ns)
     - Fall (ns)
   * - p1
     - 50
     - 450
   * - p1e
     - 50
     - 440
   * - p2
     - 500
     - 950
   * - p2e
     - 500
     - 940
   * - sgn and mag[2:0] stable
     - 20 before p1
     - until p2 falls
   * - wake registered
     - at p1 of slot 0
     -

Slot 0 of a frame is the slot of the first rise of p1 after rst_n rises, or slot R with az high. rst_n must rise while p1 is low, at least 20 ns before that edge. While rst_n is low the summing node and Cf are tied and wake is low, and vint is parked on vcm with az low or joined to azs with az high. The first frame after rst_n is decided at the start of the second, and wake stays low until then. The state of every switch control in every part of the slot is tabulated in the README under Timing, and the logic's testbench checks the RTL against those tables.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Parameter
     - Range
     - Simulated at
   * - supply vdd
     - 1.62 to 1.98 V
     - 1.62, 1.80, 1.98 V
   * - temperature
     - -40 to 125 C
     - -40, 27, 125 C
   * - process
     - SKY130 tt, ss, ff, sf, fs
     - tt, ss, ff, and sf and fs at the crossings
   * - reference current iref
     - 10 uA
     - 10 uA
   * - source impedance of vin, vcm, vth
     - 2 kOhm, at most 2.2 kOhm, 10 kOhm
     - 2 kOhm, 1 kOhm and 2.2 kOhm, 10 kOhm
   * - phase and code edges
     - 2 ns behind 100 Ohm
     - as given
   * - load on vint
     - up to 50 fF
     - 50 fF

The four corners of the sign-off runs are tt_027C_1v80, ss_n40C_1v62 and ss_125C_1v62 (high resistance and capacitance) and ff_125C_1v98 (low resistance and capacitance). The crossings in crossings/crossings.md add ff, sf and fs at both temperature ends and 1.62 V, ff at -40 C and 1.98 V, and the low-cap and high-cap extremes of the slow and fast corners.

Results
-------

Every figure below comes from `.ci/run` on a clean clone of commit 57c5b6f (2026-12-26, 8 cores, empty HOME, 1453 s of wall time). `signoff run` gave SIGNOFF PASS for both configurations, signoff/korrmac.toml (every row met, and the four planted faults caught) and signoff/korrmac_core.toml. korrmac_core is drawn, so every bench that holds it (ota_ac, loop, frame, codechange, patterns, fullscale, fullscale_az, azloop, azsettle, startup and model) simulates its extracted netlist, and the array, latch, drivers and logic are schematic. No all-schematic run was made of this commit, so the tables carry no schematic lines. The model's figures, and the reference frames with az high on transistors, are printed by the model bench of the CI run. The tables are generated by doc/datasheet_tables.py and the OTA and frame plots by doc/plots.py (`make datasheet`) from that run's values.csv and bench folders, and the error plot by model/linearity.py (`make linearity`) from the run's model parameters. The spread over 40 seeds is from `make mismatch`, run outside CI on the same circuits (doc/mismatch.md).

.. include:: datasheet_tables.rst

The model is compared with the transistors at vint after every restart and every tap of the three reference frames, 27 levels in all, and the largest difference is ``model.delta_mv``. The model's own accumulation error and the transistors' (row accumulation_error) differ by less than that, because both take the largest error over the frames' last taps.

Accumulation error
~~~~~~~~~~~~~~~~~~

.. image:: linearity.png
   :alt: frame error against input for every code at the four corners, from the model

The error of a frame in which one code is repeated on all eight taps, for every code from -7 to 7 and inputs from vcm - 0.2 V to vcm + 0.2 V, is shown above. The curves come from the model with the parameters of the run above (``make linearity``), and doc/linearity.md lists the largest error at each corner. The largest error is +0.30 mV at tt_027C_1v80, -0.44 mV at ss_n40C_1v62, -0.30 mV at ss_125C_1v62 and +0.62 mV at ff_125C_1v98, at code +7 or -7, and no point of the 1215 at each corner comes near the 6 mV of the accumulation error row. These are the model's figures with az low. On transistors the reference frames end at most 0.32, 0.45, 0.34 and 0.72 mV from their ideal with az low (rows accumulation_error and accumulation_error_nominal) and 0.31, 0.22, 0.43 and 0.41 mV with az high (row az_accumulation_error_nominal), and the model differs from the transistors by at most 0.098 mV with az low (row model_agreement, at ff_125C_1v98) and 0.154 mV with az high (``model.az_delta_mv``).

What is left of the nominal error with az low is the fixed charge of the reset and of the first tap after it (0.35 to 1.31 fC, whatever the sign of the code), the finite gain of the OTA (a term of -0.16 to -0.22 mV at full scale) and a few hundredths of a fC at every later tap. With az high the frames restart near vcm, because the park is open when the summing node is released, while with az low the OTA's current into the park during the release raises the restart by some 0.3 to 0.4 mV. The mode therefore moves each reference frame's error by up to 0.36 mV (``model.az_error_shift_mv``), lowering the accumulation error at three corners and raising it by 0.09 mV at ss_125C_1v62 (row az_accumulation_error, doc/notes/mode-reset-park-share.md). The switch from the top plate to the summing node has a dummy on both sides, so its channel charge no longer reaches Cf, and a frame whose code changes from tap to tap ends within 0.021 mV of the same taps grouped at ff_125C_1v98 (row code_change).

Error with mismatch
~~~~~~~~~~~~~~~~~~~

The OTA offset is untrimmed with az low. It reaches vint once through the reset, 7/28 of it through each of the eight taps, and once more through the park. During the reset the OTA runs open loop into the park, its current flows out through the source impedance of vcm, and the cfo tie stores that drop on Cf. vint therefore moves by ``model.offset_gain`` times the offset, 3.44 at tt_027C_1v80 behind the benches' 1 kOhm, of which 0.32 is the park's term.

With az high the loop cancels the offset in slot R and leaves the share ``model.az_residual_fraction`` of it, 2.0, 1.1, 5.7 and 2.2 % at the four corners. That share is what the loop's settling leaves in the 440 ns of p2e, and its time constant is about 150 ns at ss_125C_1v62, where the auxiliary pair's gm is lowest (row az_settle). The park is open when the summing node is released, so the park's term is gone, and the offset gain of the mode (``model.az_offset_gain``) is 0.064 at tt_027C_1v80. The loop's own residual without mismatch is at most 0.004 mV at every corner (row az_offset_mean), and its spread over 40 seeds on the OTA alone is 1.9 uV (row az_offset).

``make mismatch`` runs the full-scale +0.4 V frame over 40 seeds at tt_027C_1v80 in both modes and records every seed in doc/mismatch.md. With the extracted core the spread of its error is 4.84 mV sigma with az low and 0.129 mV with az high. The model predicts 4.30 mV and 0.080 mV, its offset gains times the 1.251 mV offset sigma of the same seeds (row ota_offset), and leaves out the capacitors', switches' and latch's own mismatch, which sets most of the spread with az high. Around its own nominal error the model predicts that 83.7 % of parts stay within the 6 mV of the accumulation error at tt with az low (32 of the 40 seeds did) and 100.0 % with az high, where no seed ends more than 0.59 mV from its ideal. In CI, rows frame_mismatch and az_frame_mismatch repeat the frame over 16 seeds in each mode. The latch offset (2.5 mV sigma, row latch_offset) adds to the decision and not to vint, and is left out. The latch's trip point moves with vth, and the figures of row latch_trip hold at vth = 1.0 V only.

Noise
~~~~~

ngspice has no periodic noise analysis and its devices are silent in a transient, so the noise at vint is an estimate and not a simulation of the clocked circuit. The model adds the kT/C of the top plate, released twice a tap, and of the reset, to the OTA's noise. The OTA part comes from a .noise analysis of the transfer phase in closed loop (Cf and the top plate around the extracted core, 1 kHz to 1 GHz), whose output noise is kept on the top plate at every release and carried by vint at the last sample. The estimate at vint after a frame with az low is 149 uVrms at tt_027C_1v80, 118 at ss_n40C_1v62, 162 at ss_125C_1v62 and 190 at ff_125C_1v98, of which 71 to 108 uVrms are kT/C and 94 to 156 uVrms the OTA's. The auto-zero mode samples the OTA's noise in slot R as part of the stored offset, which this estimate does not count. At the latch this is well under a tenth of its offset sigma. The OTA's own input-referred noise from 1 kHz to 1 MHz is 26.7 uVrms at tt on the schematic (row ota_noise_stretch), of which the auxiliary pair, its tail and the tie add 1.6 % (row az_noise_added).

OTA
~~~

.. image:: ota_bode.png
   :alt: open-loop gain and phase of the extracted core at the four corners

The open-loop gain and phase of the OTA with its bias and the 4.0 pF load, from its extracted layout, with a 70 fF load for the pin and the latch. The gain at 1 Hz is 74.18, 74.76, 73.02 and 72.77 dB at tt_027C_1v80, ss_n40C_1v62, ss_125C_1v62 and ff_125C_1v98, the unity-gain frequency 11.8, 12.4, 8.7 and 11.6 MHz, and the open-loop phase margin with this load 73.1, 73.6, 75.0 and 71.0 degrees. In the integrator's own loop, with the array around the extracted core, the phase margin is 73.9, 71.0, 75.0 and 72.9 degrees (row integrator_pm). The auto-zero loop, from vint through the az switch and the auxiliary pair, crosses unity gain near 1 MHz with 75.6 to 86.9 degrees of margin (row az_pm). The notch near 70 MHz lies a decade beyond the unity-gain frequency at every corner.

A frame
~~~~~~~

.. image:: frame.png
   :alt: vint and wake over the three reference frames at tt_027C_1v80

The three reference frames at tt_027C_1v80 with the extracted core: +0.4 V from code +7 at vin = 1.0 V, -0.4 V from code -7 at vin = 1.0 V, and +0.4 V from code -7 at vin = 0.6 V, against vth = 1.0 V. vint restarts at vcm in slot 0 of each frame, and wake follows the decision of each frame at the start of the next. The +0.4 V frame ends 0.066 mV below its ideal and the -0.4 V frame 0.32 mV above, and wake is decided correctly in each of the three frames.

Supply current and area
~~~~~~~~~~~~~~~~~~~~~~~

The cell draws 103.9 uA from vdd at tt_027C_1v80, averaged over the reference frames with the extracted core and az low (row supply_current, at most 300 uA), of which 3.9 uA is the auxiliary pair's tail (row az_current_added). In the ota_ac bench of the same run the core alone draws 103.4 uA. With az high the full-scale frame draws 104.0 uA at tt_027C_1v80 (one `signoff sim` run of the fullscale_az bench without mismatch, extracted core), and a frame lasts nine slots instead of eight. The drawn core (the OTA with its auxiliary pair, its bias, its 4.0 pF load, Caz and the az switch) is 114.6 um by 128.0 um, 14676 um², from its layout in the same CI run. The array, latch, drivers and logic are not drawn, so the area of the whole cell is not known.

Logic
-----

The control logic is synthesisable SystemVerilog (rtl/korrmac_ctrl.sv). In the cell's simulations it runs in Icarus through ngspice's d_cosim with ideal bridges, and korrmac_drive's kit cells carry its outputs to the switches. The top-plate hold between slots is two registers, one on the fall of p2 and one on the rise of p1e, whose exclusive-or cannot glitch. Its testbench releases rst_n at seven points across the slot and checks every output in every part of every slot against a reference model of the README's timing tables, and the reset test in Icarus starts from unknown inputs. In the CI run the testbench reported 0 failures (row logic_bench) and the reset test 0 unknown outputs (row logic_reset), and the planted logic fault (the vcm select copied from the vin select) gave 3562 failures. flow/run.py takes korrmac_ctrl through the kit's OpenROAD flow on sky130hd, on a 70 by 70 um die (39 standard cells after synthesis in the CI run), and times it at ss_n40C_1v60 and ff_n40C_1v95 with a 5% derate. The worst setup slack is 1.846 ns and the worst hold slack 0.293 ns, with no routing DRC or antenna violation (rows flow_setup_slack, flow_hold_slack, flow_drc and flow_antenna). The constraints and what they leave untimed are described in the README under Use. The picture below is generated from the routed GDS by flow/plot.py and was drawn from a flow run of the same RTL outside CI, not from the CI run.

.. image:: ../flow/korrmac_ctrl.png
   :alt: korrmac_ctrl routed on sky130hd

Limits of what was simulated
----------------------------

- The OTA and latch offsets are untrimmed with az low, and the OTA's offset is stored in every frame with az high. The spread of the frame error is measured at tt only, in both modes, over 16 seeds in CI and 40 seeds in ``make mismatch``.
- The noise is an estimate from .noise and kT/C, as described above. No transient noise was simulated.
- Only korrmac_core (the OTA with its auxiliary pair, its bias, its load, Caz and the az switch) is drawn and extracted. The weight array, the latch, the drivers and the logic are schematics, with estimated wire loads on the array and latch. The logic runs at zero delay in the cell's simulations, and its routed delays were not put back into them.
- The rows of the whole cell run the extracted core with the other blocks schematic. The lines marked schematic repeat them with every block schematic.
- The error against code and input for every code is from the model. On transistors only the reference frames, the code-change frames at ff_125C_1v98, the eight pattern frames at tt and one full-scale frame over 16 seeds (40 outside CI) were simulated.
- Crossings were run on the rows' shortest benches, not on the whole-cell frames at every crossing. The mode's reference frames, its settling and its mismatch frames were run at the sign-off corners only.
- With az high the reference frames run in the model bench at every corner, the settling of the loop in the second reference frame at ss_125C_1v62 and ff_125C_1v98 on two mismatch seeds, and the full-scale frame over mismatch seeds at tt. The pattern set, the code-change frames and the start-up were run with az low only, and no row shows the loop settling while rst_n is low.
