# redquad-dll: CI run time

## 1. Budget

`.ci/run` runs pytest and then `signoff run` on every configuration. It must end within 120
minutes on a machine that may have only two cores, so the whole of CI is held to at most 150
core-minutes of user time, aiming at 110 (75 minutes on two cores, about 25 on eight). The time
comes out of shorter runs and fewer wasted cycles. No row, corner, temperature, frequency or
mismatch sample is left out, and every figure keeps its definition. Sections 2 to 10 record the
earlier runs, when the budget was 180 core-minutes. Section 11 gives the runs on two cores.

## 2. Time by bench

The table below gives the runs of the CI run at commit d920ffb (`.ci/run` in a fresh clone,
eight runs at once on eight cores, 51 minutes and 243 core-minutes of user time in all). Each run
is timed from its folder's command.log.cmd to its command.log.

| bench | runs | minutes a run | minutes in all |
|---|---|---|---|
| loop | 3 | 27.8 to 30.9 | 87 |
| line | 26 | 2.4 to 5.9 | 90 |
| agree | 3 | 11.4 to 17.1 | 40 |
| model | 3 | 7.1 to 12.8 | 28 |
| tune | 9 | 1.8 to 2.9 | 19 |
| logic | 1 | 0.1 | 0.1 |
| pytest | 1 | | 8.3 (wall) |

## 3. Changes

A transient is deterministic, so the first N cycles of a longer run are exactly those of a run of
N cycles. Each shortened run was therefore checked twice: by cutting the waveforms of the CI run
(or of a longer run at the same commit) at the new length and reading them with the bench's own
code, and by running the changed bench. The changes are listed in the table below.

| bench | change | work cut | why the figures hold |
|---|---|---|---|
| loop | 240 reference cycles, not 264 | 9 % of the loop transient | lock is declared at cycle 180 at all three corners, and the 48-cycle window and 11 cycles of margin follow it (a lock one clk_ctl cycle late still passes) |
| line | lock transients of 60 cycles from 700 MHz (23 of the 26 runs), 72 below | 17 % of those transients | at 700 MHz both loops settle within 35 cycles at every corner and sample, while ff_cold at 400 MHz needs 48 cycles and the 16-cycle window |
| agree | the step compared over 30 cycles after release, not 50 | 26 % of the transistor step run (56 cycles, not 76) | the step settles within 15 cycles, and the largest gap falls within the first 10 at every corner |
| R1 run in pytest | 5 ps time step, not 2 ps, and the four codes side by side | 2.4 times fewer steps | the same Td at every code and direction |

## 4. Figures before and after

### 4.1 Loop

The loop figures at 264 cycles (CI run, commit d920ffb, schematic) and the same waveforms cut at
240 cycles are given in the table below.

| corner | cycles | settle_cycles | overshoot_pct | static_error_ps | dj_pp_ps | power_mw | cycles_in_lock |
|---|---|---|---|---|---|---|---|
| tt | 264 | 9 | 25.52 | 0.681 | 0.152 | 5.941 | 84 |
| tt | 240 | 9 | 25.52 | 0.681 | 0.150 | 5.941 | 60 |
| ss_hot | 264 | 15 | 5.611 | 3.573 | 0.150 | 5.692 | 84 |
| ss_hot | 240 | 15 | 5.611 | 3.574 | 0.154 | 5.692 | 60 |
| ff_cold | 264 | 11 | 11.54 | 0.350 | 0.171 | 7.460 | 84 |
| ff_cold | 240 | 11 | 11.54 | 0.350 | 0.171 | 7.460 | 60 |

The loop bench of commit 77b6beb (240 cycles) was run at tt and ss_hot on the blocks of commit
29382fb, where rq_line holds S0 and the tap buffers and the coarse pump is still at 4 I_F
(schematic). Its figures are given beside the CI run's in the table below. It was not run at
ff_cold.

| corner | run | settle_cycles | overshoot_pct | static_error_ps | dj_pp_ps | power_mw | lock at cycle |
|---|---|---|---|---|---|---|---|
| tt | CI, 264 cycles | 9 | 25.52 | 0.681 | 0.152 | 5.941 | 180 |
| tt | 240 cycles | 11 | 20.02 | 0.751 | 0.152 | 5.994 | 180 |
| ss_hot | CI, 264 cycles | 15 | 5.611 | 3.573 | 0.150 | 5.692 | 180 |
| ss_hot | 240 cycles | 11 | 2.220 | 3.586 | 0.155 | 5.754 | 180 |

The moves in settle_cycles, overshoot_pct and power_mw come with the new line (S0 on the line's
own vctlp, a dummy stage at each end, and 2.60 pF on vctl at tt against 2.40 pF), since the CI
run cut at 240 cycles keeps those figures.

On commit c5384c3, with the coarse pump at 2.4 I_F, the bench ran at tt with 264 cycles
(`RQ_LOOP_CYCLES=264`) and with 240 at the same time. Cut at 240 cycles, the 264-cycle run gives
exactly the 240-cycle run's figures: settle_cycles 11, overshoot_pct 7.83, static_error_ps
0.751, dj_pp_ps 0.152, power_mw 5.760 and lock at cycle 180. Over 264 cycles only dj_pp_ps
differs, at 0.154.

### 4.2 Line

Cut at 60 cycles, the CI run's waveforms (commit d920ffb, schematic) give the figures in the table
below. The 400 MHz runs keep 72 cycles and their figures.

| run at 700 MHz | spacing_error_deg, 72 / 60 | duty_error_pct, 72 / 60 |
|---|---|---|
| tt | 0.2764 / 0.2764 | 0.4635 / 0.4593 |
| ss_hot | 0.8942 / 0.8818 | 0.5225 / 0.5460 |
| ff_cold | 0.3543 / 0.3521 | 0.3232 / 0.3106 |
| tt, worst of 20 samples | 6.6286 / 6.6270 | 1.4759 / 1.4705 |

Over the 20 samples no spacing moves by more than 0.12 % and no duty by more than 1.2 %. The duty
at ss_hot and ff_cold moves by 4.5 % and 3.9 % (0.024 and 0.013 points of duty), because the
duty loop still creeps inside the 0.1 % band that the bench counts as settled, and the mean of
the last 16 cycles is read 12 cycles earlier.

