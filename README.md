# korrmac

korrmac is a charge-domain correlator cell for the wake-up receiver of a low-power radio, built in SKY130 1.8 V devices for 1.62 to 1.98 V and -40 to 125 C. In every 1 us slot it weighs one baseband sample by a signed 3-bit code and adds the charge to a switched-capacitor integrator. After eight slots a StrongARM latch compares the integrator output vint with the threshold vth and the logic updates wake. The next frame starts at once, so a frame is 8 us long.

The ideal output after the eighth tap is

    vint = vcm + (1/28) · Σ sgn_k · mag_k · (vin_k − vcm)

so a full-scale input of ±0.2 V with code ±7 on every tap gives vcm ± 0.4 V.

## Block diagram

```
              p1 p1e p2 p2e rst_n az sgn mag[2:0]
                     |         |       |
               +-----v---------v-------v-----+      +----------------+
               | korrmac_ctrl (SystemVerilog)|----->| korrmac_drive  |
               | decode, tap counter, reset, |      | kit std cells, |
               | strobe, wake register       |<-+   | break-make     |
               +-----------------------------+  |   +--+-------+--+--+
                                     decision   |      |       |  |  wake
      vin ---+   +-----------------------+      |      |switch |  +-----> wake
      vcm ---+-->| korrmac_array         |      |      |gates  |
      vth ---+   | Cu 2Cu 4Cu, Cf = 28 Cu|<-----------+       |clk
                 | TGs, top-plate nMOS   |      |              |
                 +---+---------------+---+      |    +---------v---------+
                  sum|               |cfo       +----| korrmac_latch     |
                 +---v---------------+---+           | StrongARM + SR    |<-- vth
          vss -->| korrmac_core          |---------->| latch             |
                 | folded-cascode OTA    |  vint     +-------------------+
         iref -->| + cascode bias        |-----------------------------------> vint
                 +-----------------------+
```

| block | file | contents |
|---|---|---|
| korrmac_ota | blocks/korrmac_ota.spice | pfet_01v8 input pair, nfet_01v8 folding sinks and cascodes, pfet_01v8 wide-swing mirror with pfet_01v8_lvt cascodes, CL = 4.0 pF, auxiliary nfet_01v8_lvt pair of the auto-zero mode |
| korrmac_bias | blocks/korrmac_bias.spice | wide-swing cascode bias from the 10 uA reference |
| korrmac_core | blocks/korrmac_core.spice, layout/korrmac_core.py | OTA with its bias and load, the az switch, its tie and Caz, drawn, and simulated from its extracted netlist |
| korrmac_array | blocks/korrmac_array.spice | cap_mim_m3_1 array of 100 fF units, input transmission gates, top-plate and Cf switches, decoupling on vcm and vth |
| korrmac_latch | blocks/korrmac_latch.spice | StrongARM latch with a NAND set-reset latch |
| korrmac_drive | blocks/korrmac_drive.spice | kit standard cells that buffer every switch control |
| korrmac_ctrl | rtl/korrmac_ctrl.sv, blocks/korrmac_ctrl.spice | control logic, co-simulated in Icarus through d_cosim |
| korrmac | blocks/korrmac.spice | the cell |
| model | model/korrmac.py, model/bench.py | charge model of the integrator, with its parameters from block simulations at each corner |
| flow | flow/ | korrmac_ctrl through the kit's OpenROAD flow on sky130hd |

## Auto-zero mode

