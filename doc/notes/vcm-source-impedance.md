# Reset charge on a soft vcm

## Failure

At the rise of p1 in slot 0 the park empties CL into vcm and the cfo tie empties Cf into it, about 2.8 pC after a full-scale frame. Behind the 1 kOhm of the frame bench vcm settles well inside p1. Behind 10 kOhm it does not, so the level that the cfo tie leaves on Cf at the fall of p1 depends on the last frame's output. The frame bench at ff_125C_1v98 with vcm behind 10 kOhm (schematic array, extracted core, the top-side dummy of the summing switch in place) gave:

| vcm source | error_mv | restart_spread_mv | sign_skew_mv | vcm_excursion_mv |
|---|---|---|---|---|
| 1 kOhm | 0.69 | 0.010 | 0.23 | not printed then |
| 3.3 kOhm | 0.84 | 0.016 | 0.23 | 250 |
| 4.7 kOhm | 0.97 | 0.13 | 0.16 | 259 |
| 6.8 kOhm | 1.94 | 1.51 | 0.69 | 267 |
| 10 kOhm | 7.39 | 9.61 | 5.57 | 273 |

The settling time of vcm in the reset is the source impedance times the decoupling, Cf and CL together (8.8 pF, 88 ns at 10 kOhm), and the 400 ns of p1 leave 4.5 time constants where about 8 are needed.

## Attempts

Each was run once at ff_125C_1v98 with vcm behind 10 kOhm, on a scratch copy of the cell, with the gates of the new switches taken from the existing tie drivers.

1. Park on a local reservoir of 2 pF instead of vcm, refreshed from vcm while the tie is open. The cfo tie alone loads vcm with 4.8 pF, and the frame errors fell to 0.54 mV with a sign skew of 0.20 mV. vint, however, is now parked 0.27 V away from vcm after a full-scale frame, and the loop has not pulled it back to its restart level by 495 ns, so restart_spread read 147 mV. The charge on the summing node is right, but the integrator is still slewing when the first transfer starts.
2. The same reservoir at 4 pF. Errors 0.51 mV, sign skew 0.003 mV, restart_spread 48 mV. A larger reservoir parks vint closer to vcm, but its refresh then returns more charge to vcm in p2 of slot 0, so it cannot grow far enough to close the gap.
3. An active reset instead of the park. A 0.4 pF capacitor, precharged between vss and vcm outside the reset, closes the OTA's loop during the reset, so the OTA itself moves vint back to vcm from the supply and no park charge reaches vcm. cfs_join follows the tie in this variant. The frame errors were 0.83 mV with a sign skew of 0.14 mV, but restart_spread read 5.2 mV (3.0 mV behind 1 kOhm). When the loop engages, the capacitor steps the summing node by about 0.3 V below vss after a negative frame, and the summing node loses charge through the off top-plate switch and its junctions. In addition the capacitor holds no defined charge after power-up, because the tie stays high from rst_n to the first slot 0.

## Result

None of the three holds restart_spread behind 10 kOhm. A smaller loop capacitor in the third would step the summing node less, at the cost of a slower loop, and the capacitor would need its own precharge while rst_n is low, which takes a logic output of its own. That was not tried. It changes the reset sequence, so it belongs to a later change of the architecture with its own review.

The frame bench was then run with vcm behind 1.5 to 3.3 kOhm at the other corners (extracted core, other blocks schematic, the top-plate hold in the logic). The slow cold corner is the limit, because the tie and the park are slowest there:

| corner | vcm source | error_mv | restart_spread_mv | sign_skew_mv |
|---|---|---|---|---|
| tt_027C_1v80 | 3.3 kOhm | 0.44 | 0.029 | 0.026 |
| ss_n40C_1v62 | 1.5 kOhm | 0.41 | 0.015 | 0.030 |
| ss_n40C_1v62 | 2.2 kOhm | 0.45 | 0.089 | 0.063 |
| ss_n40C_1v62 | 3.3 kOhm | 0.73 | 0.64 | 0.31 |
| ss_125C_1v62 | 2.2 kOhm | 0.29 | 0.017 | 0.033 |
| ss_125C_1v62 | 3.3 kOhm | 0.42 | 0.24 | 0.16 |
| ff_125C_1v98 | 3.3 kOhm | 0.89 | 0.016 | 0.064 |

The cell is specified for vcm behind at most 2.2 kOhm, where every row holds at every corner of the sign-off runs. At the ff_n40C_1v98 crossing (`make crossings`) the reference frames with vcm behind 2.2 kOhm end 1.02 mV from their ideal, 0.02 mV over the 1.0 mV of soft_vcm_error and well inside the 6 mV of the accumulation error, while the same frames behind 1 kOhm end 0.84 mV and behind 1.5 kOhm 0.94 mV from it (`signoff sim` of the frame bench at that crossing). That case is listed here and in the crossings table, not mended. A source of at most 1.5 kOhm holds every row at the crossings as well. The rows soft_vcm_error, soft_vcm_restart, soft_vcm_sign_skew and soft_vcm_wake hold it at ss_n40C_1v62 and ff_125C_1v98, and the frame bench prints the largest step of vcm away from its source (vcm_excursion_mv).
