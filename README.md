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

RESULTS_TABLE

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

Run the tests, the whole sign-off and print the open items (this is what CI runs):

    make test

The Python package (`model/tacet`) needs numpy and scipy, and pytest for its tests. `make test` installs them in `build/venv`.
