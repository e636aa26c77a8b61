# redquad-dll

redquad-dll is quadrature clock IP for the receive macro of a SKY130 forwarded-clock serial link.
One instance takes the 400 to 700 MHz lane clock and drives 0, 90, 180 and 270 degree clocks to four
receive lanes, which sample on both edges of every phase, at 1.8 V +-5 % from -40 to 125 C. It is a
fast-lock delay-locked loop with a dual charge pump: a precharged PFD drives a fine pump, and a
sequential PFD drives a four-times-larger coarse pump through a lock control circuit that passes only
the part of an UP or DOWN pulse outlasting its threshold delay, so the coarse pump falls silent near
lock. A duty-cycle correction loop sits beside it. The analog blocks are hand-written SPICE on the
SKY130 kit; the control logic is synthesisable SystemVerilog, co-simulated in ngspice with d_cosim.

## Block diagram

```
clk_in -> INBUF --t0--> S1 --t90--> S2 --t180--> S3 --t270--> S4 --t360--> dummy stage
          duty adj,   |         |            |            |            |    band[1:0]: MIM loads
          S0 replica  TAPBUF x5 (matched; four 5 fF samplers + 60 fF wire each)
          ^ vduty     clk0      clk90        clk180       clk270       clk360
  DCD <---+---- clk0..clk270
  clk0, clk360 -> PFD_F (precharged) -> CP_F (replica-biased) -----------------+
  clk0, clk360 -> PFD_C (fast flops) -> LOCKCTL(thr) -> CP_C (4 x CP_F) -------+--> vctl = C_LOOP
  INBUF.pre -> DIV8 (TSPC) -> clk_ctl -> LOGIC (SystemVerilog) <- RETIME (late, harm, cact_up/dn)
  LOGIC -> band, thr, coarse_en, preset, pfd_req, dcc_en, clr.   BIAS (beta multiplier) -> all
```

## Results

Whole loop on transistors (every analog block a transistor netlist on the kit, with estimated
wire loads; the logic is the RTL through d_cosim), 600 MHz, started 90 degrees short at the band
the line run picks. Figures from the loop bench as `signoff run signoff/redquad.toml` ran it in CI's
way (`CI=true bash .ci/run` in a fresh clone at commit 44166f7; the bench's command logs); all are
schematic. That run ended SIGNOFF OPEN: lock_tt and power met, every other row open on
`signoff/pending`; 101 pytest tests passed.

| row (limit) | tt | ss_hot | ff_cold | status |
|---|---|---|---|---|
| lock_tt, lock (1) | 1 | no run: the line does not reach 600 MHz | 1 | lock_tt met; lock pending (ss_hot) |
| settle (<= 60 cycles) | 29 | no run | 85 | pending |
| overshoot (<= 20 %) | 2.3 | no run | 3.4 | pending (ss_hot) |
| static_error (<= 25 ps) | 1.1 | no run | 3.1 | pending (ss_hot) |
| jitter_dj, 90 degree tap (<= 8 ps p-p; noiseless run, deterministic only) | 0.42 | no run | 0.13 | pending (ss_hot) |
| power (<= 7 mW, tt) | 4.38 | | (5.10) | met |
| coarse pulses after lock (R1, 0) | 0 | no run | 0 | |
| band chosen, lock time | band 1, 355 ns | | band 2, 328 ns | |

Rows not built yet (tune and line benches, model, agree, logic bench, flow, noise, layout, faults)
stand on `signoff/pending` with their reasons. At ss_hot the line's band 0 is 2.78 ns from t0 to
t360 at vctl 1.4 V (about 360 MHz), so the whole range misses 600 MHz there: the line is sized at
tt so far, and range over corners is the next work.

![lock transient](docs/lock_tt.png)

Design-review runs (schematic, design-time headers from `tools/corner_header.py`; commands in
`docs/review.md`):

| run | figure | tt | ss_hot | ff_cold |
|---|---|---|---|---|
| `make r1` (PFD_C + LOCKCTL) | coarse pulses at zero error, every code | 0 | 0 | 0 |
| `make r1` | Td, code 0 to 3 (up), ps | 68 / 78 / 84 / 89 | 87 / 99 / 105 / 109 | 52 / 60 / 65 / 70 |
| `make r3r6` (retime) | `late` at 0.9T, T, 1.1T, 2T (45, 50, 55 % duty) | 0, 1, 1, 0 | 0, 1, 1, 0 | 0, 1, 1, 0 |
| `make r3r6` | harmonic samplers at T; at 2T | (0, 1); (0, 0) | (0, 1); (0, 0) | (0, 1); (0, 0) |
| `make r7` (pumps, loop filter) | vctl leakage at 125 C, share of I_F | | 0.0058 % (limit 0.18 %) | |

The whole-loop run takes about 15 minutes at a corner on one core (a line run of 28 short
transients, then 280 reference cycles at 200 time steps a cycle); `signoff run` runs the corners one
after another, so CI takes about an hour. A pause of the lane clock (second review, S1) was run with
`python3 tools/pause_dev.py`: see `docs/review.md`.

## Commands

On a fresh machine of this kind (Debian with the EDA tools, as CI has it), from the repository root:

```
make setup loop     # set up, then the main job: the whole loop on transistors at the typical corner
make setup test     # set up, then the tests: pytest, then `signoff run` on each configuration
```

`make setup` installs what the project uses (`.ci/setup`); `.ci/run` is the same as the second
command. The project needs the machine's `signoff` command, its sign-off tool (`signoff help`): it
judges every row of the specification from the project's benches. The last line of `signoff run`
is the verdict, and only `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means every failure stands on
`signoff/pending`, the list of what is not met or not built yet, which CI prints.

## Layout of the repository

| path | what |
|---|---|
| `spice/` | one leaf block a file (hand-written subcircuits, sizes reasoned beside the devices); `rq_core.spice` joins them |
| `rtl/` | the control logic and its d_cosim wrapper |
| `benches/` | command benches for signoff (`loop.py`) and design-review runs (`r1_*`, `r3r6_*`, `r7_*`) |
| `meas/` | measurements (waveform reader, edges, loop figures), with tests under `tests/` |
| `signoff/` | `redquad.toml` (kind models), the locked limits, `pending` |
| `sim/behav/` | behavioural stand-ins on which the loop was first closed (design-time only) |
| `tools/` | design-time scripts: corner headers, gm/ID and delay tables, line curves, mixed loop runs |
| `docs/` | design conventions, design-review answers, failures, attempts |
