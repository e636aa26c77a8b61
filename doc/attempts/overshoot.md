# overshoot

The limit is a coarse-to-fine overshoot of at most 20 % of the initial error, from 90 degrees
short at 600 MHz, whole loop on transistors, at every corner (loop bench, schematic). tt and
ff_cold met it on the first loop and on the new logic (0.67 % and 0.26 %, commit 794ef91); ss_hot
is the corner that misses.

## Attempt 1: the resized line with the first pump scaling

Commit f55a64e (`tools/loop_dev.py --corner ss_hot --all-transistors`, design header, 280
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
