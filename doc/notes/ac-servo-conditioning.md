# Open-loop AC with a 1 GH / 1 F loop break gave erratic results

## Seen

The first `ota_ac` deck held the output at 0.8 V with a VCVS servo that reached inn through 1 GH, and fed the AC stimulus through 1 F. Identical runs of the same netlist at tt_027C_1v80 gave a unity-gain frequency of 10.6 MHz with 24 deg of phase margin, then 12.1 MHz with 72 deg, and the gain curve showed bumps of several dB between 1 and 10 MHz.

## Cause

Over 1 Hz to 1 GHz the two elements span about 25 decades of admittance, and the AC solution lost its precision near unity gain, where the output is small.

## Fix

The AC, noise and swing decks now run the servo only for the operating point, read the input it found, then set the servo gain to zero and drive inn from a plain source at that voltage, with the AC stimulus on the same source. The output is checked at 0.8 V (within 1 mV) before any figure is taken, and no extreme element is left in the AC or noise analysis. The integrator-loop transient in the `swing` deck still uses the 1 GH inductor, which is harmless in a transient.
