# overshoot

The limit is a coarse-to-fine overshoot of at most 20 % of the initial error, from 90 degrees
short at 600 MHz, whole loop on transistors, at every corner (loop bench, schematic). tt and
ff_cold met it on the first loop and on the new logic (0.67 % and 0.26 %, commit 794ef91); ss_hot
is the corner that misses.

## Attempt 1: the resized line with the first pump scaling

Commit f55a64e (`runs/loop_dev.py --corner ss_hot --all-transistors`, design header, 280
cycles). The bench took band 0, lock at 0.72 V, start at 0.85 V. Figure: 42.6 %. Failed: the lock
point lies at the steep foot of band 0 (about -4.2 ns/V), where the fine gain was about 0.21 and
the coarse gain about 0.83 a cycle with I_F 119 uA, I_C 476 uA and 2.43 pF on vctl. vctl fell
from 0.855 V to 0.645 V in three cycles while the line's delay lagged it through vctlp, and the
error rang with a period of about eight cycles (-456, -109, +195, -180, +135 ps), the coarse pump
firing on both sides until cycle 13. A higher threshold code was weighed and not tried: Td rises
by about 25 ps from code 0 to code 3 at ss_hot, which takes 5 mV a cycle off a 190 mV first fall.

## Attempt 2: the rescaled pumps at tt

Commit a9ea7b6 (`signoff sim signoff/redquad.toml loop --corner tt`, 264 cycles): pumps rescaled
on the resized line (I_F 81 uA and I_C 323 uA in band 1 at the start point), the coarse pump
biased from the first cycle. The bench took band 1, lock at 0.805 V, start at 0.941 V. Figure:
25.5 % at tt (settle 9 cycles). Failed: the coarse pump fired DN three times, and vctl passed its
lock value during the second cycle while the line's delay lagged it through vctlp, so the third
pulse (at -191 ps, about 40 fC) drove the error to +116 ps. With the first coarse pump, which
started unbiased and gave a third of the law's charge, the same loop overshot 0.67 % (commit
794ef91). The bench has no part in this: the fix lies in the coarse current at the lock point or
in the vctlp lag.

ss_hot meets the limit on commit 7543fc6 (5.6 %), where the bench takes the control window's top
from rq_bias's v_hi and locks in band 1 at 0.94 V; tt is the corner that misses there.

## Attempt 3: the coarse current under the gain bound of the lagging loop

Two things in the CI-way run at tt (commit 910c46a, schematic) lie outside the pump law. First,
LOCKCTL at code 0 passes nearly the whole pulse: CP_C's dnc pulses were 460, 399 and 203 ps wide
at errors of -450, -386 and -191 ps. A design-time deck of PFD_C and LOCKCTL alone at tt
(schematic, each output on a 16 um nfet gate as in CP_C) gives widths of |e| + 4 to 7 ps at
100 ps and |e| + 14 to 17 ps at 300 ps, and no pulse below 70 ps. At code 0 the delayed copy
rises with the direct one, so the code's Td is a cut-off rather than a subtraction, and the
coarse pump moves I_C |e| where the law has I_C (|e| - Td). Second, the error follows vctl
late: a fit of each CI run's errors to vctl through one pole and a delay gives 1.4 ns and 0.6 ns
at tt, 1.2 ns and 0.6 ns at ff_cold, about 1.2 cycles in all. A first-order loop whose
correction lands L cycles late overshoots once its gain a cycle passes about 1 / (1 + L), here
0.45. With I_C at 4 I_F the gain at tt's lock point
was about 0.66 (I_F + I_C = 404 uA, Kdl about 3.9 ns/V, C_total 2.40 pF).

A sampled model of the loop with that pole and delay and the measured pulse widths (a
design-time script, not kept in the project) gave 23 % for
the loop as it stood, 21 % for a LOCKCTL that takes 20 to 40 ps off every pulse at code 0, and
11 % with I_C at 0.6 of its value. Both changes were run as design-time loops at tt (the loop
bench's loop deck alone, 66 cycles, band 1 from 0.941 V, signoff's corner header, schematic, on
commit 602d0f8; the final value taken over the last 8 cycles):

| change | overshoot | settle |
|---|---|---|
| LOCKCTL without the code-0 switch, starvers A and C at 0.6/0.5 and B at 0.42/1.5 (Td 95 ps at code 0) | 19.6 % | 10 cycles |
| CP_C's sink and source at 43 units in place of 72 (I_C = 2.4 I_F) | 11.6 % | 11 cycles |

The lock control change was dropped: a delayed copy that rises late leaves a narrow pulse that
the NAND gates swallow, so the cut-off rose to 95 ps for 20 to 40 ps taken off each pulse. The
coarse current was taken. The loop gain at tt's lock point is now about 0.45 (I_C 193.5 uA).

The loop bench (`signoff sim signoff/redquad.toml loop`, full length) on commit 602d0f8 with the
coarse pump of commit 7a7d011 gave the figures in the table below (schematic). The limit is met at
the three corners, and every other loop row still holds (doc/loop_runs.md, section 2.9).

| corner | overshoot | settle | CI-way figure before (commit 910c46a) |
|---|---|---|---|
| tt | 11.56 % | 11 cycles | 25.5 % |
| ss_hot | 0.75 % | 16 cycles | 5.6 % |
| ff_cold | 1.77 % | 7 cycles | 11.5 % |
