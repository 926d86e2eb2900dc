# Counter flow

The counter (`rtl/counter.sv`) goes through the kit's stock OpenROAD-flow-scripts (ORFS) on the
sg13g2 standard cells. `python3 flow/run.py` (`make flow`, and the bench `flow`) runs ORFS from
synthesis to the final report in `build/flow/` on two cores. It then times the routed design in
one OpenROAD session for each library, the slow one (1.08 V, 125 C) and the fast one (1.32 V,
-40 C). Each session reads the flow's RCX parasitics (`6_final.spef`), the committed SDC and a 5 %
derate (early 0.95, late 1.05) and prints the worst setup and hold slack. The session stops with
an error if `check_setup` finds an unclocked register or an unconstrained port. The routing
violations are read from the route stage's metrics and must match the entries in its DRC report.
Any failed step or unreadable report ends the script with a non-zero exit.

Synthesis uses the flow's own Yosys reader (`read_verilog -sv`), which reads `counter.sv` as it
stands, so we did not need `read_slang`.

## Constraints

| Item | Constraint | Reason |
|---|---|---|
| REFCLK | 20 ns | 50 MHz reference from the tester |
| DIVCLK | 2.2 ns | 7.0 GHz / 16 is 2.29 ns, so 4 % is kept in hand |
| uncertainty | 0.10 ns setup, 0.05 ns hold | both clocks |
| RST_N, START, WSEL[3:0], SCK | input 1.0 to 6.0 ns after REFCLK, driven by sg13g2_buf_4 | tester pins |
| SDO, DONE | output 0 to 6.0 ns, 10 fF | tester pins |
| COUNT[13:0] | output 0.2 to 4.0 ns, 5 fF | on-chip calibration loop on REFCLK |
| derate | 0.95 early, 1.05 late, cells and nets | also in the SDC, so the flow repairs against it |

SCK is a data input, not a clock. It is sampled by two REFCLK flops and its falling edge is found
against a third, so its input delay only bounds the first flop. START is handled the same way.
RST_N is asserted asynchronously and its release is timed against REFCLK (recovery and removal).

REFCLK and DIVCLK are declared as asynchronous clock groups. Each crossing rests on the design,
not on timing:

| Crossing | Why it is safe |
|---|---|
| window to enable_sync | two-flop synchroniser in the DIVCLK domain |
| clear to count and enable_sync (asynchronous clear) | asserted asynchronously. Its release can fall on any DIVCLK edge, because enable_sync is cleared with it and every count flop holds D = Q = 0 there |
| count to count_latched and shift | held bus. It is latched one REFCLK cycle after the window closes, when the count has settled for DIVCLK above 109 MHz or stopped (counter sequence note). The clear is set on the next edge, so its reset of the count can't meet the latch's hold window |

## Flow settings

| Setting | Value | Reason |
|---|---|---|
| CORNERS, SLOW_LIB_FILES, FAST_LIB_FILES | slow fast | the flow repairs at both libraries, not one |
| ABC_CLOCK_PERIOD_IN_PS | 2200 | the platform would take the first period in the SDC, REFCLK's 20 ns |
| CORE_UTILIZATION, PLACE_DENSITY | 35 %, 0.60 | |
| MAKE_TRACKS | `flow/tracks.tcl`: 0.48 um in x, 0.42 um in y on Metal1 to Metal5 | routing time (below) |
| FASTROUTE_TCL | `flow/fastroute.tcl`: layer adjustment 0.3 | routing time |
| CTS_CLUSTER_SIZE, CTS_BUF_DISTANCE | 8, 100 um | Liberty's fanout limit of 8 holds on clock nets too |
| SKIP_CTS_REPAIR_TIMING, POST_CTS_TCL | 1, `flow/post_cts.tcl` | the SDC is read again with the tree built (propagated clocks), then repair_timing and detailed_placement |
| HOLD_SLACK_MARGIN, SETUP_SLACK_MARGIN | 0.10 ns, 0.05 ns | hold at the fast library (below) |
| FILL_CELLS | sg13g2_fill_1, sg13g2_fill_2 | no decap cells in the fill |

