# Fixed charge of the summing switch

## Failure

The nominal error of the reference frames was 2.85 / 2.39 / 2.41 / 3.86 mV at tt / ss_n40C_1v62 / ss_125C_1v62 / ff_125C_1v98 (extracted core, CI run of commit 104f85c), a code-independent shift of about -0.36 mV a tap at tt and -0.48 mV at ff_125C_1v98.

## Cause

xnsum, the top plate's switch to the summing node, opens at the fall of p2e with both of its sides on nodes that hold charge. Half of its channel charge goes to the summing node, where the half-size dummy on that side takes it back. The other half goes to the top plate. The next p1e resets the top plate to vss, so that half never returns to Cf, and it is lost from the summing node once a tap.

## Fix

A second half-size dummy, xnsumt, on the top side of xnsum, gated by sum_p like the first. It takes back the top plate's half before p1e, so the top plate carries no extra charge into the reset. The frame bench at ff_125C_1v98 (extracted core, other blocks schematic, `signoff sim` on commit 99f0ca0) gave error_mv = 0.687 mV, restart_spread_mv = 0.010 and sign_skew_mv = 0.231, against 3.86, 0.011 and 0.245 before. The row accumulation_error_nominal holds the error under 1.0 mV at every corner.
