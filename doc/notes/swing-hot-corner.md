# Swing gain at ss_125C_1v62 is 0.7 dB under the design target

## Seen

The `swing` deck (schematic) gives a lowest gain of 59.3 dB at ss_125C_1v62, at out = 1.2 V, and 60.0 dB at out = 0.4 V. The design target is 60 dB at both ss corners. The locked row, 60 dB at ss_n40C_1v62, holds at 69.2 dB.

## Cause

At 125 C the gm/ID of every output-stack device falls (sinks 11.7, nmos cascodes 17.2, mirror 10.6, pmos cascodes 13.3), so the stacks need 0.34 V at the bottom and 1.62 - 1.26 = 0.36 V at the top, and at the ends of vcm ± 0.4 V each cascode keeps only about 0.05 V above Vdsat. Larger devices lower Vdsat but add capacitance at the mirror and folding nodes, and the mirror pole at ff_125C_1v98 already sets the smallest phase margin.

## Open

A further 0.7 dB needs about 20 mV more room in the pmos stack at 125 C. Candidates are a wider pmos cascode (its source capacitance loads the right mirror node only) or a slightly smaller triode device in the vbpc stack, which trades mirror margin for cascode margin. Neither was tried in this cut.
