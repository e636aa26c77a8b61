# redquad-dll: control logic through the OpenROAD flow

## 1. Design

The control logic (`rtl/rq_ctl.sv`) is taken to a routed layout by the stock OpenROAD flow
(ORFS) on the sky130hd library, with the configuration in `flow/rq_ctl/`. Yosys reads the
SystemVerilog through its built-in slang front end and synthesises it, and OpenROAD then
floorplans, places, builds the clock tree, repairs timing at the slow and fast corners, routes and
writes the final database, netlist, parasitics and GDS. The flow bench (`benches/flow.py`) runs the
flow in its own run folder, reads violations and slack from the flow's reports, and then finds the
logic's power at typical on the routed result.

The flow's corners are slow (ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V), and it has no
typical corner. The power step therefore reads the routed database, its extracted parasitics
(`6_final.spef`) and the typical Liberty (`sky130_fd_sc_hd__tt_025C_1v80.lib`) in an OpenROAD run
of its own (`flow/rq_ctl/power.tcl`), with the switching activity of section 4.

## 2. Settings

The settings that differ from the flow's defaults are listed in the table below with their
reasons.

| setting | value | reason |
|---|---|---|
| SYNTH_HDL_FRONTEND | slang | SystemVerilog without conversion |
| CORNERS | slow fast | setup is repaired at the slow corner and hold at the fast one |
| clk_ctl period | 11.43 ns | the lane clock's 700 MHz divided by eight, the fastest clk_ctl |
| timing derate | 0.95 early, 1.05 late | the specification's 5 % on every cell and net |
| clock uncertainty | 0.2 ns setup, 0.05 ns hold | margin beyond the derate on clk_ctl |
| port budgets | 20 % of the period outside, min 0 | the host port and the straps are in the clk_ctl domain |
| rq_retime inputs | max delay one period, no hold | each lands on a two-flop synchroniser |
| CORE_UTILIZATION, PLACE_DENSITY | 35 %, 0.55 | a small die with short, clean routes |
| HOLD_SLACK_MARGIN, SETUP_SLACK_MARGIN | 0.1 ns | repair to 100 ps inside each limit |
| clock tree | clkbuf_4 only, no dummy loads | the stock tree of clkbuf_16 took half the logic's power |
| NUM_CORES | 2 | a fixed thread count, so that runs repeat |

The stock clock tree drove the 70 sinks through nine clkbuf_16 and balanced them with seven dummy
loads. With clkbuf_4 and no dummy loads the tree's power at typical fell from 271 to 111 uW, the
setup skew rose from 0.24 to 0.30 ns, and hold slack rose from 0.08 to 0.12 ns (section 3).

## 3. Results

The figures below come from one run of the flow bench (`make flow`, commit 852d826, run folder
`build/flow`). They are figures of the routed layout with the flow's own extraction.
`signoff sim signoff/redquad.toml flow --corner tt` on the same configuration gave the same
figures to the last digit.

| row | limit | figure | read from | status |
|---|---|---|---|---|
| flow_violations | 0 | 0 | route log (DRC 0, antenna nets 0) and placement log (0) | met |
| setup_slack | >= 0 ns | 3.550 ns, slow corner | finish report, max paths | met |
| hold_slack | >= 0 ns | 0.120 ns, fast corner | finish report, min paths | met |
| logic_power (stretch) | <= 0.5 mW | 0.4025 mW at typical, in lock | power step | met |

The goal total_power_mw is the loop's power at typical plus the logic's. With the loop bench's
6.47 mW (CI run of commit e05a081, extracted line) it is 6.87 mW against the 7 mW limit. This sum
was made here by hand from the two figures, since the whole specification was not run.

The layout has the size given in the table below (same run).

| item | value |
|---|---|
| logic cells | 503: 68 flip-flops, 50 port buffers, 28 hold buffers, 9 clock buffers and the gates |
| tap cells | 143 |
| cell area | 5064 um2 |
| core area | 11419 um2, 44 % utilised |
| die area | 13469 um2 |

Before the clock tree was changed, the same bench gave 0.5634 mW at typical (`signoff sim
signoff/redquad.toml flow --corner tt`, commit 233d0f3), with violations 0, setup slack 3.65 ns
and hold slack 0.08 ns.

## 4. Power and switching activity

Power is given in lock, the state in which the IP spends its time. The activity comes from a
gate-level simulation of the routed netlist (`6_final.v`) in Icarus, with the kit's functional
cell models, in the testbench `flow/rq_ctl/lock_tb.sv`. clk_ctl runs at 87.5 MHz (700 MHz
divided by eight). The samplers are driven as the loop sets them: the search reads `late` from
band 2 on and so settles in band 1, and in lock `late`, `harm1` and `inwin` are high, `harm0` is
low and the coarse catchers are quiet. The straps enable the loop with the band search and the
duty loop on, and the host port is idle. After 400 cycles the testbench writes every pin of every
cell over 1000 cycles, all of them in lock, and OpenSTA reads that file (`read_vcd`). The bench
fails unless every pin of the netlist is annotated and the logic held lock for every cycle
written.

A zero-delay simulation toggles each net at most once a cycle, so glitch power is not counted. In
lock only the catcher window (`clr`, `win_v1`, `win_v2`) switches each cycle, so the power is set
by the clock, as the table below shows (same run as section 3).

| group | internal (uW) | switching (uW) | leakage (nW) | total (uW) |
|---|---|---|---|---|
| sequential | 254.0 | 9.3 | 0.8 | 263.4 |
| combinational | 11.5 | 16.6 | 1.3 | 28.1 |
| clock tree | 36.5 | 74.5 | 0.04 | 111.0 |
| total | 302.0 | 100.5 | 2.2 | 402.5 |

The sequential part is the clock pins of the 68 dfrtp_1 flip-flops, about 3.7 uW each. Only a
gated clock could lower it, since a flip-flop that holds its value still takes every edge.

For reference, the same routed netlist and power step gave 0.424 mW with the activity of the
first 100 cycles after reset (the cold start, of which 35 cycles in lock) and 0.791 mW with
OpenSTA's default activity (0.1 on every input, propagated), in place of the run in lock. Both
were single runs of `power.tcl`'s commands on the netlist of section 3, not part of the bench.
The loop's own power row is set at 600 MHz, where clk_ctl runs at 75 MHz, so the logic's power
at 87.5 MHz is the higher of the two.

## 5. Bench

The bench prints four figures, and it exits non-zero when the flow or a step fails, a report is
missing, a section is missing or a line that it reads does not parse. The figures and their
sources are listed in the table below.

| figure | source |
|---|---|
| violations | `5_2_route.log`: the router's last count (DRT-0199) and the last antenna check's nets (ANT-0002); `3_5_place_dp.log`: legalisation failures and the placement check (DPL-0311 to DPL-0315) |
| setup_slack_ns | `6_finish.rpt`: the worst slack of the max paths over the slow and fast corners |
| hold_slack_ns | `6_finish.rpt`: the same over the min paths |
| logic_power_mw | `power_tt.rpt` of the power step, the Total row |

The flow writes all its folders (work, results, logs, reports, objects) inside the bench's run
folder, with TMPDIR at /tmp. The report reading is `meas/orfs.py`, and `tests/test_flow.py` tests
it on cut-down reports of a run (`tests/cases/flow/`). The tests do not run the flow.