On commit ec5385c, where rq_line holds S0 and the tap buffers, the line bench ran at 700 MHz
at tt and ss_hot with 60 cycles and, for reference, with 72 (`RQ_LINE_CYCLES=72`). Cut at 60
cycles, the 72-cycle waveforms give exactly the 60-cycle run's figures. Both are given in the
table below, with the settling counts of the 60-cycle run (cycles after dcc_en and after the
PFD's release, the worse input). The bench fails where a count comes within 16 cycles of the
end.

| corner | spacing_error_deg, 72 / 60 | duty_error_pct, 72 / 60 | settling, duty / fine loop (cycles) |
|---|---|---|---|
| tt | 0.2211 / 0.2202 | 0.5036 / 0.4975 | 20 / 20 |
| ss_hot | 0.9997 / 0.9900 | 0.5066 / 0.5286 | 28 / 31 |

The departure from the CI run's 0.2764 and 0.8942 degrees comes with the new line, at either
length.

### 4.3 Agreement

In the CI run (commit d920ffb, schematic) the largest gap between the transistor and model
steps falls at cycle 4 at tt, 9 at ss_hot and 4 at ff_cold, so over 30 cycles step_mismatch_pct
stays 40.03, 12.51 and 30.35 %. After cycle 30 no gap exceeds 4.2 % of the step at any corner.
The agree bench of commit 8471058 (30 cycles) at tt, on the blocks of commit 29382fb (rq_line
holding S0 and the tap buffers, the coarse pump at 4 I_F), gives 34.92 %, with its largest gap
again at cycle 4. The move from 40.03 to 34.92 % is the new line's, since the length of the
comparison cannot move a gap that falls in its first 10 cycles.

### 4.4 R1 run

The coarse-path run at tt (`python3 runs/r1_coarse_quiet.py tt`, schematic) gives the same
least errors at both time steps, in the table below: at 2 ps on commit 602d0f8, at 5 ps on
commit 269d341. It passes no coarse pulse at zero error and none of the wrong sign at either
step, and the widths at +-100 ps agree within 0.2 ps.

| code | Td up (ps) | Td down (ps) | width at +100 / -100 ps (ps), 2 ps step | same, 5 ps step |
|---|---|---|---|---|
| 0 | 68 | 71 | 104.1 / 101.2 | 104.1 / 101.3 |
| 1 | 78 | 80 | 84.2 / 81.0 | 84.3 / 81.2 |
| 2 | 84 | 87 | 72.7 / 69.2 | 72.8 / 69.3 |
| 3 | 89 | 92 | 62.6 / 57.5 | 62.5 / 57.4 |

## 5. Run times

The runs below were made one corner at a time with `signoff sim ... -j 1` (and the R1 run by
its script) on the eight-core machine while it ran other work, at a load average of 4 to 8. Two
runs started together under the same load give the cleanest comparison, and they are marked as
a pair. Minutes are wall and user time from `time`.

| run | commit | length | wall (min) | user (min) |
|---|---|---|---|---|
| loop, tt | 602d0f8 | 264 cycles | 32.0 | 29.3 |
| loop, tt | 77b6beb, blocks of 29382fb | 240 cycles | 30.4 | 29.4 |
| loop, ss_hot | 77b6beb, blocks of 29382fb | 240 cycles | 26.6 | 26.4 |
| loop, tt, pair | c5384c3 | 264 cycles | 29.1 (loop transient 26.8) | 28.9 |
| loop, tt, pair | c5384c3 | 240 cycles | 26.6 (loop transient 24.4) | 26.3 |
| line, tt, 700 MHz | 602d0f8 | 72 cycles | 3.8 | 3.8 |
| line, tt, 700 MHz, pair | ec5385c | 72 cycles | 3.3 | 3.3 |
| line, tt, 700 MHz, pair | ec5385c | 60 cycles | 2.9 | 2.9 |
| model, tt | 602d0f8 | | 9.5 (fit 9.4) | 9.2 |
| agree, tt | 8471058, blocks of 29382fb | 30 cycles | 13.3 (fit 8.3, step run 5.0) | 13.2 |
| R1 run, tt | 602d0f8 | 2 ps | 8.8 | 8.6 |
| R1 run, tt, one code at a time | 269d341 | 5 ps | 3.7 | 3.6 |
| R1 run, tt, two codes at a time (`-j 2`) | 269d341 | 5 ps | 2.1 | 4.1 |
| pytest, all but the R1 and retime runs | c5384c3 | | 0.3 | 0.3 |

The netlist changed between commits 602d0f8 and e4c9caa. rq_line now holds S0, the five tap
buffers and a dummy stage and tap buffer at each end, so the runs at the later commits simulate
more devices than those at 602d0f8, and only the pairs compare lengths alone.

At commit 602d0f8 the R1 test alone took 10.6 minutes in pytest on the shared machine (8.2
user). It now needs about 3.6 core-minutes. Two codes at a time gave the same figures in 2.1
minutes, and pytest runs all four side by side (`-j 4`), about a minute on four free cores (an
estimate, since pytest was not run on a free machine).

Scaled from the CI run by the share of each run that the changes cut (the loop transient, the
line's lock transients at 700 MHz, the agree bench's step run), the benches take about the
times in the table below.

| bench | CI run, d920ffb (minutes in all) | after (estimate) |
|---|---|---|
| loop | 87 | 80 |
| line | 90 | 81 |
| agree | 40 | 36 |
| model | 28 | 28 |
| tune | 19 | 19 |
| pytest (wall) | 8.3 | about 3, of about 7 core-minutes |

The time limits of the [[bench]] entries in `signoff/redquad.toml` follow: loop 40 minutes,
line 20, agree 35, model 30, tune 10 and logic 5, each above its slowest run in the CI run with
eight runs at once.

## 6. What remains over the budget

Scaled from the CI run by the work that each change cuts, CI falls by about 25 core-minutes
(loop 7, line 10, agree 4, pytest 5), from 243 to about 220. That is still over the 180 that a
two-core machine allows, and the rest is set by the runs below.

- The loop run spends 144 of its 240 cycles waiting for the lock detector (16 clk_ctl cycles
  without coarse activity), all at the 200 steps a cycle that the jitter figure needs in its
  window. ngspice cannot change the step limit within one transient, and a transient with the
  co-simulated logic cannot be resumed from a saved state. A shorter run needs a shorter lock
  count in the logic or a coarser step ahead of the window, and either changes the design or a
  figure.
- The model and agree benches fit the model in full (9.4 minutes at tt on a shared machine: the
  line's lock pass 38 %, the chain 23 %, the line's first pass 21 %, the pumps 12 %, the
  capacitance run 7 %). One transient a band with vctl stepped would save only an operating
  point a point (0.3 s against 2.5 s of transient). The lock pass's five settling cycles are
  needed at the slow end of band 0, where a read after three cycles differs by up to 180 ps.
  The agree bench needs every band, since its band search reads them all at v_g.
- The line bench runs its 45 % and 55 % inputs each from the reset state. Stopping its band
  sweep at the first band whose lock point lies in the window would change the band (at tt,
  700 MHz band 0 holds the lock point, and the bench takes band 1, nearest mid-window). A stop
  that keeps the bench's choice leaves out at most one band of four at 700 MHz, about 11 s of
  a 3.5-minute run, and needs an ngspice process a band.
- The tune bench is unchanged. The retime run in pytest (17 short decks, 3.2 user-minutes one
  at a time on the shared machine) is unchanged. It runs its decks on every core, about half a
  minute on eight free cores (an estimate).

## 7. The extracted line in CI

The merge of the extracted line into every row (commit da9a878) was run through `.ci/run` in a
fresh clone. pytest passed (273 tests, one listed miss), but `signoff run signoff/redquad.toml`
ended SIGNOFF FAIL on time-outs alone: the three loop runs passed their 40 minutes, as did two of
the nine tune runs (10 minutes), the line run at ff_cold, 400 MHz (20 minutes) and the model and
agree runs at ss_hot and ff_cold. The runs that ended took three to four times their schematic
time (eight runs at once): tune 7 to 9 minutes against 1.8 to 2.9, line 10 to 16 against 2.4 to
5.9, agree at tt 30 against 11 to 17 and model at tt 24 against 7 to 13. The extraction of the
drawn line is flat, with 431 devices (every finger of a starving device apart) and 700 wiring
capacitors, where the schematic line holds 185 devices when flattened, so each time step costs
about three times as much. The merge was therefore reverted (commits 65b56d9 and 21ffe9f), and
the extracted line left the rows until the runs fit the budget. Its commits are 486e0cf to
117fcaa, merged at da9a878, and they stay in the history. Multi-finger devices extracted as one
device each would bring the device count back near the schematic's (section 9).

The figures that did come out of that run on the extracted line are given below. signoff's table
marks them schematic, because every other block of those benches is a schematic.

| row | figure | where |
|---|---|---|
| spacing | 0.445 / 0.808 / 0.476 deg | tt / ss_hot / ff_cold, 700 MHz |
| spacing_mismatch | 4.83 deg, worst of 20 (0.87 to 4.83) | tt, 700 MHz, sample 15 |
| duty_mismatch | 1.61 %, worst of 20 | tt, 700 MHz, sample 11 |
| band_low, band_high, band_overlap | as in the drawn line's datasheet, section 6, on the seven runs that ended | tune |

The worst spacing under mismatch (4.83 deg) meets its limit of 5 deg on the extracted line, where
the schematic line gave 6.63 deg.

## 8. The line bench after the fine pump's repair

Once the fine pump delivered about I_F per ps of error near lock (Design failures, note 71), the
line bench's fine loop, which runs without the coarse pump, settled too slowly for its 60-cycle
transients at 700 MHz. In the CI run of commit c2fe5d6 (`CI=true bash .ci/run` in a fresh clone,
eight cores), 15 of the 26 line runs ended on "fine loop not settled within 2 ps", among them
tt and ss_hot at 700 MHz and 13 of the 20 mismatch samples, so spacing, duty, spacing_mismatch
and duty_mismatch gave no figure and `signoff run` ended SIGNOFF FAIL. The 55 % input starts
about 230 ps off at tt and its error falls by about 8 % a cycle, and under mismatch a slow drift
of the lock point follows (sample 2 moved from -18 to -32 ps over cycles 10 to 50). pytest took
1.3 minutes and redquad's spec check 45 minutes in that run.

At commit 7cb3cd2 the lock transients from 700 MHz ran 120 cycles (`CYCLES_FAST` in
benches/line.py), and 72 below. A 20-sample run at tt took about 30 minutes on seven cores.

From commit 90f4635 each input's transient is cut by what the loop does not need to redo
(doc/line_bench.md, section 2). vctl is held by an ideal switch until PFD_F's release, nine
cycles in, so the line's edges have settled before the first comparison. The first transient
runs 96 cycles from 700 MHz and 72 below. The second starts from the first one's final vctl, since
both inputs lock to the same point, and runs 72 cycles. That is 168 cycles from 700 MHz where there
were 240. Below 700 MHz the step is now 10 ps where it was 15 (three runs in CI), since at 15 ps
ff_cold at 400 MHz read the fine loop's error jumping by up to 3.5 ps a cycle. The 20-sample run at
tt with the run at 400 MHz took 18 minutes on seven cores (`signoff sim signoff/redquad.toml line
--corner tt --samples 20 -j 7`, commit 90f4635), against about 30.

The CI run of commit 2458e00 (`CI=true bash .ci/run` in a fresh clone with an empty HOME, eight
cores) took 31 minutes 25 seconds: setup and pytest (321 passed, one listed miss) about a minute
and a half, redquad's spec check 1724 s, and rq_line's sign-off about 100 s (its spec check 89 s).
User time was 182 minutes and system time 1.4, 184 core-minutes in all. The tune bench took about
a minute, the three loop runs about 15 minutes each side by side, the line bench's 26 runs about
16 minutes beside them, and the model and agree benches the last 12 minutes. `signoff run` ended
SIGNOFF OPEN, with spacing_mismatch (6.94 deg, sample 2) and the three flow rows open, each on
signoff/pending; duty_mismatch was 1.48 % (sample 13) and every other row met.

The CI runs of commits e579f4b and 58b956b, made the same way, gave every figure of that run to the
last digit. They took 32 minutes 1 second and 31 minutes 24 seconds (183.7 minutes of user time
in the second). Both ended SIGNOFF OPEN for redquad and SIGNOFF PASS for rq_line.

## 9. The merged extraction in every row

From commit 150e18d every row simulates the drawn line's extraction with Magic's parallel fingers
merged into one kit device each (431 devices become 171, every wiring capacitor kept; Delay line:
drawn block, section 9). The CI run of commit e05a081 (`CI=true bash .ci/run` in a fresh clone,
eight cores) took 38 minutes 30 seconds and 183 minutes of user time, and ended SIGNOFF OPEN for
redquad and SIGNOFF PASS for rq_line. Three design-time loop runs of `make loop-range` ran beside
it on the same cores for the whole run, so its figures of time are upper bounds. The time by
bench, from each run folder's command.log.cmd to its command.log, is given below.

| bench | runs | minutes a run | minutes in all |
|---|---|---|---|
| loop | 3 | 19.6 to 21.9 | 62 |
| line | 26 | 2.6 to 5.4 | 84 |
| agree | 3 | 8.6 to 14.7 | 33 |
| model | 3 | 7.5 to 12.9 | 29 |
| tune | 9 | 1.6 to 2.8 | 17 |
| logic | 1 | 0.1 | 0.1 |
| pytest | 1 | | 1.2 (wall) |

The merged line costs about what the schematic did: the line runs took 84 minutes in all against
90 at commit d920ffb, and rq_line's own sign-off took one minute. The loop runs took longer than
the 15 minutes of the schematic runs beside idle cores, with the extra load on the machine. The
model and agree benches each run one more line pass than before, every point clocked at 600 MHz
(Loop model, section 2).

The CI run of commit 064e30d, made the same way on otherwise idle cores, gave every figure of
that run to the last digit (spec/values.csv equal byte for byte). It took 29 minutes 30 seconds
and 162 minutes of user time: pytest 1.1 minutes, redquad's spec check 27.8 minutes and rq_line's
0.5 minutes. By bench, loop took 9.7 to 11.7 minutes a run (32 in all), line 1.9 to 3.8 (56),
agree 8.1 to 15.0 (32), model 5.6 to 12.2 (25) and tune 1.0 to 1.8 (11).

## 10. Flow, noise and the four faults

The CI run of commit a8251b1 (`CI=true bash .ci/run` in a fresh clone with an empty HOME, eight
cores) adds the flow and noise benches and the four planted faults. It took 72 minutes and
345 minutes of user time, and ended SIGNOFF OPEN for redquad (spacing_mismatch alone open, on
signoff/pending) and SIGNOFF PASS for rq_line. pytest took 1.4 minutes (500 passed, 3 listed
misses), redquad's spec check 45.6 minutes and its faults check 24.3 minutes, and rq_line's run
under a minute. The time by bench, from each run folder's command.log.cmd to its command.log, is
given below.

| bench | runs | minutes a run | minutes in all |
|---|---|---|---|
| loop | 3 | 18.8 to 23.1 | 62 |
| line | 26 | 3.0 to 6.1 | 94 |
| agree | 3 | 13.2 to 23.4 | 51 |
| model | 3 | 8.4 to 18.7 | 38 |
| tune | 9 | 1.3 to 2.5 | 14 |
| noise | 3 | up to 6 (ff_cold timed out) | 10 |
| flow | 1 | 3.0 (two threads) | 3 |
| logic | 1 | 0.1 | 0.1 |
| fault cpf_diode_on_band_node (model) | 3 | 8.4 to 15.8 | 34 |
| fault dcd_source_decimal (line) | 6 | 3.4 to 5.5 | 26 |

The run passes the 60 minutes that CI must stay within, for two reasons. The faults check runs
after the spec check, and its model rerun at ff_cold alone held the last 12 minutes. Every bench
also ran about 1.7 times slower than at commit 064e30d (loop 19 to 23 minutes a run against 10 to
12, line 94 core-minutes against 56) with the same netlists apart from rq_retime's resistors, so
the machine was slower or more loaded than in that run; the cause was not found. The noise bench
at ff_cold did not finish within its 6 minutes, so rj_estimate (a stretch row) was not measured
there. Its time limit was raised to 15 minutes after the run, which was not rerun through CI.
Cheaper fault reruns (a fault on a row of a shorter bench, or a shorter model bench) are the next
step to bring CI back within 60 minutes.

## 11. Two cores

### 11.1 The plan and the recount

A CI run may land on a machine with two cores, where it must still end within 120 minutes. The
run of commit 1e38903 (`.ci/run` in a fresh clone, eight cores) took 55.5 minutes and 272
core-minutes of user time, at least 136 minutes on two cores. Its benches' shares, from each run
folder's command.log.cmd to its command.log, were loop 51, line 73, agree 38, model 29, tune 15,
noise 12, flow 6 and the three faults' reruns about 45 core-minutes. pytest took 3.6 core-minutes
when rerun alone (216 s of user time at commit 1e38903) and the drawn line's configuration 3.3
(200 s), which the shares above leave out. The benches were made cheaper one at a time, as the
sections below give. `tools/run_times.py` prints the minutes by bench and fault of a run's
folders, and section 11.7 gives them for the runs of this section.

A shortened run was judged against the old bench on the same netlists, whose figures are those of
the CI run of commit a8251b1 (the datasheet's results of that run). The old bench was rerun on
each corner it was compared at and gave those figures again. Times in sections 11.2 to 11.6 are
user time from `time` on the shared eight-core machine at a load of 3 to 8, so they compare only
runs made side by side.

### 11.2 Loop

From commit 99eaf47 the loop transient runs with a maximum step of T/100 where it had T/200, and
from commit 474010f the bench fails where lock is declared only after the 48-cycle window starts,
or where the phase error has not settled within 10 ps of the window's mean by then. The circuit,
the 600 MHz clock, the 90 degree start, the 240 cycles, the line sweep and the law run are
unchanged.

At tt the old bench spent about 705 of its 764 user-seconds in the loop transient, 49 s in the
line sweep and 10 s in the law run. Of the transient's 212.8 time points a cycle, 191.9 were steps
at the T/200 maximum and about 21 were shortened at the edges by the truncation error. The ways
tried at tt are compared in the table below (ngspice alone on copies of the deck).

| run | points a cycle in the window | transient user time (s) | settle_cycles | static_error_ps | dj_pp_ps |
|---|---|---|---|---|---|
| T/200 throughout | 212.8 | 705 | 16 | 4.918 | 0.1612 |
| T/100 throughout | 113.0 | 368 | 16 | 4.609 | 0.1627 |
| T/50 throughout | 72.9 | 309 | 15 | 4.258 | 5.479 |
| T/50, PWL breakpoints every T/110 in the window | 502.5 | 471 | 16 | 4.997 | 1.853 |
| no step limit, then T/200 from cycle 188 (stop and resume) | 212.8 | 377 | 16 | 5.033 | 1.504 |

A step held at T/200 in the window alone does not pay. Each breakpoint of a PWL source drops the
integration to first order and cuts the next step to a tenth of the gap. A resumed run can take
only tstep or no step limit. Any change of step also moves the loop's lock point by about 0.7 ps,
which the window reads as jitter while the fine loop settles again, so a switch would have to lead
the window by about 25 cycles. A tighter truncation tolerance at T/100 (xtrtol=1, at ff_cold) took
631 s against 490 s and gave 0.340 ps of jitter. Reading two settled cycles of each line-sweep
step where three are read moves the start voltage by 1.5 mV, so the sweep is unchanged.

The user time of each run is given below (minutes, the two runs of a row side by side but at
ss_hot).

| corner | commit 8920758 | commit 474010f |
|---|---|---|
| tt | 10.87 | 7.38 |
| ss_hot | 9.42 | 7.72 |
| ff_cold | 15.35 | 10.66 |

The figures are given in the table below, old bench / new bench (extracted line).

| corner | settle_cycles | overshoot_pct | static_error_ps | dj_pp_ps | power_mw |
|---|---|---|---|---|---|
| tt | 16 / 16 | 3.942 / 4.007 | 4.918 / 4.609 | 0.1611 / 0.1627 | 6.472 / 6.477 |
| ss_hot | 23 / 23 | 6.584 / 6.702 | 3.967 / 4.365 | 0.1533 / 0.3142 | |
| ff_cold | 14 / 16 | 0.004592 / 0.00706 | 11.29 / 10.03 | 0.1729 / 0.1789 | |

Three figures move by more than 2 % of their limits, each with the step. dj_pp_ps at ss_hot moves
by 0.16 ps (2.0 % of 8 ps), from a pattern of about 0.04 ps on every fourth rising edge of clk90.
static_error_ps at ff_cold moves by 1.26 ps (5.0 %), because the simulated lock point moved (vctl
0.19 mV lower; a cubic fit of the crossings reads 10.19 ps, so the interpolation is not the
cause). settle_cycles at ff_cold moves by two cycles (3.3 %), following that move of the final
value. Every figure keeps its verdict, lock is declared at cycle 180 at every corner, and no
coarse pulse comes in lock.

### 11.3 Line and noise

From commit 9c3c842 the lock deck uses KLU, which gives the Sparse 1.3 waveforms to 1e-10 at tt,
700 MHz in about half the time, and each lock transient ends once settled (Line bench, section
2): from cycle 28, every four cycles, the deck compares the cycle means of vctl and of the lane
taps' duty with those 16 cycles earlier, and stops once vctl has moved by less than 0.2 ps of line
delay and the duty by less than 0.01 %, within caps of 200 and 120 cycles. The bench reads each
stop again from the waveforms and fails where they disagree, and its settling counts must still
end before the 16-cycle window. From commit f26fd93 each band's sweep ends after the first step
whose delay passes one period, and a band that ends early must end on such a step, read again
from the waveforms. The band and start are those of the whole sweep at every corner (equal to the
last bit at ss_hot, 700 MHz and at all three corners at 600 MHz, within 2e-11 V at tt, 700 MHz).
The noise bench takes the same sweep and KLU in its lock and kick transients.

The ways measured and refused are these. A step of 15 ps, 20 ps or T/100 in the lock deck moves a
spacing by more than 0.1 degree at some corner, and at ff_cold the fine loop's error in lock then
moves in a four-cycle pattern of 3.2 to 4.5 ps against 0.7 ps at 10 ps, beyond the 2 ps that the
settling check allows. KLU in the sweep moved ff_cold's start by 36 uV and clk0's phase by 1.2 ps.
The operating point at ff_cold costs 0.57 s with its gmin stepping, so the 40 to 60 s of ff_cold's
sweep are the transient's own.

The user time of the runs is given below (seconds; old bench of commit 8920758 and new of commit
9fd9102, then commit 6091df1 for the sweep's cut).

| run | old | new |
|---|---|---|
| tt, 400 and 700 MHz | 324 | 263 |
| ss_hot, 400 and 700 MHz | 285 | 324 |
| ff_cold, 400 and 700 MHz | 424 | 396 |
| one mismatch sample at tt, 700 MHz | 121 to 149 | 77 to 141 |
| tt, 700 MHz, side by side, before and after the sweep's cut | 79.0 | 69.2 |
| noise, tt / ss_hot / ff_cold | 199 / 208 / 236 | 171 / 174 / 196 |

At commit 6091df1 the 26 runs took 39.1 core-minutes at a load of 3 to 5 (`--corner tt --samples
20 -j 3` 28.6, ss_hot 5.2, ff_cold 5.3). The figures are given in the table below.

| run | spacing_error_deg, old / new | duty_error_pct, old / new |
|---|---|---|
| tt, 400 / 700 MHz | 0.6926 / 0.6910, 1.0891 / 1.0747 | 0.5838 / 0.5845, 0.1787 / 0.1762 |
| ss_hot, 400 / 700 MHz | 0.7100 / 0.7064, 1.5919 / 1.7608 | 0.5951 / 0.5954, 0.4167 / 0.4204 |
| ff_cold, 400 / 700 MHz | 0.3859 / 0.3861, 2.1569 / 2.1705 | 0.5533 / 0.5527, 0.4003 / 0.3976 |
| worst of 20 samples | 12.2297 / 12.2443 (sample 12) | 1.1904 (9) / 1.1908 (1) |

The old bench was run on all 20 samples, and no sample moves by more than 0.6 % of its limit. The
spacing at ss_hot, 700 MHz moves by 3.4 % of its limit, because the old run read the fine loop
before it had settled (Design failures, note 104): both inputs now read a static error of
+7.5 ps, against +3.0 and +6.6 ps. rj_rms_ps is unchanged at every corner (0.4071 at tt).

### 11.4 Model and agree

From commit f0b7347 the fit lives in `model/fit.py` beside the equations, and benches/model.py
measures, fits through it, runs the model and prints. From commit d5a1a6f the fit's runs are cut
where the figures hold (Loop model, section 3.5): the second line pass runs 6 cycles read from
the third in bands 1 to 3 at their lock clocks (8 from the fifth before), a point is clocked at
600 MHz only where its delay at its lock clock is within 1.75 periods, the coarse pump is swept in
steps of 0.1 V, and the agree bench compares its step over 20 cycles (30 before; the largest gap
falls at cycle 2, 9 and 7 at tt, ss_hot and ff_cold). Band 0 and the runs at 600 MHz keep 8 cycles
read from the fifth, since band 0's band-capacitor plates float and relax for about ten cycles
after the start-up. The bench fails where a line run's delay read a cycle earlier differs by more
than 3 %, and where the agree step's largest gap falls in the last five cycles compared.

Measured and refused: 25 steps a cycle in the line pass moved delays by up to 39 ps, a 20 ps
chain step moved Td by 8 ps, and a 12-cycle warm-up of the agree step moved step_mismatch_pct at
tt from 10.95 to 11.22 %.

The user time of each run is given below (minutes, two runs at a time).

| run | tt, before / after | ss_hot, after | ff_cold, before / after |
|---|---|---|---|
| model | 5.87 / 4.84 | 6.40 | 12.88 / 11.01 |
| agree | 8.44 / 6.80 | 7.45 | 14.85 / 13.27 |
| model, fault cpf_diode_on_band_node | 4.46 (after) | | |

The figures are given in the table below (old / new).

| row | tt | ss_hot | ff_cold |
|---|---|---|---|
| cold_start_us | 1.50 / 1.50 | 1.34 / 1.34 | 1.42 / 1.42 |
| fine_bw_mhz | 10.39 / 10.33 | 13.63 / 13.63 | 9.253 / 9.255 |
| step_mismatch_pct | 10.95 / 10.49 | 7.835 / 7.861 | 7.786 / 7.764 |
| fine_bw_mhz, fault cpf_diode_on_band_node | 74.75 / 74.75 | | |

step_mismatch_pct at tt moves by 2.3 % of its limit: band 1's point at 0.7 V reads 4 ps shorter
from the third cycle, so its 600 MHz delay (carried from its other clocks) is 6 ps shorter and the
45 degree start lies 0.6 mV lower.

From commit 6f7f10c the agree bench runs only the part of the line passes that step_mismatch_pct
reads. Both passes first run every band at the points around v_g, where the band search reads the
line at 600 MHz, and then the band found at every point: at tt 13 first-pass and 43 second-pass
transients, in place of 28 and 89. The bench fails where a point it needs lost its edges, where
the band search changes once the band is run in full, or where the band found cannot hold both the
lock point and the start. The band, lock point, start and step_mismatch_pct are those of the fit
of every point at every corner, to the last digit (bands 1, 0 and 3; v_lock 0.821499, 0.770042
and 0.911662 V). A run took 6.8, 7.5 and 13.3 minutes of user time at tt, ss_hot and ff_cold
before and 5.4, 5.8 and 9.0 after (three runs at a time).

Two more ways were measured for the model bench and refused. A second pass of one transient a
band, with vctl stepped and the clock following each point, read band 1 at 0.9 V 8.3 ps long four
cycles after its step, since vctlp follows a step through the replica's pole of 36 to 175 MHz,
where a run's own operating point sets it at once. `.options gminsteps=0` brings an operating
point at ff_cold from 1.1 to 0.14 s but finds another operating point, and the first pass's reads
moved by up to 9.2 ps. The model bench is therefore unchanged at about 4.9, 7.5 and 11.7 minutes
a run, and so are the planted fault's three reruns of it.

### 11.5 Tune

Each tune run simulates INBUF, the line and the tap buffers in five decks: the bias point, the
vduty search, the first pass on slow clocks, the lock passes and the late scan. At commit 8920758
a run at tt, 27 C took 58 s of user time, of which the late scan took 25 s, the lock passes 17 s,
the first pass 12 s and the vduty search 8 s. The changes are listed in the table below.

| deck | change | work cut (time points) | why the figures hold |
|---|---|---|---|
| vduty search | the steps are walked from mid-supply, and the walk stops at the first pair that brackets 50 % | two of four transients | the walk's pair is the one the bench took from all four steps, and the other steps are run where the reading brackets nothing |
| late scan | the run ends six periods after late first reads high | 30 to 46 % of the scan at tt and ss_hot | readings past late's third 1 are not judged, and the run up to the stop is exactly that of the whole transient |
| late scan at ff_cold | only the top ten grid points, where band 0 locks above 1.2 GHz | 60 % of the scan | late's margin is least at the top clock, and the whole scan is run where the top reads anything but 0 |
| lock passes | 4 ns of settling, and at least two cycles, after a band step up | 6 to 11 % | such a step settles within a cycle, or within 4 ns for band 1 at v_g at ff_cold, 125 C |

Every shortened deck keeps a check. A point read after a band step up must come within 0.5 % of
its last settling cycle. late must read 0 in the last two settling cycles of the scan, and a
stopped scan must hold three readings past late's first. The duty of a vduty run's last settling
cycle must come within 0.5 points of its read.

The nine runs took 488 s of user time against 676 s at commit 8920758 (tt 163 against 194 s,
ss_hot 141 against 214 s, ff_cold 185 against 269 s). band_low and band_high are as before to the
printed digit at every corner and temperature, and band_overlap moves by at most 0.07 points
(ss_hot, 125 C, 35.2 to 35.13 %), 1.4 % of its limit, because band 1 at v_g is read 4 ns after
its step, where its delay is still 0.06 % longer.

### 11.6 Faults and the model bench's wall time

The three planted faults of `signoff/redquad.toml` are each aimed at the one bench that reads
their slip. The fine pump's base diode on the band node (cpf_diode_on_band_node) moves only the
pump currents of bands 0 and 2, which only the model bench reads across every band, so it stays on
fine_bandwidth and reruns the model bench at every corner. The duty detector's source
(dcd_source_decimal) stays on the line bench's duty row (six runs), and the band search's slip
(search_one_band_late) on the logic bench. The faults run side by side after the spec check, so
on eight cores the model bench at ff_cold, a single ngspice process of about 11 minutes, held the
end of both. From commit 4684b0b each line pass of the model and agree benches is split into up
to four decks run side by side, one a core that the process may use. Each transient of a pass
starts from its own operating point after every source has been set again, so the split moves
no read: the model bench at tt gave the fit of the CI run of commit 9f6370c field for field
(fine_bw_mhz 10.33, cold_start_us 1.5) in 2.9 minutes of wall time and 5.6 of user time.

### 11.7 The CI runs

`.ci/run` was run in a fresh clone of commit 9f6370c with ../shared beside it, an empty HOME and
CI=true, on the eight-core machine with nothing else running (`time`). It took 38.1 minutes of
wall time, 163.4 minutes of user time and 1.9 of system time, and ended SIGNOFF OPEN for redquad
(spacing_mismatch, lock_window and lock_window_mismatch failing, each on signoff/pending) and
SIGNOFF PASS for rq_line. pytest passed 566 tests with 3 listed misses in 1.3 minutes, redquad's
spec check took 18.9 minutes and its faults check 17.0 (all three caught). The minutes by bench,
from `tools/run_times.py` on the run's folders, are given in the table below.

| bench | runs | minutes a run | minutes in all |
|---|---|---|---|
| line | 26 | 1.1 to 3.1 | 39.2 |
| loop | 3 | 6.8 to 8.4 | 22.2 |
| model | 3 | 4.7 to 11.0 | 21.6 |
| agree | 3 | 4.6 to 7.8 | 17.3 |
| tune | 9 | 0.7 to 1.3 | 8.5 |
| noise | 3 | 2.4 to 3.1 | 8.1 |
| flow | 1 | 2.1 | 2.1 |
| logic | 1 | 0.1 | 0.1 |
| fault cpf_diode_on_band_node (model) | 3 | 4.9 to 12.0 | 23.2 |
| fault dcd_source_decimal (line) | 6 | 1.4 to 3.7 | 14.1 |
| fault search_one_band_late (logic) | 1 | 0.3 | 0.3 |
| rq_line: linecell | 9 | 0.2 to 0.6 | 4.3 |

The benches add up to 161 minutes, with pytest's 3.6 core-minutes the run's 165. Against the
review's 272 the run takes 107 core-minutes less with every row, corner, sample and fault kept,
and every figure of the results is that of the runs of sections 11.2 to 11.5. It is still 15 over
the 150 that the budget allows (ci_time_over_150 on signoff/pending). The model bench and its
fault's reruns (45 core-minutes) and the line bench with its fault's (53) hold most of it.

At commit 38422d7 (the split line passes, otherwise as 9f6370c) `.ci/run` was run again in a
fresh clone, pinned to cores 2 to 7 (`taskset -c 2-7`) beside the two-core run below on cores 0
and 1. It took 41.3 minutes of wall time, 215.0 minutes of user time and 2.6 of system time, and
ended as the run of commit 9f6370c: SIGNOFF OPEN for redquad with the same three pending rows,
SIGNOFF PASS for rq_line, every fault caught, and spec/values.csv equal byte for byte. Its
faults check took 594 s where it had taken 1019 s, since the model bench at ff_cold no longer
held its end (the fault's three model runs took 4.0 to 5.1 minutes of wall time each, against
4.9 to 12.0). Every bench's user time rose in that run by a quarter to a half against the run
alone on eight cores (loop 33.5 against 22.2 minutes, line 51.2 against 39.2), with both runs
holding every core; so the user time of a run made beside another is not the run's own cost,
and the figure of this section stays that of the run alone, 165 core-minutes.

`make setup loop` in a fresh clone of commit 38422d7 (empty HOME, cores 2 to 7) built the drawn
line's merged extraction and ran the loop bench at tt to its figures in 9.2 minutes: locked 1,
settle_cycles 16, overshoot_pct 4.007, static_error_ps 4.609, dj_pp_ps 0.1627, power_mw 6.477.

The run pinned to two cores (`taskset -c 0,1 bash .ci/run` in a fresh clone of commit 4684b0b,
empty HOME) started at 02:39 UTC. pytest passed 570 tests with 3 listed misses in 2.3 minutes.
At 03:59 UTC, 80 minutes in, 47 of the spec check's 49 bench runs had ended (the noise bench at
ss_hot and ff_cold was running) and the faults check, about 37 core-minutes in the run alone on
eight cores, had not started, so the run would take about 100 minutes on two cores, over the 80
that it is held to (an estimate, since the run did not end within the session). Its wall and
user time are therefore not recorded here.

### 11.8 The model bench's line points

From commit be5a385 the model bench runs its second line pass only at the points that
fine_bw_mhz and cold_start_us read (Loop model, section 2). The first pass is unchanged and gives
each point an estimate of its delay. Every point whose estimate lies within 25 % of 1.43 to
2.5 ns is run, with its neighbours, and so are the band search's points, band 0 from the
window's bottom to v_g, and the probe's point; the band that the search takes at 400 MHz is run
at every point. A point not run holds its estimate and is marked in the fit, which refuses to
read it. Where a figure or the cold start's RTL run reads such a point, the bench runs it and
computes again, and where a point run lies on the other side of a delay read from its estimate,
every point is run. At tt, ss_hot and ff_cold the pass runs 36, 35 and 35 lock-clock transients
of 48, and 30, 26 and 32 at 600 MHz of 38, 31 and 45. The 25 % margin is checked on the points
run (the worst estimate was 16.7 % off at tt, at long delays far from those read), not proved
for the points not run, and a point not run that would have lost its edges in the fit of every
point is not checked. Design-time fits of every point (`make model-fit`) set
RQ_MODEL_EVERY_POINT=1; sign-off never sets it.

The fit is that of every point, field for field, at every point run. The figures are given in
the table below (old bench of commit ee8c788 / new, merged extraction).

| row | tt | ss_hot | ff_cold |
|---|---|---|---|
| fine_bw_mhz | 10.33 / 10.33 | 13.63 / 13.63 | 9.255 / 9.255 |
| cold_start_us | 1.5 / 1.5 | 1.34 / 1.34 | 1.42 / 1.42 |
| fine_bw_mhz, fault cpf_diode_on_band_node | 74.75 / 74.75 | | |

From commit 748cd8c a line pass is split only over the cores that no other task is running on
as it starts (the running count of /proc/loadavg), at most four and at least one. Sixteen copies
of the charge-on-vctl deck on eight cores took 24.4 s of user time each against 22.4 s for eight,
so decks beyond the idle cores cost user time; the split moves no read.

The agree bench is unchanged (step_mismatch_pct 10.49 at tt). Run side by side, each pinned to
two cores at a load average of 1 to 7, the old and new benches took 320 and 298 s of user time
at tt and 773 and 630 s at ff_cold; at ff_cold the second pass's decks took 484 s before and
335 s after. ss_hot was not run as a pair.

### 11.9 The line sweep's stop, the second transient's start and the lock step

Four changes to the line bench, each with its check (Line bench, section 2):

| change | commit | work cut | check |
|---|---|---|---|
| the sweep runs band 3 first and ends after the first band cut at 0.85 V or lower, which locks at or below mid-window | 08d7904 | time points of the sweeps at tt, 22 runs: 105 433 to 55 315 | the stop is read again from each band's waves; each band run must be slower than the one below it |
| the second transient starts at the first one's mean vctl over its last period, not its last time point | 08d7904 | second transients over the 20 samples: 1084 to 996 cycles | the deck's mean must be reported and lie within the supply |
| the settling checks end five eighths of a period after clk0's rise, not half | 5c046e9 | none (Design failures, note 106) | as before, the deck's stop read again from the waves |
| a stop that the waves do not bear out runs both transients again to their caps | 0601585 | none: a run that failed before now costs its caps | the stop read again from the waves, as before |
| lock transients at 14.3 ps at tt and ss_hot, 10 ps at ff_cold | fd89537 | lock time points at tt, 22 runs: 421 320 to 304 985 | the settling and stop checks as before |

The band and start are those of the old bench in every one of the 26 runs (22 at tt, two at
each other corner). The sweep's points fell at ff_cold from 13 006 to 2 579 at 400 MHz and from
8 251 to 3 114 at 700 MHz, and at ss_hot from 6 249 to 3 689 at 400 MHz; at ss_hot, 700 MHz band 3
loses its edges at every step, so the sweep runs every band as before. The noise bench takes the
same sweep (rj_rms_ps 0.4071 at tt, band 2 at 1.0210 V, unchanged).

The figures moved as follows. The second transient's start and the check's place move spacings
by at most 0.026 degree and duties by at most 0.002 % at tt (22 runs) and by at most 0.006 degree
at ss_hot and ff_cold. The 14.3 ps step moves them further, against the same runs at 10 ps: at
tt, 700 MHz spacing by -0.038 degree, over the samples by -0.074 to +0.206 degree (sample 20,
2.49 to 2.70, 4.1 % of the limit; sample 11 +0.179, 3.6 %; sample 8 +0.146, 2.9 %), at ss_hot,
700 MHz by +0.060 and at 400 MHz by +0.027 degree, and every duty by at most 0.012 %. These are
the coarser step's own numerical error: in the five tt runs compared first (400 and 700 MHz,
samples 1 to 3) the 45 % and 55 % inputs' static errors, which lock to the same point, agree
within 0.3 ps at 10 ps and differ by up to 1.2 ps at 14.3 ps. spacing_mismatch stays at sample 12
(12.30 against 12.24 degree); every other row keeps its verdict.

Measured and refused at the same time: the agree bench's step at 50 points a cycle in place of 100
(the step is read cycle by cycle, not for jitter) moved step_mismatch_pct at tt from 10.49 to
13.77 %; and a settling stop at 1.5 times the drift of section 11.3, replayed on the waveforms of
the CI run of commit 9f6370c, ended transients about four cycles sooner and moved spacing at
ss_hot, 700 MHz by -0.044 degree.

### 11.10 The CI runs after sections 11.8 and 11.9

`.ci/run` was run in a fresh clone of commit 0d7b69d (sections 11.8 and 11.9 with the settling
stop as in section 11.3) with ../shared beside it, an empty HOME and CI=true, alone on the
eight-core machine. It took 26.3 minutes of wall time, 163.9 of user time and 2.3 of system time,
and ended SIGNOFF FAIL: the duty fault's rerun at ff_cold, 400 MHz failed on its own stop check
(Design failures, note 106), so that fault was not caught. The spec check took 1053 s and ended
as before (OPEN, the three pending rows).

At commit 0601585 (the stop that the waves do not bear out run again to its caps) it was run the
same way. It took 28.9 minutes of wall time, 162.1 minutes of user time and 2.2 of system time,
164.3 core-minutes, and ended SIGNOFF OPEN for redquad (spacing_mismatch, lock_window and
lock_window_mismatch failing, each on signoff/pending), every fault caught, and SIGNOFF PASS for
rq_line. pytest passed 596 tests with 3 listed misses in 69 s, the spec check took 1059 s and the
faults check 570 s, in which the duty fault's run at ff_cold, 400 MHz ran to its caps (6.8
minutes). The minutes of each run folder (`tools/run_times.py`, wall time with every core busy,
so not each bench's user time) are given in the table below, beside the run of commit 9f6370c.

| bench | runs | minutes in all, 9f6370c | minutes in all, 0601585 |
|---|---|---|---|
| line | 26 | 39.2 | 32.8 |
| loop | 3 | 22.2 | 26.7 |
| model | 3 | 21.6 | 20.8 |
| agree | 3 | 17.3 | 20.7 |
| tune | 9 | 8.5 | 8.4 |
| noise | 3 | 8.1 | 8.9 |
| flow | 1 | 2.1 | 2.5 |
| logic | 1 | 0.1 | 0.1 |
| fault cpf_diode_on_band_node (model) | 3 | 23.2 | 9.8 |
| fault dcd_source_decimal (line) | 6 | 14.1 | 15.4 |
| fault search_one_band_late (logic) | 1 | 0.3 | 0.4 |
| rq_line: linecell | 9 | 4.3 | 2.4 |

The eight-core run now ends within its 30 minutes, but the whole run's user time did not fall:
164.3 core-minutes against 165. The cuts of sections 11.8 and 11.9 were measured side by side at
a load of 1 to 7, where they remove about a fifth of the line bench's and the model bench's work;
with every core busy each process runs slower (the same deck took 22.4 s of user time eight at a
time and 19.6 s five at a time on eight cores), the model and agree runs' split passes (four
decks each at commit 0d7b69d, idle cores only from commit 748cd8c) add processes, and the
unchanged loop and agree runs' folders took 20 to 30 % longer than in the run of commit 9f6370c.
How much of the difference each cause holds was not measured.

