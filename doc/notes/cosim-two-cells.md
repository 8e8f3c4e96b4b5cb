# A second cell with its own logic in one deck ran without logic

## Seen

A deck that held two korrmac cells, one with az low and one with az high, so that the row of the mode could compare the two errors at one corner, stopped with "mismatched XSPICE/co-simulator input counts: 11/0" and "output counts: 15/0" for the second cell's korrmac_ctrl. The first cell ran as usual.

## Cause

Each cell has its own d_cosim instance of korrmac_ctrl on the same Icarus image. The second instance found no ports, because the Icarus run time is loaded once in the ngspice process and its design is already bound to the first instance.

## Fix

The reference frames of the mode run in their own deck. The model bench already simulates the reference frames with az low at each corner, so it simulates them with az high as well, one after the other, and prints the change of each frame's error as az_error_shift_mv for row az_accumulation_error. Only one cell is in any deck.