With the pin az high the cell stores the OTA's offset in every frame. korrmac_ota carries a small nfet_01v8_lvt pair whose drains sit on the two low-impedance nodes of the output mirror, at about an eighth of the input pair's gm (gm/gm_aux is 7.2 to 8.0 over the corners). One of its gates is on vcm and the other on the storage node azs, which holds Caz (1 pF of MIM units to vss). A frame is then nine slots long. In the reset slot R ahead of slot 0, Cf is tied and vint parked on vcm in p1 as in the reset of the eight-slot frame. At the rise of p2 the park opens and the az switch joins vint to azs, so the auxiliary pair closes a unity-gain loop around the OTA while both main inputs sit at vss. The loop settles with azs about gm/gm_aux times the offset away from vcm, which cancels the offset of both pairs. The az switch opens at the fall of p2e, the summing node is released after it, and the ties open at the fall of p2. Slots 0 to 7 then carry their taps without a reset. Because the loop always starts from vint at vcm, what it leaves of the offset is a fixed share of it rather than a memory of the last frame.

With az low azs is tied to vcm, the frame is the eight slots of the specification's cell, and every row of the specification is judged in that state. The auxiliary pair then only adds its own offset divided by gm/gm_aux, a little noise and its 4 uA tail. The mode costs one slot in nine, so a frame lasts 9 us, and the same supply current.

The datasheet is doc/datasheet.rst. Sizes and their reasons are in doc/sizing.rst, the results of the design review in doc/design_review.rst, and each design failure met on the way in doc/notes/.

## Results

The figures below are from `.ci/run` on a clean clone of commit 57c5b6f (2026-12-26, 8 cores, empty HOME, 1453 s), in which `signoff run` gave SIGNOFF PASS for signoff/korrmac.toml and signoff/korrmac_core.toml, with signoff/pending empty and every planted fault caught.

Rows of the specification:

| row | limit | target | tt_027C_1v80 | ss_n40C_1v62 | ss_125C_1v62 | ff_125C_1v98 | netlist | status |
|---|---|---|---|---|---|---|---|---|
| ota_gain | ≥ 66 dB | 72 | 74.18 | 74.76 | 73.02 | 72.77 | extracted core | met |
| integrator_pm | ≥ 60 deg | 65 | 73.87 | 71.03 | 74.97 | 72.87 | extracted core, other blocks schematic | met |
| ota_offset | ≤ 2.5 mV |  | 1.251 |  |  |  | schematic (sigma of 40 samples) | met |
| ota_offset_stretch | ≤ 1.5 mV |  | 1.251 |  |  |  | schematic (sigma of 40 samples) | stretch met |
| output_swing | ≥ 60 dB |  |  | 71.72 |  |  | schematic | met |
| ota_noise_stretch | ≤ 40 uVrms |  | 26.69 |  |  |  | schematic | stretch met |
| accumulation_error | ≤ 6 mV | 4 | 0.3163 | 0.4467 | 0.3369 | 0.7153 | extracted core, other blocks schematic | met |
| wake_corners | ≤ 0 |  | 0 | 0 | 0 | 0 | extracted core, other blocks schematic | met |
| wake_typical | ≤ 0 |  | 0 |  |  |  | extracted core, other blocks schematic | met |
| supply_current | ≤ 300 uA |  | 103.9 |  |  |  | extracted core, other blocks schematic | met |
| startup | ≤ 10 us |  | 1.9 | 1.9 | 1.9 | 1.9 | extracted core, other blocks schematic | met |
| model_agreement | ≤ 1.5 mV |  | 0.0176 | 0.0087 | 0.0409 | 0.0976 | extracted core, other blocks schematic | met |
| logic_bench | ≤ 0 |  | 0 |  |  |  | RTL in Icarus | met |
| logic_reset | ≤ 0 |  | 0 |  |  |  | RTL in Icarus | met |
| flow_setup_slack | ≥ 0 ns |  | 0.621 |  |  |  | routed sky130hd cells | met |
| flow_hold_slack | ≥ 0 ns |  | 0.305 |  |  |  | routed sky130hd cells | met |
| flow_drc | ≤ 0 |  | 0 |  |  |  | routed sky130hd cells | met |
| flow_antenna | ≤ 0 |  | 0 |  |  |  | routed sky130hd cells | met |

Rows of the project's own configuration:

