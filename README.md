# korrmac

korrmac is a charge-domain correlator cell for the wake-up receiver of a low-power radio, built in SKY130 1.8 V devices for 1.62 to 1.98 V and -40 to 125 C. In every 1 us slot it weighs one baseband sample by a signed 3-bit code and adds the charge to a switched-capacitor integrator. After eight slots a StrongARM latch compares the integrator output vint with the threshold vth and the logic updates wake. The next frame starts at once, so a frame is 8 us long.

The ideal output after the eighth tap is

    vint = vcm + (1/28) · Σ sgn_k · mag_k · (vin_k − vcm)

so a full-scale input of ±0.2 V with code ±7 on every tap gives vcm ± 0.4 V.

## Block diagram

```
              p1 p1e p2 p2e  rst_n  sgn mag[2:0]
                     |         |       |
               +-----v---------v-------v-----+      +----------------+
               | korrmac_ctrl (SystemVerilog)|----->| korrmac_drive  |
               | decode, tap counter, reset, |      | kit std cells, |
               | strobe, wake register       |<-+   | break-make     |
               +-----------------------------+  |   +--+-------+--+--+
                                     decision   |      |       |  |  wake
      vin ---+   +-----------------------+      |      |switch |  +-----> wake
      vcm ---+-->| korrmac_array         |      |      |gates  |
      vth ---+   | Cu 2Cu 4Cu, Cf = 28 Cu|<-----------+       |clk
                 | TGs, top-plate nMOS   |      |              |
                 +---+---------------+---+      |    +---------v---------+
                  sum|               |cfo       +----| korrmac_latch     |
                 +---v---------------+---+           | StrongARM + SR    |<-- vth
          vss -->| korrmac_core          |---------->| latch             |
                 | folded-cascode OTA    |  vint     +-------------------+
         iref -->| + cascode bias        |-----------------------------------> vint
                 +-----------------------+
```

| block | file | contents |
|---|---|---|
| korrmac_ota | blocks/korrmac_ota.spice | pfet_01v8 input pair, nfet_01v8 folding sinks and cascodes, pfet_01v8 wide-swing mirror with pfet_01v8_lvt cascodes, CL = 4.0 pF |
| korrmac_bias | blocks/korrmac_bias.spice | wide-swing cascode bias from the 10 uA reference |
| korrmac_core | blocks/korrmac_core.spice, layout/korrmac_core.py | OTA with its bias and load, drawn, and simulated from its extracted netlist |
| korrmac_array | blocks/korrmac_array.spice | cap_mim_m3_1 array of 100 fF units, input transmission gates, top-plate and Cf switches, decoupling on vcm and vth |
| korrmac_latch | blocks/korrmac_latch.spice | StrongARM latch with a NAND set-reset latch |
| korrmac_drive | blocks/korrmac_drive.spice | kit standard cells that buffer every switch control |
| korrmac_ctrl | rtl/korrmac_ctrl.sv, blocks/korrmac_ctrl.spice | control logic, co-simulated in Icarus through d_cosim |
| korrmac | blocks/korrmac.spice | the cell |

Sizes and their reasons are in doc/sizing.rst, the results of the design review in doc/design_review.rst, and each design failure met on the way in doc/notes/.

## Results

The figures below are from one CI run: `.ci/run` on a clean clone of commit 3248725, on 2026-12-25, 8 cores, 389 s of wall time, verdict SIGNOFF OPEN. Every figure is from the schematic netlist; no block has been drawn or extracted yet, so the rows that the specification judges on the extracted core (OTA gain, integrator phase margin) are met on the schematic only. The commits after 3248725 change documents, comments and the kit path of a sizing script, not circuits or benches.

Rows of the specification:

| row | limit | tt_027C_1v80 | ss_n40C_1v62 | ss_125C_1v62 | ff_125C_1v98 | status |
|---|---|---|---|---|---|---|
| accumulation error, reference pattern | ≤ 6 mV | 2.49 | 2.18 | 2.09 | 2.19 | met |
| wrong wake decisions, reference pattern | 0 | 0 | 0 | 0 | 0 | met |
| wrong wake decisions, 8-frame seeded pattern set | 0 | 0 | | | | met |
| supply current while correlating | ≤ 300 uA | 99.97 | | | | met |
| OTA dc gain (extracted core) | ≥ 66 dB | 71.97 | 72.20 | 71.06 | 71.07 | met on the schematic |
| integrator phase margin (extracted OTA) | ≥ 60 deg | 71.6 | 70.1 | 72.8 | 65.3 | met on the schematic |
| OTA offset sigma, 40 seeds | ≤ 2.5 mV (stretch 1.5) | 1.15 | | | | met, stretch met |
| lowest OTA gain over vcm ± 0.4 V | ≥ 60 dB | | 69.17 | | | met |
| OTA input noise, 1 kHz to 1 MHz | stretch ≤ 40 uVrms | 25.7 | | | | stretch met |
| start-up time | ≤ 10 us | 1.9 | 1.9 | 1.9 | 1.9 | met |
| model against transistors | ≤ 1.5 mV | | | | | not built, pending |
| logic bench mismatches, reset test | 0 | | | | | not built, pending |
| logic flow: setup and hold slack, DRC, antenna | | | | | | not built, pending |

