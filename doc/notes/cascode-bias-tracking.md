# pmos cascode bias did not follow the mirror

## Seen

With vbpc from a diode-connected pfet_01v8_lvt of W/L = 1 (first cut), the output mirror's Vsd was 0.32 V at ss_n40C_1v62 but 0.45 V at ss_125C_1v62 and 0.48 V at ff_125C_1v98, so the pmos stack needed more than the 0.42 V that the top of the swing (1.2 V at vdd = 1.62 V) leaves at 125 C, and the gain at out = 1.2 V was 48.5 dB at ss_125C_1v62 (`swing` deck, schematic). A res_high_po resistor under a replica cascode (I R = 0.27 V) moved with the resistor corner instead of with the mirror and brought that figure only to 54 dB.

## Cause

The diode runs in strong inversion, so its overdrive grows at 125 C as mobility falls, while the cascode's Vsg falls with its threshold. The mirror drop Vsd = Vsg(diode) - Vsg(cascode) therefore grew by 0.15 V from cold to hot. A resistor gives a fixed drop that is 0.06 V too large at ss (res high) and too small for the mirror's Vdsat at ff (res low).

## Fix

vbpc now comes from a replica of the pmos cascode (same size and current density, body on vdd) whose source sits under a narrow lvt device (9/2) with its gate also on vbpc. That device runs in triode, and its drop scales with 1/(mobility x overdrive) much as the mirror's Vdsat does. Vsd(mirror) - Vdsat(mirror) is now 0.074 to 0.088 V at all four corners (operating point, schematic), and the lowest swing gain at ss_125C_1v62 rose to 59.3 dB.

The output mirror later moved to pfet_01v8 (`lvt-mirror-headroom-hot.md`), whose Vdsat is lower than that of the lvt device the triode device was sized for. The same generator now leaves Vsd(mirror) - Vdsat(mirror) at 0.10 V at ss_n40C_1v62, 0.12 V at tt_027C_1v80, 0.13 V at ss_125C_1v62 and 0.15 V at ff_125C_1v98 (operating point at out = 0.8 V, schematic). Widening the triode device to hand part of that to the pmos cascode lowered the gain at every corner tried (`swing-hot-corner.md`, attempt 4).