| row | limit | target | tt_027C_1v80 | ss_n40C_1v62 | ss_125C_1v62 | ff_125C_1v98 | netlist | status |
|---|---|---|---|---|---|---|---|---|
| tail_headroom | ≥ 0.1 V |  | 0.6749 | 0.3725 | 0.6387 | 1.031 | schematic | met |
| ota_systematic_offset | -0.17 to 0.17 mV |  | -0.01697 | -0.0763 | -0.02833 | 0.05649 | schematic | met |
| sign_skew | ≤ 0.5 mV |  |  | 0.0251 |  | 0.0637 | extracted core, other blocks schematic | met |
| restart_spread | ≤ 0.2 mV |  | 0.0051 | 0.0041 | 0.0026 | 0.008 | extracted core, other blocks schematic | met |
| accumulation_error_nominal | ≤ 1.0 mV |  | 0.3163 | 0.4467 | 0.3369 | 0.7153 | extracted core, other blocks schematic | met |
| code_change | ≤ 0.2 mV |  |  |  |  | 0.0214 | extracted core, other blocks schematic | met |
| soft_vcm_error | ≤ 1.0 mV |  |  | 0.4952 |  | 0.8067 | extracted core, other blocks schematic (vcm_source_ohm=2.2k) | met |
| soft_vcm_restart | ≤ 0.2 mV |  |  | 0.0162 |  | 0.0132 | extracted core, other blocks schematic (vcm_source_ohm=2.2k) | met |
| soft_vcm_sign_skew | ≤ 0.5 mV |  |  | 0.0469 |  | 0.0625 | extracted core, other blocks schematic (vcm_source_ohm=2.2k) | met |
| soft_vcm_wake | ≤ 0 |  |  | 0 |  | 0 | extracted core, other blocks schematic (vcm_source_ohm=2.2k) | met |
| output_swing_hot | ≥ 60 dB |  |  |  | 60.46 |  | schematic | met |
| latch_trip | -3 to 3 mV |  | 0.25 | -0.25 | 0.25 | -0.25 | schematic (vth = 1.0 V) | met |
| latch_offset | ≤ 3 mV |  | 2.505 |  |  |  | schematic (sigma of 40 samples) | met |
| bbm_reset | ≥ 1 ns |  | 2.296 | 3.927 | 3.52 | 1.68 | schematic | met |
| bbm_top_plates | ≥ 1 ns |  | 9.705 | 9.503 | 9.608 | 9.753 | schematic | met |
| bbm_input_plates | ≥ 1 ns |  | 49.78 | 49.63 | 49.7 | 49.81 | schematic | met |
| drive_decode | ≤ 0 |  | 0 | 0 | 0 | 0 | schematic | met |
| drive_sequence | ≤ 0 |  | 0 | 0 | 0 | 0 | schematic | met |
| drive_reset_state | ≤ 0 |  | 0 | 0 | 0 | 0 | schematic | met |
| bbm_az | ≥ 1 ns |  | 2.242 | 3.848 | 3.438 | 1.64 | schematic (az_mode=1) | met |
| bbm_az_release | ≥ 1 ns |  | 2.584 | 4.246 | 3.96 | 2.074 | schematic (az_mode=1) | met |
| az_release_lead | ≥ 1 ns |  | 6.64 | 4.86 | 5.18 | 7.188 | schematic (az_mode=1) | met |
| drive_mode_decode | ≤ 0 |  | 0 | 0 | 0 | 0 | schematic (az_mode=1) | met |
| drive_mode_sequence | ≤ 0 |  | 0 | 0 | 0 | 0 | schematic (az_mode=1) | met |
| drive_mode_reset_state | ≤ 0 |  | 0 | 0 | 0 | 0 | schematic (az_mode=1) | met |
| fullscale_error | ≤ 1.0 mV |  | 0.0662 |  |  |  | extracted core, other blocks schematic | met |
| frame_mismatch | ≤ 2 mV |  | 4.428 |  |  |  | extracted core, other blocks schematic (sigma of 16 samples) | stretch missed |
| az_offset | ≤ 0.2 mV |  | 0.001857 |  |  |  | schematic (sigma of 40 samples) | met |
| az_offset_mean | -0.1 to 0.1 mV |  | 0.003039 | 0.002931 | 0.003656 | 0.001626 | schematic | met |
| az_settle | ≤ 10 % |  |  |  | 6.438 | 2.533 | extracted core, other blocks schematic (worst of 2 samples) | met |
| az_pm | ≥ 60 deg |  | 86.91 | 75.56 | 84.19 | 86.89 | extracted core | met |
| az_frame_mismatch | ≤ 1.0 mV |  | 0.1327 |  |  |  | extracted core, other blocks schematic (sigma of 16 samples) | met |
| az_accumulation_error | ≤ 0.3 mV |  | 0 | 0 | 0.0927 | 0 | extracted core, other blocks schematic | met |
| az_accumulation_error_nominal | ≤ 1.0 mV |  | 0.3108 | 0.2232 | 0.4296 | 0.414 | extracted core, other blocks schematic | met |
| az_wake | ≤ 0 |  | 0 | 0 | 0 | 0 | extracted core, other blocks schematic | met |
| az_noise_added | ≤ 10 % |  | 1.563 |  |  |  | schematic | met |
| az_current_added | ≤ 10 uA |  | 3.919 | 3.676 | 3.903 | 4.127 | schematic | met |