The same commit was then run pinned to two cores (`taskset -c 0,1 bash .ci/run` in another fresh
clone, empty HOME, CI=true, nothing else running). It took 76.3 minutes of wall time, within the
80 that it is held to, 144.8 minutes of user time and 1.9 of system time, 146.7 core-minutes,
and ended as the eight-core run: SIGNOFF OPEN for redquad with the same three pending rows, every
fault caught (faults check 1159 s, spec check 3170 s), SIGNOFF PASS for rq_line, pytest 596
passed with 3 listed misses, and spec/values.csv equal byte for byte to the eight-core run's. So
the run holds within 150 core-minutes where its processes do not share busy cores, and goes
14 core-minutes over on eight busy cores; the aim of 110 is not met (ci_time_over_150 on
signoff/pending).

## 12. The lock window in the line bench

`.ci/run` was run in a fresh clone of commit 36fd26d (the line bench's in_window, doc/line_bench.md
section 9) with ../shared beside it, an empty HOME and CI=true, alone on the eight-core machine.
It took 37.9 minutes of wall time, 197.8 minutes of user time and 2.6 of system time, 200.4
core-minutes: over the 150 that CI is held to by 50, and over the 164.3 of commit 0601585
(section 11.10) by 36. It was not run pinned to two cores; at 200 core-minutes such a run would take
at least 100 minutes, inside CI's 120 but not inside the 80 of section 11. The verdicts: SIGNOFF
OPEN for redquad with spacing_mismatch (12.28 degrees at sample 12) and lock_window_mismatch
(in_window 0 at 6 of 20 samples) failing, both on signoff/pending; lock_window met at all six points;
every fault caught (faults check 819 s); SIGNOFF PASS for rq_line; pytest 603 passed with 3 listed
misses. The stretch row rj_estimate was not measured: the noise bench checked its netlist for
rq_retime, which its configuration does not hold, and failed at every corner (mended in the next
commit; its three runs are missing from the times below, about 9 minutes).

