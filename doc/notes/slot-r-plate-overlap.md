# The plates of slot R overlapped vin and vcm at the edges of the slot

## Seen

On the first logic of the auto-zero mode, the drive bench at tt_027C_1v80 with az high gave gap_input_ns = -0.224 ns (an overlap) and decode_errors = 12. In Icarus, with 0.3 ns on every register, vin_sel of a set bit of a positive code pulsed high at the rise of p1 in slot R before vcm_sel made, and at the rise of p1 in slot 0 vcm_sel broke on the same register edge that made vin_sel.

## Cause

The plates of slot R were held on vcm by the counter's slot R bit. The counter moves on the rise of p1, a clock-to-output delay after the edge, so the decode of the plates saw the old slot for that delay at both ends of slot R. The same edge also raised running and moved the counter into slot R at the first frame, so cf_tie could dip low there.

## Fix

The hold of slot R's plates is taken from the reset window, which moves at the fall of p2, while p1 is low. vin_sel stays low while az and the reset window are high, and vcm_sel is held while the reset window is high and p1 is high or the counter is in slot R. In the 50 ns gaps at either end of slot R the plates follow the code as in any gap, because vcm must make after the vin gate of slot 7 has broken and break before the vin gate of slot 0 makes. The tie term keeps p1 beside the mode's slot R term, so it covers the first rise of p1, where running and the counter change together. The logic with az low is unchanged.

## Checks run

| check | result |
|---|---|
| drive bench, tt_027C_1v80, az high, before and after | gap_input_ns -0.224 and 49.776 ns, decode_errors 12 and 0 |
| `make logic` after the fix | failures = 0 over 135525 output checks in both modes, unknown_outputs = 0 |
| the logic testbench on the logic before the fix | fails |