korrmac_core is drawn, so every bench that holds it (ota_ac, loop, frame, codechange, patterns, fullscale, fullscale_az, azloop, azsettle, startup and model) simulates its extracted netlist, while the array, latch, drivers and logic are schematic. signoff labels such a bench "schematic" in its own values.csv because one of its blocks is, and the netlist column says what was simulated. The offset, swing, noise, operating-margin and az offset benches instantiate the OTA and bias schematics, as the specification judges those rows on the schematic. The rows marked vcm_source_ohm=2.2k run the reference frames with vcm behind 2.2 kOhm, and those marked az_mode=1 run the drivers with az high. Every row of the specification and every own row that names no mode is judged with az low. The target column gives the plan's design targets. The logic rows run the RTL in Icarus and the routed standard cells, and no corner of the cell bears on them.

The five planted faults were caught in the same run: the short output cascode fails output_swing, the missing feedback unit fails fullscale_error, the copied vcm select of the logic fails logic_bench, the swapped gates of the auxiliary pair fail az_offset_mean, and the crossed finger of the input pair fails LVS of the drawn core.

The model (model/korrmac.py) agrees with the transistors within 0.018, 0.009, 0.041 and 0.098 mV at vint over every restart and tap of the reference frames with az low (row model_agreement), and within 0.043, 0.017, 0.054 and 0.154 mV with az high (``model.az_delta_mv``, printed). `make mismatch` (doc/mismatch.md, 40 seeds at tt, run outside CI on the circuits of the CI run) gives a spread of 4.84 mV sigma for the error of a full-scale frame with az low and 0.129 mV with az high, both with the extracted core. With az low the offset reaches vint 3.44 times, and the model predicts 4.30 mV from that and the 1.251 mV offset sigma of the same seeds. The model then predicts that 83.7 % of parts stay within the 6 mV of the accumulation error at tt (32 of the 40 seeds did). With az high the loop leaves 1 to 2 % of the offset at three corners and 5.7 % at ss_125C_1v62 (``model.az_residual_fraction``), the model's offset gain at tt falls to 0.064, and it predicts 0.080 mV. The rest of the 0.129 mV is the capacitors', switches' and latch's own mismatch, which the model leaves out. The model predicts that every part stays within 6 mV in the mode (100.0 %), and every one of the 40 seeds ends within 0.59 mV of its ideal. The offset is untrimmed with az low, as the specification asks. The noise at vint is estimated at 118 to 190 uVrms over the corners, from kT/C and a .noise analysis of the OTA, because ngspice has no periodic noise analysis.

