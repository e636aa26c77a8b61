# redquad-dll: loop model

## 1. Model

### 1.1 One error, landing over two cycles

The loop is modelled as a sampled system with one update per reference cycle (`model/dll.py`).
Each cycle the PFDs see the error e of a clk360 edge against the clk0 edge it is paired with
(positive when the line is longer than one period), the pumps move a charge q onto vctl, and the
line's delay follows vctl. The error that a cycle reports and the error its pumps act on are the
same pair of edges (third review, G5: before, S0's shift entered the reported error only). A
cycle's charge lands over two cycles:

    e[k+1] = e[k] - G(b, vctl) * (a q[k] + (1 - a) q[k-1]) + offsets
    q = q_F(e) + q_C(e)
    q_F(e) = I_F(b) * dz(e)
    q_C(e) = I_C(b) * max(|e| - Td(thr), 0) * sign(e)
    a q = (1 - s) q - m / D

Two timing effects set a. clk0 leaves S0, a line stage on vctl, so a charge moves the next clk0
edge by S0's share s of the line's change (s = 1/4, `ref_share`): that share of the correction
shows a cycle late. And the next clk360 edge enters the line at clk0's edge, while the charge
arrives a mean time t_q after clk0, so that edge misses the share t_q / D of the change, which
shows on the edge after it. The model takes the charge's first moment m = q t_q (charge times its
mean time after clk0's edge, from the chain run of section 2) rather than a share of the
charge, so that a charge that is a difference of an UP and a DN pulse, as near lock, still lands
at the moment of its parts. a is therefore a block figure at the corner, not a fit to a step;
1 - s - t_q / T at 600 MHz at the chain run's errors of 100 ps or more reads:

| corner | fine, +100 .. +300 ps | fine, -100 .. -300 ps | coarse, +100 .. +300 ps | coarse, -100 .. -300 ps |
|---|---|---|---|---|
| tt | 0.55 .. 0.59 | 0.71 .. 0.75 | 0.36 .. 0.41 | 0.49 .. 0.55 |
| ss_hot | 0.52 .. 0.55 | 0.69 .. 0.73 | 0.26 .. 0.30 | 0.35 .. 0.47 |
| ff_cold | 0.57 .. 0.61 | 0.72 .. 0.76 | 0.42 .. 0.47 | 0.55 .. 0.61 |

(agree bench's fits of commit 4a33209, schematic; the model bench prints the same). With a = 0.75
the fine loop's roots, z^2 - (1 - a beta) z + (1 - a) beta = 0, stay real up to beta 0.44.

### 1.2 Gain, vctlp and the line's clock

G is the delay change per unit of UP charge with the whole line on vctl, G = -Kdl(b, vctl) / C(vctl),
where Kdl is the slope of the measured delay curve and C counts C_LOOP, the line's gates and the
pumps. The state is carried as vctl, so G follows the measured curve point by point. The p-side
devices of every stage see vctlp, which follows vctl through the replica's pole, so the delay is

    delay = (1 - p) * D(b, vctl, f_ref) + p * D(b, vctlp', f_ref)

with vctlp' a second state that relaxes to vctl with the measured time constant and p the p side's
share of the delay slope. The line's delay depends on its clock (section 2): each point of the
curve is measured at the clock at which its delay is one period, at the loop's 600 MHz, and at
every other point at a low clock, and the model takes D at its own reference clock f_ref, linear
in the clock between those clocks and along the end segments beyond them. At lock the clocks
agree; at the start of a 45 degree step at 600 MHz they do not: band 1 at tt, 0.755 V, runs
1911 ps at its lock clock and 1874 ps at 600 MHz, and band 3 at ff_cold, 0.849 V, 1934 and 1875 ps
(agree bench's fits, commit 4a33209). Kdl is taken at f_ref too, as the loop sees it.

### 1.3 Pumps

The two laws of section 1.1 hold for ideal pumps. A fitted corner replaces them by the charge
that PFD_F and CP_F, and PFD_C, LOCKCTL and CP_C, deliver a cycle against the error, and its mean
time after clk0, measured in one band and scaled to the others by the pumps' currents, so that
the pumps' real dead zone, mismatch and edge charge are in the model. The nominal set of
`Fit.nominal()` (hand-typed tt figures, for tests) uses the ideal laws, with a = 1 - s.

### 1.4 Held at the window's edges

Outside the control window [v_lo, v_hi] the model holds the line's delay and its slope at their
values at the window's edge (and at the measured curve's ends where the window reaches past
them), and the pumps' currents at those measured at the window's edge (`i_f_edge`, `i_c_edge`,
the mean of UP and DN from the pump run's DC sweeps), linear from mid-window to the edge inside.
vctl itself may run on to a rail, but no lock point lies outside the window: before, the model
extrapolated the line and kept the full pump current, so that a clock change during acquisition
locked at 1.69 V or 0.17 V on the nominal fit (window 0.55 to 1.35 V; third review, G5). At tt the
currents at the edges are 0.92 and 1.00 of the mid-window value for the fine pump and 0.96 and
0.99 for the coarse pump in band 1 (agree bench's fit at tt, commit 4a33209).

### 1.5 Pairing

The PFDs pair each clk360 edge with a clk0 edge when they are released. Released by the retime flop
on clk0, a delay a little under T is seen as feedback leading; released after clk360's edge, as
the agree bench does, a long line is seen as feedback lagging. The pairing holds while the error stays
within one period, so a release at the wrong edge settles at 2T in the model as on transistors.
`Loop.retime()` reads `late`, the harmonic samplers and the lock-window samplers from the present
delay, for the logic's bench.

## 2. Fit

The bench `model` (`benches/model.py`) fits the model at the corner that signoff hands over, from
transistor runs of the blocks in rq_core's own wiring. The bench writes and runs the decks and
reads their waveforms, and `model/fit.py` turns what they measure into the corner's Fit:

| run | blocks | fitted |
|---|---|---|
| pump | rq_bias, rq_cp_f, rq_cp_c, rq_lf, DC sweeps of vctl | I_F, I_C and their mismatch per band, the control window (both fine currents within 90 % of their mid-window value and 2 % of each other, up to v_hi), both pumps' currents at the window's edges, v_g, idle leakage into vctl |
| line, first pass | rq_inbuf, rq_line, tap buffers, rq_div8, vctl held | delay at a low clock (400, 250, 200, 150 MHz in bands 0 to 3), every other point |
| line, second pass | the same | delay per band and vctl point, each point clocked at the frequency at which its delay is one period, and again at the loop's 600 MHz; the vctlp pole (ac); the p side's share |
| charge on vctl | every block on vctl, PFD outputs idle | C(vctl) from six charge steps across the window, and G read directly in band 1 |
| chain | PFD_F, CP_F, PFD_C, LOCKCTL, CP_C, tap buffers, set edges at 600 MHz, band 1 | fine and coarse charge a cycle against error and its mean time after clk0, Td per code (the least error that moves coarse charge of I_C x 5 ps), PFD dead zone and the offset at zero error |

Each block runs in rq_core's own wiring, taken from the core's instance lines. The line's delay
depends on its clock, so each point carries its delay at every clock at which it passed every
edge (`line_by_clock`: the low clock, its lock clock, 600 MHz), and the model takes it at its own
reference clock, linear in the clock between them and along the end segments beyond. Between the
first pass's points the low clock's delay follows from the neighbours' change with the clock.
The change is not linear: at ff_cold, band 3, 0.8 V the line ran 2201 ps at 150 MHz, 2171 ps at
454 MHz and 2066 ps at 600 MHz (agree bench at ff_cold, commit 4a33209, schematic).

Every line run starts from its operating point with the clock low, and its first cycles are a
start-up: the first edges take up to three periods to pass the line, and in band 0, where every
band capacitor's plate floats, the plates relax over about ten cycles. Each run is read from a set
cycle on, over at least two cycles, as listed in the table below, and the bench fails where the
delay read a cycle earlier differs by more than 3 %, since the run has then not left its start-up.

| run | cycles | steps a cycle | read from cycle |
|---|---|---|---|
| line, first pass | 5 | 30 | 3 |
| line, second pass, band 0 | 8 | 50 | 5 |
| line, second pass, bands 1 to 3 at the lock clock | 6 | 50 | 3 |
| line, second pass at 600 MHz | 8 | 50 | 5 |

The runs at 600 MHz keep their length because at ff_cold those whose delay nears 1.5 periods
settle as slowly as band 0 (band 2 at 0.7 V read 2224 ps from the fifth cycle and 2254 ps from the
third, and at 0.6 V lost its edges when read from the third; model bench at ff_cold, commits
8920758 and f6ece30, merged extraction).

The second pass clocks a point at 600 MHz only where its delay at its lock clock is within 1.75
periods of 600 MHz, since at tt every run beyond 1.6 periods lost edges (model bench, commit
8920758, merged extraction). The coarse pump is swept in steps of 0.1 V and the fine pump in steps
of 0.05 V, which sets v_lo. The agree bench compares the two steps over 20 cycles and fails where
the largest gap falls in the last five.

The agree bench runs only the part of both line passes that its figure reads. The band search
presets vctl to v_g and reads every band's delay at 600 MHz there, which takes the two points
around v_g and, for a point off the first pass, the first-pass points on either side, whose change
with the clock sets its delay at the low clock (0.8, 0.9 and 1.0 V at every corner). The first pass
runs the first-pass points that set those points' lock clocks and the probe's, the second pass runs
those points in every band beside the probe runs and the ac response at every point, and the band
found is then run at every point in both passes. The step reads that band's curve alone, so the
other bands' rows hold the delays of the points run and are not read. The bench fails where a point
that it needs lost its edges in either pass, where the band search takes another band once its band
is run in full, and where the band found does not hold both the lock point and the 45 degree start,
since the next band tried was not run.

The model bench, in turn, runs the second pass only at the points that its two figures read. The
first pass runs every first-pass point in every band and sets every lock clock, and it gives each
point an estimate of its delay, the first pass's own at its points and log-linear between them.
The second pass then runs, in every band, each point whose estimate lies within 25 % of the
delays that fine_bandwidth reads (one period from 400 to 700 MHz, 1.43 to 2.5 ns) and the
neighbours of those points, the band search's points at v_g, band 0 from the window's bottom to
v_g, where the preset pulls vctl ahead of the search, and the probe's point. The band that the
search takes at 400 MHz, where the cold start runs, is then run at every point. Every point run
off the first pass also runs the first-pass points around it, and the ac response is run at
every point. A point not run holds its estimate, and the fit marks it (`line_run`).

The fit refuses to read a point not run. The line's delay and slope fail on it, and the search
for the vctl of a delay passes over a segment with such an end only where the estimate lies more
than 25 % beyond the delay sought on the same side as the segment's other end. Where either
figure, or the cold start's RTL run, reads a point not run, the bench runs that point and
computes both figures again. Where a point run lies on the other side of a delay read from where
its estimate puts it, at any clock from 400 to 700 MHz, the estimate is not trusted and every
point is run. A point run that lost its edges is held at the nearest point that passed them only
where every point as near was run, as the table of every point holds it, and otherwise the bench
fails. The points left out are printed (`line not run: ...`) and shown as `-` in the tables.
`python3 benches/model.py --every-point` runs every point in both passes.

Five figures are design values and are not measured at the corner: `late`'s delta (45 ps), the lock
window's delta_w (22 ps) and the harmonic samplers' delay (130 ps), from the retime block's runs at
tt, the preset time constant (11 ns) from rq_bias, and S0's share of the line, s = 1/4 (S0 is one
of the line's five equal stages on vctl, and t0 to t360 spans four of them).

## 3. Results

The figures below are model figures, fitted to schematic runs, or transistor figures of the agree
bench's whole loop, schematic. Each names its run: the bench and corner of
`signoff sim signoff/redquad.toml BENCH --corner CORNER` and the commit that the fit records (the
netlists are those of the work tree at that commit, unchanged since commit 58b956b). The fits and
steps of the agree runs are in tests/cases/agree.

### 3.1 Fitted parameters

The fitted parameters of each corner are listed in the table below (bench `agree`, commit
4a33209, schematic; the `model` bench's fits of the same commit are the same files, byte for
byte).

| parameter | tt | ss_hot | ff_cold |
|---|---|---|---|
| control window (V) | 0.25 .. 1.476 | 0.30 .. 1.423 | 0.25 .. 1.524 |
| v_g (V) | 0.902 | 0.860 | 0.933 |
| C on vctl (pF, 0.4 to 1.5 V) | 2.17 .. 2.86 | 2.43 .. 3.00 | 1.98 .. 2.77 |
| I_F at DC, bands 0 to 3 (uA) | 87, 81, 78, 74 | 89, 85, 81, 77 | 86, 80, 77, 72 |
| fine pump near lock, band 1 (uA) | 79 | 82 | 79 |
| I_C at DC, bands 0 to 3 (uA) | 206, 193, 186, 176 | 215, 203, 195, 186 | 205, 189, 182, 170 |
| coarse charge over error, UP / DN (uA) | 258 / 233 | 330 / 318 | 231 / 205 |
| fine and coarse current at v_lo and v_hi over mid-window, band 1 | 0.92, 1.00; 0.96, 0.99 | 0.93, 1.00; 0.97, 0.98 | 0.91, 1.01; 0.96, 1.00 |
| Td, codes 0 to 3 (ps) | 91, 111, 111, 112 | 113, 137, 138, 145 | 68, 72, 91, 91 |
| vctlp pole (MHz, 0.4 to 1.5 V) | 44 .. 193 | 30 .. 137 | 63 .. 259 |
| p side's share | 0.21 | 0.28 | 0.22 |
| fine offset at zero error (fC a cycle) | 0.47 | -0.19 | 0.75 |

The fine pump delivers about its DC current near lock since PFD_F's repair (Design failures,
note 71). Through the lock control the coarse pump delivers 8 to 63 % more charge per unit of error
than its DC current gives (the most at ss_hot). The charge's first-cycle share a of section 1.1 is
listed in the table below (the same runs; 1 - s - t_q / T with t_q the chain run's mean time after
clk0 at each measured error of 100 ps or more):

| corner | fine, +100 .. +300 ps | fine, -100 .. -300 ps | coarse, +100 .. +300 ps | coarse, -100 .. -300 ps |
|---|---|---|---|---|
| tt | 0.55 .. 0.59 | 0.71 .. 0.75 | 0.36 .. 0.41 | 0.49 .. 0.55 |
| ss_hot | 0.52 .. 0.55 | 0.69 .. 0.73 | 0.26 .. 0.30 | 0.35 .. 0.47 |
| ff_cold | 0.57 .. 0.61 | 0.72 .. 0.76 | 0.42 .. 0.47 | 0.55 .. 0.61 |

A long line's coarse charge arrives 580 to 650 ps after clk0 at tt, so that less than half of it
shows in the next cycle; a short line's DN charge starts at clk360's edge, before clk0, and lands
earlier. Within 20 ps of lock the fine charge's first moment grows by 188, 224 and 165 ps a
unit of charge at tt, ss_hot and ff_cold, so that a change of the fine charge there lands with a
of 0.64, 0.62 and 0.65; the charge at zero error arrives later, but it is the same every cycle.

### 3.2 Bench figures

The figures of the rows are listed in the table below (bench `model` for cold start and fine
bandwidth, bench `agree` for the agreement, all at commit 4a33209, schematic).

| row | figure | limit | tt | ss_hot | ff_cold |
|---|---|---|---|---|---|
| cold_start | cold_start_us | 4 | 1.5 | 1.34 | 1.42 |
| fine_bandwidth | fine_bw_mhz | 40 | 10.57 | 14.64 | 9.814 |
| model_agreement | step_mismatch_pct | 20 | 9.274 | 7.493 | 6.854 |

Cold start runs the RTL in cocotb against the model at 400 MHz, band search included
(`benches/logic_tb/run.py cold_start` with the corner's fit). The fine bandwidth is
beta_F f_ref / 2 pi with the fine pump's charge per unit of error near lock and the line's slope
at f_ref, over every band that holds lock inside the window from 400 to 700 MHz; the worst is
band 1 at 520 MHz at tt (vctl 0.751 V, beta_F 0.128), band 0 at 600 MHz at ss_hot (0.750 V,
0.153) and band 2 at 632 MHz at ff_cold (0.850 V, 0.098). The CI run of commit 58b956b gave 1.50,
1.34 and 1.42 us and 11.35, 14.6 and 11.13 MHz.

### 3.3 Agreement

The agree bench starts the whole transistor loop 45 degrees long at 600 MHz (vctl held by a bench
switch at the point where the fit's 600 MHz curve gives 1.125 T, until a cycle before the
release), threshold code 0, and releases the PFDs after clk360's edge; the model starts at the
vctl at which its curve gives the transistors' first error. The coarse pump fires UP first, as the
second review's case 5 asks. The errors of the two, cycle by cycle, are listed below (agree bench,
commit 4a33209, schematic against model).

| cycle | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 |
|---|---|---|---|---|---|---|---|---|---|
| tt, band 1, transistors (ps) | 219 | 187 | 102 | 33 | 12 | 2 | -3 | -5 | -6 |
| tt, model (ps) | 219 | 172 | 82 | 31 | 21 | 15 | 11 | 8 | 6 |
| ss_hot, band 0, transistors (ps) | 105 | 98 | 88 | 76 | 64 | 55 | 48 | 42 | 37 |
| ss_hot, model (ps) | 105 | 97 | 84 | 72 | 61 | 51 | 43 | 36 | 30 |
| ff_cold, band 3, transistors (ps) | 217 | 184 | 109 | 45 | 8 | 2 | -4 | -6 | -7 |
| ff_cold, model (ps) | 217 | 172 | 95 | 42 | 21 | 15 | 11 | 9 | 7 |

The largest gap is 9.27 % of the step at tt (cycle 2), 7.49 % at ss_hot and 6.85 % at ff_cold,
against 12.44, 6.19 and 13.49 % in the CI run of commit 58b956b before the changes of section 1. The
transistors correct 15 % of the step in the first cycle at tt and ff_cold and the model 20 to 22 %,
and both most of the rest in the next two. The model still settles the tail more slowly at tt and
ff_cold (tt: transistors 12 and 2 ps at cycles 4 and 5, model 21 and 15 ps; ff_cold: 8 and 2 against
21 and 15 ps): after the coarse pulses the transistors' vctl goes on rising by 0.5 to 0.8 mV a cycle
more than the fine law gives (tt), about the tail that the chain run shows in the zero-error cycle
after a coarse pulse (1.6 fC of coarse charge and 0.9 fC of fine charge above its offset after the
300 ps pulse, chain run at tt), which the fit does not carry. At ss_hot the model starts 21 mV above
the transistors' vctl (0.7288 against 0.7081 V): in band 0 the line deck at 600 MHz swallows its
edges below about 0.71 V, so those points carry only their 400 MHz delay, 100 ps longer than the
loop's line at 0.708 V (Design failures, note 89). The step test of review F9 (5 %) stays a listed
miss in the test suite with these figures.

The attempts and their figures are in doc/attempts/model_agreement.md.

### 3.4 Band search over frequency

`make band-sweep CORNER=...` runs the logic's band search on a corner's fit from 400 to 700 MHz in
2 MHz steps and fails where beta_F lies outside 0.1 to 0.22 or the lock point outside the window.
On the agree runs' fits (tests/cases/agree, commit 4a33209, `python3 -m model.sweep`):

| corner | bands taken | lock vctl (V) | beta_F near lock | points failing |
|---|---|---|---|---|
| tt | 2 (400 to 478 MHz), 1 (480 to 700 MHz) | 0.72 .. 0.89 | 0.09 .. 0.16 | 35 of 151 |
| ss_hot | 1 (400 to 492 MHz), 0 (494 to 700 MHz) | 0.68 .. 0.85 | 0.12 .. 0.19 | 0 of 151 |
| ff_cold | 3 (400 to 616 MHz), 2 (618 to 700 MHz) | 0.73 .. 0.92 | 0.08 .. 0.13 | 73 of 151 |

No frequency gives cal_fail and every lock point lies inside the window; the points that fail
do so on beta_F below 0.1 (the plan's window is now 0.07 to 0.27, third review). The fits of
tests/cases/fit_*.json, which the logic's bench reads, are older (commit ab3f16e and ac09be1) and
were not rerun.

### 3.5 Run time

Each line pass is split into up to four decks run side by side, one a core that the bench may
use (commit 4684b0b). Every transient of a pass sets each source again and starts from its own
operating point, so the split gives the same reads: the model bench at tt gave the fit of the CI
run of commit 9f6370c field for field in 2.9 minutes of wall time. The split shortens the wall
time only; the user times below are those of one deck a pass.

The user time of each deck at tt is given in the table below, in seconds (`signoff sim`, one
corner, two runs at a time on the eight-core machine beside other work, merged extraction). The
runs before the shortening of section 2 are of commit 8920758 (load average 2 to 18) and those
after it of commit d5a1a6f (load average 3 to 5).

| deck | model, before | model, after | agree, before | agree, after |
|---|---|---|---|---|
| pump | 33.7 | 21.4 | 30.9 | 20.6 |
| line, first pass | 52.6 | 51.8 | 52.8 | 47.8 |
| line, second pass | 198.5 | 151.9 | 197.9 | 162.0 |
| charge on vctl | 18.4 | 18.1 | 18.0 | 17.2 |
| chain | 43.3 | 41.5 | 45.9 | 41.7 |
| agree step | | | 157.3 | 114.4 |
| whole run | 352 | 290 | 507 | 408 |

The same runs at ff_cold took 773 and 661 s (model) and 891 and 796 s (agree). The agree step's
user time follows the machine's load more than its length: at ff_cold it took 117.0 s over 56
cycles and 116.8 s over 46. The second line pass writes 19 % fewer time points at tt (45015
against 55899) and 13 % fewer at ff_cold, where its user time fell from 479 to 418 s. At ff_cold every operating point of the line decks takes about 0.9 s,
since dynamic gmin stepping fails and true gmin stepping follows (28 operating points alone took
25.5 s). rq_div8's flops sit at 0.37 V at those operating points, and a nodeset at a logic state did
not change that.

The agree bench's passes around v_g and in its own band (section 2) run 13 first-pass and 43
second-pass transients at tt in place of 28 and 89, in four decks. The time of each of its decks
(wall time from the deck to its log, one thread) and the whole run's user time are given in the
table below, in seconds (`signoff sim`, one corner, three runs at a time beside other work, load
average 2 to 4, commit 6f7f10c, merged extraction).

| deck | tt | ss_hot | ff_cold |
|---|---|---|---|
| pump | 27 | 21 | 34 |
| line, first pass around v_g | 15 | 24 | 41 |
| line, second pass around v_g | 48 | 68 | 139 |
| line, first pass in the band found | 10 | 12 | 26 |
| line, second pass in the band found | 30 | 54 | 66 |
| charge on vctl | 23 | 16 | 51 |
| chain | 44 | 49 | 44 |
| agree step | 122 | 103 | 136 |
| whole run | 321 | 347 | 540 |

The whole run took 6.8, 7.5 and 13.3 minutes of user time before (commit d5a1a6f) and 5.4, 5.8
and 9.0 minutes after. The agree step's deck is the same as before, and it took 93 s at tt in the
run of commit 8e5ed3b, so the tt run's time follows the load more than the cut.

At every corner the band, lock point, start and step_mismatch_pct are those of the model bench's
fit of every point, to the last digit (band 1, 0 and 3 at tt, ss_hot and ff_cold), and the band's
curve at 600 MHz, the vctlp poles, C(vctl) and the p side's share are the same numbers.

The model bench's second pass over the points that its figures read (section 2) runs the
transients counted in the table below, against those of every point (model bench, commits
ee8c788 and be5a385, merged extraction). No figure read a point not run, and no point run lay on
the other side of a delay read from its estimate, at any corner.

| corner | lock clock, every point / read | 600 MHz, every point / read | probe |
|---|---|---|---|
| tt | 48 / 36 | 38 / 30 | 3 |
| ss_hot | 48 / 35 | 31 / 26 | 3 |
| ff_cold | 48 / 35 | 45 / 32 | 3 |

The fit is that of every point, field for field, at every point run, and so are fine_bw_mhz and
cold_start_us: 10.33 MHz and 1.5 us at tt, 13.63 MHz and 1.34 us at ss_hot, 9.255 MHz and
1.42 us at ff_cold, and 74.75 MHz and 1.5 us at tt with the planted fault cpf_diode_on_band_node.
Run side by side, each pinned to two cores (`taskset`, load average 1 to 7), the bench of every
point and the new one took 320 and 298 s of user time at tt and 773 and 630 s at ff_cold. At
ff_cold the second pass's decks took 484 s against 335 s.

A second pass of one transient a band, with vctl stepped from point to point, does not pay. After
a step vctlp follows vctl through its pole of 36 to 175 MHz, where the operating point of a run of
its own sets it at once. In band 1 at tt and 600 MHz, six cycles a point, the delay read from the
fourth cycle after the step was still 8 ps long at 0.9 V and 1.8 ps at 1.1 V, and it came within
1 ps only from 1.2 V up (a test deck beside the model bench, commit 9e52353, merged extraction).

Source stepping from the start (`.options gminsteps=0`) takes 0.14 s an operating point of the
line decks at ff_cold, against 1.1 s for true gmin stepping, but it finds a slightly different
operating point. The first pass then read up to 9 ps differently (band 3 at 0.6 V) and band 0's
second pass up to 2 ps, since each run is read after a start-up that still carries its operating
point at that level, so the decks keep ngspice's own steps (model bench at ff_cold, a trial
commit on top of ee9638b, merged extraction).
