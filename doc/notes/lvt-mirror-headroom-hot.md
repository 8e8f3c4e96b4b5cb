# Left pmos cascode in triode at ff_125C_1v98

## Seen

In the `ota_ac` deck at ff_125C_1v98 (schematic) the left pmos cascode (xcascpl) has Vsd = 0.095 V against Vdsat = 0.142 V, so `pcasc_margin_v` reads -0.05 V. The systematic offset there is 0.56 mV (`offset` deck) against 0.01 to 0.11 mV at the other corners, and the mirror pole falls to 47 MHz (stand-in loop deck), which gives the lowest hold phase margin of the four corners, 66 deg. That 66 deg came from a stand-in deck kept outside the project, with CL = 2.8 pF; the project's own `loop` deck later gave 58.0 deg there at that CL, which led to CL = 4.0 pF (`phase-margin-ff-hot.md`).

## Cause

The wide-swing mirror needs Vsg(mirror) > Vsd(mirror) + Vdsat(pcasc) on its diode side. The pfet_01v8_lvt threshold is 0.69 V at ss_n40C_1v62 but 0.19 V at ff_125C_1v98, so Vsg(mirror) at 10 uA falls to 0.34 V, while Vdsat(mirror) + Vdsat(pcasc) is 0.32 V. No choice of vbpc leaves both devices saturated with margin at that corner. A larger mirror (higher gm/ID, lower Vdsat) helps only a little, because its Vsg falls with its Vdsat, and it lowers the mirror pole, which is already lowest at this corner.

The gm/ID tables (`sizing/tables/`, 0.28 uA/um, the mirror's current density) put the choice in numbers. Vsg - Vdsat of the lvt device is 0.15 V at ff_125C_1v98 and 0.66 V at ss_n40C_1v62 (L = 1 um), a spread of 0.5 V that follows its threshold. The pfet_01v8 gives 0.78 V and 1.11 V, a spread of 0.33 V, and its Vsg at ss_n40C_1v62 is 1.19 V, which leaves a diode node near 0.43 V at vdd = 1.62 V. The left nmos cascode and its sink need about 0.24 V there, so the pfet_01v8 mirror has room at both ends. The diode node of about 0.15 V that ruled the pfet_01v8 out in the review (R2) was for a mirror at gm/ID near 6, and this mirror runs at 15 to 18 at the cold corner.

## Fix

The output mirror is pfet_01v8, 2 x 18 / 1 um a side, instead of pfet_01v8_lvt 2 x 18 / 1.5 um. The pmos cascodes and the vbpc generator are unchanged. The left pmos cascode keeps 0.51 V above Vdsat at ff_125C_1v98 and the systematic offset is under 0.07 mV at every corner. Because the pfet_01v8 has about half the AVT of the lvt device, the shorter mirror keeps its offset term at 0.6 mV, and its higher pole allowed CL to come down from 40 to 32 units of 100 fF (`phase-margin-ff-hot.md`), until the ss low-cap crossing took it back to 40 units (`phase-margin-low-cap-crossing.md`).

The `frame` deck with this design and CL = 32 units (single-corner runs, schematic) gives:

| corner | error_mv | wake_errors | sign_skew_mv | restart_spread_mv |
|---|---|---|---|---|
| tt_027C_1v80 | 2.76 | 0 | 0.013 | 0.011 |
| ss_n40C_1v62 | 2.37 | 0 | 0.027 | 0.003 |
| ss_125C_1v62 | 2.38 | 0 | 0.009 | 0.011 |
| ff_125C_1v98 | 3.76 | 0 | 0.249 | 0.010 |

The error at ff_125C_1v98 rose from 2.19 mV (CI run of 2026-12-25 on commit 3248725), because the old systematic offset of +0.56 mV, which reaches vint about three times, used to cancel part of the fixed negative charge error of the taps. The error is still under the 4 mV design target.

## Attempts

1. Replica cascode under a triode lvt device for vbpc (`cascode-bias-tracking.md`). This set Vsd(mirror) = Vdsat(mirror) + 0.07 to 0.09 V at every corner and left the left cascode 0.05 V short at ff_125C_1v98 only.
2. Mirror in pfet_01v8, same size (2 x 18 / 1.5 um), CL = 40 units. Single-corner runs, schematic:

   | corner | `ota_op` pcasc_margin_v | `ota_op` diode_node_v | `offset` vos_mv (no mismatch) | `ota_ac` gain_db | `loop` pm_deg |
   |---|---|---|---|---|---|
   | tt_027C_1v80 | 0.80 | 0.69 | -0.021 | 75.0 | 70.4 |
   | ss_n40C_1v62 | 0.97 | 0.39 | -0.076 | 75.6 | 67.7 |
   | ss_125C_1v62 | 0.61 | 0.65 | -0.033 | 73.8 | 72.0 |
   | ff_125C_1v98 | 0.56 | 1.03 | 0.046 | 73.4 | 68.9 |

   `swing` gave 60.6 dB at ss_125C_1v62 and 72.2 dB at ss_n40C_1v62. The gain rose by 2 to 3 dB because the pfet_01v8 mirror has a gm/gds about four times that of the lvt device. The offset sigma over 40 seeds at tt_027C_1v80 was 1.09 mV. The phase margin at ss_n40C_1v62 fell by 2.4 deg against the lvt mirror, and the open-loop phase margin of `ota_ac` there by 2.7 deg (72.6 to 69.9), which points at a lower mirror pole at the cold corner, where the pfet_01v8 mirror runs near weak inversion (gm/ID 16.5).
3. Widening the triode device of the vbpc generator from 9 to 10, 11 and 12 um (at L = 2 um) with the mirror of attempt 2, to move room from the mirror to the pmos cascode. See `swing-hot-corner.md`; it lowered every figure a little and was not kept.
4. Shorter pfet_01v8 mirror, L = 1.25 and 1 um at W = 18 um, to raise the mirror pole. At L = 1.25 um the `loop` deck gave 69.2 deg at ss_n40C_1v62 and 70.7 deg at ff_125C_1v98. At L = 1 um (CL = 40 units, schematic):

   | corner | `ota_op` pcasc_margin_v | `ota_op` diode_node_v | `offset` vos_mv (no mismatch) | `ota_ac` gain_db | `loop` pm_deg |
   |---|---|---|---|---|---|
   | tt_027C_1v80 | 0.75 | 0.73 | -0.013 | 75.0 | 73.5 |
   | ss_n40C_1v62 | 0.93 | 0.43 | -0.068 | 75.7 | 70.7 |
   | ss_125C_1v62 | 0.56 | 0.69 | -0.023 | 73.8 | 74.6 |
   | ff_125C_1v98 | 0.51 | 1.08 | 0.056 | 73.3 | 72.3 |

   `swing` gave 60.6 dB at ss_125C_1v62 and 72.3 dB at ss_n40C_1v62, the mirror's offset term rose from 0.45 to 0.61 mV, and the sigma over 40 seeds at tt_027C_1v80 was 1.15 mV. This is the design that was kept, with CL then cut to 32 units and later restored to 40 (`phase-margin-low-cap-crossing.md`).
