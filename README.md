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
| korrmac_ota | blocks/korrmac_ota.spice | pfet_01v8 input pair, nfet_01v8 folding sinks and cascodes, pfet_01v8_lvt wide-swing mirror, CL = 4.0 pF |
| korrmac_bias | blocks/korrmac_bias.spice | wide-swing cascode bias from the 10 uA reference |
| korrmac_core | blocks/korrmac_core.spice | OTA with its bias |
| korrmac_array | blocks/korrmac_array.spice | cap_mim_m3_1 array of 100 fF units, input transmission gates, top-plate and Cf switches, decoupling on vcm and vth |
| korrmac_latch | blocks/korrmac_latch.spice | StrongARM latch with a NAND set-reset latch |
| korrmac_drive | blocks/korrmac_drive.spice | kit standard cells that buffer every switch control |
| korrmac_ctrl | rtl/korrmac_ctrl.sv, blocks/korrmac_ctrl.spice | control logic, co-simulated in Icarus through d_cosim |
| korrmac | blocks/korrmac.spice | the cell |

Sizes and their reasons are in doc/sizing.rst, the results of the design review in doc/design_review.rst, and each design failure met on the way in doc/notes/.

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

## Results

The table below is from the run named under it, on the schematic netlist. No block has been drawn or extracted yet.

RESULTS

## Use

The project needs `signoff`, the sign-off command of this workplace, besides ngspice, Icarus Verilog, the SKY130 kit under PDK_ROOT and Python 3 with numpy, matplotlib and pytest. Only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the list in signoff/pending, which CI prints.

    make frame      # the reference frames at tt_027C_1v80: error_mv, wake_errors, idd_ua
    make test       # unit tests, then signoff run on every configuration in signoff/

`make frame CORNER=ss_n40C_1v62` runs another corner. `make sizing` regenerates the gm/ID tables and their plot, and `make stimulus` the frame stimulus in benches/stimulus/, which are generated files.
