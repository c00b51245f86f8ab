# TACET

TACET is a low-noise monitor-photodiode channel for optical-link transceiver chips, on SKY130 at 1.8 V. A two-stage Miller TIA with two transimpedance ranges (100 kOhm and 10 kOhm) turns the photocurrent into a voltage between VREFN and VREFP, and a single-ended 10-bit SAR samples it at 500 kS/s. After the ten bit trials the terminating unit of the DAC moves up by half an LSB and the comparator fires 18 more times on the frozen residue. The count of ones indexes a maximum-likelihood table, and the table entry is added to the code, so the result Y carries a fractional-LSB estimate in steps of 1/16 LSB. The main figure is the SNDR in an fs/24 band around a pilot tone at fs/4 + 6.25 kHz.

```
           RANGE              SAMPLE                 SAMPLE_TOP   VMID
             |                  |                        |         |
 IPD  +------+-------+  OUT  +--+----------+ VIN_BUS +---+---------+--+  B[i]  +------------+  INN  +------------+       +----------+
 ---->| tia_feedback |------>| sample_tg   |-------->| dac_switch x11 |------->| cdac       |------>| comparator |------>| SR latch |--> CMP
 2 pF | tia_amp      |       +-------------+         +-------+--------+        | top_switch | VMID->| INP        |       +----------+
 (PD) | bias         |                                       | D[9:0], D_HALF  +------------+       +-----+------+            |
      +--------------+                                       |                                            | CMP_CLK           |
        CLK, RST_N ----------------------------------> tacet_ctrl (SystemVerilog, d_cosim in ngspice) <----+-------------------+
                                                        Y[14:0], CODE[9:0], COUNT[4:0], VALID
```

## Results

The figures below come from one run of `signoff run signoff/tacet.toml` and `signoff run signoff/comparator.toml`, as CI runs them (`bash .ci/run` in a fresh clone), at the three locked corners (tt: 1.8 V, 27 °C; ss_cold: ss, 1.62 V, -40 °C, res and cap high; ff_hot: ff, 1.98 V, 85 °C, res and cap low). The comparator is simulated on its extracted layout (capacitance only) in every bench that holds it. Every other block is a schematic with junction areas and estimated wire loads, and the SR latch is two kit NOR gates. The transistor channel converts with the control logic running in the same ngspice simulation through d_cosim. Rows without a mismatch sample use the nominal draw.

| Figure | Min | Max | tt | ss_cold | ff_hot | Unit | Bench |
|---|---|---|---|---|---|---|---|
| 50 % code against the line through the 10 % and 90 % codes (from Y) | | 3 | 0.13 | 0.00 | 0.00 | LSB | channel |
| Codes at 10 / 50 / 90 % of high-range full scale | | | 96 / 463 / 830 | 105 / 507 / 910 | 87 / 413 / 738 | | channel |
| Gain error, high range (reported, not bound) | | | 0.66 | 10.7 | -10.5 | % | channel |
| Offset error, high range (reported, not bound) | | | 5.4 | 4.3 | 5.5 | LSB | channel |
| Power, clock running | | 0.9 | 0.476 | 0.298 | 0.748 | mW | channel (bound at tt) |
| TIA input noise at 125 kHz, 100 kOhm range | | 0.7 | 0.436 | 0.367 | 0.505 | pA/rtHz | tia_noise |
| TIA input noise at 125 kHz, 10 kOhm range (stretch) | | 2.0 | 1.99 | 1.68 | **2.33** | pA/rtHz | tia_noise |
| TIA output noise, 1 Hz to 100 MHz, 100 kOhm range | | | 125 | 102 | 145 | µV rms | tia_noise |
| TIA phase margin, 100 kOhm range (worst of four cases) | 55 | | 78.5 | 78.9 | 77.5 | deg | tia_loop |
| TIA phase margin, 10 kOhm range (worst of four cases) | 55 | | 78.5 | 76.3 | 78.5 | deg | tia_loop |
| Start-up error of OUT 20 µs after the supply ramp | | 20 | 0.097 | 0.150 | 0.047 | % of span | startup |
| Comparator input-referred noise (estimate from .noise, extracted) | 0.25 | 1.0 | 0.362 | 0.287 | 0.431 | LSB | comparator_noise |
| Terminating unit's half-LSB step at the first repeat firing | 0.45 | 0.55 | 0.500 | 0.500 | 0.500 | LSB | channel |
| MSB plate's distance from its reference at the firing edge | | 0.1 | 0.0006 | 0.0006 | 0.0006 | LSB | channel |
| Logic bench failures (Icarus, no corner) | | 0 | 0 | | | | logic |