| bench | runs | minutes in all, 0601585 | minutes in all, 36fd26d |
|---|---|---|---|
| line | 26 | 32.8 | 50.5 |
| loop | 3 | 26.7 | 31.6 |
| agree | 3 | 20.7 | 22.3 |
| model | 3 | 20.8 | 19.2 |
| tune | 9 | 8.4 | 12.7 |
| noise | 3 | 8.9 | 0.0 (failed at once) |
| flow | 1 | 2.5 | 2.9 |
| fault dcd_source_decimal (line) | 6 | 15.4 | 21.8 |
| fault cpf_diode_on_band_node (model) | 3 | 9.8 | 12.4 |

(`tools/run_times.py`, wall minutes of each run folder with every core busy.) The line bench's
runs grew by about half: each now replays rq_retime twice, 25 to 36 s of one run measured alone
(doc/line_bench.md section 9), about 6 s of each replay loading the kit's models, and every other
bench ran slower beside them. The lock window must be read more cheaply: both replays in one
ngspice process, or the lock deck's own transient carrying only the window samplers' cone of
rq_retime. Neither was built or measured.

## 13. With the fine PFD and pump configurations

`.ci/run` was run in a fresh clone of commit 25974df (the configurations `signoff/rq_pfd_f.toml`
and `signoff/rq_cp_f.toml`, whose cells are not drawn, so each run ends in about a second) with
../shared beside it, an empty HOME and CI=true, alone on the eight-core machine. It took 33.3
minutes of wall time, 182.5 minutes of user time and 2.4 of system time, 184.9 core-minutes: over
the 150 that CI is held to by 35, and under the 200.4 of commit 36fd26d (section 12), although
this run holds the noise bench's three runs that section 12 lacked. No circuit, bench or limit
differs from commit 36fd26d, and what made this run cheaper was not measured. The verdicts:
SIGNOFF OPEN for redquad with spacing_mismatch (12.28 degrees at sample 12) and
lock_window_mismatch (in_window 0 at 6 of 20 samples) failing, both on signoff/pending; every
fault caught (faults check 696 s); SIGNOFF OPEN for rq_pfd_f and rq_cp_f, whose rows have no bench
yet; SIGNOFF PASS for rq_line; pytest 604 passed with 3 listed misses. It was not run pinned to
two cores.

