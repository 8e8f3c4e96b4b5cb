# Coupling of the storage node azs in the core layout

## Seen

In the auto-zero mode `azs` holds its stored level on Caz (ten MIM units, about 1.07 pF with wiring) while `az_in`, which is joined to `out`, swings by ±0.4 V during a frame. In the core drawn at 12fa27a, the extraction (`signoff extract signoff/korrmac_core.toml korrmac_core`) put 1.08 fF between `azs` and `az_in`, so `azs` followed `out` by 1.0e-3 V/V. That is a gain error of about 0.12 mV at full scale in the auto-zero mode. The same netlist also put about 1 fF from `azs` on each of `mirror_right` and `aux_common`.

## Cause

- The switch row had its tracks `az_in`, `azs` and `vcm` 0.5 um apart, and `az_in` and `azs` both ran left from xnaz to their trunks over Caz, side by side at 0.2 um over about 9 um. This gave most of the 1.08 fF.
- Inside xnaz, the full-length source and drain stripes face each other across the 0.15 um gate, which is about 0.19 fF by itself.
- The 1 fF to `mirror_right` and `aux_common` is the fringe of the contact stripes of xauxs onto their gate, about 60 aF per um of stripe beside the gate. `vcm` had the same 1 fF to `mirror_left` and `aux_common` through xauxr, so the wiring of `azs` added almost none of it.
- With `az_in` moved, the gate tracks of the switches, which then left to the right, ran 1 to 2 um above the `azs` track and put up to 0.15 fF on it.

## Fix

- The switch row is xnazt, xnazd, xnaz from the left, so that `az_in` leaves xnaz to the right and never runs beside `azs`. `az_in`, `az_n`, `az_p` and `az_tie` end on met3 port stubs right of the switches, and only `azs` and `vcm` keep trunks over Caz.
- xnaz and xnazt have one diffusion contact a side and take their source and drain vias at opposite ends of the finger (`diffcov 40 viasrc +40 viadrn -40`). The row places each switch where its tracks land on its own stripes.
- The `vcm` track is drawn over the whole `azs` track, between it and the gate tracks.
- The auxiliary pair is single 8 um fingers with a 1.7 um contact in the middle (`diffcov 17 viasrc 17 viadrn 17`). All its devices sit on the `aux_common` track with `mirror_left` and `mirror_right` 0.5 um either side, and a free slot before `vss` keeps their met4 exits 1 um apart. The dummies keep full contacts. The short contacts add about 0.2 kOhm of source resistance to each device, under 1 % of the pair's gm, and the single contact adds about 0.25 kOhm to a switch of up to 10 kOhm. Neither shows in the extraction, which is capacitance only.

The area is unchanged, 114.6 um by 128.0 um (`korrmac_core.area_um2` = 14676).

## Couplings of azs

Every capacitor between the two nets in `build/extracted/korrmac_core.spice`, in fF.

| net | bound | before | after |
|---|---|---|---|
| az_in | 0.1 | 1.083 | 0.069 |
| out | 0.1 | 0.033 | 0.019 |
| mirror_left | 0.3 | 0.098 | 0.078 |
| mirror_right | 0.3 | 1.000 | 0.201 |
| aux_common | 0.3 | 0.958 | 0.217 |
| az_n | none | 0.052 | 0.042 |
| az_p | none | 0.081 | 0.086 |
| az_tie | none | 0.056 | 0.071 |
| vcm | none | 4.50 | 3.63 |
| vss | none | 60.07 | 58.88 |

`az_n` and `az_p` carry the switch and its dummy, so their feedthrough onto `azs` was kept near its former balance. An ac run of the extracted core at tt, with `out` and `az_in` driven, the switches open and `azs` held at 0.8 V through a large inductor, gives 1.03e-3 V/V from `out` to `azs` before and 1.02e-4 V/V after.

`signoff run signoff/korrmac_core.toml` passes (DRC in both decks, LVS, extraction, the planted finger fault caught by LVS). The DC gain of the extracted core is 74.18, 74.76, 73.02 and 72.77 dB at tt_027C_1v80, ss_n40C_1v62, ss_125C_1v62 and ff_125C_1v98, against 74.13, 74.71, 72.98 and 72.73 dB before.
