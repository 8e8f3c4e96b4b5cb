# Start-up time read the frame's own drift as settling

## Seen

The first `startup` deck compared vint with a single rest level taken at the end of the frame and reported the last time that vint left a 0.5 mV band around it. At tt_027C_1v80 it gave 8.5 us, and the last excursion was at 9.5 us, the rise of p2 in slot 7. With the excursions taken only at the end of each slot it still gave 6.9 us at ss_125C_1v62 and 7.9 us at ff_125C_1v98 (schematic).

## Cause

Every tap injects the same charge from the top-plate switches, so with vin = vcm vint steps by about 0.27 mV a slot through the frame. Within a frame vint never holds one rest level, and the switching spikes inside a slot are larger than 0.5 mV as well. Both were counted as settling.

## Fix

The deck now runs three frames: the first after power-up, the steady second one, and the first after vint is forced to 0 V with rst_n low. It compares each slot-end sample (900 ns into the slot, in p2) of the first and of the forced frame with the same slot of the steady frame. The start-up time is the time from the ramp end (or from one slot before the second release of rst_n) to the first sample from which every later sample agrees within 0.5 mV. At tt_027C_1v80 the first frame after power-up already agrees within 0.001 mV, so the figure is 1.9 us, set by the first sample. The CI run of 2026-12-25 on commit 3248725 gives 1.9 us at all four corners (schematic).
