# Clock tree builder buffered the phases into a stall

## Seen

The first run of flow/run.py on korrmac_ctrl stopped in clock tree synthesis. The tree builder put about 270 delay buffers on p1, which did not fit on the 70 by 70 um die, and the flow never reached routing.

## Cause

The phases are clocks and data at once. Besides the registers they drive the gates that decode top_gnd, top_sum, the plate selects and the Cf ties, and the builder took those gate pins for macro clock pins with an insertion delay to balance.

## Fix

CTS_ARGS in flow/config.mk adds -no_insertion_delay, so the tree balances the register clock pins alone. The gates that the phases drive are timed instead by a 5 ns set_max_delay from each phase to the switch controls in flow/korrmac_ctrl.sdc. With it the flow routes in about 100 s on 2 cores, with no DRC or antenna violation, and the timing at ss_n40C_1v60 and ff_n40C_1v95 with a 5% derate has positive setup and hold slack (`make flow`, single run made while the flow was built).
