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

Every row of the specification is listed below with its figure at each corner. The figures come
from one `signoff run signoff/redquad.toml` made in CI's way (`CI=true bash .ci/run` in a fresh
clone at commit 910c46a, with ../shared beside it). Schematic means transistor netlists with
estimated wire loads (the delay line's wiring from a first placement of the drawn row), and model
means the z-domain model fitted in the same run to block simulations at that corner. That run ended
SIGNOFF FAIL on four pending rows alone (lock, settle, static_error and jitter_dj), under which
nothing failed any more once ff_cold met them; those rows were then removed from `signoff/pending`,
with no change to the design or the benches. The same run at that commit (d920ffb, in a fresh
clone) gave the same figures and ended SIGNOFF OPEN, with 240 pytest tests passed and one listed miss. The line is
not drawn yet, so no figure is extracted. A row marked pending stands on `signoff/pending` with
its reason.

| row | limit | tt | ss_hot | ff_cold | source, bench | status |
|---|---|---|---|---|---|---|
| band_low (f_low at -40 / 27 / 125 C) | <= 400 MHz | 236 / 206 / 176 | 158 / 141 / 125 | 346 / 294 / 242 | schematic, tune | met |
| band_high (f_high at -40 / 27 / 125 C) | >= 700 MHz | 1174 / 1147 / 1193 | 807 / 819 / 841 | 1193 / 1193 / 1193 | schematic, tune | met |
| band_overlap (at -40 / 27 / 125 C) | >= 5 % | 15.6 / 23.3 / 38.3 | 6.7 / 14.6 / 22.4 | 24.8 / 35.3 / 46.9 | schematic, tune | met |
| lock_tt, lock | 1 | 1 | 1 | 1 | schematic, loop | met |
| settle | <= 60 cycles | 9 | 15 | 11 | schematic, loop | met |
| overshoot | <= 20 % | 7.83 | 0.40 | 2.12 | schematic, loop (`signoff sim`, commit 6502199, coarse pump at 2.4 I_F) | met |
| static_error | <= 25 ps | 0.68 | 3.57 | 0.35 | schematic, loop | met |
| jitter_dj, 90 degree tap (noiseless run, deterministic only) | <= 8 ps p-p | 0.15 | 0.15 | 0.17 | schematic, loop | met |
| power (tt only) | <= 7 mW | 5.94 | (5.69) | (7.46) | schematic, loop | met |
| spacing, 700 MHz | <= 5 deg | 0.28 | 0.89 | 0.35 | schematic, line | met |
| spacing_mismatch, worst of 20 samples at tt | <= 5 deg | 6.63 | | | schematic, line | pending |
| duty, 400 / 700 MHz | <= 2 % | 0.21 / 0.46 | 0.58 / 0.52 | 0.18 / 0.32 | schematic, line | met |
| duty_mismatch, worst of 20 samples at tt | <= 2 % | 1.48 | | | schematic, line | met |
| cold_start, 400 MHz | <= 4 us | 1.50 | 1.34 | 1.42 | model (RTL in cocotb), model | met |
| fine_bandwidth, worst band | <= 40 MHz | 53.8 | 78.7 | 42.0 | model, model | pending |
| model_agreement, 45 degree step | <= 20 % | 40.0 | 12.5 | 30.4 | schematic against model, agree | pending (tt, ff_cold) |
| logic_bench, failures | 0 | 0 | | | model (RTL in cocotb), logic | met |
| logic_reset, unknown outputs | 0 | 0 | | | RTL in Icarus, logic | met |
| flow_violations, setup_slack, hold_slack | 0, >= 0, >= 0 | not built | | | OpenROAD flow | pending |
| rj_estimate (stretch, an estimate) | <= 3 ps rms | not built | | | noise | stretch |
| spacing_stretch (stretch) | <= 3 deg | 6.63 | | | schematic, line | stretch, missed |

f_high figures of 1193 MHz are floors: the `late` circuit still reads 0 at the tune bench's
1.2 GHz ceiling. Power at ss_hot and ff_cold is shown in parentheses because the row holds at the
typical corner alone; at ff_cold the coarse pump, now biased at all times, brings the IP to
7.46 mW. The spacing under mismatch misses because the fine loop's static error spreads from
-29 to +25 ps over the 20 samples (PFD_F and CP_F set it), and the interval from clk270 to the
next clk0 carries three quarters of it. The overshoot row is met since the coarse pump was cut to 2.4 times the fine
current (doc/attempts/overshoot.md); its figures come from `signoff sim` runs, not from a CI run. The fine bandwidth misses because the fine pump
delivers three to five times its DC current per picosecond of error near lock. Each is recorded
with its attempts under `doc/attempts/` and its runs in `doc/`.

![lock transient](doc/lock_tt.png)

`doc/lock_tt.png` is generated by `doc/plot_lock.py` from the loop bench's run folder at tt.

Design-time runs outside CI are recorded with their commits in `doc/`: the pump ramp, coarse-pump
enable, loop gain and leakage runs (`make pump-ramp`, `make cpc-enable`, `make pump-gain`,
`make r7`; pump and loop filter runs), the lock-window and retime runs (`make retime-window`,
`make r3r6`; retime block runs), the coarse path at zero error (`make r1`), the pause of the lane
clock (`make pause`; whole-loop runs), the model's band sweep (`make band-sweep`; loop model) and
the corner crossings (`make crossings`; corner crossings). The design-review findings and the test
or run that answers each are in `doc/design_review.rst`, and each design failure met is in
`doc/failures.md`.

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

The whole of `.ci/run` took 49 minutes at commit 910c46a on eight cores (pytest 6.6 minutes,
`signoff run` 43 minutes), 247 core-minutes in all. That is over the 180 core-minutes that a
two-core machine allows in two hours, mostly in the model and agree benches' line sweeps (about
half of each fit) and the line bench's 26 runs; the whole-loop runs take about 13 minutes a corner.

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
