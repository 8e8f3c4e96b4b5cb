# Swing gain at ss_125C_1v62 is 0.7 dB under the design target

## Seen

The `swing` deck (schematic) gives a lowest gain of 59.3 dB at ss_125C_1v62, at out = 1.2 V, and 60.0 dB at out = 0.4 V. The design target is 60 dB at both ss corners. The locked row, 60 dB at ss_n40C_1v62, holds at 69.2 dB.

## Cause

At 125 C the gm/ID of every output-stack device falls (sinks 11.7, nmos cascodes 17.2, mirror 10.6, pmos cascodes 13.3), so the stacks need 0.34 V at the bottom and 1.62 - 1.26 = 0.36 V at the top, and at the ends of vcm ± 0.4 V each cascode keeps only about 0.05 V above Vdsat. Larger devices lower Vdsat but add capacitance at the mirror and folding nodes, and the mirror pole at ff_125C_1v98 already sets the smallest phase margin.

## Open

A further 0.7 dB needs about 20 mV more room in the pmos stack at 125 C. Candidates are a wider pmos cascode (its source capacitance loads the right mirror node only) or a slightly wider triode device in the vbpc stack, for a smaller drop, which trades mirror margin for cascode margin. The smaller drop in the vbpc stack was tried (below); the wider pmos cascode was not.

## Attempts

1. The first cut as above: 59.3 dB at ss_125C_1v62 (`swing` deck, schematic, CL = 2.8 pF).
2. Narrower drop in the vbpc stack: the triode device on top of the replica widened from 9 um to 10, 11 and 12 um (each at L = 2 um). The lowest swing gain at ss_125C_1v62 became 59.69, 59.71 and 59.55 dB, and the OTA gain at ff_125C_1v98 fell from 71.1 to 70.6, 70.0 and 69.5 dB (`ota_ac`), because the mirror loses its margin there. None reaches 60 dB, so the 9 um device was kept.