## Results

Figures from `signoff sim signoff/anavarlc.toml flow --corner tt --out build/signoff/flow-tt` at
commit 9c6fc5b, on the routed layout with the flow's RCX parasitics. An earlier run with the same
settings gave the same figures.

| Figure | Value | Limit |
|---|---|---|
| setup_slow_ns | 0.215 ns | at least 0 |
| hold_slow_ns | 0.381 ns | at least 0 |
| setup_fast_ns | 1.316 ns | at least 0 |
| hold_fast_ns | 0.131 ns | at least 0 |
| route_violations | 0 | 0 |

The worst setup path is the DIVCLK count's increment into count[10] at the slow library (2.02 ns
of the 2.24 ns allowed). The worst hold paths at the fast library are state[0] on REFCLK
(0.131 ns) and count[3] on DIVCLK (0.14 ns). Every REFCLK path has more than 12 ns of setup slack.

| Size | Value |
|---|---|
| standard cells (fill excluded) | 369, of which 68 flip-flops, 14 clock buffers, 4 clock inverters and 53 repair buffers |
| standard-cell area | 6145 um2 (5601 um2 after synthesis) |
| die | 161.5 x 161.5 um, core 15747 um2 at 39 % utilisation, 2707 fill cells |

With DONE one cycle after the window and the clear one cycle after the latch (commit b6cec98),
`python3 flow/run.py` gave a setup slack of 0.2547 ns and a hold slack of 0.3857 ns at the slow
library, 1.3378 ns and 0.1343 ns at the fast one, no routing violation, and 364 cells in
6040.1 um2 (log /work/runs/counter-flow.log, 212 s of CPU while other jobs shared the machine).

The flow's power report gives 0.82 mW at the slow library and 1.24 mW at the fast one. That is
an estimate with OpenSTA's default activity and DIVCLK at 455 MHz, not the test-mode activity.

The bench took 81 s of wall time and 102 s of CPU time (ORFS's own stages 50 s, of which global
and detailed routing 40 s), well inside its 6 minutes.

The counter's GDS (`build/flow/results/ihp-sg13g2/counter/base/6_final.gds`) has not been run
through KLayout DRC or LVS here, and it is not yet placed in the macro's layout. Both libraries are
timed with the one RCX corner that the platform provides.

## Routing time with the platform's tracks

A trial run with the stock IHP settings (platform tracks and FastRoute script, default clock
tree, stock fill, no slack margins; same RTL and SDC, run by `make -C $FLOW_HOME` into
`build/flow-trial/`) routed clean, but global routing took 34 s and detailed routing 146 s, and
the whole flow 217 s of wall time (366 s of CPU). With only the tracks put back to the
platform's, detailed routing took 164 s and kept two Metal3 spacing violations between the VDD
ring and the COUNT[4] and COUNT[10] pins for about 20 iterations before it cleared them.

Cause: the platform's `make_tracks.tcl` places the horizontal layers (Metal1, Metal3, Metal5)
every 0.48 um in y and the vertical ones every 0.42 um in x. The tech LEF has it the other way
round, and the cells sit on a 0.48 um site in rows of 3.78 um (9 x 0.42 um), so many pins are off
the tracks. Fix: `flow/tracks.tcl` puts every layer from Metal1 to Metal5 at 0.48 um in x and
0.42 um in y. Global and detailed routing then take 8 to 9 s and 27 to 31 s, and detailed routing
is clean after four iterations.

## Hold at the fast library

The same stock trial timed by `flow/timing.tcl` passed, but with 0.068 ns of hold slack at the
fast library (and 0.129 ns of setup slack at the slow one). The flow's own final report agreed
(0.067 ns). Without a margin the repair after the tree stops at zero slack, so what is left is
whatever placement legalisation and routing happen to give back. Fix: HOLD_SLACK_MARGIN of 0.1 ns,
which gives 0.131 ns.
