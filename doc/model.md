# redquad-dll: loop model

## 1. Model

The loop is modelled as a sampled system with one update per reference cycle (`model/dll.py`).
Each cycle the PFDs see the error e of clk360 against clk0 (positive when the line is longer than
one period), the pumps move a charge q onto vctl, and the line's delay follows vctl:

    e[k+1] = e[k] - G(b, vctl) * (q_F(e[k]) + q_C(e[k])) + offsets
    q_F(e) = I_F(b) * dz(e)
    q_C(e) = I_C(b) * max(|e| - Td(thr), 0) * sign(e)

G is the delay change per unit of UP charge with the whole line on vctl, G = -Kdl(b, vctl) / C(vctl),
where Kdl is the slope of the measured delay curve and C counts C_LOOP, the line's gates and the
pumps. The state is carried as vctl, so G follows the measured curve point by point. The p-side
devices of every stage see vctlp, which follows vctl through the replica's pole, so the delay is

    delay = (1 - p) * D(b, vctl) + p * D(b, vctlp')

with vctlp' a second state that relaxes to vctl with the measured time constant and p the p side's
share of the delay slope. The two laws above hold for ideal pumps. A fitted corner replaces them by
the charge that PFD_F and CP_F, and PFD_C, LOCKCTL and CP_C, deliver a cycle against the error,
measured in one band and scaled to the others by the pumps' currents, so that the pumps' real
dead zone, mismatch and edge charge are in the model. The nominal set of `Fit.nominal()` (hand-typed
tt figures, for tests) uses the ideal laws.

Two timing effects of the real loop are kept. clk0 leaves S0, a line stage on vctl, so a change of
vctl moves the reference edge one cycle before the clk360 edge it is paired with (a quarter of the
line's change). And the clk360 edge of the next cycle enters the line near clk0's edge, while the
pumps' charge arrives some hundreds of ps later, so it misses the share of the change that its
flight spends before the charge's mean time; that share shows on the edge after it.

The PFDs pair each clk360 edge with a clk0 edge when they are released. Released by the retime flop
on clk0, a delay a little under T is seen as feedback leading; released after clk360's edge, as the
agree bench does, a long line is seen as feedback lagging. The pairing holds while the error stays
within one period, so a release at the wrong edge settles at 2T in the model as on transistors.
`Loop.retime()` reads `late`, the harmonic samplers and the lock-window samplers from the present
delay, for the logic's bench.

## 2. Fit

The bench `model` (`benches/model.py`) fits the model at the corner that signoff hands over, from
transistor runs of the blocks in rq_core's own wiring:

| run | blocks | fitted |
|---|---|---|
| pump | rq_bias, rq_cp_f, rq_cp_c, rq_lf, DC sweeps of vctl | I_F, I_C and their mismatch per band, the control window (both fine currents within 90 % of their mid-window value and 2 % of each other, up to v_hi), v_g, idle leakage into vctl |
| line, first pass | rq_inbuf, rq_line, tap buffers, rq_div8, vctl held | delay at a low clock, every other point |
| line, second pass | the same | delay per band and vctl point, each point clocked at the frequency at which its delay is one period; the vctlp pole (ac); the p side's share |
| charge on vctl | every block on vctl, PFD outputs idle | C(vctl) from six charge steps across the window, and G read directly in band 1 |
| chain | PFD_F, CP_F, PFD_C, LOCKCTL, CP_C, tap buffers, set edges at 600 MHz, band 1 | fine and coarse charge a cycle against error and its mean time after clk0, Td per code (the least error that moves coarse charge of I_C x 5 ps), PFD dead zone and the offset at zero error |

Each block runs in rq_core's own wiring, taken from the core's instance lines. The line is clocked
at its own lock frequency (within 150 to 750 MHz) because its delay depends on the clock. In band 1
at tt the line at vctl 0.835 V ran 1807 ps at 250 MHz and 1726 ps at 600 MHz (design-time runs of
the line deck, schematic), and the whole loop at 600 MHz read 1747 ps there.

Four figures are design values and are not measured at the corner: `late`'s delta (45 ps), the lock
window's delta_w (22 ps) and the harmonic samplers' delay (130 ps), from the retime block's runs at
tt, and the preset time constant (11 ns) from rq_bias.

## 3. Results

The figures below are model figures, fitted to schematic runs. Each names its run: the bench and
corner of `signoff sim signoff/redquad.toml` and the commit that the fit records (the netlists are
those of the work tree at that time).

### 3.1 Fitted parameters

The fitted parameters of each corner are listed in the table below (bench `model`, tt at commit
556b7e2, ss_hot and ff_cold at commit ac09be1).

| parameter | tt | ss_hot | ff_cold |
|---|---|---|---|
| control window (V) | 0.25 .. 1.476 | 0.30 .. 1.423 | 0.25 .. 1.524 |
| v_g (V) | 0.902 | 0.860 | 0.933 |
| C on vctl (pF, 0.4 to 1.5 V) | 1.95 .. 2.61 | 2.18 .. 2.69 | 1.77 .. 2.44 |
| I_F at DC, bands 0 to 3 (uA) | 87, 81, 78, 74 | 89, 85, 81, 77 | 86, 80, 77, 72 |
| fine pump near lock, band 1 (uA) | 317 | 386 | 253 |
| I_C at DC, bands 0 to 3 (uA) | 344, 323, 311, 293 | 358, 339, 326, 310 | 342, 317, 304, 284 |
| coarse charge over error, UP / DN (uA) | 432 / 400 | 558 / 529 | 382 / 342 |
| Td, codes 0 to 3 (ps) | 91, 111, 111, 113 | 113, 137, 138, 144 | 65, 72, 91, 91 |
| vctlp pole (MHz, 0.4 to 1.5 V) | 44 .. 193 | 30 .. 136 | 63 .. 259 |
| p side's share | 0.22 | 0.30 | 0.21 |
| fine offset at zero error (fC a cycle) | 0.05 | 1.02 | 0.09 |

The fine pump delivers about four times its DC current near lock: 2.6 fC for a 5 ps error and
48 fC for 300 ps (chain run at tt), so its charge rises steeply for small errors and at about I_F
beyond 200 ps. With the DC current beta_F lies between 0.15 and 0.24 over 400 to 700 MHz at tt,
and with the law's slope near lock between 0.45 and 0.80 (model bench's fit at tt). Through the lock control the coarse pump
delivers 10 to 65 % more charge per unit of error than its DC current gives.

### 3.2 Bench figures

The figures of the rows are listed in the table below (bench `model`, tt at commit 556b7e2,
ss_hot and ff_cold at commit ac09be1; bench `agree`, tt at commit ab3f16e).

| row | figure | limit | tt | ss_hot | ff_cold |
|---|---|---|---|---|---|
| cold_start | cold_start_us | 4 | 1.5 | 1.34 | 1.42 |
| fine_bandwidth | fine_bw_mhz | 40 | 53.75 | 78.72 | 41.99 |
| model_agreement | step_mismatch_pct | 20 | 51.2 | not measured | not measured |

Cold start runs the RTL in cocotb against the model at 400 MHz, band search included
(`benches/logic_tb/run.py cold_start` with the corner's fit). The fine bandwidth is
beta_F f_ref / 2 pi with the fine pump's charge per unit of error near lock, over every band that
holds lock inside the window from 400 to 700 MHz; at tt the worst is band 1 at 588 MHz (vctl 0.80 V,
beta_F 0.57), at ss_hot band 0 at 596 MHz (beta_F 0.83) and at ff_cold band 2 at 624 MHz
(beta_F 0.42). With the DC current beta_F would lie near 0.15 to 0.24, so the row is missed by the
fine pump's charge near lock, not by the line's gain. The agree bench did not finish within its
30 minutes at ss_hot and ff_cold.

### 3.3 Agreement

At tt the agree bench starts the whole transistor loop 188 ps long (45 degrees at 600 MHz is
208 ps; vctl is held by a bench switch until a cycle before the release), band 1, and releases the
PFDs after clk360's edge. The coarse pump fires UP first, as the second review's case 5 asks. The
errors of the two, cycle by cycle, are listed below (agree bench at tt, commit ab3f16e).

| cycle | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 |
|---|---|---|---|---|---|---|---|---|---|
| transistors (ps) | 188 | 123 | -33 | -114 | -89 | -26 | 4 | 17 | 15 |
| model of the run (ps) | 188 | 29 | -24 | -18 | -9 | -4 | -2 | -1 | -1 |
| model with charge times (ps) | 188 | 77 | -28 | -49 | -36 | -20 | -7 | 0 | 2 |

The largest gap is 51 % of the step for the run's model and 35 % with the charge's arrival time
(tests/test_model_step.py on the recorded step, model only). The transistors show most of each
correction a cycle late, and the second coarse pulse that the late correction leaves makes a 61 %
overshoot; the model does not yet reproduce that lag. The step test of review F9 (5 %) is a listed
miss in the test suite.

The agree bench in CI's way (`CI=true bash .ci/run` in a fresh clone, commit 910c46a, schematic
against model) gave 40.0 % at tt, 12.5 % at ss_hot and 30.4 % at ff_cold, where the earlier runs
at ss_hot and ff_cold had run over the bench's limit on a loaded machine.

### 3.4 Band search over frequency

`make band-sweep CORNER=...` runs the logic's band search on a corner's fit from 400 to 700 MHz in
2 MHz steps and fails where beta_F lies outside 0.1 to 0.22 or the lock point outside the window.
The results are listed in the table below (model, fits of tests/cases).

| corner | fit | bands taken | lock vctl (V) | beta_F near lock | points failing |
|---|---|---|---|---|---|
| tt | agree bench, commit ab3f16e | 2 (400 to 476 MHz), 1 (478 to 700 MHz) | 0.72 .. 0.89 | 0.71 .. 1.13 | 151 of 151 |
| ss_hot | model bench, commit ac09be1 | 0 (490 to 700 MHz), 1 (400 to 488 MHz) | 0.68 .. 0.85 | 0.66 .. 1.13 | 151 of 151 |
| ff_cold | model bench, commit ac09be1 | 2 (616 to 700 MHz), 3 (400 to 614 MHz) | 0.73 .. 0.92 | 0.35 .. 0.48 | 151 of 151 |

Every lock point at the three corners lies inside the control window, and no frequency gives
cal_fail; every point fails on beta_F, for the fine pump's
charge near lock (section 3.1).

### 3.5 Run time

The model bench took 18 minutes at tt and the agree bench just under 30 minutes (`signoff sim`, one corner
each, on a machine running about 13 simulations on 8 cores); at ss_hot and ff_cold the agree bench
ran over its 30-minute limit. The line curve's two passes take about half of each fit. Both are
well over the budget of about 4 and 12 minutes a corner; measuring the second pass only in the
band that a bench uses is the next cut.