With az high the frames restart near vcm. With az low the summing node is released while the park still holds vint, and the OTA's current into the park through the source impedance of vcm raises the restart by some 0.3 to 0.4 mV, which happens to offset part of the taps' own error. The mode therefore moves each reference frame's error by up to 0.36 mV (``model.az_error_shift_mv`` at ff_125C_1v98), and its accumulation error is 0.31, 0.22, 0.43 and 0.41 mV at the four corners against 0.32, 0.45, 0.34 and 0.72 mV with az low (doc/notes/mode-reset-park-share.md). Row az_accumulation_error bounds how far the mode's figure exceeds the az-low one. The mode costs one slot in nine and draws the same supply current, because the auxiliary pair's 3.7 to 4.1 uA flows in both modes.

`make linearity` sweeps every code against the input at each corner with the model and the parameters of the CI run, with az low (doc/linearity.md, doc/linearity.png).

`make crossings` (crossings/crossings.md, run outside CI on the circuits of the CI run) runs each block's shortest bench at the crossings of the specification's ranges, and now also the az loop and its residual offset. No row is missed there. The least margins are 66.7 deg of phase margin at ss_n40C_1v62 with low cap, 60.47 dB of swing gain at fs_125C_1v62, 1.44 ns of break-before-make gap between the park and the az switch at ff_n40C_1v98 and 71.0 deg of the az loop's phase margin at fs_n40C_1v62. With vcm behind 2.2 kOhm the reference frames at ff_n40C_1v98 end 0.90 mV from their ideal, under the 1.0 mV of soft_vcm_error, where the cell before the mode read 1.02 mV.

## Layout

![korrmac_core layout](layout/korrmac_core.png)

korrmac_core (the OTA with its auxiliary pair, its bias, the 4.0 pF load, Caz and the az switch) is drawn by layout/korrmac_core.py in gdstk from the kit's Magic device generators. It is 114.6 um by 128.0 um, 14676 um² (`korrmac_core.area_um2` of the CI run above). The input pair is a common-centroid array (ABBA over BAAB) with dummies at its ends, in its own well. The output mirror is interdigitated, the folding sinks share one centroid, the nmos and pmos regions sit in their own guard rings, and the load is a 4 by 10 array of the 100 fF unit of the weight array. The auxiliary pair sits in a ring of its own as a symmetric row with end dummies, beside the az switch, its dummy and the tie, and Caz is a fifth column of ten units beside the load. The storage node is kept off the switch's vint side and the mirror nodes, so it follows vint by about 1e-4 (doc/notes/azs-coupling.md). DRC is clean in the kit's KLayout deck and Magic's full rules, and netgen matches the layout to the schematic. The floorplan and the wiring are described in doc/layout.rst.

## Ports

| port | direction | level | function |
|---|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V | one supply |
| iref | in | about 0.7 V | 10 uA reference current, pushed in |
| vin | in | vcm ± 0.2 V | baseband sample, held for the whole slot |
| vcm | in | 0.80 V, from a source of at most 2.2 kOhm | zero of the dot product and rest level of vint |
| vth | in | vcm to vcm + 0.4 V | wake threshold |
| p1, p1e, p2, p2e | in | 0 / vdd | non-overlapping phases, p1 and p1e rise at 50 ns, p1e falls at 440 ns and p1 at 450 ns, p2 and p2e rise at 500 ns, p2e falls at 940 ns and p2 at 950 ns |
| rst_n | in | 0 / vdd | logic reset, active low |
| az | in | 0 / vdd | auto-zero mode, high to store the OTA's offset in a reset slot ahead of every frame, changed only while rst_n is low |
| sgn, mag[2:0] | in | 0 / vdd | code of the current sample, stable from 20 ns before p1 rises until p2 falls |
| wake | out | 0 / vdd | decision of the last frame, registered at the rise of p1 in slot 0, or in slot R with az high |
| vint | out | vcm ± 0.4 V | integrator output, for test, at most 50 fF of load |

