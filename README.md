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

Every row of the specification is listed below with its figure at each corner. Unless a cell says
otherwise, the figures come from one `signoff run signoff/redquad.toml` made in CI's way (`CI=true
bash .ci/run` in a fresh clone at commit 2458e00, with ../shared beside it, eight cores, 31
minutes). That run ended SIGNOFF OPEN: every failure stands on `signoff/pending`. The CI run of
commit 58b956b, whose benches share more code but write the same decks, gave every figure to the
last digit. Schematic means transistor netlists with estimated wire loads, and model means the
z-domain model fitted in the same run to block simulations at that corner. The delay line is drawn
and signs off alone (`signoff/rq_line.toml`: DRC, LVS and extraction, area 9027.7 um2, SIGNOFF PASS
in the same CI run), but these rows still simulate its schematic. A row marked pending stands on
`signoff/pending` with its reason.

| row | limit | tt | ss_hot | ff_cold | source, bench | status |
|---|---|---|---|---|---|---|
| band_low (f_low at -40 / 27 / 125 C) | <= 400 MHz | 237 / 206 / 176 | 160 / 142 / 126 | 346 / 294 / 241 | schematic, tune | met |
| band_high (f_high at -40 / 27 / 125 C) | >= 700 MHz | 1159 / 1155 / 1182 | 816 / 816 / 838 | 1193 / 1193 / 1193 | schematic, tune | met |
| band_overlap (at -40 / 27 / 125 C) | >= 5 % | 14.1 / 23.2 / 35.8 | 6.7 / 13.8 / 21.0 | 24.8 / 35.4 / 47.1 | schematic, tune | met |
| lock_tt, lock | 1 | 1 | 1 | 1 | schematic, loop | met |
| settle | <= 60 cycles | 15 | 45 | 10 | schematic, loop | met |
| overshoot | <= 20 % | 4.19 | 0.01 | 0.005 | schematic, loop | met |
| static_error | <= 25 ps | 4.20 | 2.65 | 10.69 | schematic, loop | met |
| jitter_dj, 90 degree tap (noiseless run, deterministic only) | <= 8 ps p-p | 0.15 | 0.15 | 0.17 | schematic, loop | met |
| power (tt only) | <= 7 mW | 6.11 | (5.83) | (7.63) | schematic, loop | met |
| spacing, 700 MHz | <= 5 deg | 1.51 | 1.06 | 2.37 | schematic, line | met |
| spacing_mismatch, worst of 20 samples at tt | <= 5 deg | 6.94 (sample 2) | | | schematic, line | pending |
| duty, 400 / 700 MHz | <= 2 % | 0.57 / 0.19 | 0.77 / 0.53 | 0.58 / 0.52 | schematic, line | met |
| duty_mismatch, worst of 20 samples at tt | <= 2 % | 1.48 (sample 13) | | | schematic, line | met |
| cold_start, 400 MHz | <= 4 us | 1.50 | 1.34 | 1.42 | model (RTL in cocotb), model | met |
| fine_bandwidth, worst band | <= 40 MHz | 11.35 | 14.6 | 11.13 | model, model | met |
| model_agreement, 45 degree step | <= 20 % | 12.44 | 6.19 | 13.49 | schematic against model, agree | met |
| logic_bench, failures | 0 | 0 | | | model (RTL in cocotb), logic | met |
| logic_reset, unknown outputs | 0 | 0 | | | RTL in Icarus, logic | met |
| flow_violations, setup_slack, hold_slack | 0, >= 0, >= 0 | not built | | | OpenROAD flow | pending |
| rj_estimate (stretch, an estimate) | <= 3 ps rms | not built | | | noise | stretch |
| spacing_stretch (stretch) | <= 3 deg | 6.94 | | | schematic, line | stretch, missed |

Power at ss_hot and ff_cold is shown in parentheses because the row holds at the typical corner
alone. The spacing under mismatch misses because the fine loop's static error still spreads
over tens of picoseconds across the 20 samples, set mostly by PFD_F's evaluate stacks, and the
interval from clk270 to the next clk0 carries three quarters of it (doc/line_bench.md, section 7;
doc/attempts/spacing_mismatch.md). The fine pump now delivers about I_F per picosecond of error
near lock (`make fine-charge`), which met fine_bandwidth and model_agreement, but its charge at
zero error still reaches about 1.5 fC over the window, which sets the static error. The vctlp
replica's pole (30 to 44 MHz at the bottom of the window) stays open on signoff/pending. Each
is recorded with its attempts under `doc/attempts/` and its runs in `doc/`.

![lock transient](doc/lock_tt.png)

`doc/lock_tt.png` is generated by `doc/plot_lock.py` from the loop bench's run folder at tt of the CI run at commit 2458e00 (schematic).

Design-time runs outside CI are recorded with their commits in `doc/`: the pump ramp, coarse-pump
enable, dummy-node, loop gain and leakage runs (`make pump-ramp`, `make cpc-enable`,
`make cpf-follower`, `make fine-charge`, `make pump-gain`, `make r7`; pump and loop filter runs), the
fine loop's static error under mismatch one block at a time (`make mismatch-blocks`, `make
mismatch-pfd`; tap spacing and duty cycle), the vctlp replica's pole (`tools/vctlp_pole.py`; delay line
range), the lock-window and retime runs (`make retime-window`,
`make r3r6`; retime block runs), the coarse path at zero error (`make r1`), the pause of the lane
clock (`make pause`; whole-loop runs), the model's band sweep (`make band-sweep`; loop model) and
the corner crossings (`make crossings`; corner crossings). A figure there was made on the
netlists of the commit that it names and was not rerun on later netlists unless its record says
so. doc/commits.md lists the named commits that the history no longer holds. The design-review
findings and the test or run that answers each are in `doc/design_review.rst`, and each design
failure met is in `doc/failures.md`.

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

The whole of `.ci/run` took 31 minutes at commit 2458e00 on eight cores (pytest 1.0 minute,
redquad's `signoff run` 29 minutes, rq_line's 1.5 minutes), 184 core-minutes in all. That is just
over the 180 core-minutes that a two-core machine allows in two hours. The whole-loop runs take
about 15 minutes a corner and the line bench's 26 runs about 16 minutes, side by side on the eight cores
(doc/ci_time.md, section 8).

## 4. Layout of the repository

The repository's folders are listed below.

| path | what |
|---|---|
| `spice/` | one leaf block a file (hand-written subcircuits, sizes reasoned beside the devices); `rq_core.spice` joins them |
| `layout/` | `rq_line.py`, the gdstk script that draws the delay line (GDS under `build/`, never committed) |
| `rtl/` | the control logic and its d_cosim wrapper |
| `model/` | the z-domain loop model and its band sweep |
| `benches/` | command benches for signoff (`tune`, `line`, `loop`, `model`, `agree`, `logic`, `linecell`) and design-time runs |
| `meas/` | measurements (waveform reader, edges, line delay, spacing and duty, loop figures), with tests under `tests/` |
| `signoff/` | `redquad.toml` (kind models) and `rq_line.toml` (the drawn line, kind analog), the locked limits, `pending` |
| `sim/behav/` | behavioural stand-ins on which the loop was first closed (design-time only) |
| `tools/` | design-time scripts: corner headers, gm/ID and delay tables, line curves, mixed loop runs, the area estimate |
| `mk/` | make targets of the design-time runs |
| `doc/` | design conventions, block documents and run records, design review, failures, attempts |
