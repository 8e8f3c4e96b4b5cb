# Swing gain under 60 dB at the hot 1.62 V crossings

## Seen

`make crossings` (schematic, `swing` deck) gives a lowest OTA gain over vcm ± 0.4 V of 56.2 dB at ff_125C_1v62, 54.8 dB at fs_125C_1v62 and 59.99 dB at sf_125C_1v62, each at out = 1.2 V. At out = 0.4 V the same corners give 60.1 to 60.6 dB. The cold crossings give 68.2 to 70.0 dB and ff_125C_1v98_highrc 60.2 dB. The rows `output_swing` and `output_swing_hot` are held at the ss corners in CI, so these are misses of the crossings only. They are listed in crossings/crossings.md.

The `ota_op` deck at out = 0.8 V also shows the left pmos cascode below saturation (`pcasc_margin_v`) at -0.110 V at fs_125C_1v62 and -0.047 V at ff_125C_1v62 and ff_125C_1v98_highrc, against -0.047 V at ff_125C_1v98 in CI.

## Cause

An operating point at out = 1.2 V, with the servo of the `swing` deck, was taken at each hot 1.62 V corner (schematic, a diagnostic deck kept in build/). The right mirror device keeps Vsd - Vdsat = 0.08 V at every corner, as its vbpc stack sets it, so the loss falls on the right pmos cascode (xcascpr):

| corner | cascode Vsd - Vdsat | cascode Vdsat | mirror Vdsat | cascode gds | swing gain |
|---|---|---|---|---|---|
| ss_125C_1v62 | 0.057 V | 0.120 V | 0.162 V | 4.2 uS | 59.3 dB |
| sf_125C_1v62 | 0.065 V | 0.117 V | 0.157 V | 3.7 uS | 59.99 dB |
| ff_125C_1v62 | 0.032 V | 0.130 V | 0.177 V | 6.3 uS | 56.2 dB |
| fs_125C_1v62 | 0.020 V | 0.135 V | 0.185 V | 7.7 uS | 54.8 dB |
| ff_125C_1v98 | 0.388 V | 0.127 V | 0.179 V | 0.53 uS | 71.5 dB at 1.2 V |

At 1.62 V the pmos stack has 0.42 V above an output of 1.2 V. At fs_125C_1v62 the two Vdsat and the 0.08 V mirror margin take 0.40 V of it. The Vdsat of the pfet_01v8_lvt devices is largest at fs_125C_1v62 and ff_125C_1v62. The Vsg of the mirror is also smallest there (0.28 V and 0.34 V at out = 0.8 V), which puts the left cascode in triode by the mechanism of `lvt-mirror-headroom-hot.md`.

## Open

Nothing was changed in the OTA here. The fix belongs with the pmos output stack (design review F3) and the open items of `swing-hot-corner.md`, and must be judged at fs_125C_1v62, which is now the worst corner for this stack, rather than at ss_125C_1v62 alone. Until then the three crossings stand as listed misses.

## Fix

The pfet_01v8 output mirror of design review F3 (`lvt-mirror-headroom-hot.md`) removed these misses. `make crossings` on the new mirror (commit 8090f6d, CL = 32 units, extracted core) gives a lowest swing gain of 61.2 dB at ff_125C_1v62, 60.6 dB at fs_125C_1v62 and 61.2 dB at sf_125C_1v62, and `ota_op.pcasc_margin_v` of at least 0.47 V at every crossing. The swing gain is taken at low frequency, where CL plays no part, so the later return of CL to 40 units does not move these figures. What is left at these corners is about 0.6 dB of margin at the 0.4 V end of the swing, which belongs to the nmos stack.
