# fine_charge_zero_error

The fine pump's charge at zero error must stay within 0.25 fC from 0.4 to 1.2 V, with the slope
near lock within 0.8 to 1.3 I_F (`make fine-charge`, runs/fine_charge.py, band 1, vctl held,
600 MHz, schematic). The slope is met. The charge at zero error is not. Its effect on the loop is
a static error, and the loop's static error meets its own 25 ps limit at every corner (4.92, 3.97
and 11.29 ps at tt, ss_hot and ff_cold, loop bench, CI run of commit 064e30d, extracted line).
The runs are recorded in Pump and loop filter runs, sections 7 and 8.

## Before: PFD_F and CP_F as first closed

Design of commit 0cf46ff, run by the bench of commit 72e7497. Slope 3.78, 4.38 and 3.10 I_F at
tt, ss_hot and ff_cold, zero-error charge -1.11 to +1.68, -1.51 to +3.00 and -0.73 to +1.48 fC.

## Attempt 1: switch pairs handing over with both on, PFD_F's reset delayed

PFD_F's drivers were skewed so that each CP_F switch pair hands over with both switches on, and
its reset passes two slow inverters (Design failures, note 71). Commit 5d06096: slope 1.12, 1.13
and 1.09 I_F, met. Zero-error charge -0.47 to +0.91, -2.85 to -0.39 and -0.03 to +1.38 fC. It
failed because the hand-over charge of the two pairs no longer cancels, and in the overlap part
of a side's current goes into the dummy node.

## Attempt 2: PFD_F's evaluate stacks widened

The evaluate stacks were widened to 1.89/0.15 um and the arm pfets to 0.84/0.15 um, for the
static error under mismatch (commit 55138c4). Slope 1.02, 1.02 and 1.01 I_F. Zero-error charge
+0.04 to +1.59, +0.06 to +1.14 and -0.24 to +1.61 fC (ff_cold from 0.4 to 0.9 V). It failed
because the wider stacks moved the charge by +0.3 to +1.9 fC at 0.9 V.

## Attempt 3: the dn driver's pull-down narrowed

XMdon, the pull-down of PFD_F's dn driver, was narrowed from 2.52 to 1.26 um, so that dn falls
later and the dn pulse delivers more charge while each pair still hands over with both on
(commit d4e95c2, rerun on commit 39d07ea with the same figures to 0.01 fC). Slope 1.02, 1.02 and
1.01 I_F. Zero-error charge -1.25 to +0.62, -1.55 to -0.20 and -1.28 to +1.06 fC. The charge at
the loop's lock points (0.80 to 0.92 V) is +0.29, -0.20 and +0.79 fC. It failed because the charge
varies with vctl by 1.3 to 1.6 fC over the window at every corner, a hump with its top near
0.9 V, so no trim that is fixed over vctl brings the whole window within 0.25 fC.

## Best figure

Attempt 3, the design on main: -1.55 to +1.06 fC over 0.4 to 1.2 V and the three corners, with
the charge at the lock points within +-0.8 fC. The hump's cause was not found. A trim that follows
vctl (the replica amplifier steering a share of the dn pulse) was not tried.
