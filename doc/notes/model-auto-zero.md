# Model bench ran the cell without its logic

## Seen

With the auto-zero commits (733a9d4), the model bench at tt_027C_1v80 ran its calibration deck with every switch control of the cell held at 0. The deck's log began with `$root/build/rtl/korrmac_ctrl.vvp: Unable to open input file.`, followed by the warnings `mismatched XSPICE/co-simulator input counts: 11/0` and `output counts: 15/0`, and the bench went on to its next deck as if the run had succeeded.

## Cause

The bench writes the text of benches/fixture.inc into its own cell decks and fills in $ROOT there. The fixture now takes the logic's d_cosim model from benches/cosim.inc through an include, and ngspice reads that file itself, leaving the $ROOT of its sim_args unexpanded, so Icarus found no logic to load. The plain benches were not affected, because signoff inlines a deck's includes and copies the logic into the run folder. The bench stopped only on a log line that begins with "error", or on "fatal" or "simulation(s) aborted", and none of these appeared.

## Fix

The bench inlines every `.include $ROOT/...` line of the fixture before it fills in $ROOT, and a deck whose log holds "unable to open" fails. After the fix the model bench at tt_027C_1v80, on the schematic core, printed delta_mv = 0.0111 and az_delta_mv = 0.021.
