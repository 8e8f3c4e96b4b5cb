# Integrator phase margin under 60 deg at ff_125C_1v98

## Seen

With CL = 2.8 pF the `loop` deck (schematic) gave 58.0 deg at ff_125C_1v98, worst in the hold configuration with vint = 1.2 V, against 65.1 deg at tt_027C_1v80, 63.4 deg at ss_n40C_1v62 and 66.6 deg at ss_125C_1v62. The integrator phase margin row asks for 60 deg at every corner.

## Cause

At ff_125C_1v98 the left pmos cascode runs out of room (see `lvt-mirror-headroom-hot.md`), which lowers the mirror pole, and the unity-gain frequency of the hold loop was 13.2 MHz, so the nondominant poles took 32 deg.

## Fix

CL was raised to 40 units of 100 fF (4.0 pF). Runs of the `loop` deck at ff_125C_1v98 with 32, 34 and 36 units gave 60.9, 62.1 and 63.3 deg. With 40 units the deck gave 65.4 deg at ff_125C_1v98, 70.3 at ss_n40C_1v62, 71.7 at tt_027C_1v80 and 73.0 at ss_125C_1v62 (single-corner runs, before the estimated wire loads were added to the OTA, bias and latch). The CI run of 2026-12-25 on commit 3248725, with the wire loads, gives 65.3, 70.1, 71.6 and 72.8 deg (schematic), which meets the plan's design target of 65 deg before extraction.

The slew rate in the `swing` deck fell from 4.1 to 3.2 V/us at ss_n40C_1v62, below the plan's 5 V/us target, which has no limit. The largest step that the OTA makes is 50 mV per tap, which now takes about 16 ns of the 440 ns of p2e.

## After the mirror change

With the output mirror in pfet_01v8, 2 x 18 / 1 um (`lvt-mirror-headroom-hot.md`), the left pmos cascode is saturated at every corner and the mirror pole is higher, so CL was brought down again. Single-corner runs of the `loop` deck (schematic) gave:

| CL | tt_027C_1v80 | ss_n40C_1v62 | ss_125C_1v62 | ff_125C_1v98 |
|---|---|---|---|---|
| 40 units | 73.5 deg | 70.7 deg | 74.6 deg | 72.3 deg |
| 32 units | 69.9 deg | 66.6 deg | 71.3 deg | 68.5 deg |
| 30 units | 68.7 deg | 65.3 deg | 70.2 deg | 67.2 deg |

The worst corner is now ss_n40C_1v62, in hold at vint = 0.85 V, where the Cf output gate's resistance peaks. CL was then 32 units (3.2 pF), which kept 1.6 deg over the 65 deg design target. The ss low-cap crossing later took CL back to 40 units (`phase-margin-low-cap-crossing.md`). The slowest slew in the `swing` deck rose to 3.5 V/us at ss_125C_1v62.
