# Logic flow

The conversion control, tacet_ctrl, is taken from `rtl/tacet_ctrl.sv` through the stock ORFS flow on sky130hd, from synthesis with the slang front end to a routed block on a die of 110 µm by 110 µm. The flow repairs and times two Liberty corners in one session: slow (ss, 1.60 V, -40 °C, the kit's view nearest ss_cold) and fast (ff, 1.95 V, -40 °C, the fastest view the kit gives). Every cell and net delay carries a 5 % derate, early and late, and hold is repaired with 0.1 ns of margin.

`make flow` runs the flow from the RTL into `build/flow` on 2 cores and prints its figures. The sign-off runs the same script as the bench `flow`, in its own folder, so one bench can be checked alone with `signoff sim signoff/tacet.toml flow --corner tt`. The flow can also be run by hand from any clone:

    make -C $FLOW_HOME DESIGN_CONFIG=$PWD/flow/config.mk WORK_HOME=$PWD/build/flow

The script reads the worst setup and hold slack and the total power from `6_report.json`, and the violation count after the last iteration of detailed routing from `5_2_route.log`. Where the report gives a figure once for each corner, the worst one is printed, which for power is the fast corner. A figure that is missing or not a number, or a flow that exits with an error, makes the bench fail.

## Constraints

CLK has a period of 31.25 ns. The other ports are constrained as below.

| Port | Delay | Measured from | Reason |
|---|---|---|---|
| CMP | 0 to 8 ns | CLK falling | The comparator fires in the low half and its SR latch holds the decision (2.5 ns after CLK falls at tt) for the next rising edge. |
| RST_N | 0 ns, no removal check | CLK rising | It is asynchronous and released through the two-flop synchroniser inside. |
| PERIOD[9:0] | 15.6 ns, no hold check | CLK rising | It is a static setting, taken once a conversion at the end of cycle 0. A user's register on CLK has half the cycle for its clock-to-output and wire. |
| Every output | 0 to 2 ns | CLK rising | Each one drives a kit buffer in the analog blocks or a pin. |

CLK is driven by sky130_fd_sc_hd__clkbuf_4, CMP and RST_N by sky130_fd_sc_hd__buf_2 and each PERIOD bit by sky130_fd_sc_hd__buf_1, as in the channel's netlist, and every output is loaded with 10 fF. Note that CMP_CLK is CLK gated by the firing enable, so the timer checks that output with the clock as data.

PERIOD's hold check is cut because its timing only decides which conversion a change lands in. A change caught an edge early is read one conversion sooner at most, and when the user's register runs on another clock the register may take a mix of old and new bits. tacet_ctrl clamps the value after its register, so any mix still gives a conversion of 64 cycles or more.

## Results

| Figure | Value | Unit |
|---|---|---|
| Worst setup slack (slow corner, CMP to ones[1]) | 5.70 | ns |
| Worst hold slack (fast corner, removal at period_taken[4]) | 0.110 | ns |
| Routing violations after detailed routing | 0 | |
| Total power at the flow's default activity | 0.288 | mW |
| Cells without fill, tap cells included, and their area | 672, 5901 | µm² |
| Wall time of `make flow` on 2 cores | 342 | s |

The setup path runs from CMP through the increment of the count of ones. Y is formed for both values of the last decision ahead of it, so CMP only selects one, and the path leaves 5.7 ns although the comparator's decision is given 8 ns, three times what it takes at tt. The programmable length added 14 flops (four counter bits and the ten of period_taken) and their clock tree, which took the power from 0.226 mW to 0.288 mW. With a core of 80 µm a side the cells filled 94 % of it after clock tree synthesis and detailed routing took 30 minutes, so the core is now 90 µm a side (76 %). The total lies above the 0.15 mW planned for the logic.
