# Phase margin of 61 deg at the ss low-cap crossing with a 3.2 pF load

## Seen

With the pfet_01v8 mirror and CL cut to 32 units (3.2 pF), `make crossings` on the extracted core gave `loop.pm_deg` = 61.2 deg at ss_n40C_1v62_lowrc, in hold at vint = 0.85 V. The four CI corners gave 66.3 to 70.9 deg (single-corner `loop` runs, extracted core). The row's limit of 60 deg held, but the crossing left 1.2 deg of margin against a design target of 65 deg.

## Cause

At the low-cap corner every MIM capacitor is about 11% smaller than nominal and at the ss_n40C_1v62 CI corner about 11% larger. CL falls by about a fifth from one to the other while the transconductance of the pair and the mirror pole stay put, so the hold crossover moves up by about a quarter toward the mirror and folding poles. The 32-unit load had been chosen on the high-cap CI corner alone.

## Fix

CL went back to 40 units (4.0 pF). Single-corner `loop` runs on the extracted core (`signoff sim crossings/korrmac_crossings.toml loop`) give 73.2, 70.5, 74.4 and 72.1 deg at tt_027C_1v80, ss_n40C_1v62, ss_125C_1v62 and ff_125C_1v98, and 66.0 deg at ss_n40C_1v62_lowrc. The drawn core keeps its area (13372 um²), because the load array of 4 by 10 units is no taller than the transistor regions beside it.
