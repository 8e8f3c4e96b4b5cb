# The auto-zero mode drops the park's share of the reset and moves the nominal error

## Seen

On the first cell with the auto-zero mode, the reference frames with az high ended 0.35 to 0.51 mV below the same frames with az low on the +0.4 V frames, and 0.10 to 0.18 mV below on the -0.4 V frame, at tt_027C_1v80 and ff_125C_1v98 (extracted core, frame decks run with `signoff sim`, one corner each). The full-scale frame at tt restarted 0.347 mV above vcm with az low and 0.042 mV below it with az high, and its first tap lost 0.180 mV with az low against 0.067 mV with az high.

## Cause

Two things differ between the modes.

The restart. With az low the summing node is released at the fall of p1e while the park still holds vint on vcm. The charge that the release leaves on the summing node is an input step of about a millivolt at the OTA, which drives current into the park for the 10 ns until the park opens. That current flows out through the source impedance of vcm, and the cfo tie stores the raised vcm on Cf, so vint restarts some 0.3 to 0.4 mV high. It is the same path by which the offset reaches vint a third time with az low (the park's term of the offset gain). In slot R of the mode the park is open when the summing node is released, so this share of the reset is gone and the restart sits near vcm. The first tap of the eight-slot frame also carries the release, because it falls on the same edge of p1e. In the mode slot 0 is an ordinary tap.

The gain. The drawn storage node azs ran beside the az_in trunk and the drain stripes of the auxiliary pair, about 2 fF in all, so it followed vint by 1.0e-3 V/V through a frame. That moved the stored offset by 0.05 mV at full scale and made the error of the +0.4 V frames more negative and that of the -0.4 V frame more positive.

## Fix

The gain is mended in the layout (doc/notes/azs-coupling.md). azs now follows vint by 1.0e-4 V/V, and the frames with az high moved by +0.13 mV (+0.4 V frames) and -0.10 to -0.12 mV (-0.4 V frame).

The restart is not changed. A park made again after the az switch opens was considered and not simulated. It would restore the az-low restart, but by hand it would first dump the loop's own level (vint near vcm minus gm/gm_aux times the offset) from CL into vcm, and the tie would store part of that, which gives back an error that follows the offset. The mode therefore keeps its restart near vcm, and its accumulation error is set by the taps alone. Row az_accumulation_error bounds how far the mode's accumulation error exceeds the az-low figure at each corner, and row az_accumulation_error_nominal holds the mode's own error to 1.0 mV. The change of each frame's error between the modes is printed by the model bench as az_error_shift_mv.

## Checks run

Reference frames with az high, extracted core after the layout fix, one `signoff sim` run a corner. The accumulation error with az low in parentheses is from the frame bench on the same circuits (extracted core before the layout fix, which moved the OTA gain by 0.05 dB) at the two corners where it was run.

| corner | +0.4 V frame | -0.4 V frame | +0.4 V from code -7 | accumulation error |
|---|---|---|---|---|
| tt_027C_1v80 | -0.311 mV | 0.116 mV | -0.297 mV | 0.311 mV (0.317) |
| ss_n40C_1v62 | -0.212 mV | 0.141 mV | -0.223 mV | 0.223 mV |
| ss_125C_1v62 | -0.103 mV | 0.430 mV | -0.140 mV | 0.430 mV |
| ff_125C_1v98 | -0.321 mV | 0.414 mV | -0.226 mV | 0.414 mV (0.718) |
