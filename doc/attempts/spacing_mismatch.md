# spacing_mismatch

The limit is 5 degrees: the worst deviation of any interval between adjacent phases from 90
degrees over the line bench's 20 mismatch samples at tt, 700 MHz (schematic). Before any attempt
the line bench in CI's way read 6.63 degrees (sample 5, commit 910c46a). The fine loop's static
error spreads from -29 to +25 ps over the samples, and the interval from clk270 to the next clk0
takes about three quarters of it. PFD_F's evaluate stacks set that spread (Tap spacing and duty
cycle, section 7).

The attempts below were judged first by the static error of the line bench's lock transient with
mismatch in PFD_F alone (`runs/mismatch_blocks.py --groups pfd`, seeds 1 to 10, tt, 700 MHz,
schematic), which is cheaper than the line bench and tracks group all within 3 ps.

## Attempt 1: wider evaluate stacks on the first PFD_F

Trial A: the four stack nfets (XMunb1, XMunb2, XMdnb1, XMdnb2) at 1.89/0.15 in place of
0.63/0.15, and the four arm pfets (XMupa2, XMupa3, XMdpa2, XMdpa3) at 0.84/0.15 in place of
0.42/0.15, on the PFD_F of commit 0cf46ff. Figure: sigma 4.74 ps against 13.83 ps, with the
offset without mismatch moved from +0.26 to -20.1 ps. Not carried into the design, because the
detector's balance had to be set again and PFD_F was being repaired for the fine pump's gain near
lock (Design failures, note 71).

## Attempt 2: wider evaluate stacks on the repaired PFD_F

Trial A's sizes on the PFD_F of commit 5d06096 (skewed switch drivers, delayed reset), all else
as at commit 55138c4. Figure: sigma 11.43 ps, static error -41.9 to +1.5 ps (mean -21.8 ps),
worst spacing 7.85 degrees (seed 7). Failed: the repair lowered the fine pump's gain near lock
from about 3.8 I_F to about 1.0 I_F, so the same charge error from mismatch now moves the static
error about 3.5 times as far, and the wider stacks no longer bring its sigma near 4 ps (Design
failures, note 75).

## Attempt 3: wider evaluate stacks with the detector balanced again

Attempt 2's sizes with XMdon, the dn driver's pull-down, narrowed from 2.52 to 1.26 um, so that
the fine pump's charge at zero error comes near zero at 0.8 to 0.9 V (Pump runs, section 8). The
loop bench reads a static error of -4.16, +2.67 and -10.96 ps at tt, ss_hot and ff_cold (Loop runs, section
2.12). Figure: sigma 7.05 ps with PFD_F's mismatch alone, static error -17.9 to +5.1 ps (mean -5.8 ps),
worst spacing 3.50 degrees (seed 3), by the same tool and seeds. Committed (d4e95c2), since the
settling (45 cycles against 41 at ss_hot, 10 against 9 at ff_cold on commit 73205e9) stays well
inside 60 cycles. The sigma is still above the 4 ps that the limit needs with margin, and the line
bench's 20 samples on these sizes come from CI's run.

## Best figure

6.93 degrees at tt, 700 MHz, sample 2 of 20, the other samples within 4.68 degrees, on attempt
3's PFD_F with the duty detector of Design failures, note 76 (`signoff sim signoff/redquad.toml
line --corner tt --samples 20`, commit 90f4635, schematic). The fine loop's static error spreads
from -33.5 to +13.2 ps over the 20 samples; sample 2's is -32 ps.


The CI run of commit 2458e00, on the same sources, gave 6.94 degrees at sample 2, the other
samples within 4.74 degrees, and sample 2's static error -32.8 and -33.5 ps for the 45 and 55 %
inputs (`signoff run signoff/redquad.toml`, schematic).

## On the extracted line

With the merged extraction of the drawn line in every row, the 20 samples draw other numbers for
every device, since the netlist's devices and their order changed. The line bench gave 12.23
degrees at sample 12, 6.30 at sample 16 and 5.83 at sample 1, the other 17 samples within 3.22
degrees (`signoff sim signoff/redquad.toml line --corner tt,ss_hot,ff_cold -j 3`, its tt samples,
design of commit 150e18d, extracted line). The fine loop's static error spreads from -59.9 to
+22.4 ps, sigma about 17 ps. Sample 12 was rerun one block at a time (`runs/mismatch_blocks.py
--seeds 12 --cell rq_line=build/merged/rq_line.spice`), which reproduces it exactly (-59.9 ps,
12.23 degrees). With no mismatch the error is -8.1 ps. CP_F alone gives -46.6 ps, PFD_F alone
-20.1 ps and the line's devices -8.2 ps. Within CP_F the steering switches add -14.3 ps, the main
mirrors -10.6 ps and the replica -11.4 ps, while the input mirror, the error amplifier and the
dummy-node follower add nothing measurable. No one group sets it, and the groups' shares add up
to within 2.2 ps of CP_F's whole figure. Any current mismatch between the up and down halves acts
over the both-on pulse of about 350 ps in lock (Design failures, note 71). Only seed 12 was run by
block, and no new attempt was made on the sizes.

## Attempt 4: PFD_F's both-on pulse cut to about 125 ps (a trial, not carried to sign-off)

PFD_F's reset delay (four 0.42/0.3 devices) was taken out, with the arm stacks' disarm nfets at
1.68 um, the precharge pfets at 3.0 um and the dn pull-down at 3.36 um for the balance, so that
each half of CP_F is on for 91 and 125 ps in lock at tt, 700 MHz in place of 351 and 401 ps
(`make both-on` on branch commits e3d72a4 and a6a902b, kept off the main line, extracted line,
no mismatch). With mismatch everywhere, seeds 1, 12 and 16 of runs/mismatch_blocks.py read
+1.35, -5.33 and -14.54 ps in place of +22.71, -60.07 and -37.27 ps, worst spacing 3.19 degrees
in place of 12.27, and PFD_F alone spread 5.21 ps one sigma over 12 seeds in place of 12.28
(tt, 700 MHz, extracted line). It failed on the fine pump's charge per ps near lock: 1.65 I_F
against 0.8 to 1.3 (runs/fine_charge.py tt, band 1, schematic), since the charge that the
hand-over moves between psr, nsk and vctl still grows through the first 190 ps of a pulse, so
the slope rests on the pulse's length. The loop bench, the line bench's 20 samples and the
other corners were not run on it. A chain run of PFD_F and CP_F with mismatch at two both-on
widths (438 and 554 ps, a load on a copy of PFD_F's reset delay; runs/chain_mismatch.py on a
branch, without its tests yet, so not on the main line) split CP_F's share over 20 samples at
tt into a current mismatch of 1.96 % and a charge offset of 0.296 fC one sigma (2.01 % and
0.651 fC with PFD_F's mismatch too), against 1 % and 0.12 fC. So both a short pulse and matched
halves are needed: the short pulse first needs the hand-over's charge cut at its source in CP_F.
