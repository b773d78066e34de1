# OpenROAD flow of the control logic

The control logic (`cicla_ctrl`, files in `rtl/cicla_ctrl.f`) is placed and routed by the
stock OpenROAD flow scripts of the installed ORFS ($FLOW_HOME, platform asap7) on the LVT
cells. The project keeps only its configuration (`flow/config.mk`), its constraints
(`flow/constraint.sdc`), two hooks (`flow/post_cts.tcl`, `flow/slack_report.tcl`) and the
script that runs it (`flow/run.sh`). Nothing of ORFS is copied into the repository, and
every output goes under `build/`.

## Running the flow

To build the layout into `build/flow/run`, run from the project's root:

    make flow

or `flow/run.sh WORK_DIR [TARGET]` for another folder or an earlier stage (for example
`floorplan`). The flow runs on four threads (NUM_CORES = 4) and stops after the final
report, so no GDS is streamed.

The bench `flow` runs the flow afresh and reads its reports:

    python3 flow/bench.py            # in $SIGNOFF_DIR/flow, else build/flow/bench
    python3 flow/bench.py --reuse --work DIR   # read the reports of an earlier run

It prints these figures, and fails with a non-zero exit when the flow stops or a report is
missing or can't be parsed:

| figure | source | limit |
|---|---|---|
| setup_slack_ns | worst of the slow and fast corners, after extraction (reports/.../cicla_slack.rpt) | ≥ 0 |
| hold_slack_ns | worst of the slow and fast corners, after extraction | ≥ 0 |
| route_violations | detailedroute__route__drc_errors in logs/.../5_2_route.json | 0 |
| cpu_minutes | the bench and every process it waited for | 10 (CI share) |

The unit tests of the report parsing are in `tests/test_flow.py`, with their reports in
`tests/cases/flow/`.

## Settings

