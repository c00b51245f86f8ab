# TACET

TACET is a low-noise monitor-photodiode channel for optical-link transceiver chips, on SKY130 at 1.8 V. A two-stage Miller TIA with two transimpedance ranges (100 kOhm and 10 kOhm) turns the photocurrent into a voltage between VREFN and VREFP, and a single-ended 10-bit SAR samples it at 500 kS/s. After the ten bit trials the terminating unit of the DAC moves up by half an LSB and the comparator fires 18 more times on the frozen residue. The count of ones indexes a maximum-likelihood table, and the table entry is added to the code, so the result Y carries a fractional-LSB estimate in steps of 1/16 LSB. The main figure is the SNDR in an fs/24 band around a pilot tone at fs/4 + 6.25 kHz.

```
           RANGE              SAMPLE                 SAMPLE_TOP   VMID
             |                  |                        |         |
 IPD  +------+-------+  OUT  +--+----------+ VIN_BUS +---+---------+--+  B[i]  +------------+  INN  +------------+       +----------+
 ---->| tia_feedback |------>| sample_tg   |-------->| dac_switch x11 |------->| cdac       |------>| comparator |------>| sr_latch |--> CMP
 2 pF | tia_amp      |       +-------------+         +-------+--------+        | top_switch | VMID->| INP        |       +----------+
 (PD) | bias         |                                       | D[9:0], D_HALF  +------------+       +-----+------+            |
      +--------------+                                       |                                            | CMP_CLK           |
        CLK, RST_N ----------------------------------> tacet_ctrl (SystemVerilog, d_cosim in ngspice) <----+-------------------+
                                                        Y[14:0], CODE[9:0], COUNT[4:0], VALID
```

## Results

The figures below are from the three locked corners (tt: 1.8 V, 27 °C; ss_cold: ss, 1.62 V, -40 °C, res and cap high; ff_hot: ff, 1.98 V, 85 °C, res and cap low), on the schematics with junction areas and estimated wire loads, with no mismatch sample. The comparator and logic rows come from one run of `signoff run signoff/tacet.toml`. The TIA's mirror and output NMOS were resized after that run (see the design notes), so the TIA rows come from `signoff sim signoff/tacet.toml tia_noise tia_loop startup -j 3` and the channel rows from `signoff sim signoff/tacet.toml channel -j 3`, both on the resized TIA. No block is drawn yet, so there is no layout column. The transistor channel converts with the control logic running in the same ngspice simulation through d_cosim.

| Figure | Min | Max | tt | ss_cold | ff_hot | Unit | Bench |
|---|---|---|---|---|---|---|---|
| 50 % code against the line through the 10 % and 90 % codes (from Y) | | 3 | 0.50 | 0.50 | 0.50 | LSB | channel |
| Codes at 10 / 50 / 90 % of high-range full scale | | | 95 / 461 / 828 | 104 / 506 / 909 | 85 / 410 / 736 | | channel |
| Gain error, high range (reported, not bound) | | | 0.66 | 10.5 | -10.6 | % | channel |
| Offset error, high range (reported, not bound) | | | 3.4 | 3.4 | 3.6 | LSB | channel |
| Power, clock running | | 0.9 | 0.474 | 0.296 | 0.745 | mW | channel (bound at tt) |
| TIA input noise at 125 kHz, 100 kOhm range | | 0.7 | 0.436 | 0.367 | 0.505 | pA/rtHz | tia_noise |
| TIA input noise at 125 kHz, 10 kOhm range (stretch) | | 2.0 | 1.99 | 1.68 | **2.33** | pA/rtHz | tia_noise |
| TIA output noise, 1 Hz to 100 MHz, 100 kOhm range | | | 125 | 102 | 145 | µV rms | tia_noise |
| TIA phase margin, 100 kOhm range (worst of four cases) | 55 | | 78.5 | 78.9 | 77.5 | deg | tia_loop |
| TIA phase margin, 10 kOhm range (worst of four cases) | 55 | | 78.5 | 76.3 | 78.5 | deg | tia_loop |
| Start-up error of OUT 20 µs after the supply ramp | | 20 | 0.097 | 0.150 | 0.047 | % of span | startup |
| Comparator input-referred noise (estimate from .noise) | 0.25 | 1.0 | 0.402 | 0.337 | 0.459 | LSB | comparator_noise |
| Terminating unit's half-LSB step at the first repeat firing | 0.45 | 0.55 | 0.500 | 0.500 | 0.500 | LSB | channel |
| MSB plate's distance from its reference at the firing edge | | 0.1 | 0.0006 | 0.0006 | 0.0006 | LSB | channel |
| Logic bench failures (Icarus, no corner) | | 0 | 0 | | | | logic |

The last two rows before the logic bench are the project's own. The converter's offset of about 3.4 LSB is the comparator's trip point on the floating top plate, which comes from its kickback (1.66 mV or 1.9 LSB at tt, from `signoff sim signoff/tacet.toml comparator_offset --corner tt`), plus the TIA's own offset and the top-plate pedestal. The gain error follows res_high_po's corners, because the channel has no trim.

