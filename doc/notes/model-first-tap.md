# Model gave the first tap's charge to the positive sign

## Seen

The model bench fitted one fixed charge for positive codes and one for negative codes, and the positive one came out larger. At tt_027C_1v80 they were 1.232 and 1.010 fC in the CI run of 104f85c, and 0.244 and 0.019 fC with the circuits of 99f0ca0. A frame of code +1 on every tap at vin = vcm + 0.2 V and a frame of code -1 on every tap at vin = vcm - 0.2 V have the same ideal output. With the circuits of 99f0ca0 the model put their errors 0.64 mV apart, while the transistors put them 0.005 mV apart. This difference was nearly the whole of the model's disagreement with the transistors (delta_mv, row model_agreement).

## Cause

The transistors inject about 0.45 fC more in the first tap after the reset (slot 0, next to the release of the reset) than in any later tap, and the extra charge does not depend on the sign of the code. The calibration frame held +7 in slots 0 and 2 and -7 in slots 1 and 3, so the extra charge of slot 0 was averaged into the positive charge alone. Why slot 0 injects more was not traced.

## Fix

The first tap of a frame that starts from the reset level now has a fixed charge of its own, kept by sign (first_tap_charge_c), and every later tap uses tap_charge_c by sign. A frame that korrmac.frame() starts from a given level has no first tap.

The calibration runs two zero-input frames back to back after one reset, [+7, +7, -7, -7, +7, -7, 0, 0] and its negation. q_reset comes from the first restart level as before. Each frame restarts from its own reset, so slot 0 of each frame gives the first-tap charge of one sign, and slots 1 to 5 of the first frame give the later charge of both signs. The second frame is simulated only to the end of its slot 0, which makes the calibration run 10 us long instead of 5 us.

The bench also prints sign_split_mv, the model's error of the +1 frame less that of the -1 frame. It does not run the two frames on transistors, because that run is 17.6 us long and would add half again to the 35.6 us of cell simulation that the bench already makes at each corner. The transistor figure below comes from one such run made outside the bench with the netlists of the runs below.

## Figures

Both runs are `signoff sim signoff/korrmac.toml model --corner tt_027C_1v80` with the circuits of 99f0ca0, the first with the model and bench of 99f0ca0 and the second with those of d83be76. signoff names korrmac_array, korrmac_latch, korrmac_drive and korrmac_ctrl as schematic and reports the first run as met on the schematic. The korrmac_core netlist of both runs is Magic's extraction of the drawn core.

| figure | 99f0ca0 | d83be76 |
|---|---|---|
| delta_mv | 0.4902 | 0.0307 |
| error_mv (model) | 0.4963 | 0.3237 |
| first-tap charge, positive (fC) | | 0.4685 |
| first-tap charge, negative (fC) | | 0.4704 |
| later-tap charge, positive (fC) | 0.2439 | 0.0191 |
| later-tap charge, negative (fC) | 0.0186 | 0.0187 |
| reset charge (fC) | -1.0998 | -1.0998 |
| sign_split_mv (model) | -0.6436 | -0.0002 |

The sign split of 99f0ca0 is computed from that run's parameters with the later charge standing for the first one, which is what the old model did. On transistors the two frames give -0.0052 mV with the same circuits. The top-side half dummy of 99f0ca0 took the later charge from about 1.01 fC to 0.02 fC, but the extra charge of slot 0 stayed near 0.45 fC (in the CI run of 104f85c the positive charge of 1.232 fC was the mean of slot 0 and slot 2, which puts slot 0 near 1.45 fC).

signoff first reported row model_agreement as not measured for the d83be76 run, because a figure of 0.0307 mV against a limit of 1.5 mV looked to it like a missing unit prefix. The model bench now lists delta_mv in as_printed. In the CI run of 1663796 (extracted core, the park term of the model in place as well) delta_mv was 0.031, 0.014, 0.038 and 0.110 mV at tt_027C_1v80, ss_n40C_1v62, ss_125C_1v62 and ff_125C_1v98, against 0.47, 0.31, 1.09 and 0.45 mV in the CI run of 104f85c.
