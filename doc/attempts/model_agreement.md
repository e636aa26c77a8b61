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
