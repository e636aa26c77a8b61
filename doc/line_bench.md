# redquad-dll: tap spacing and duty cycle

## 1. Design

The four lane clocks are spaced by the delay line, which the fine loop locks to one period, and
their duty cycle is held at 50 % by the duty loop. Both loops run on transistors in the line bench
(`benches/line.py`, bench `line`), so the spacing carries the fine loop's static error (R5) and the
duty carries the duty detector's offset. The bench holds the input buffer with S0, the line, the
five tap buffers, PFD_F, CP_F, the loop capacitor, the duty detector and the bias, each as the
schematic of its block. Every tap buffer drives one lane's load (four sampler gates and 60 fF of
wire), one PFD_F input and one DCD input, as in `rq_core`. On clk90 to clk270 the PFD_F input is
stood for by its two gates, and clk360 carries `rq_core`'s copy of a DCD input. PFD_C and rq_retime
load every tap alike and are left out.

The input is a 45 % or a 55 % clock with 80 ps edges through 100 ohm. The duty loop starts from
its reset state: dcc_en is held low for four cycles, in which the detector's hold sets vduty,
and then rises.

## 2. Operation

A run at one corner, frequency and mismatch sample takes two ngspice processes.

1. The line's delay against vctl is measured in each band, with vctl stepped down from 1.35 to
   0.55 V in one transient a band, stage by stage (`meas/linedelay.py`). The band whose lock
   point lies nearest the middle of the control window is taken, and vctl starts there.
2. One transient for each input duty, in one process, so that both see the same mismatch
   sample. PFD_F is released a quarter period after a clk0 edge, while clk0 and clk360 are both
   high, so that each half of the PFD arms on its own clock.

Each transient runs 60 cycles at 700 MHz and 72 below (where the fine loop at ff_cold drifts
longest), with a step of at most 15 ps and at most a hundredth of a period.
The figures are read over the last 16 cycles. The run fails unless every lane tap's duty has stayed
within 0.1 % of its final value, and the fine loop's error within 2 ps of its final value,
before those 16 cycles, and unless the duty loop settled within its budget of 400 cycles.

## 3. Figures

The bench prints the figures in the table below; everything else that it prints is a
diagnostic (static error, spacing of each interval, duty of each tap, settling, band and vctl).

| figure | definition |
|---|---|
| spacing_error_deg | worst departure from 90 degrees of the mean rising-edge intervals clk0 to clk90, clk90 to clk180, clk180 to clk270, clk270 to the next clk0, and clk270 to clk360, over both inputs |
| duty_error_pct | worst distance from 50 % of the mean duty of clk0, clk90, clk180 and clk270, over both inputs |

The interval from clk270 to the next clk0 is the one that the lanes see after clk270, and it
carries the static error. Each tap's edge is paired with the latest edge of the tap before it.
With mismatch off, the worst spacing in picoseconds is the systematic error of R4.

## 4. Results

Every figure in this section is from the schematic. The table below gives each corner's run
without mismatch, the worst of the two inputs, and the fine loop's static error (clk360 against
clk0 plus one period) for the 45 % and the 55 % input. The tt runs are those of the mismatch run
below (`signoff sim signoff/redquad.toml line --corner tt --samples 20`, commit f1f4989); the
ss_hot and ff_cold runs are `signoff sim signoff/redquad.toml line --corner ss_hot,ff_cold
--samples 0` at commit f0c5fca, whose bench ran 64 cycles a transient instead of 72.

| corner | fin (MHz) | spacing_error_deg | duty_error_pct | static error (ps) | band |
|---|---|---|---|---|---|
| tt | 400 | 0.39 | 0.21 | -0.5 / -0.6 | 3 |
| tt | 700 | 0.29 | 0.46 | -0.3 / -0.4 | 1 |
| ss_hot | 400 | 0.33 | 0.42 | -1.0 / -0.9 | 1 |
| ss_hot | 700 | 1.49 | 0.57 | -7.8 / -8.3 | 1 |
| ff_cold | 400 | 0.44 | 0.18 | +2.8 / +2.9 | 3 |
| ff_cold | 700 | 0.36 | 0.35 | -1.1 / -0.9 | 2 |

The limits are 5 degrees and 2 %. At 700 MHz with mismatch off, the worst spacing is 1.2 ps at
tt and 1.4 ps at ff_cold, within R4's 2 ps. At ss_hot it is 5.9 ps, of which the fine loop's
static error of -8 ps accounts for most: the line locks near the top of band 1's window there,
where its gain is least, and the interval from clk270 to the next clk0 carries three quarters of
that error.

