# The logic through the stock OpenROAD flow

Loiva's control logic, loiva_control (the APB register block loiva_apb and loiva_logic with its sequencer, edge counter, trim search, lock detector, integrator and sigma-delta), goes from SystemVerilog to a routed, filled layout through the kit's stock OpenROAD-flow-scripts (ORFS) in $FLOW_HOME, platform ihp-sg13g2, by one short script. The flow bench then reads the routed result and judges it: no routing, DRC or antenna violation, no unrouted net, and no negative setup or hold slack at the slow and the fast corner with a 5 % derate.

## Running it

    make flow                      # flow/run_flow.sh build/flow: synthesis to the final report, about 4 minutes on 2 cores
    python3 benches/flow.py        # the flow bench on build/flow; signoff runs it as the bench "flow"

flow/run_flow.sh empties build/flow, writes the two Tcl files that the settings below name, and runs `make -f $FLOW_HOME/Makefile DESIGN_CONFIG=flow/config.mk WORK_HOME=build/flow finish`, so every log, report and result lies under build/flow and nothing is written into $FLOW_HOME. The stages are the flow's own: yosys (read_slang) synthesis, floorplan with the platform's power grid, global placement, resizing, detailed placement, clock tree, global route with timing and antenna repair, detailed route, fill, and the final report with OpenRCX's SPEF. Then the script reads the final design once more at the typical Liberty for its power report (6_power_typ.rpt), and writes:

- build/flow/sources.txt: the commit, and a checksum of each source and of the configuration and SDC that the run read, with any uncommitted change in rtl/ or flow/;
- build/flow/flow_time.txt: the CPU seconds of the flow's processes, wall seconds and threads;
- build/flow/flow.done, only when every step passed (make flow's target).

The top and its sources are named once, at the head of flow/config.mk (FLOW_TOP, loiva_control or loiva_logic).

## Settings and why

| Setting | Value | Why |
|---|---|---|
| SYNTH_HDL_FRONTEND | slang | SystemVerilog through read_slang, built into yosys |
| CORE_UTILIZATION, aspect | 40 %, 1 | about 420 um square of core for about 5,000 cells; the platform's power ring needs its 17.5 um margin |
| PLACE_DENSITY | 0.60 | moderate density, the router's room |
| CELL_PAD_IN_SITES_GLOBAL/DETAIL_PLACEMENT | 1 | neighbours' Metal2 pin landings no longer clash: the detailed router's CPU fell from 542 to 335 s on loiva_logic (doc/notes/flow-route-time.md) |
| CORNERS | slow fast, with SLOW_LIB_FILES and FAST_LIB_FILES | the flow repairs both corners that the bench judges, not one |
| SETUP_SLACK_MARGIN, HOLD_SLACK_MARGIN | 0.3, 0.2 ns | margin for the bench's 5 % derate, which the flow doesn't apply |
| CTS_CLUSTER_SIZE, CTS_CLUSTER_DIAMETER, CTS_BUF_DISTANCE | 8, 50 um, 100 um | Liberty's fanout limit of 8 binds the tree's leaves too; buffers along the root |
| MAKE_TRACKS | 0.48 um in x, 0.42 um in y, Metal1 to Metal5 | the platform's tracks miss the cells' grid |
| FASTROUTE_TCL | layer adjustment 0.3, on Metal2 0.8 | the platform's 0.05 over-fills the global routes; Metal2 is left to the cells' pin landings, which halved the detailed router's first-pass violations and its CPU (doc/notes/flow-route-time.md) |
| FILL_CELLS | sg13g2_fill_1, sg13g2_fill_2 | no decap cells, which break rule M1.b |
| OR_SEED | 1 | the flow's only seed |
| NUM_CORES | nproc, at most 2 | |

## Constraints (flow/constraint.sdc)

- clk is clk62, 16 ns (62.5 MHz), from the pulse generator's inverter; div62 is the band-search divider's output, the oscillator over 96, 14.5 ns (6.6 GHz / 96 at the top band).
- The two clocks are asynchronous (set_clock_groups -asynchronous): the edge counter counts div62 in its own domain and crosses a Gray count into clk through two registers, and synchronises its own reset release on div62. No skew bound across the Gray bits is timed.
- samp and quad, the StrongARM decisions, are registered on clk: clk62 rises 6 ns after each sampling edge and 10 ns before the next, so their input delay is 10 ns (min) to 11 ns (max) after clk.
- Reset, the APB port and the other inputs come from registers on clk: 1 ns (min) to 4 ns (max). Inputs are driven by sg13g2_buf_1, the clocks by sg13g2_inv_2.
- Outputs (codes and enables into kit buffers of the analog blocks, status and read data) settle within half a period (output delay 8 ns max, 0 min), into 10 fF.
- Uncertainty 0.1 ns for setup, 0.05 ns for hold.

## The flow bench (benches/flow.py)

It reads build/flow and prints `name = value` lines; signoff names them flow.NAME.

- drc_violations: the detailed router's last count in its log (5_2_route.log), which must equal the entries of its DRC report (5_route_drc.rpt, empty when clean).
- antenna_violations and unrouted_nets: OpenROAD on 6_final.odb, check_antennas and a count of signal nets with two or more pins and no wire. The same run writes the bench's netlist from 6_final.odb with the antenna diodes, which the flow's 6_final.v leaves out (doc/notes/flow-netlist-diodes.md).
- violations: the three summed, the figure of the row flow_violations.
- setup_slack_CORNER_ns, hold_slack_CORNER_ns, slack_CORNER_ns (the worse of the two) for slow and fast: OpenSTA (sta) with one corner's Liberty loaded (sg13g2_stdcell_slow_1p08V_125C, sg13g2_stdcell_fast_1p32V_m40C), the bench's netlist, flow/constraint.sdc, propagated clocks, the flow's SPEF, and set_timing_derate -early 0.95 and -late 1.05 on cells and nets. The run must finish, with no SPEF warning, every driver of a load annotated, check_setup clean and a finite slack; Liberty's slew, capacitance and fanout violators are printed as electrical_violations_CORNER. The one SPEF, extracted by the flow at its single RC corner, serves both Liberty corners.
- power_mw: the total of 6_power_typ.rpt, at typical Liberty and OpenSTA's default activity.
- cells and area_um2: standard cells (fill aside) and their area from the flow's final metrics (6_report.json).

Any report missing, a section not found or a number not parsed makes the bench print the reason and exit 1. tests/test_flow.py holds the parsers to known answers and to missing and garbled inputs (tests/cases/flow_*).

## Left out

- make lvs: the flow's LVS fails as installed, so the script doesn't run it, and no LVS of the flow's layout against its netlist stands here.
- make drc, KLayout's DRC of the flow's GDS: not run; the DRC count is the detailed router's own.
- No skew bound on the Gray crossing: the clock groups cut every path between clk and div62.

## Figures

From flow/run_flow.sh on loiva_control (RTL of 5087c63, unchanged at ddb64cc; script, configuration and SDC of 0c5f8d4; build/flow/sources.txt), then `python3 benches/flow.py` and `signoff sim` of the bench alone:

| Figure | Value |
|---|---|
| violations (DRC, antenna, unrouted) | 0 (0, 0, 0) |
| slack_slow_ns (setup, hold) | 0.360 (0.705, 0.360) |
| slack_fast_ns (setup, hold) | 0.161 (2.590, 0.161) |
| power_mw at typical | 4.96 (registers 2.22, clock tree 2.50) |
| cells, area | 5,053 cells (618 registers, 205 clock buffers and 56 clock inverters, 726 repair buffers, one antenna diode), 83,014 um² |
| die, core | 208,274 um² (about 456 um square), 176,626 um², 47 % used |
| flow CPU, wall | 372 CPU s on 2 threads (flow_time.txt; the detailed router 209 s of it), 227 s |

The worst setup path at the slow corner is combinational, paddr to prdata (APB read data), with the 4 ns input and 8 ns output budgets. The worst hold is at the fast corner, register to register inside the edge counter.

loiva_logic alone (FLOW_TOP = loiva_logic, RTL of 85586a3, the settings of 9411956, before the Metal2 adjustment): 0 violations, slack_slow_ns 0.368, slack_fast_ns 0.166, 3.73 mW, 4,382 cells, 64,956 um², 474 CPU s on 2 threads.

The logic's power is about ten times the architecture's budget line of 0.5 mW (doc/notes/flow-logic-power.md). The flow's CPU, about 6 minutes, is still over the few minutes planned for it (doc/notes/flow-route-time.md).