The two rows before the logic bench are the project's own. The converter's offset at the nominal draw (about 5 LSB at tt) is mostly the comparator's kickback on the floating top plate, plus the TIA's own offset and the top plate's pedestal. The gain error follows res_high_po's corners, because the channel has no trim.

### Comparator, schematic and layout

| Figure | Min | Max | Schematic tt | ss_cold | ff_hot | Extracted tt | ss_cold | ff_hot | Unit |
|---|---|---|---|---|---|---|---|---|---|
| Comparator input-referred noise (estimate from .noise) | 0.25 | 1.0 | 0.390 | 0.310 | 0.462 | 0.362 | 0.287 | 0.431 | LSB |

The schematic column comes from `signoff sim signoff/tacet.toml comparator_noise --schematic`, and the extracted one from the comparator's own configuration in the CI run above. The figure is an estimate from .noise at the integration phase's operating point, because ngspice's devices are silent in transient. The residue estimate's table (`rtl/estimate_table.svh`) is built from the extracted figure at tt, 0.362 LSB.

![Comparator layout](doc/comparator_layout.png)

The comparator is drawn by `layout/comparator.tcl`, which places the kit's own device generators in Magic and wires them with straight segments. The input pair is an ABBA row of four fingers a side with a dummy at each end, and the latch pairs, the precharge devices and the wiring of XP/XN and LP/LN are mirrored about the same axis. It measures 258 µm². DRC is clean in the kit's KLayout deck and in Magic's full rules, and the layout matches the schematic in LVS. A planted layout fault (`tests/faults/layout_xn_on_xp_track.patch`, the XN column moved onto the XP track) is caught by LVS in the same run.

### Mismatch

The model bench draws 8 fixed-seed mismatch samples at each corner and measures the DAC's weights at the comparator's firing edge through the real dac_switch cells, the terminating unit's half step, the comparator's trip point and noise, and the converter's offset. The [Model bench document](doc/model_bench.md) explains each deck. The figures below are the range over the 8 samples at each corner, from the CI run.

| Figure | Min | Max | tt | ss_cold | ff_hot | Unit |
|---|---|---|---|---|---|---|
| MSB weight on TOP at the firing edge | | | 502.09 to 502.32 | 504.31 to 504.52 | 498.94 to 499.19 | LSB |
| Terminating unit's half step | 0.45 | 0.55 | 0.487 to 0.493 | 0.490 to 0.495 | 0.484 to 0.489 | LSB |
| G, the top plate's attenuation | | | 0.981 | 0.985 | 0.975 | |
| Largest DNL at the major carries | | 1 | 0.075 to 0.267 | 0.073 to 0.275 | 0.096 to 0.287 | LSB |
| Comparator trip point on the floating top plate | | | -1.74 to 9.64 | -2.72 to 8.62 | -0.38 to 11.20 | mV |
| Trip point, sigma over the 8 samples | | | 3.34 | 3.31 | 3.43 | mV |
| Top plate's pedestal | | | -0.21 to -0.17 | -0.20 to -0.18 | -0.22 to -0.16 | mV |
| Comparator noise at each draw (estimate from .noise) | | | 0.359 to 0.370 | 0.284 to 0.295 | 0.427 to 0.439 | LSB |
| TIA output at zero current against VREFN | | | -1.99 to 2.22 | -1.53 to 2.67 | -2.34 to 1.98 | mV |
| Converter offset | | | -3.02 to 9.71 | -3.54 to 8.91 | -1.96 to 11.27 | LSB |
| Converter offset, sigma over the 8 samples | | | 3.70 | 3.64 | 3.81 | LSB |
| Dead zone at the bottom of the high range | | | 0 to 0.026 | 0 to 0.028 | 0 to 0.019 | µA |
| CPU time of one sample (stretch row) | | 60 | 39 to 41 | 41 to 44 | 39 to 42 | s |

The half step and the carry DNL are the project's own binding rows. The DNL at the MSB carry alone has a sigma of 0.17 LSB over the samples at tt, near the 0.13 LSB that the unit capacitors' mismatch predicts. G lies below the plan's 0.98 at tt and ff_hot, because the drawn comparator's input pair adds to the top plate's parasitics, and it shows only as gain error.

The comparator shows no memory. `make comparator-memory` searches the trip point after a run of eight ones and after eight zeros, at tt for the same 8 samples, and the two differ by at most 0.0013 LSB against a search resolution of 0.018 LSB.

### Offset and dead zone