A rerun of ss_hot and ff_cold at commit af77518, on a line resized since, gave 0.89 degrees and 0.52
% at ss_hot, 700 MHz (static error -5.3 ps), 0.47 degrees and 0.58 % at ss_hot, 400 MHz, and 0.35
degrees and 0.32 % at ff_cold, 700 MHz. At ff_cold, 400 MHz it stopped as not settled, since the
fine loop's error moves by about 1.3 ps from cycle to cycle there, over the bench's tolerance of 1
ps at the time. With a tolerance of 2 ps (commit 398325b) the same case reads 0.42 degrees and 0.18
%, but the fine loop settles only at cycle 48 of the 50 that the 55 % input leaves it, so that case
has little margin.

The mismatch run draws 20 samples at tt, 700 MHz (the same run, commit f1f4989). The worst duty
error is 1.48 % (sample 4), within the limit. The worst spacing error is 6.47 degrees (sample 5),
over the limit of 5 degrees, and the stretch row's 3 degrees is missed in 4 of 20 samples. The fine
loop's static error spreads from -29 to +25 ps over the samples, against 0.3 ps without mismatch.
The loop holds clk360 against clk0, so this error comes from PFD_F and CP_F, and with equal stages
the interval from clk270 to the next clk0 takes three quarters of it; in sample 5 the stage
intervals alone are within 2.8 degrees. The table below lists the samples.

| sample | spacing_error_deg | duty_error_pct | static error (ps) |
|---|---|---|---|
| 1 | 2.15 | 0.61 | +5.7 / +5.5 |
| 2 | 2.16 | 0.59 | +11.6 / +12.0 |
| 3 | 1.27 | 0.42 | -6.0 / -6.2 |
| 4 | 4.63 | 1.48 | +20.5 / +20.2 |
| 5 | 6.47 | 1.17 | -28.9 / -29.2 |
| 6 | 1.78 | 0.85 | +7.6 / +7.9 |
| 7 | 1.86 | 0.86 | +3.9 / +3.7 |
| 8 | 1.68 | 0.76 | -5.8 / -5.7 |
| 9 | 0.68 | 0.89 | -0.6 / -0.7 |
| 10 | 1.58 | 0.29 | -6.6 / -6.5 |
| 11 | 2.25 | 0.85 | -9.6 / -9.9 |
| 12 | 2.73 | 0.64 | -8.0 / -7.7 |
| 13 | 3.21 | 0.56 | +25.0 / +24.9 |
| 14 | 2.62 | 0.73 | -7.0 / -6.8 |
| 15 | 1.66 | 0.97 | -9.1 / -9.3 |
| 16 | 1.75 | 0.46 | +3.4 / +3.3 |
| 17 | 2.54 | 0.81 | -16.6 / -16.8 |
| 18 | 1.45 | 0.88 | -3.7 / -3.7 |
| 19 | 1.21 | 0.91 | -7.3 / -7.2 |
| 20 | 3.01 | 1.15 | -13.3 / -13.3 |

## 5. Duty detector

The duty detector (`spice/rq_dcd.spice`) has four pumps, one per lane clock, on a 1 pF
integrator. Each pump's current sources are steered to vduty or to a dump cascode and never
stop, so no charge from a source's drain reaches vduty. The mirror references and the sources
are 50 to 92 um2 at a common length, since their mismatch set the offset.

The offset is the duty at which the detector's output current is zero, with four ideal 50 % clocks
at 700 MHz and vduty held at mid-supply. The table below gives it at the three corners and over ten
mismatch seeds at tt (`python3 tools/dcd_offset.py --corner C --seeds S` on the blocks of commit
f1f4989, schematic). Without mismatch it is within the budget of 0.5 % at every corner. Under
mismatch the worst of the ten seeds is 0.73 %, over that budget, though the duty_mismatch row is
met; the first detector spread about 1.2 % (one sigma, design failure 51). In the line bench the
detector settles within 40 cycles of dcc_en rising at every corner and sample, against its budget of
400.

| case | offset (% duty) |
|---|---|
| tt, no mismatch | -0.18 |
| ss_hot, no mismatch | +0.34 |
| ff_cold, no mismatch | -0.25 |
| tt, seeds 1 to 10 | -0.73 to +0.42 (mean -0.06, sigma 0.39) |

## 6. Run time

A run takes two ngspice processes on one core: the sweep, about a fifth of the time, and the two
transients. On this machine, with all eight cores busy (load average about 12), a run took 126 to
577 s, median 411 s, with the mismatch run's three at a time. That is about 180 core-minutes for the
26 runs that the rows need in CI (three corners at 400 and 700 MHz, and 20 mismatch samples at tt
and 700 MHz), the whole of CI's allowance. The runs made while the machine was less busy took 126 to
230 s (the ss_hot and ff_cold runs at 700 MHz in section 4), so a quiet core should need about half
of it; that is not measured.