Not built yet, and listed in `signoff/pending`: the behavioural model and its SNDR rows (sndr, sndr_stretch), the agreement of the model with the transistor codes, the logic's OpenROAD flow (setup, hold, routing violations), the comparator's layout, and two of the four planted faults (one in a circuit that moves a figure of the model, one in the layout). The two planted faults that exist are patches in `tests/faults/`: a reversed comparator sense in the logic, which the logic bench catches, and a mislabelled high-range feedback capacitor, which takes pm_high to 14.4 to 16.5 degrees at the three corners in the faults check of the same run. The 10 kOhm noise stretch goal is missed at ff_hot, where the 8.9 kOhm resistor alone gives 1.5 pA/rtHz and the op-amp's input noise adds the rest; a stretch row gates nothing.

### Crossings

The specification's ranges also cross in eight corners that the locked set leaves out. `make crossings` runs them outside CI, because CI signs off every configuration in `signoff/` and these take about 40 minutes on 3 cores.

| Corner | Process | VDD (V) | Temperature (°C) | Res and cap |
|---|---|---|---|---|
| ss_cold_rc_low | ss | 1.62 | -40 | low |
| ff_hot_1v62 | ff | 1.62 | 85 | low |
| ss_hot | ss | 1.62 | 85 | high |
| ff_cold | ff | 1.98 | -40 | high |
| sf_cold, sf_hot | sf | 1.62 | -40, 85 | high |
| fs_cold, fs_hot | fs | 1.62 | -40, 85 | high |

Where the specification leaves the supply or the passives open we took the harder value, and `crossings/corners.toml` gives the reason beside each corner. The target runs tia_loop, tia_noise, startup, comparator_noise and the channel at every crossing through `signoff sim`, and `crossings/report.py` writes the Crossings document (`doc/crossings.md`) from signoff's own tables. In the last run every binding row held at every crossing. The 10 kOhm noise stretch goal was missed at ff_hot_1v62 (2.38 pA/rtHz) and fs_hot (2.16 pA/rtHz). A bench is added by naming it in `CROSSING_BENCHES_tacet` in the Makefile. Another configuration, such as the drawn comparator's, gets its own file in `crossings/` that includes it and `crossings/corners.toml`, and its name goes in `CROSSING_CONFIGS` with its own bench list.

## Pins

| Signal | Direction | Domain | Description |
|---|---|---|---|
| VDD, VSS | supply | | 1.8 V (1.62 V to 1.98 V) |
| IPD | in | analog | photodiode cathode and TIA inverting input (anode at VSS) |
| RANGE | in | digital | 1 selects 100 kOhm (8 µA full scale), 0 selects 10 kOhm (75 µA) |
| VREFP, VREFN | in | analog | DAC references, 1.30 V and 0.40 V |
| VREFN_TIA | in | analog | TIA non-inverting input, 0.40 V from the VREFN source through its own resistance |
| VMID | in | analog | 0.85 V: top-plate reset, comparator reference and the half-LSB level |
| CLK, RST_N | in | digital | 32 MHz clock, active-low reset |
| Y[14:0] | out | digital | result in 1/16 LSB, Y = 16·CODE + 8 + E(COUNT) |
| CODE[9:0] | out | digital | the plain 10-bit SAR code |
| COUNT[4:0] | out | digital | ones among the 18 repeat firings |
| VALID | out | digital | one-cycle strobe when Y, CODE and COUNT are new |

One conversion takes 64 clock cycles (2 µs): 36 cycles of sampling, ten bit trials, and 18 repeat firings with the terminating unit at VMID.

## Views

| Cell | Schematic | Layout |
|---|---|---|
| tia_amp, tia_feedback, bias | `xschem/` | not drawn |
| sample_tg, dac_switch, cdac, top_switch, comparator, sr_latch | `xschem/` | not drawn |
| tia, sar, tacet | `spice/tia.spice`, `spice/sar.spice`, `spice/tacet.spice` | |
| ctrl (tacet_ctrl through d_cosim) | `rtl/tacet_ctrl.sv`, `spice/ctrl.spice` | |

## Getting started

The project needs the tools of the `chip` machine image: ngspice 45 with d_cosim, xschem, Icarus Verilog, the sky130A PDK under `$PDK_ROOT`, Python 3 with venv, and `signoff`, the project's sign-off command. signoff runs every bench at the locked corners and judges each figure against the specification. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the list of open items, `signoff/pending`.

Run the transistor channel at typical and print its codes:

    make channel

Install what is missing, build everything, run the Python tests and the whole sign-off, and print the open items (this is what CI runs):

    bash .ci/run

The Python package (`model/tacet`) needs numpy and scipy, and pytest for its tests. The build installs them in `build/venv`. `make pytest` runs the Python tests alone.