The converter's offset is the sum of the trip point and the pedestal referred to the input, and the TIA's output at zero current against VREFN. A positive offset raises every code. Over the 24 draws it spreads from -3.5 to +11.3 LSB, with a sigma near 3.7 LSB at each corner. The input pair's area was raised from 6.5/0.15 to 11/0.4 to narrow it, which took the trip point's sigma from 6.0 mV over 24 draws of the first build to 3.3 mV over the 8 samples here.

A draw with a negative offset reads the smallest photocurrents as code 0. The widest dead zone at the bottom of the high range is 0.028 µA (a photocurrent of 28 nA), at ss_cold in the draw with an offset of -3.5 LSB. We designed in no pedestal beyond what the kickback gives, because a further pedestal would take span from every photocurrent to gain a few tens of nA at the bottom of a monitor's range. Note that the trip deck drives every bottom plate from one source through 10 ohm. A scratch search through the real dac_switch cells found the trip point 0.5 to 0.9 mV higher at tt, so the printed offsets can be up to 1 LSB low. This stands in the open items.

### Crossings

The specification's ranges also cross in eight corners that the locked set leaves out. `make crossings` runs them outside CI, because CI signs off every configuration in `signoff/` and the crossings take about 35 minutes on 4 cores.

| Corner | Process | VDD (V) | Temperature (°C) | Res and cap |
|---|---|---|---|---|
| ss_cold_rc_low | ss | 1.62 | -40 | low |
| ff_hot_1v62 | ff | 1.62 | 85 | low |
| ss_hot | ss | 1.62 | 85 | high |
| ff_cold | ff | 1.98 | -40 | high |
| sf_cold, sf_hot | sf | 1.62 | -40, 85 | high |
| fs_cold, fs_hot | fs | 1.62 | -40, 85 | high |

Where the specification leaves the supply or the passives open we took the harder value, and `crossings/corners.toml` gives the reason beside each corner. The target runs tia_loop, tia_noise, startup, comparator_noise, the model bench on its nominal draw and the channel at every crossing through `signoff sim`, and `crossings/report.py` writes the [Crossings document](doc/crossings.md) from signoff's own tables. In the last run, with the drawn comparator, every binding row held at every crossing. The lowest comparator noise was 0.281 LSB at fs_cold and the highest 90 % code 976 at fs_hot (`make crossings`). The 10 kOhm noise stretch goal was missed at ff_hot_1v62 (2.38 pA/rtHz) and fs_hot (2.16 pA/rtHz). The first crossings run found the TIA's input pair at the edge of saturation at fs_hot, and the mirror and output NMOS were resized (see the design notes).

### Open items

`signoff/pending` lists what is not built or not met, and CI prints it. The behavioural model's conversion and its rows (sndr, sndr_stretch, agreement) are not built, nor is the logic's OpenROAD flow (setup, hold, routing violations), nor the planted circuit fault that moves a figure of the model. The model is to take the DAC steps and half step that the model bench now measures, and a code-dependent trip point. The 10 kOhm noise stretch goal is missed at ff_hot, where the 8.9 kOhm resistor alone gives 1.5 pA/rtHz and the op-amp's input noise adds the rest. A stretch row gates nothing. The planted faults are patches in `tests/faults/`: a reversed comparator sense in the logic (caught by the logic bench), a mislabelled high-range feedback capacitor (caught by pm_high) and the layout fault above.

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
| sample_tg, dac_switch, cdac, top_switch | `xschem/` | not drawn |
| comparator | `xschem/comparator.sch` | `layout/comparator.tcl`, written to `build/layout/comparator.gds` by `make layout` |
| SR latch | two sky130_fd_sc_hd__nor2_1 in `spice/sar.spice` | the kit's |
| tia, sar, tacet | `spice/tia.spice`, `spice/sar.spice`, `spice/tacet.spice` | |
| ctrl (tacet_ctrl through d_cosim) | `rtl/tacet_ctrl.sv`, `spice/ctrl.spice` | |

## Getting started

The project needs the tools of the `chip` machine image: ngspice 45 with d_cosim, xschem, Icarus Verilog, Magic, Netgen, KLayout, the sky130A PDK under `$PDK_ROOT`, Python 3 with venv, and `signoff`, the project's sign-off command. signoff runs every bench at the locked corners and judges each figure against the specification. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the list of open items, `signoff/pending`.

Run the transistor channel at typical and print its codes:

    make channel

Install what is missing, build everything, run the Python tests and the whole sign-off, and print the open items (this is what CI runs):

    bash .ci/run

The Python package (`model/tacet`) needs numpy and scipy, and pytest for its tests. The build installs them in `build/venv`. `make pytest` runs the Python tests alone, `make layout-picture` redraws the layout picture with KLayout's Python module, and `make crossings` runs the crossings.