The first rise of p1 after rst_n rises opens slot 0 of a frame, or slot R with az high. rst_n must rise while p1 is low, at least 20 ns before that edge. While rst_n is low the summing node and Cf are tied and wake is low. vint is parked on vcm with az low, and with az high it is joined to the storage node instead, so that the auto-zero loop settles before the first frame. The first frame after rst_n is decided at the start of the second, and wake stays low until then.

## Timing

korrmac_ctrl (rtl/korrmac_ctrl.sv) derives every switch control from the four phases, the code, the mode pin az and its tap counter. Its testbench, tests/logic/korrmac_ctrl_tb.sv (`make logic`, row logic_bench), checks it against the tables below in both modes. A slot is 1000 ns long and the phases divide it into seven parts. top_sum follows p2e. top_gnd is high from the fall of p2 to the fall of p1e in the next slot, so the top plates of the weight array are held on vss while the code changes between slots. They move from the summing node to vss in the 10 ns between the falls of p2e and p2. An input plate whose magnitude bit is set takes vin on one phase and vcm on the other, and a negative code swaps the two phases. A plate whose bit is clear stays on vcm.

| time in slot (ns) | high phases | top_gnd | top_sum | vin_sel[b], sgn 0 | vcm_sel[b], sgn 0 | vin_sel[b], sgn 1 | vcm_sel[b], sgn 1 |
|---|---|---|---|---|---|---|---|
| 0 to 50 | none | 1 | 0 | 0 | 0 | 0 | 0 |
| 50 to 440 | p1, p1e | 1 | 0 | 1 | 0 | 0 | 1 |
| 440 to 450 | p1 | 0 | 0 | 1 | 0 | 0 | 1 |
| 450 to 500 | none | 0 | 0 | 0 | 0 | 0 | 0 |
| 500 to 940 | p2, p2e | 0 | 1 | 0 | 1 | 1 | 0 |
| 940 to 950 | p2 | 0 | 0 | 0 | 1 | 1 | 0 |
| 950 to 1000 | none | 1 | 0 | 0 | 0 | 0 | 0 |

The select columns hold for mag[b] = 1. With mag[b] = 0, vin_sel[b] is 0 and vcm_sel[b] is 1 throughout, for either sign, so a zero code with sgn set behaves as one with sgn clear.

The reset window runs from the fall of p2 in slot 7 to the fall of p2 in slot 0. cf_tie ties cfs to vss and cfo to vcm, and it is high during p1 of slot 0. cfo_join is its complement. With az low, park follows cf_tie and parks vint on vcm, and az_join stays low. cfs_join stays closed, so the summing node is held at vss through cfs and the tie until the fall of p1e, when cfs_join opens and releases it alone. The ties open at the fall of p1, and cfs_join and cfo_join close again. strobe fires the latch in the gap from the fall of p2 in slot 7 to the rise of p1 in slot 0, and wake takes the latch's decision at that rise of p1, so wake holds the decision of the previous frame for the whole of the next frame.

| slot, time in slot (ns) | cf_tie | cfo_join | cfs_join | strobe |
|---|---|---|---|---|
| slot 0, 0 to 50 | 0 | 1 | 1 | 1 |
| slot 0, 50 to 440 | 1 | 0 | 1 | 0 |
| slot 0, 440 to 450 | 1 | 0 | 0 | 0 |
| slot 0, 450 to 1000 | 0 | 1 | 1 | 0 |
| slots 1 to 6, and slot 7 from 0 to 950 | 0 | 1 | 1 | 0 |
| slot 7, 950 to 1000 | 0 | 1 | 1 | 1 |
| from the rise of rst_n to the first rise of p1 | 1 | 0 | 1 | 0 |