| bench | runs | minutes in all, 36fd26d | minutes in all, 25974df |
|---|---|---|---|
| line | 26 | 50.5 | 45.8 |
| loop | 3 | 31.6 | 27.3 |
| agree | 3 | 22.3 | 20.6 |
| model | 3 | 19.2 | 21.9 |
| tune | 9 | 12.7 | 9.0 |
| noise | 3 | 0.0 (failed at once) | 8.9 |
| flow | 1 | 2.9 | 2.6 |
| fault dcd_source_decimal (line) | 6 | 21.8 | 18.8 |
| fault cpf_diode_on_band_node (model) | 3 | 12.4 | 9.6 |

(`tools/run_times.py`, wall minutes of each run folder with every core busy.)

### 13.1 Time-outs

Each bench's time-out (`minutes` in `signoff/redquad.toml`) is held at five times or more of its
user time at its slowest corner on a near-idle host, since hosts differ in speed by 2.5 times.
The runs below were made with `signoff sim signoff/redquad.toml BENCH` in a fresh clone of commit
25974df, at most five at once on the eight-core machine. The line bench under the planted fault
dcd_source_decimal (patched into a copy) is included, since its lock transients run to their caps
and a fault runs under the bench's time-out. The loop, line, model and agree time-outs were raised
to the values below. The logic bench (0.1 minute with every core busy, section 13) and linecell
(31 s for its whole spec check) were not rerun.

| bench | run | user minutes | time-out before | time-out |
|---|---|---|---|---|
| loop | ff_cold | 9.1 | 40 | 50 |
| model | ff_cold | 9.3 | 30 | 50 |
| agree | ff_cold | 8.2 | 35 | 45 |
| line | ff_cold, 400 MHz, under dcd_source_decimal | 7.8 | 20 | 40 |
| line | ff_cold, 400 MHz | 3.0 | 20 | 40 |
| noise | tt | 2.6 | 15 | 15 |
| flow | one run | 2.8 | 15 | 15 |
| tune | ff_cold, -40 C | 1.5 | 10 | 10 |

`.ci/run` was run again, the same way, in a fresh clone of commit f46f582 (the raised time-outs,
the fine-path pending rows and their comments). It took 34.1 minutes of wall time, 179.6 minutes of
user time and 2.5 of system time, 182.1 core-minutes, 32 over the 150, with the same verdicts
(faults check 793 s) and pytest 604 passed with 3 listed misses.