| setting | value | reason |
|---|---|---|
| ASAP7_USE_VT | LVT | the analog blocks use LVT devices |
| SYNTH_HDL_FRONTEND | slang | reads the SystemVerilog through Yosys's built-in read_slang |
| CORNER | WC | synthesis maps against the slow Liberty (the platform's default is the fast one) |
| CORNERS | slow fast | every repair step after synthesis times both Liberty corners, WC and BC NLDM |
| CORE_UTILIZATION | 40 % | leaves room for the repair buffers and for routing on M2 to M7 |
| PLACE_DENSITY | 0.50 | spreads the cells over most of the core, which has room to spare at 40 % |
| CELL_PAD_IN_SITES_DETAIL_PLACEMENT | 1 | a free site beside every cell cuts pin access from 2.7 to 0.3 CPU minutes in each routing step (see Run time) |
| TNS_END_PERCENT | 5 | bounds the repair time on paths that can't close |
| HOLD_SLACK_MARGIN | 20 ps | hold is repaired past zero, because the extracted parasitics run a little past the placement estimates |
| SKIP_CTS_REPAIR_TIMING | 1 | timing is repaired in POST_CTS_TCL instead, after the port budgets follow the built tree |
| NUM_CORES | 4 | the detailed router splits each pass across four threads, so the flow ends inside its 60-minute time-out on a machine two to three times slower per core; two and four threads gave the same routed design (doc/failures/flow-timeout-slow-host.md) |

The SDC is in ps and fF, as the ASAP7 Liberty is. The clock `clk` is the 250 MHz reference
(4000 ps). Every cell and net delay is derated by 5 % early and late, and the clock carries
50 ps of setup and 20 ps of hold uncertainty for the reference's jitter.

The inputs come from the SAFFs and the counter's retiming flops, which are clocked by the
reference. Their slow-corner clock-to-output is well under the 800 ps maximum input delay,
and the minimum input delay is 0, so hold is checked as if the data changed on the edge.
The outputs drive the analog code buffers and the counter's gate flops, which get 800 ps of
the cycle. Inputs are driven by a BUFx2 and outputs carry 2 fF. The port delays count from
the mean clock arrival at the registers (`at_mean_arrival` of signoff's sdc.tcl), so once
the tree is built `flow/post_cts.tcl` sets `::clock_tree_built`, reads the SDC again and
then repairs timing.

## Datapath timing

The TDC outputs are sampled on the falling edge of the reference, so the decode, the
counter-copy select and R − P have half a cycle to reach the rising-edge registers of P
and e. The PI filter, its hold and clamps and the sigma-delta then have a whole cycle
from those registers to the fine code. You will find two more things in the RTL that
keep this path short. The filter's gains are registered, so the gain table, its 7·kp
product and the mux between acquisition and lock gains lie ahead of a register. Every
sum that the filter's output can take is formed beside the anti-windup hold and picked
after it, so only one carry chain follows the products.

## Results

The rows are met in the flow run of commit 01b1473 (build/flow/run3, started by
`flow/bench.py`), whose figures come from the routed layout after extraction:

| figure | value | corner |
|---|---|---|
| setup_slack_ns | +0.319 ns | slow (+1.105 ns at fast) |
| hold_slack_ns | +0.017 ns | fast (+0.055 ns at slow) |
| route_violations | 0 | after the fifth iteration of detailed routing |
| cpu_minutes | 29.85 | the whole flow on one core |

## Run time

The flow's CI share is 10 CPU minutes (CICLA architecture, CI time), and the run above
takes three times as much. On four threads the flow of commit 9c46ba3 took 71.3 CPU minutes
in 27.8 minutes of wall time on a machine two to three times slower per core than the one
of run3, with setup slack +0.229 ns, hold slack +0.018 ns and no violation (run A4,
doc/failures/flow-timeout-slow-host.md). Every step's log under `logs/asap7/cicla_ctrl/base` ends with
its CPU time, and the detailed router also gives the time of each of its iterations.

| run | commit | change | CPU minutes | setup slack, slow | hold slack, fast | violations |
|---|---|---|---|---|---|---|
| build/flow/run2 | bbd92e3 | none | 36.9 | +0.311 ns | +0.016 ns | 0 |
| build/flow/run3 | 01b1473 | PLACE_DENSITY 0.50 and a one-site pad in detailed placement | 29.85 | +0.319 ns | +0.017 ns | 0 |

In run3 the steps took these CPU minutes:

| step | CPU minutes |
|---|---|
| synthesis | 1.3 |
| floorplan | 0.5 |
| placement | 1.7 |
| clock tree and its repair | 0.6 |
| global routing with its pin access and repair | 0.9 |
| detailed routing | 23.5 |
| fill and final report | 0.9 |

The pad gave most of the saving. Pin access chooses the access points of each run of
abutting cells together, and with the pad every cell stands alone (12,309 groups for
12,316 cells, against 8,152 groups in run2), so pin access fell from 2.7 to 0.3 CPU
minutes in global routing and again in detailed routing. The density and
the pad barely changed the detailed router's own passes, which are listed below for run2
and run3.

| iteration | run2 CPU minutes | run2 violations left | run3 CPU minutes | run3 violations left |
|---|---|---|---|---|
| 0 | 8.5 | 2375 | 7.8 | 2299 |
| 1 | 8.7 | 384 | 8.3 | 277 |
| 2 | 5.2 | 180 | 4.4 | 169 |
| 3 | 1.8 | 4 | 2.1 | 1 |
| 4 | 0.03 | 0 | 0.02 | 0 |

The first pass routes every net and the second one reroutes nearly all of them, because
the first leaves its violations (M2 end-of-line keep-outs, M1 spacing and shorts at the
cell pins) spread over the whole core. Those two passes alone take about 16 CPU minutes
for the 12,300 cells of this netlist, so density and padding can't bring the flow near
its share.

## Known limits

The flow misses its CI share of 10 CPU minutes. The steps other than detailed routing
take about 6 of them, and the time of detailed routing grows with the number of cells
and nets, so the share needs a much smaller netlist or a first routing pass that leaves
no violation. Synthesis for area (ABC_AREA) with yosys's own Brent–Kung or Booth
arithmetic cut the cells by 10 to 13 %, but not the router's CPU time by a clear margin
(doc/failures/flow-timeout-slow-host.md). The four threads shorten the wall time only; on
a 2-core machine they share its two cores.