While rst_n is low with az low, top_gnd, vcm_sel, cf_tie, park and cfs_join are high and top_sum, vin_sel, cfo_join, az_join, strobe and wake are low, whatever the phases and the code. After rst_n rises, top_gnd stays high and top_sum low until the first rise of p1e. cf_tie stays high until the end of p1 of the first slot 0, and no strobe comes before that slot 0. The first slot 0 then runs as in the table, with cfs_join open from the fall of p1e to the fall of p1. wake stays low through the first frame and changes only at the rise of p1 in slot 0 from the second frame on.

With az high a frame is nine slots long, a reset slot R and then slots 0 to 7, so it lasts 9 us. The counter steps from 7 to R and from R to 0, and the code of slot R is ignored. The reset of Cf moves into slot R, and slots 0 to 7 carry their taps as in the first table above, with no reset in slot 0. In slot R the top plates stay on vss, and the input plates are held on vcm from the rise of p1 to the fall of p2. In the gaps at either end of slot R the input plates follow the code as in any gap, because vcm must make after a vin gate of slot 7 has broken and break before a vin gate of slot 0 makes.

| slot R, time in slot (ns) | high phases | top_gnd | top_sum | vin_sel[b] | vcm_sel[b] |
|---|---|---|---|---|---|
| 0 to 50 | none | 1 | 0 | 0 | 0 |
| 50 to 440 | p1, p1e | 1 | 0 | 0 | 1 |
| 440 to 450 | p1 | 1 | 0 | 0 | 1 |
| 450 to 500 | none | 1 | 0 | 0 | 1 |
| 500 to 940 | p2, p2e | 1 | 0 | 0 | 1 |
| 940 to 950 | p2 | 1 | 0 | 0 | 1 |
| 950 to 1000 | none | 1 | 0 | 0 | 0 |

The select columns hold for mag[b] = 1 and either sign. With mag[b] = 0, vcm_sel[b] is 1 throughout.

The reset window runs from the fall of p2 in slot 7 to the fall of p2 in slot R. cf_tie is high from the rise of p1 to the fall of p2 of slot R. park parks vint on vcm from the rise of p1 to the rise of p2, and az_join then closes the az switch from vint to the storage node during p2e, so that the auxiliary pair closes a unity-gain loop around the OTA. cfs_join opens from the fall of p2e to the fall of p2 and releases the summing node after the az switch has opened. The drivers make the park and the az switch only after their delay line, so each breaks before the other makes, and they hold cfs closed until the az switch has broken. strobe fires in the gap after p2 of slot 7, and wake takes the latch's decision at the rise of p1 in slot R.

| slot, time in slot (ns) | cf_tie | cfo_join | cfs_join | park | az_join | strobe |
|---|---|---|---|---|---|---|
| slot R, 0 to 50 | 0 | 1 | 1 | 0 | 0 | 1 |
| slot R, 50 to 500 | 1 | 0 | 1 | 1 | 0 | 0 |
| slot R, 500 to 940 | 1 | 0 | 1 | 0 | 1 | 0 |
| slot R, 940 to 950 | 1 | 0 | 0 | 0 | 0 | 0 |
| slot R, 950 to 1000 | 0 | 1 | 1 | 0 | 0 | 0 |
| slots 0 to 6, and slot 7 from 0 to 950 | 0 | 1 | 1 | 0 | 0 | 0 |
| slot 7, 950 to 1000 | 0 | 1 | 1 | 0 | 0 | 1 |
| from the rise of rst_n to the first rise of p1 | 1 | 0 | 1 | 0 | 1 | 0 |

