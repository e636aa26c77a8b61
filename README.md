# redquad-dll

redquad-dll is quadrature clock IP for the receive macro of a SKY130 forwarded-clock serial link.
One instance takes the 400 to 700 MHz lane clock and drives 0, 90, 180 and 270 degree clocks to four
receive lanes, which sample on both edges of every phase, at 1.8 V +-5 % from -40 to 125 C. It is a
fast-lock delay-locked loop with a dual charge pump. A precharged PFD drives a fine pump, and a
sequential PFD drives a larger coarse pump (2.4 times the fine current) through a lock control circuit that passes
only the part of an UP or DOWN pulse outlasting its threshold delay, so the coarse pump falls silent
near lock. A duty-cycle correction loop sits beside it. The analog blocks are hand-written SPICE on
the SKY130 kit. The control logic is synthesisable SystemVerilog, co-simulated in ngspice with
d_cosim, and a z-domain Python model fitted per corner carries cold start and the logic's bench.

## 1. Block diagram

```
clk_in -> INBUF --pre--> LINE: dummy, S0 --t0--> S1 --t90--> S2 --t180--> S3 --t270--> S4 --t360--> dummy
          duty adj                 |          |           |            |            |     band[1:0]: MIM loads
          ^ vduty                TAPBUF x5 (in the line; four 5 fF samplers + 60 fF wire each)
                                 clk0       clk90       clk180       clk270       clk360
  DCD <---+---- clk0..clk270
  clk0, clk360 -> PFD_F (precharged) -> CP_F (replica-biased) -------------------+
  clk0, clk360 -> PFD_C (fast flops) -> LOCKCTL(thr) -> CP_C (2.4 x CP_F) -------+--> vctl = C_LOOP
  INBUF.pre -> DIV8 (TSPC) -> clk_ctl -> LOGIC (SystemVerilog) <- RETIME (late, harm, inwin, cact)
  LOGIC -> band, thr, coarse_en, preset (to v_g), pfd_req, dcc_en, clr.  BIAS (v_hi, v_g) -> all
```

## 2. Results

Every row of the specification is listed below with its figure at each corner. Every figure comes
from one CI run (`CI=true bash .ci/run` in a fresh clone at commit a8251b1, with ../shared beside
it, eight cores), which ended SIGNOFF OPEN for `signoff/redquad.toml`, every failure standing on
`signoff/pending`, and SIGNOFF PASS for `signoff/rq_line.toml`. The delay line is drawn, and every
row simulates its extraction (capacitance only, Magic's parallel fingers merged by
`layout/merge_fingers.py`), with the other blocks as transistor schematics with estimated wire
loads. Such a figure is marked extracted. Model means the z-domain model fitted in the same run to
block simulations at that corner, on the same netlists. A row marked pending stands on
`signoff/pending` with its reason. The datasheet (`doc/datasheet.md`) gives the same run's figures
with power by block, area, pins and registers.

| row | limit | tt | ss_hot | ff_cold | source, bench | status |
|---|---|---|---|---|---|---|
| band_low (f_low at -40 / 27 / 125 C) | <= 400 MHz | 221 / 193 / 166 | 150 / 134 / 120 | 317 / 271 / 224 | extracted, tune | met |
| band_high (f_high at -40 / 27 / 125 C) | >= 700 MHz | 1062 / 1059 / 1047 | 740 / 755 / 776 | 1193 / 1193 / 1193 | extracted, tune | met |
| band_overlap (at -40 / 27 / 125 C) | >= 5 % | 24.1 / 34.7 / 49.0 | 15.1 / 24.9 / 35.2 | 36.1 / 48.9 / 64.8 | extracted, tune | met |
| lock_tt, lock | 1 | 1 | 1 | 1 | extracted, loop | met |
| settle | <= 60 cycles | 16 | 23 | 14 | extracted, loop | met |
| overshoot | <= 20 % | 3.94 | 6.59 | 0.005 | extracted, loop | met |
| static_error | <= 25 ps | 4.92 | 3.97 | 11.29 | extracted, loop | met |
| jitter_dj, 90 degree tap (noiseless run, deterministic only) | <= 8 ps p-p | 0.16 | 0.15 | 0.17 | extracted, loop | met |
| power (tt only) | <= 7 mW | 6.47 | | | extracted, loop | met |
| spacing, 700 MHz | <= 5 deg | 1.09 | 1.59 | 2.16 | extracted, line | met |
| spacing_mismatch, worst of 20 samples at tt | <= 5 deg | 12.23 (sample 12) | | | extracted, line | pending |
| duty, 400 / 700 MHz | <= 2 % | 0.58 / 0.18 | 0.60 / 0.42 | 0.55 / 0.40 | extracted, line | met |
| duty_mismatch, worst of 20 samples at tt | <= 2 % | 1.19 (sample 9) | | | extracted, line | met |
| cold_start, 400 MHz | <= 4 us | 1.50 | 1.34 | 1.42 | model (RTL in cocotb), model | met |
| fine_bandwidth, worst band | <= 40 MHz | 10.39 | 13.63 | 9.25 | model, model | met |
| model_agreement, 45 degree step | <= 20 % | 10.95 | 7.84 | 7.79 | extracted against model, agree | met |
| logic_bench, failures | 0 | 0 | | | model (RTL in cocotb), logic | met |
| logic_reset, unknown outputs | 0 | 0 | | | RTL in Icarus, logic | met |
| flow_violations, setup_slack, hold_slack (slow and fast corners) | 0, >= 0, >= 0 ns | 0, 3.55, 0.12 | | | routed layout, flow | met |
| logic_power (stretch), in lock | <= 0.5 mW | 0.4025 | | | routed layout, flow | stretch, met |
| total_power_mw (goal), power + logic_power | <= 7 mW | 6.87 | | | loop and flow | met |
| rj_estimate (stretch, an estimate) | <= 3 ps rms | 0.41 | 0.99 | not measured | estimate on the extracted line, noise | stretch, met where measured |
| spacing_stretch (stretch) | <= 3 deg | 12.23 | | | extracted, line | stretch, missed |

