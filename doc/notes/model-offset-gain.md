# Offset gain of the model

## Failure

Over 16 mismatch seeds the error of the full-scale frame followed the core's offset as 3.45 times Vos, while the model's offset gain was 3.11, so the model's predicted spread came out about 10 % low.

## Cause

During p1 of slot 0 both inputs of the OTA sit at vss (the summing node is tied through cfs) and vint is parked on vcm, so the OTA runs open loop into the park. Its output current, gm times its offset, flows through the park into vcm and out through the source impedance of vcm. The cfo tie shares that node, so Cf stores vcm plus the drop, and the whole frame moves by it. The model's offset gain counted the reset and the taps, and not this drop.

A DC source of +1 mV and then -1 mV in series with the OTA's non-inverting input, in a scratch copy of the cell (commit 99f0ca0 with the bench's vcm source as a parameter), gave these frame errors on the fullscale bench at tt_027C_1v80 (extracted core, other blocks schematic):

| vcm source | error at +1 mV | error at -1 mV | offset gain |
|---|---|---|---|
| 1 kOhm | -3.478 mV | 3.422 mV | 3.45 |
| 10 Ohm | -3.444 mV | 2.811 mV | 3.13 |

With a stiff vcm the transistors agree with the old model's 3.11. The two polarities do not move alike, so the drop is not quite linear in the offset at 1 mV, and the model takes its slope at the reset's own input.

## Fix

The model bench holds the output of the extracted core at vcm with an ideal source, sweeps its input by ±20 mV about the balance point of the transfer, and records the current into the source. The model adds Rvcm times that current to the restart level, and Rvcm times its slope to the offset gain. Rvcm is read from the fixture of the cell's benches, or from signoff when a row sets it. The model bench at tt_027C_1v80 on commit 28f2f7a printed park_conductance_us = 324.54 and offset_gain = 3.4361, against 3.45 on transistors, with model_agreement at 0.0308 mV.

The term grows with the source impedance. Behind the 2.2 kOhm that the Ports table allows, it adds about 0.7 to the offset gain, so the spread with mismatch is about a tenth larger than behind the 1 kOhm of the benches.