While rst_n is low with az high, top_gnd, vcm_sel, cf_tie, cfs_join and az_join are high and top_sum, vin_sel, cfo_join, park, strobe and wake are low, so the az loop runs while Cf and the summing node are tied. After rst_n rises this state holds until the first rise of p1, except that vcm_sel follows the code and the phases while every vin_sel stays low. The first rise of p1 opens slot R, where the az switch breaks and the park makes, and top_gnd stays high until the rise of p1e in slot 0. No strobe comes before slot 7 of the first frame. wake stays low through the first frame and changes only at the rise of p1 in slot R from the second frame on.

## Use

The project needs `signoff`, the sign-off command of this workplace, besides ngspice, Icarus Verilog, Magic, netgen, KLayout, the SKY130 kit under PDK_ROOT and Python 3. The Python packages of requirements.txt (numpy, matplotlib, pytest and gdstk) are installed by the make rules that need them. Only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the list in signoff/pending, which CI prints.

    make            # the logic for Icarus and the drawn core, build/rtl and build/layout
    make frame      # the reference frames at tt_027C_1v80: error_mv, wake_errors, idd_ua
    make test       # unit tests, then signoff run on every configuration in signoff/
    make layout     # the drawn core, build/layout/korrmac_core.gds
    make crossings  # each block's shortest bench at the crossing corners, into crossings/crossings.md
    make logic      # the logic's testbench and reset test in Icarus: failures, unknown_outputs
    make flow       # korrmac_ctrl through OpenROAD on sky130hd: slack, routing DRC and antenna counts
    make model      # the model bench at the four corners, into build/model/
    make linearity  # every code against the input from the model, into doc/linearity.md and .png
    make datasheet  # the datasheet's plots and tables from the last signoff run
    make mismatch   # the full-scale frame over 40 seeds at tt in both modes, into doc/mismatch.md

`make frame CORNER=ss_n40C_1v62` runs another corner. `make signoff` builds the layout first, and every bench that holds korrmac_core simulates its extracted netlist; `make layout-png` redraws layout/korrmac_core.png. `make crossings` runs outside CI and takes about 20 minutes on three cores (`CROSSINGS_JOBS` sets the number of runs at once); its corners are those that crossings/korrmac_crossings.toml adds to signoff/korrmac.toml. `make sizing` regenerates the gm/ID tables and their plot, and `make stimulus` the frame stimulus in benches/stimulus/, which are generated files.

`make flow` runs flow/run.py, which takes korrmac_ctrl through the kit's OpenROAD-flow-scripts on 2 cores in build/flow/ (about 100 s) and then times the routed block with its extracted parasitics, once at ss_n40C_1v60 and once at ff_n40C_1v95, with a 5% derate. It is the `flow` bench of signoff/korrmac.toml. The constraints in flow/korrmac_ctrl.sdc follow the Ports table. They time the register paths of the four phases, the decision input, the recovery and removal of rst_n at the registers on p1 and p1e, and a 5 ns bound from each phase, register or code input to the switch gates and strobe. wake is left untimed. The skew between the switch gates is not timed either, and is left to the break-before-make of the drivers, which the drive bench judges with the RTL's ideal gate delays. flow/korrmac_ctrl.png is generated from the routed GDS by `make flow-png`.

The model (model/korrmac.py) takes its parameters from block simulations that its bench (model/bench.py, the `model` bench of signoff/korrmac.toml) makes at each corner, and is compared there with the reference frames on transistors. `make linearity` reads the parameter files of the last `make signoff` run, or of `make model` with `MODEL_RUN='build/model/*/spec/model'`, and takes under a minute. It runs outside CI, and its table and plot are generated files.

`make mismatch` runs the offset bench and the fullscale bench over 40 seeds at tt_027C_1v80, the fullscale bench once with the extracted core and once with every block schematic, the same frame in the auto-zero mode (fullscale_az) with the extracted core, the az loop's residual offset (azoffset) over the same seeds, and the model bench at that corner. model/mismatch.py then writes every seed, the spreads of both modes and the model's predictions into doc/mismatch.md, a generated file (`make mismatch-table` rewrites it from the runs in build/mismatch).
