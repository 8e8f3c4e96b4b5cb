# Swing gain at ss_125C_1v62 was 0.7 dB under the design target

## Seen

The `swing` deck (schematic) gives a lowest gain of 59.3 dB at ss_125C_1v62, at out = 1.2 V, and 60.0 dB at out = 0.4 V. The design target is 60 dB at both ss corners. The locked row, 60 dB at ss_n40C_1v62, holds at 69.2 dB.

## Cause

At 125 C the gm/ID of every output-stack device falls (sinks 11.7, nmos cascodes 17.2, mirror 10.6, pmos cascodes 13.3), so the stacks need 0.34 V at the bottom and 1.62 - 1.26 = 0.36 V at the top, and at the ends of vcm ± 0.4 V each cascode keeps only about 0.05 V above Vdsat. Larger devices lower Vdsat but add capacitance at the mirror and folding nodes, and the mirror pole at ff_125C_1v98 already sets the smallest phase margin.

## Fix

The output mirror is now pfet_01v8, 2 x 18 / 1 um a side (`lvt-mirror-headroom-hot.md`). Its output resistance is about four times that of the lvt mirror, so the right branch keeps its gain with less room. The `swing` deck (schematic, CL = 32 units) gives a lowest gain of 60.6 dB at ss_125C_1v62, and the top of the swing is no longer the limit there: the gain is 67.6 dB at out = 1.2 V and 60.6 dB at out = 0.4 V, where the right nmos cascode keeps 0.06 V above Vdsat. The 0.6 dB left over the 60 dB row belongs to the nmos stack, which this change leaves as it was.

A wider pmos cascode was checked first in a plain operating point at ss_125C_1v62 (not a bench): 2 x 108 / 2 um and 2 x 54 / 1 um, each with the vbpc replica changed alike. The right cascode's margin at out = 1.2 V fell from 0.057 V to 0.049 V with both. The replica's Vsg falls with its Vdsat, so the triode device above it gets less overdrive and drops more, and the mirror takes back the room that the cascode gained. A wider cascode helps only together with a wider triode device, as in attempts 2 and 4 below.

## Attempts

1. The first cut as above: 59.3 dB at ss_125C_1v62 (`swing` deck, schematic, CL = 2.8 pF).
2. Narrower drop in the vbpc stack: the triode device on top of the replica widened from 9 um to 10, 11 and 12 um (each at L = 2 um). The lowest swing gain at ss_125C_1v62 became 59.69, 59.71 and 59.55 dB, and the OTA gain at ff_125C_1v98 fell from 71.1 to 70.6, 70.0 and 69.5 dB (`ota_ac`), because the mirror loses its margin there. None reaches 60 dB, so the 9 um device was kept.
3. pfet_01v8 mirror, 2 x 18 / 1.5 um a side, CL = 40 units: 60.6 dB at ss_125C_1v62 and 72.2 dB at ss_n40C_1v62 (`swing` deck, schematic). The other figures are in `lvt-mirror-headroom-hot.md`.
4. Triode device of the vbpc generator widened again, to 10, 11 and 12 um, with the mirror of attempt 3. The room moves from the mirror to the pmos cascode (0.057 to 0.082 V at out = 1.2 V with 11 um, operating point at ss_125C_1v62), but the lowest gain sits at out = 0.4 V now, and the mirror loses output resistance. Single-corner runs, schematic:

   | triode width | `swing` ss_125C_1v62 | `swing` ss_n40C_1v62 | `ota_ac` ss_n40C_1v62 | `ota_ac` ff_125C_1v98 | `offset` vos_mv ss_n40C_1v62 / ff_125C_1v98 | `ota_op` pcasc_margin_v, diode_node_v, ss_n40C_1v62 |
   |---|---|---|---|---|---|---|
   | 9 um (attempt 3) | 60.61 dB | 72.23 dB | 75.59 dB | 73.42 dB | -0.076 / 0.046 | 0.97, 0.39 V |
   | 10 um | 60.56 dB | 72.00 dB | 75.22 dB | 73.27 dB | -0.079 / 0.047 | 0.98, 0.39 V |
   | 11 um | 60.50 dB | 71.75 dB | 74.81 dB | 73.09 dB | -0.082 / 0.048 | 0.99, 0.39 V |
   | 12 um | 60.44 dB | 71.47 dB | 74.36 dB | 72.89 dB | -0.086 / 0.049 | 0.99, 0.39 V |

   The `loop` deck was not run on these. The 9 um device was kept.
5. Mirror of attempt 3 at L = 1 um: 60.6 dB at ss_125C_1v62 and 72.3 dB at ss_n40C_1v62 (`swing` deck, schematic, CL = 40 units). Kept, with CL then cut to 32 units and later restored to 40 (`phase-margin-low-cap-crossing.md`).