Rows of the project's own configuration, from the design review (doc/design_review.rst):

| row | limit | tt_027C_1v80 | ss_n40C_1v62 | ss_125C_1v62 | ff_125C_1v98 | status |
|---|---|---|---|---|---|---|
| OTA tail headroom, inputs at 0 V | ≥ 0.1 V | 0.67 | 0.37 | 0.64 | 1.03 | met |
| OTA systematic offset | ±0.17 mV | 0.11 | 0.01 | 0.10 | 0.56 | missed at ff_125C_1v98, pending |
| sign skew of the ±7 full-scale frames | ≤ 0.5 mV | | 0.018 | | 0.28 | met |
| vint restart spread after rst_n | ≤ 0.2 mV | 0.010 | 0.003 | 0.012 | 0.007 | met |
| lowest OTA gain over vcm ± 0.4 V, slow hot corner | ≥ 60 dB | | | 59.3 | | missed by 0.7 dB, pending |
| latch trip point | ±3 mV | 0.25 | −0.25 | 0.25 | −0.25 | met |
| latch trip point sigma, 40 seeds | ≤ 3 mV | 2.50 | | | | met |

The planted fault (a short output cascode, tests/faults/) fails the OTA gain row, as it should. Every row that is not met, and every part not built yet, stands in signoff/pending with its reason.

## Ports

| port | direction | level | function |
|---|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V | one supply |
| iref | in | about 0.7 V | 10 uA reference current, pushed in |
| vin | in | vcm ± 0.2 V | baseband sample, held for the whole slot |
| vcm | in | 0.80 V | zero of the dot product and rest level of vint |
| vth | in | vcm to vcm + 0.4 V | wake threshold |
| p1, p1e, p2, p2e | in | 0 / vdd | non-overlapping phases, p1 and p1e rise at 50 ns, p1e falls at 440 ns and p1 at 450 ns, p2 and p2e rise at 500 ns, p2e falls at 940 ns and p2 at 950 ns |
| rst_n | in | 0 / vdd | logic reset, active low |
| sgn, mag[2:0] | in | 0 / vdd | code of the current sample, stable from 20 ns before p1 rises until p2 falls |
| wake | out | 0 / vdd | decision of the last frame, registered at the rise of p1 in slot 0 |
| vint | out | vcm ± 0.4 V | integrator output, for test, at most 50 fF of load |

Slot 0 of a frame is the slot of the first rise of p1 after rst_n rises. rst_n must rise while p1 is low, at least 20 ns before that edge. While rst_n is low the summing node and Cf are tied, vint is parked on vcm and wake is low. The first frame after rst_n is decided at the start of the second, and wake stays low until then.

## Use

The project needs `signoff`, the sign-off command of this workplace, besides ngspice, Icarus Verilog, Magic, netgen, KLayout, the SKY130 kit under PDK_ROOT and Python 3 with numpy, matplotlib, pytest and gdstk. Only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the list in signoff/pending, which CI prints.

    make frame      # the reference frames at tt_027C_1v80: error_mv, wake_errors, idd_ua
    make test       # unit tests, then signoff run on every configuration in signoff/
    make layout     # the drawn core, build/layout/korrmac_core.gds
    make crossings  # each block's shortest bench at the crossing corners, into crossings/crossings.md

`make frame CORNER=ss_n40C_1v62` runs another corner. `make signoff` builds the layout first, and every bench that holds korrmac_core simulates its extracted netlist; `make layout-png` redraws layout/korrmac_core.png. `make crossings` runs outside CI and takes about 20 minutes on three cores (`CROSSINGS_JOBS` sets the number of runs at once); its corners are those that crossings/korrmac_crossings.toml adds to signoff/korrmac.toml. `make sizing` regenerates the gm/ID tables and their plot, and `make stimulus` the frame stimulus in benches/stimulus/, which are generated files.
