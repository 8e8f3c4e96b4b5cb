# Floating top plate leaked the summing node when the code changed

## Seen

On the cell before this change, a frame that repeats the pair of taps (-7 at vin = 1.0 V, then 0) four times ended 0.90 mV away from the same taps grouped, at ff_125C_1v98. The top plate of the weight array sat near -0.2 V at the start of each zero tap, and the off switch from the top plate to the summing node carried about 16 nA.

## Cause

A negative tap holds its input plates on vin during p2. top_gnd followed p1e and top_sum followed p2e, so both top-plate switches were open from the fall of p2e to the rise of p1e of the next slot, and the top plate floated. When a magnitude bit clears, vcm_sel of that bit rises as soon as the new code arrives, between the fall of p2 and 20 ns before the rise of p1, and its plate steps from vin to vcm (1.0 V to 0.80 V). With all three bits clearing, the whole array couples this -0.2 V step onto the floating top plate. The top-plate side of the off top_sum switch then sits about 0.2 V below its gate and below the summing node, and the device leaks the summing node until p1e grounds the plate. The charge it takes is integrated on Cf like a tap.

## Fix

korrmac_ctrl now holds the top plates on vss from the fall of p2 to the rise of p1e of the next slot, so the code changes while the plates are tied. The hold is the xor of two flops. ground_set loads the complement of ground_clear at the fall of p2, and ground_clear copies ground_set at the rise of p1e. Only one input of the xor changes at each edge, so the hold cannot glitch, and top_gnd = p1e || hold has no gap at the rise of p1e because p1e rises before the hold falls. Both flops reset to a held plate. top_sum is gated by the inverted hold, so a release of rst_n during p2e cannot close both top-plate switches at once, and top_gnd stays high from the release to the first rise of p1e. top_sum is unchanged in normal operation. The break from top_sum to top_gnd is now the 10 ns from the fall of p2e to the fall of p2, and the break from top_gnd to top_sum stays about 60 ns. The timing table in the README gives the new top_gnd column.

The sampling instants are unchanged. The turn-off of top_gnd at the fall of p1e samples a positive tap and the turn-off of top_sum at the fall of p2e samples a negative one, and the hold only closes the switch to vss after both.

## Checks run

| check | result |
|---|---|
| `make logic`, new testbench model | failures = 0, unknown_outputs = 0, 58123 output checks |
| the same testbench on the RTL before the change | 1206 failures, at every one of the seven releases |
| the same testbench with top_sum not gated by the hold | 8 failures, after the releases at 460, 480 and 600 ns |
| the same testbench with ground_set toggled on its own output | 24 failures, after the releases at 460, 480, 600 and 945 ns |
| tests/faults/vcm_select_copied.patch on the new RTL | applies, 3562 failures |
| `drive` bench, gap_top_ns at tt_027C_1v80, ss_n40C_1v62, ss_125C_1v62, ff_125C_1v98 | 9.705, 9.503, 9.608, 9.753 ns (59.5 to 59.75 ns before) |
| `drive` bench, decode_errors, sequence_errors, reset_errors, meas_failures | 0 at all four corners |
| `drive` bench at tt_027C_1v80 on the RTL before the change | decode_errors = 32, reset_errors = 2 |
| `make flow` | setup slack 1.846 ns, hold slack 0.293 ns, 0 DRC, 0 antenna violations |

The drive bench samples top_gnd at 975 ns into every slot and 25 ns after the release of rst_n, besides its earlier points. The codechange bench (code -7 at vin = 1.0 V interleaved with code 0, against the same taps grouped, row code_change) was built afterwards. At ff_125C_1v98, with the extracted core and the other blocks schematic, it gave code_change_mv = 0.856 on the logic before the change (commit 99a8ef3, `signoff sim`) and 0.020 with the hold, also in the CI run of 1663796.
