# redquad-dll: retime block runs

## 1. Lock-window samplers

rq_retime's `inwin` output tells the logic whether clk360's rising edge lies within delta_w of
clk0's. Two NAND arbiters decide which edge came first: one compares clk360 with clk0 delayed by
delta_w, the other clk0 with clk360 delayed by delta_w. A flop on a delayed clk0 edge takes both
results and holds inwin for the whole cycle, so the logic's two-flop synchroniser sees a clean
level.

Each tap feeds two matched branches of two inverters, both loaded with the same 2 x 2 um
cap_mim_m3_1. The slow branch has a 3.6 um res_high_po in series with its load, and delta_w is the
difference between the two branches. The R C product rises about 40 % at ss_hot and falls about
30 % at ff_cold (kit models at those corners). The minimum-size driver of each branch makes up for
most of the rise, because a series resistor adds less delay behind a weaker driver: in design-time
decks of the two branches alone (schematic, not kept), a longer driver moved delta_w at ss_hot down
against tt. Every tap still sees one minimum inverter, and the clk360 side carries a dummy for the
sample clock's branch, so the two compared paths are loaded alike.

## 2. Window at fixed offsets

The table below gives inwin with clk360 moved against clk0 by a fixed offset (positive: clk360
late), and delta_w bisected on each side. Run: `benches/retime_window.py CORNER --bisect 7`, the
script that `make retime-window` runs with 8 steps (600 MHz, 50 % duty, line delay T, clock edges
of 80 ps through 100 ohm, 80 fF on each tap, 7 steps over 0 to 60 ps, so 0.5 ps), netlist and
bench as at commit e6bbec6, schematic. inwin held its level over clk0's edges 3 to 5 in every case.

| corner | 0 ps | +15 ps | -15 ps | +40 ps | -40 ps | delta_w, clk360 late | delta_w, clk360 early |
|---|---|---|---|---|---|---|---|
| tt | 1 | 1 | 1 | 0 | 0 | 22.3 ps | 23.7 ps |
| ss_hot | 1 | 1 | 1 | 0 | 0 | 22.7 ps | 24.1 ps |
| ff_cold | 1 | 1 | 1 | 0 | 0 | 18.1 ps | 19.0 ps |

The window is about 1.4 ps wider on the early side at every corner. At ff_cold it is 18 to 19 ps,
below the 20 ps that was aimed at, because the R C product falls about 30 % there and the stronger
drivers no longer make up for it. Every corner stays below the 25 ps static-error limit and reads
+-15 ps as in window.

## 3. R3 and R6 after the change

`make r3r6 R3R6_CORNERS=tt` (benches/r3r6_retime.py, commit e6bbec6, schematic) gave every reading
that tests/test_r3r6_retime.py expects. It also reads inwin in every case, as listed in the table
below, at 45, 50 and 55 % duty alike.

| line delay | late | harm0, harm1 | inwin |
|---|---|---|---|
| 0.9 T | 0 | 0, 1 | 0 |
| T | 1 | 0, 1 | 1 |
| 1.1 T | 1 | 0, 1 | 0 |
| 2 T | 0 | 0, 0 | 1 |

With the line at T, inwin reads 0 at +40 and -40 ps. At 2 T inwin reads 1, since the edges line up
again, and the harmonic samplers reject that lock. pfd_en rises 489 ps after clk0's edge and falls
189 ps (clk0 stopped high) or 212 ps (stopped low) after pfd_req.

## 4. Power

The block draws 524 uW at tt, 600 MHz, line delay T (the same run, `power_uw`, schematic), against
251 uW for the block at commit 847c8ae, before the window samplers. The window samplers add about
0.27 mW, most of it the four branch loads and the arbiters switching every cycle. The block is over
its 0.15 mW share of the power budget, and was over it before the change.