The drawn line's own configuration gave the figures below in the same CI run (DRC in KLayout and
Magic, LVS and extraction by signoff, linecell on the merged extraction).

| row or check | limit | worst | where | status |
|---|---|---|---|---|
| line_alone_high (band 0, top of the window) | >= 700 MHz | 1161 MHz | ss_hot, 125 C | met |
| line_alone_low (band 3, bottom of the window) | <= 400 MHz | 317.3 MHz | ff_cold, -40 C | met |
| DRC | no violation | none | rq_line | pass |
| LVS | match | 185 devices, 11 ports | rq_line | pass |
| area | | 9342.1 um2 (184.9 x 51.2 um) | rq_line | |

The spacing under mismatch misses because the fine loop's static error spreads from -59.9 to
+22.4 ps over the 20 samples. In the worst, sample 12, CP_F's mismatch alone gives -46.6 ps and
PFD_F's -20.1 ps (doc/attempts/spacing_mismatch.md). The fine pump's charge at zero error and the
vctlp replica's pole (25 to 109 MHz at ss_hot on the drawn line) also stay open on
signoff/pending. Each is recorded with its attempts under `doc/attempts/` and its runs in `doc/`.

![lock transient](doc/lock_tt.png)

`doc/lock_tt.png` is made by `make lock-plot` (`doc/plot_lock.py`) from the loop bench's run
folder at tt of the CI run at commit e05a081 (extracted).

Design-time runs outside CI are recorded with their commits in `doc/`: the drawn line's merged
extraction against Magic's (`make layout`, `make linecell-merge`; delay line: drawn block), the
loop from power-on at 400 to 700 MHz (`make loop-range`; whole-loop runs), the pump ramp,
coarse-pump enable, dummy-node, loop gain and leakage runs (`make pump-ramp`, `make cpc-enable`,
`make cpf-follower`, `make fine-charge`, `make pump-gain`, `make r7`; pump and loop filter runs),
the fine loop's static error under mismatch one block at a time (`make mismatch-blocks`, `make
mismatch-pfd`; tap spacing and duty cycle), the vctlp replica's pole (`runs/vctlp_pole.py`; delay
line range), the lock-window and retime runs (`make retime-window`, `make r3r6`; retime block
runs), the coarse path at zero error (`make r1`), the pause of the lane clock (`make pause`;
whole-loop runs), the model's band sweep (`make band-sweep`; loop model) and the corner crossings
(`make crossings`; corner crossings). A figure there was made on the netlists of the commit that it
names and was not rerun on later netlists unless its record says so. doc/commits.md lists the
named commits that the history no longer holds. The design-review findings and the test or run that
answers each are in `doc/design_review.rst`, and each design failure met is in `doc/failures.md`.

## 3. Commands

On a fresh machine of this kind (Debian with the EDA tools, as CI has it), from the repository root:

```
make setup loop     # set up, then the main job: the whole loop on transistors at the typical corner
make setup test     # set up, then the tests: pytest, then `signoff run` on each configuration
```

`make setup` installs what the project uses (`.ci/setup`), and `.ci/run` runs the second command.
The project needs the machine's `signoff` command, its sign-off tool (`signoff help`), which judges
every row of the specification from the project's benches. The last line of `signoff run` is the
verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failure stands on
`signoff/pending`, the list of what is not met or not built yet, which CI prints.

The whole of `.ci/run` took 72 minutes at commit a8251b1 on eight cores (pytest 1.4 minutes,
redquad's spec check 46 minutes and its four planted faults 24 minutes, rq_line's run under a
minute), 345 core-minutes of user time. That is over the 60 minutes that CI must stay within; the
causes and the next step are in doc/ci_time.md, section 10.

## 4. Layout of the repository

The repository's folders are listed below.

| path | what |
|---|---|
| `spice/` | one leaf block a file (hand-written subcircuits, sizes reasoned beside the devices); `rq_core.spice` joins them |
| `layout/` | `rq_line.py`, the gdstk script that draws the delay line, and `merge_fingers.py`, which merges the parallel fingers of its extraction (GDS and netlists under `build/`, never committed) |
| `rtl/` | the control logic and its d_cosim wrapper |
| `flow/` | the control logic's configuration for the stock OpenROAD flow, its constraints, power script and gate-level testbench in lock |
| `model/` | the z-domain loop model and its band sweep |
| `benches/` | command benches for signoff (`tune`, `line`, `loop`, `model`, `agree`, `logic`, `flow`, `noise`, `linecell`) and design-time runs |
| `meas/` | measurements (waveform reader, edges, line delay, spacing and duty, loop figures), with tests under `tests/` |
| `tests/` | pytest tests; `tests/cases/` holds the test inputs written here and the four planted faults' patches (`tests/cases/faults/`, Planted faults) |
| `signoff/` | `redquad.toml` (kind models) and `rq_line.toml` (the drawn line, kind analog), the locked limits, `pending` |
| `sim/behav/` | behavioural stand-ins on which the loop was first closed (design-time only) |
| `tools/` | design-time scripts: corner headers, gm/ID and delay tables, line curves, mixed loop runs, the area estimate |
| `mk/` | make targets of the design-time runs |
| `doc/` | the datasheet (`datasheet.md`), design conventions, block documents and run records, planted faults, design review, failures, attempts |
