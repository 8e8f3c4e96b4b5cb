# Left pmos cascode in triode at ff_125C_1v98

## Seen

In the `ota_ac` deck at ff_125C_1v98 (schematic) the left pmos cascode (xcascpl) has Vsd = 0.095 V against Vdsat = 0.142 V, so `pcasc_margin_v` reads -0.05 V. The systematic offset there is 0.56 mV (`offset` deck) against 0.01 to 0.11 mV at the other corners, and the mirror pole falls to 47 MHz (stand-in loop deck), which gives the lowest hold phase margin of the four corners, 66 deg. That 66 deg came from a stand-in deck kept outside the project, with CL = 2.8 pF; the project's own `loop` deck later gave 58.0 deg there at that CL, which led to CL = 4.0 pF (`phase-margin-ff-hot.md`).

## Cause

The wide-swing mirror needs Vsg(mirror) > Vsd(mirror) + Vdsat(pcasc) on its diode side. The pfet_01v8_lvt threshold is 0.69 V at ss_n40C_1v62 but 0.19 V at ff_125C_1v98, so Vsg(mirror) at 10 uA falls to 0.34 V, while Vdsat(mirror) + Vdsat(pcasc) is 0.32 V. No choice of vbpc leaves both devices saturated with margin at that corner. A larger mirror (higher gm/ID, lower Vdsat) helps only a little, because its Vsg falls with its Vdsat, and it lowers the mirror pole, which is already lowest at this corner.

## What was done

The vbpc generator was changed to a replica cascode under a triode lvt device (see `cascode-bias-tracking.md`), which sets Vsd(mirror) = Vdsat(mirror) + 0.07 to 0.09 V at every corner. That is the smallest drop that keeps the mirror saturated, and it leaves the left cascode 0.05 V short at ff_125C_1v98 only. The right branch, which sets the output resistance, keeps 0.79 V of margin there, and the gain at that corner is 71.1 dB.

## Open

The remaining effect is the 0.56 mV systematic offset and the lower mirror pole at ff_125C_1v98. A pfet_01v8 mirror would fix the hot corner and break the cold one (diode node near 0.4 V at ss_n40C_1v62), so it was not taken. The extracted loop bench must be checked at ff_125C_1v98 first.
