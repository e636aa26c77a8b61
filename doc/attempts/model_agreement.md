# model_agreement: attempts

The row asks that the model and the transistors agree within 20 % of the step on the response to a
45 degree step (`agree.step_mismatch_pct`). Each attempt below is a run of
`signoff sim signoff/redquad.toml agree --corner tt` (600 MHz, band 1, threshold code 0, the PFDs
released after clk360's edge), schematic.

| attempt | model | step | figure | commit |
|---|---|---|---|---|
| 1 | ideal pump laws (I_F e, I_C gate), line curve at a low clock | 80 ps | 49.5 % | 151b281, bench uncommitted (first form of 330c73e) |
| 2 | measured charge laws, line curve at each point's lock clock | 129 ps | 51.2 % | fa00453 |
| 3 | as 2, clk0's own stage on vctl, vctl held at the start until the release | 188 ps | 51.2 % | ab3f16e |

Attempt 1 failed because the fine pump delivers about five times its DC current near lock and the
line curve was taken at the wrong clock: the model's step started at 80 ps and settled in about
40 cycles, the transistors' in 6. Attempt 2 failed the other way: the model corrected 80 % of the
error in the first cycle, the transistors 30 %, then 80 % of the rest, and rang. Attempt 3 started
from the full step and added the reference stage, which moves clk0 a cycle ahead of the edge that
it is paired with; the transistors (188, 123, -33, -114, -89, -26, 4, 17 ps) still show most of
each correction a cycle late and overshoot 61 %, while the model (188, 29, -24, -18 ps) is nearly
deadbeat. The charge of the coarse pump arrives 380 to 660 ps after clk0's edge (chain run at
tt), when the next clk360 edge is already one or two stages into the line; the model with that
share of each correction held over to the following cycle comes to 35 % on attempt 3's recording
(tests/test_model_step.py, model only, no new transistor run). The rest of the gap is not
explained yet.

Best figure: 51.2 % (bench, tt); 35 % for the model of commit c82fd91 against the same recording.

## Met on the repaired fine pump

With PFD_F's switch pairs handing over with both on and its reset delayed (Design failures, note
71), and the stack sizes and dn trim of commit d4e95c2, the fine pump delivers about I_F per ps
near lock, and the agree bench in CI's way (`CI=true bash .ci/run` in a fresh clone at commit
c2fe5d6, schematic against model) gives 12.45 % at tt, 6.71 % at ss_hot and 14.03 % at ff_cold,
within 20 % at every corner. At tt the transistors read 186, 159, 87, 29, 10 and 2 ps over the
first six cycles and the model 186, 136, 71, 39, 27 and 21 ps, so the model now settles the
slower of the two. The row left signoff/pending. The model itself was not changed, and the aim
of 10 % is not reached at tt or ff_cold.

## Third review (G5): one error, the two-cycle landing, held edges

The review's G5 asked for one error for the report and the pumps, each correction landing over
two cycles, e[k+1] = e[k] - G (a q[k] + (1 - a) q[k-1]) with a a block figure, and delay and
currents held at the window's edges (doc/model.md, section 1). The attempts below start from the
CI run of commit 58b956b (schematic against model): 12.44 % at tt, 6.19 % at ss_hot and 13.49 %
at ff_cold. "Offline" figures are tests/test_model_step.py's gap on the saved fits and transistor
steps of that CI run (`build/signoff/redquad/spec/agree/CORNER/fit.json` and `step.json`), model
only, no new transistor run; the transistor part of the agree bench repeats to the last digit on
the same netlists and start.

| attempt | model | tt | ss_hot | ff_cold | run |
|---|---|---|---|---|---|
| 4 | one error; a q = (1 - s) q - m / D from S0's share and the chain run's first moment; vctlp a state; edges held; the line at each point's lock clock | 17.07 % | 8.05 % | 19.71 % | offline, fits of commit 58b956b |
| 5 | as 4, the line at the loop's 600 MHz, linear in the clock from the low-clock and lock-clock passes | 11.6 % | 5.53 % | 18.14 % | agree bench, commit 6d55e7d (ss_hot: 53a050d, the same model), schematic |
| 6 | as 4, the line's second pass also at 600 MHz at every point, each point's delay linear between the clocks at which it was measured | 9.274 % | 7.493 % | 6.854 % | agree bench, commit 4a33209, schematic |

Attempt 4 failed at ff_cold and lost ground at tt, though it is the form the review asks for: the
landing slows the first correction (a is 0.36 to 0.41 for the coarse charge of a long line at tt,
so that most of it shows a cycle late), but the model then corrected too much in the second
cycle (tt: transistors 185, 158, 87, 29 ps, model 185, 139, 55, 18 ps). The line curve that set
the model's gain was measured with each point clocked at the frequency at which its delay is one
period, about 530 MHz at the step's start, where the loop runs at 600 MHz: the model started the
step 5.7 mV above the transistors' vctl at tt and 8.2 mV above at ff_cold, on a steeper part of
its curve.

Attempt 5 takes each point's delay at the loop's clock from the two passes of the line run. At tt
the model's start now lies 1.4 mV from the transistors' (0.7585 against 0.7571 V), and the bench's
45 degree start from the same curve gives a step of 205.5 ps (208 ps asked; 185 ps before). ff_cold
stays at 18.14 %, met but not the aim: transistors 171, 145, 83, 39 ps, model 171, 127, 52, 17 ps. A
run of the model bench's charge-step deck in band 3 at ff_cold (commit 58b956b's netlists, 600 MHz)
read 2082 ps at 0.784 V where the curve gave 2231 ps: the line's delay does not change linearly with
its clock (band 3 at 0.8 V: 2201 ps at 150 MHz, 2171 ps at 454 MHz, and 2062 ps at 600 MHz in a line
deck of the bench on the same netlists). C on vctl in band 3 was that of band 1 within 1.3 %.

Two other changes were tried offline on attempt 5's fits and not taken: a monotone cubic in place
of the line's linear interpolation (12.71, 8.46 and 17.07 %), and a larger p side's share, which a
probe at tt, band 1, ruled out (0.167 at 0.76 V and 0.194 at 0.78 V against 0.243 at 0.9 V, at
600 MHz).

Attempt 6 measures the line at the loop's own clock. Offline on attempt 5's ff_cold recording it
gave 6.58 % in place of 18.14 %, and the agree runs at the three corners met the row and its aim of
10 %: 9.274 % at tt (transistors 219, 187, 102, 33, 12 ps, model 219, 172, 82, 31, 21 ps), 7.493 %
at ss_hot and 6.854 % at ff_cold (doc/model.md, section 3.3). At tt and ff_cold the model's start
now lies within 2 mV of the transistors' vctl. At ss_hot it lies 21 mV above, since in band 0 the
line deck at 600 MHz swallows its edges below about 0.71 V (Design failures, note 89), so those
points carry their 400 MHz delay only, and the bench's start there moved with them (a step of 105 ps
in place of attempt 5's 126 ps; the model falls faster than the transistors from cycle 2 on, 7.8 ps
apart at cycle 9). The remaining gap at tt is the model's slower tail: after the coarse pulses the
transistors' charge goes on by 0.5 to 0.8 mV a cycle above the fine law, which the chain run shows
as charge in the zero-error cycle after a coarse pulse and the fit does not carry.

Best figures: 9.274 % (tt), 7.493 % (ss_hot), 6.854 % (ff_cold), agree bench, commit 4a33209,
schematic against model; the agree bench at commit a437de5 repeated all three to the last digit. The row is met at every corner within the aim of 10 %; it was not in
signoff/pending and is not now. The step test of review F9 (5 %) stays a listed miss.
