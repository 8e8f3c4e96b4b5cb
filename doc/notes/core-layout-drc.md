# Rule and parasitic failures of the first core layout

## Seen

The first GDS from `layout/korrmac_core.py` matched in LVS at once, but `signoff run signoff/korrmac_core.toml --only drc` reported:

| rule | deck | count | where |
|---|---|---|---|
| m2.4, m2.5 (met2 enclosure of via1) | KLayout, Magic | 53 | the ends of the met2 tracks |
| via.2, via2.1a_b | KLayout | 1, 2 | a ring tap of vss at the same height as a vss track |
| LU.2, LU.3 (diffusion over 15 um from a tap) | Magic | 16, 4 | the middle row of the nmos and pmos regions |

After these were mended and the rows were made narrower, a second run reported m1.3ab and met1.3b (spacing of met1 wider than 3 um, 0.28 um) at 20 places in the mirror row.

The first extraction also put 335 fF between `common` and vss, against 15 fF in the estimate that the schematic carried.

## Cause

- Each track ended 0.1 um past the centre of its last via, which leaves 0.025 um of met2 where 0.085 um is needed.
- A separate tap to the trunk was drawn at the middle of each ring, and in the nmos region it fell on the vss track of the sink row.
- The rings alone leave the devices of a middle row up to 17 um from a tap.
- The gate plates rose from the pads to the gate tracks over the full device width. In the mirror row, whose devices are shorter than the replica cascodes beside them, the plates grew to 3.8 um by 3.6 um, which is wide metal, and sat 0.205 um above the source and drain stripes.
- The well of the input pair was as wide as the widest row of the whole core (about 100 um), although the pair needs about 30 um.

## Fix

- Tracks end 0.25 um past the via centre.
- The ring taps were dropped, because the source tracks of the ring's net already cross the ring and take a via there.
- A tap strip of the ring's kind runs between every two rows of a region, joined to the ring at both ends.
- A gate is now a bar over the pads, as high as the pads, and a 0.6 um riser to its track.
- Each region has a ring of its own width. The cascodes went from 6 to 4 fingers, the sinks to 1 and the nmos cascodes to 2, and the replica cascodes moved into the mirror row, so the widest row is about 45 um.

With these, `signoff run signoff/korrmac_core.toml` passes DRC in both decks. In the extracted netlist, `common` carries 179 fF to all other nets (98 fF of it to vss), and the total wiring is 1098 fF (`korrmac_core.wiring_fF`).
