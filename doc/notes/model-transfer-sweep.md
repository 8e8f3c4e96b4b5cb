# Model bench spent seven minutes on the OTA transfer

## Seen

The first model bench took 15 minutes at tt_027C_1v80, seven of them in the deck that reads the OTA's transfer. Its log held 2005 gmin-stepping notes, one for each point of the sweep.

## Cause

The transfer was a DC sweep of the frozen input over 4 mV in 2 uV steps. With a gain near 5600 most of those points put the output on a rail, and every point started again from gmin stepping. Whether the closed-loop noise circuit in the same deck added to it was not traced.

## Fix

The transfer is now a DC sweep of the servo's set point from vcm - 0.5 V to vcm + 0.5 V in 5 mV steps, while the servo holds the output there. Each point is an operating point that the OTA really takes, with v(inn) and v(out) read together, and the deck takes 5 s on its own and under a minute beside other runs.
