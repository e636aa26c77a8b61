# lock_window_mismatch

The row reads in_window on the line bench's 20 mismatch samples at tt, 700 MHz: rq_retime's
lock-window samplers, on the taps of each locked input (45 % and 55 %), must read in window at
each of the last eight clk0 edges. A part that never reads in window never declares lock (design
review, fourth review, H5). The window holds only where the fine loop's static error lies within
delta_w of zero, less the samplers' own offset.

## Attempt 1: the design as built

In the CI run of commit 36fd26d (doc/ci_time.md, section 12, extracted line) in_window reads 0
for both inputs at 6 of the 20 samples: samples 1, 12, 16 and 18 lock at +22.6, -60.2, -37.3 and
-15.2 ps, beyond or near delta_w (15.8 to 23.6 ps over corners and crossings, doc/retime_runs.md
section 5), and samples 7 and 11 at only -6.7 and +8.2 to +10.1 ps, which the samplers' own offset
(below) takes out of window. The other 14 read in window at every read. What sets it: the fine pump's current
and charge mismatch held over a both-on pulse of about 400 ps, and PFD_F's path mismatch
(doc/attempts/spacing_mismatch.md, section on the extracted line).

## Attempt 2: a short both-on pulse (trial)

PFD_F with its reset delay taken out (doc/attempts/spacing_mismatch.md, attempt 4): seeds 1, 12
and 16 of runs/mismatch_blocks.py read +1.35, -5.33 and -14.54 ps (tt, 700 MHz, extracted line),
all within 15.8 ps, but the fine pump's charge per ps rose to 1.65 I_F against 0.8 to 1.3, so the
trial was not carried to sign-off, and in_window was not run on it.

## What else sets the floor

The samplers' own offset, over 20 mismatch samples of rq_retime at tt_rc_low (the corner of least
delta_w), is -3.86 ps mean and 7.92 ps one sigma (3 sigma 23.8 ps against 3 ps), with seeds 11 and
13 out of window even at zero static error (whole windows at -37.5 to -5.7 and -23.0 to -11.8 ps;
runs/retime_offset.py, schematic, a run kept off the main line). The window's branches, arbiters
and sample-clock chain are at or near minimum area. So even a fine loop with no static error leaves
parts that never declare lock, until the samplers are sized for matching; and delta_w's spread of
15.8 to 23.6 ps over corners and crossings comes from res_high_po's sheet (13.8 % each way with the
passives' corner) and the transistors (0.85 to 1.36 of tt with the passives held), which no
resistor length alone can bring within 20 to 25 ps.
