# redquad-dll: retime block runs

## 1. Lock-window samplers

rq_retime's `inwin` output tells the logic whether clk360's rising edge lies within delta_w of
clk0's. Two NAND arbiters decide which edge came first: one compares clk360 with clk0 delayed by
delta_w, the other clk0 with clk360 delayed by delta_w. A flop on a delayed clk0 edge takes both
results and holds inwin for the whole cycle, so the logic's two-flop synchroniser sees a clean
level.

Each tap feeds two matched branches of two inverters, each branch's inner node loaded with the
gates of two 0.84/1.68 um inverters. The slow branch has a 3.8 um res_high_po in series with that
load, and delta_w is the difference between the two branches. The loads are gates, not MIM, so
only the resistor moves with the passives' corner (about 15 % each way), and the minimum-size
drivers make up for most of the transistors' spread, because a series resistor adds less delay
behind a weaker driver. Every tap still sees one minimum inverter, and the clk360 side carries a
dummy for the sample clock's branch, so the two compared paths are loaded alike.

## 2. Window at fixed offsets

The table below gives inwin with clk360 moved against clk0 by a fixed offset (positive: clk360
late), and delta_w bisected on each side, at the three corners and at the four crossings
(redquad-dll: corner crossings, section 1). Run: `runs/retime_window.py CORNER --bisect 6`, the
script that `make retime-window` runs with 8 steps (600 MHz, 50 % duty, line delay T, clock edges
of 80 ps through 100 ohm, 80 fF on each tap, 6 steps over 0 to 60 ps, so 0.9 ps), schematic, with
the netlist of commit 7e66667 less its catcher change, which does not touch the window. inwin held
its level over clk0's edges 3 to 5 in every case.

| corner | 0 ps | +15 ps | -15 ps | +40 ps | -40 ps | delta_w, clk360 late | delta_w, clk360 early |
|---|---|---|---|---|---|---|---|
| tt | 1 | 1 | 1 | 0 | 0 | 23.0 ps | 23.9 ps |
| ss_hot | 1 | 1 | 1 | 0 | 0 | 23.0 ps | 23.9 ps |
| ff_cold | 1 | 1 | 1 | 0 | 0 | 20.2 ps | 21.1 ps |
| ss_cold | 1 | 1 | 1 | 0 | 0 | 24.8 ps | 25.8 ps |
| ff_hot | 1 | 1 | 1 | 0 | 0 | 24.8 ps | 26.7 ps |
| tt_rc_low | 1 | 1 | 1 | 0 | 0 | 18.3 ps | 19.2 ps |
| tt_rc_high | 1 | 1 | 1 | 0 | 0 | 26.7 ps | 27.7 ps |

With eight bisection steps on commit 39d07ea (rq_retime unchanged, schematic) delta_w is 22.62
and 23.79 ps at tt and at ss_hot, 20.04 and 20.98 ps at ff_cold, 24.73 and 25.66 ps at ss_cold,
24.96 and 26.84 ps at ff_hot and 26.60 and 28.01 ps at tt_rc_high (late, early). tt_rc_low was not
rerun.

At the three corners delta_w is 20 to 24 ps. At the crossings it spreads from 18 to 28 ps, mostly
with the resistor's corner, and exceeds the 25 ps static-error limit at ss_cold and ff_hot on the
early side and at tt_rc_high on both sides. There a lasting error of 26 to 28 ps would still read
in window. A lasting 40 ps error reads out of window everywhere. The window is about 1 to 2 ps
wider on the early side at every corner.

The first version loaded each branch with a 2 x 2 um MIM and a 3.6 um resistor. Its capacitance
moved with the passives as the resistor does, and the same runs gave 18.1 to 24.1 ps at the three
corners and 16.6 to 29.8 ps at ss_cold, ff_hot and tt_rc_low (commit e6bbec6).

## 3. R3, R6 and the catchers

`runs/r3r6_retime.py tt -j 1` (commit 7e66667, schematic) gave every reading that
tests/test_r3r6_retime.py expects. It also reads inwin in every case, as listed in the table
below, at 45, 50 and 55 % duty alike.

| line delay | late | harm0, harm1 | inwin |
|---|---|---|---|
| 0.9 T | 0 | 0, 1 | 0 |
| T | 1 | 0, 1 | 1 |
| 1.1 T | 1 | 0, 1 | 0 |
| 2 T | 0 | 0, 0 | 1 |

With the line at T, inwin reads 0 at +40 and -40 ps. At 2 T inwin reads 1, since the edges line up
again, and the harmonic samplers reject that lock. The coarse-activity catchers' case (20 ps pulses
and held levels against clr) gave the expected readings at all seven corners of section 2, with the
catch 113 to 230 ps after the pulse.

## 4. Power

The block draws 548 uW at tt, 600 MHz, line delay T (`power_uw` of the run in section 3,
schematic), against 251 uW for the block before the window samplers (commit 847c8ae). The window
samplers add about 0.3 mW, most of it the four branch loads and the arbiters switching every
cycle. The block is over its 0.15 mW share of the power budget, and was over it before the change.

## 5. Window resistors at 3.2 um

The window resistors XRWS0 and XRWS4 were shortened from 3.8 to 3.2 um, so that delta_w stays
under the 25 ps static-error limit at every crossing (Design failures, note 94). The table below
gives `runs/retime_window.py CORNER` (bisect 8, conditions of section 2) on the design of
commit 62bd324, schematic (run on commit d7e7114 with the same change). inwin read 1 at 0 and +-15 ps and 0 at +-40 ps at
every corner, and every clean run read 1.

| corner | delta_w, clk360 late | delta_w, clk360 early |
|---|---|---|
| tt | 19.10 ps | 20.04 ps |
| ss_hot | 19.10 ps | 20.27 ps |
| ff_cold | 16.99 ps | 17.93 ps |
| ss_cold | 21.45 ps | 22.15 ps |
| ff_hot | 20.98 ps | 22.62 ps |
| tt_rc_low | 15.82 ps | 16.52 ps |
| tt_rc_high | 22.62 ps | 23.55 ps |

The narrowest window, 15.82 ps at tt_rc_low, is wider than the loop's largest static error at
the three corners, 11.29 ps at ff_cold (loop bench, CI run of commit 064e30d, extracted line).
