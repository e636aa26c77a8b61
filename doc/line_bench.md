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
   0.55 V in one transient a band, stage by stage (`meas/linedelay.py`). Each band's transient
   ends after the first step whose delay passes one period, since the slower steps cannot move
   its lock point. The band whose lock point lies nearest the middle of the control window is
   taken, and vctl starts there. The bands run from the slowest, band 3, down, and the sweep
   ends after the first band that passes one period at the fifth step (0.85 V) or a later one:
   that band locks at or below mid-window (0.95 V), and a faster band locks lower still, so it
   cannot lie nearer the middle. The bench reads the stop again from each band's waveforms,
   fails where a band was run after one that locks at or below mid-window or the sweep stopped
   after one that does not, and fails unless each band run is slower than the one below it at
   every step both read, the order on which the stop rests. A band that never passes one
   period, or loses its edges (band 3 at ss_hot, 700 MHz), stops nothing.
2. One transient for each input duty, in one process, so that both see the same mismatch
   sample, each with the duty loop from its reset state. vctl is held by an ideal switch until
   PFD_F is released, a quarter period after the ninth clk0 edge, while clk0 and clk360 are both
   high, so that each half of the PFD arms on its own clock. By then the line's edges from the
   operating point have settled (they do within six cycles). The first transient holds vctl at
   the start point of step 1, the second at the first one's mean vctl over its last period,
   since both inputs lock to the same point; with the 55 % input released from the start point
   as well, its first comparisons kicked vctl by about 34 mV and the fine loop took some 60
   cycles to come back. The last time point alone carries about a millivolt of the edges'
   ripple (1.2 mV at tt, 700 MHz, sample 5), which the fine loop then took about 40 cycles to
   undo. The bench fails where the deck reports no mean, or one outside the supply.

Each transient ends once it has settled. From cycle 28, and every four cycles after, the deck
compares the cycle means of vctl and of the four lane taps' duty with those 16 cycles earlier,
and ends the transient once vctl has moved by less than 0.2 ps of line delay (through the
sweep's gain) and the mean duty by less than 0.01 %. The first transient runs at most 200 cycles
and the second 120. The checks end five eighths of a period after a clk0 rising edge, an
eighth of a period from every lane tap's edge. The bench reads each stop again from the
waveforms, and where they do not bear it out (the deck's means come from ngspice's avg measure,
which runs past its window) it runs both transients again to their caps and reads the figures
there (Design failures, note 106). The second transient still needs its own settling: until the duty loop has corrected
the input, the line's delay depends on the input duty (at ff_cold, 400 MHz the 55 % input starts
about 22 ps off the first transient's lock point, overshoots by 3 ps at cycle 13, and stays
within 2 ps of its final value from about cycle 22). Each
runs with a step of at most a hundredth of a period, and at most 10 ps at ff_cold and 14.3 ps
(a hundredth of 700 MHz's period) at tt and ss_hot. At 15 ps, the 55 % input at ff_cold, 400 MHz
read the fine loop's error jumping by up to 3.5 ps from cycle to cycle while vctl stayed within
0.1 mV, and the run failed its settling check; at 10 ps that transient reads within 0.4 ps of
the same transient at 5 ps, and smoothly (lock deck of `signoff sim signoff/redquad.toml line
--corner ff_cold --at fin=400e6` run alone with each step, schematic). At tt and ss_hot the
14.3 ps step takes 28 % fewer time points than 10 ps and moves a spacing by up to 0.21 degree
(tt, 700 MHz, sample 20; doc/ci_time.md, section 11.9), the step's own numerical error, and each
duty by at most 0.012 %. The figures are read over the last 16 cycles. The run fails unless every lane
tap's duty has stayed within 0.1 % of its final value, and the fine loop's error within 2 ps of its final value,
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

The same mismatch run on the present design (`signoff sim signoff/redquad.toml line --corner tt
--samples 20`, commit 90f4635, 96 and 72-cycle transients, schematic) gives the table below. The
worst duty error is 1.48 % (sample 13), within the limit, after the duty detector's change of
Design failures, note 76. The worst spacing error is 6.93 degrees (sample 2), over the limit, and
the stretch row's 3 degrees is missed in 7 of 20 samples. The fine loop's static error spreads from
-33.5 to +13.2 ps, against -7.2 / -8.0 ps without mismatch (spacing 1.57 degrees, duty 0.19 %);
the offset without mismatch is the fine pump's charge at zero error (pending row
fine_charge_zero_error). The runs without mismatch at 400 MHz read 0.73 degrees and 0.57 % at
tt, 0.45 degrees and 0.77 % at ss_hot, and 0.18 degrees and 0.58 % at ff_cold, and ff_cold at
700 MHz 2.37 degrees and 0.52 % (static error -13.3 / -12.8 ps) (`--samples 0`, same commit).

| sample | spacing_error_deg | duty_error_pct | static error (ps) |
|---|---|---|---|
| 1 | 1.49 | 0.76 | -5.4 / -5.0 |
| 2 | 6.93 | 0.32 | -32.3 / -33.5 |
| 3 | 3.33 | 1.06 | -15.3 / -16.5 |
| 4 | 4.15 | 0.49 | -17.8 / -18.3 |
| 5 | 2.97 | 0.58 | -12.5 / -12.9 |
| 6 | 4.68 | 0.41 | -17.4 / -17.8 |
| 7 | 2.03 | 0.49 | -8.2 / -8.6 |
| 8 | 1.74 | 0.27 | -3.9 / -3.7 |
| 9 | 4.25 | 1.09 | -27.4 / -28.4 |
| 10 | 2.40 | 1.21 | -13.5 / -14.1 |
| 11 | 0.84 | 0.84 | -5.6 / -6.3 |
| 12 | 2.55 | 0.70 | +11.0 / +10.0 |
| 13 | 2.47 | 1.48 | -9.0 / -9.8 |
| 14 | 2.61 | 0.59 | -13.0 / -13.1 |
| 15 | 3.09 | 0.51 | -11.2 / -11.7 |
| 16 | 1.92 | 0.86 | -11.5 / -12.1 |
| 17 | 4.08 | 0.39 | -17.5 / -18.7 |
| 18 | 1.87 | 0.39 | +13.2 / +12.6 |
| 19 | 1.14 | 0.52 | -6.5 / -6.5 |
| 20 | 1.34 | 0.52 | +1.9 / +1.4 |

## 5. Duty detector

The duty detector (`spice/rq_dcd.spice`) has four pumps, one per lane clock, on a 1 pF
integrator. Each pump's current sources are steered to vduty or to a dump cascode and never
stop, so no charge from a source's drain reaches vduty. The sources are 75 and 93 um2 at a common
length. The p reference and the n mirror that feeds it are four units each, 300 and 360 um2 at
60 uA, since with the sources they set the offset under mismatch. The steering switches are
0.84/0.3 (n) and 1.68/0.3 (p): at each swap the node between a source and its switch pair moves
by the pair's threshold difference, and that charge lands on vduty.

The offset is the duty at which the detector's output current is zero, with four ideal 50 % clocks
at 700 MHz and vduty held at mid-supply (`python3 runs/dcd_offset.py --corner C --seeds S`,
schematic). The table below gives it, in % duty, for the detector of commit f1f4989, with mult written beside
every m (commit 0cf46ff), and for the present one (commit 90f4635). The present detector is
within the budget of 0.5 % at every corner without mismatch; under mismatch the worst of ten seeds
is 0.51 %. Its up sources are trimmed so that the taps' mean duty in the line bench is 50 % at tt,
so its offset with ideal clocks is not zero. In the line bench the detector settles within 40
cycles of dcc_en rising at every corner and sample, against its budget of 400.

| case | commit f1f4989 | commit 0cf46ff | commit 90f4635 |
|---|---|---|---|
| tt, no mismatch | -0.18 | | -0.03 |
| ss_hot, no mismatch | +0.34 | | +0.26 |
| ff_cold, no mismatch | -0.25 | | +0.08 |
| tt, seeds 1 to 10 | -0.73 to +0.42 (mean -0.06, sigma 0.39) | -0.73 to +0.43 (mean -0.07, sigma 0.42) | -0.33 to +0.51 (mean +0.05, sigma 0.28) |

## 6. Run time

The runs' cost, corner by corner and against the bench before each change, is recorded in
doc/ci_time.md, sections 11.3 and 11.9, and the CI runs' minutes by bench in section 11.10.

## 7. Static error under mismatch, block by block

The fine loop's static error under mismatch is set by PFD_F, and inside PFD_F by the two
evaluate stacks. The runs in this section draw the kit's mismatch in one group of devices at a
time, with every other device nominal, and read the static error of the line bench's lock
transient (`runs/mismatch_blocks.py`, `make mismatch-blocks` and `make mismatch-pfd`). The
groups of the first table were run as `make mismatch-blocks`, PFD_F's parts as `make mismatch-pfd`,
and the trials below with `--groups pfd --cell rq_pfd_f=FILE`, all with seeds 1 to 10 and two
ngspice runs at once.

Mismatch is confined by name. The header loads tt with MC_MM_SWITCH at 1 and a seed, as signoff
does for a mismatch sample. The run folder holds copies of the kit's device subcircuits under
names ending in `__nom`, in which MC_MM_SWITCH is replaced by 0, and every kit device outside the
group under test is pointed at its copy. The copies keep their AGAUSS calls, so each device draws
the same number for a given seed in every group, and the groups split up the draws of group all
(no device nominal). The runs of this section were made without signoff's `.spiceinit`
(`ngbehavior=hsa`), so their seed numbers are the tool's own and do not match the line bench's
samples; section 8 gives the tool with it.

A run is the line bench's lock transient at the 45 % input only: 60 cycles at 700 MHz, band and
start voltage from the bench's own sweep with every device nominal, and the static error read over
the last 16 cycles once the loop has settled within 2 ps. Each took 45 to 65 s on one core. The
groups are listed in the table below.

| group | devices with mismatch |
|---|---|
| all | every kit device in the deck |
| pfd | rq_pfd_f |
| pump | rq_cp_f |
| taps | rq_line_tap (the five tap buffers and the two dummies) |
| stages | rq_line_stg and the vctlp replica in rq_line |
| duty | rq_inbuf and rq_dcd |
| bias | rq_bias and rq_lf |
| loads | the lane loads and the bench's PFD and DCD input stand-ins |
| pfd_arm | XMupa2, XMupa3, XMuna1 and the dn half's copies |
| pfd_eval | XMupb, XMunb1, XMunb2 and the dn half's copies |
| pfd_stack | XMunb1, XMunb2, XMdnb1, XMdnb2 (within pfd_eval) |
| pfd_out | the transmission gates and the four drivers of each half |
| pfd_reset | XMrp1 to XMrp4, XMrpe, XMrn1, XMrn2, XMrne |

The table below gives the static error over seeds 1 to 10 at tt, 700 MHz (blocks of commit
0cf46ff, schematic). Sigma is taken with n - 1. Without mismatch the static error is +0.26 ps (the
loads group, whose devices barely move it).

| group | sigma (ps) | min (ps) | max (ps) | worst spacing (deg) |
|---|---|---|---|---|
| all | 13.19 | -17.15 | +24.19 | 5.49 |
| pfd | 13.83 | -20.08 | +25.18 | 4.68 |
| pump | 1.08 | -1.26 | +2.12 | 0.34 |
| taps | 0.17 | -0.06 | +0.44 | 2.27 |
| stages | 0.18 | -0.05 | +0.41 | 1.43 |
| duty | 0.20 | -0.04 | +0.41 | 0.23 |
| bias | 0.17 | +0.16 | +0.70 | 0.20 |
| loads | 0.01 | +0.24 | +0.26 | 0.20 |
| pfd_arm | 2.83 | -4.32 | +5.43 | 0.94 |
| pfd_eval | 12.09 | -16.50 | +19.57 | 3.64 |
| pfd_out | 3.68 | -3.06 | +8.01 | 1.43 |
| pfd_reset | 0.81 | -1.10 | +1.65 | 0.31 |
| pfd_stack | 12.11 | -16.38 | +19.95 | 3.71 |

PFD_F alone gives the spread of group all, seed by seed within 3 ps, and its parts add in squares
to 13.0 ps against its 13.8 ps. CP_F adds about 1 ps. The tap buffers and the stages move the
static error by under 0.5 ps, because the loop holds the buffered clk360 against the buffered clk0,
but on their own they set the inner intervals' spacing to 2.27 and 1.43 degrees at worst.

Most of PFD_F's share comes from the evaluate stacks, two 0.63/0.15 nfets in series that discharge
ub (or db) when the clock rises. For short, narrow nfets the kit multiplies its mismatch
coefficient of 3.36 mV um by a size factor, about 3.1 at 0.63/0.15 and 4.2 at 0.42/0.15, so these
are among the worst-matched devices in the IP. The kit's sigma of threshold voltage for PFD_F's
devices is given in the table below (pfets 5.86 mV um over the square root of the area).

| devices | W/L (um) | sigma Vt (mV) |
|---|---|---|
| XMrn1, XMrn2 (nfet) | 0.42/0.15 | 55.4 |
| XMunb1, XMunb2, XMdnb1, XMdnb2 (nfet) | 0.63/0.15 | 33.4 |
| XMuna1, XMdna1, XMrne, XMutgn, XMdtgn, XMuxn, XMdxn (nfet) | 0.84/0.15 | 24.3 |
| XMupa2, XMupa3, XMdpa2, XMdpa3, XMrpe (pfet) | 0.42/0.15 | 23.3 |
| XMutgp, XMdtgp (pfet) | 1.26/0.15 | 13.5 |
| XMupb, XMdpb (pfet) | 2.1/0.15 | 10.4 |
| stack at 1.89/0.15 (nfet) | 1.89/0.15 | 11.7 |
| arm at 0.84/0.15 (pfet) | 0.84/0.15 | 16.5 |

Two trial netlists of PFD_F, kept in the run folder only, were run over the same seeds (group pfd,
`--cell rq_pfd_f=FILE`), and each once more with the loads group alone (seeds 1 and 2) for its
offset without mismatch. Trial A widened the four stack devices to 1.89/0.15 and the four arm
pfets to 0.84/0.15, so that the heavier ua and da arm in the same time. Trial B also doubled the
width of the transmission gates and of the ux and dx inverters. Every other device was as at
commit 0cf46ff. The table below gives the results, with the spread taken about each netlist's own
offset.

| netlist | offset (ps) | sigma (ps) | spread about the offset (ps) |
|---|---|---|---|
| commit 0cf46ff | +0.26 | 13.83 | -20.3 to +24.9 |
| trial A | -20.1 | 4.74 | -3.0 to +12.1 |
| trial B | -34.5 | 4.34 | -4.1 to +9.1 |

The spread falls to a third with the stacks widened, and little more with the output stage. The
detector's balance moves with either, since it rests on the up and dn pulses' edges into CP_F's
unequal switch gates, so it must be set again for any resized detector.

To hold the static error within 10 ps over 20 samples with margin, its sigma must come to about
4 ps, since the worst of 20 normal draws lies near two sigma. At 700 MHz each picosecond of static
error adds 0.19 degrees to the interval from clk270 to the next clk0, so 4 ps of sigma leaves that
interval about 1.7 degrees at worst. The sizes in the table below are proposed for PFD_F and the
line bench's stand-ins, as trial A. Trial A's 4.74 ps is still above 4 ps. A further step, not run,
is the stacks at 2.52/0.15 (sigma Vt 9.4 mV).

| devices | now (um) | proposed (um) | reason |
|---|---|---|---|
| XMunb1, XMunb2, XMdnb1, XMdnb2 | 0.63/0.15 | 1.89/0.15 | sigma Vt 33 to 12 mV, and a faster ub fall: static error sigma 13.8 to 4.7 ps |
| XMupa2, XMupa3, XMdpa2, XMdpa3 | 0.42/0.15 | 0.84/0.15 | arm the added 2.5 fF on ua and da in the same time |
| XPd_n, XPd_p stand-ins in the line bench | 0.63/0.15, 0.42/0.15 | 1.89/0.15, 0.84/0.15 | clk90 to clk270 keep the load of a PFD_F input |

The cost is small. Each PFD_F input gains about 2 fF of gate (stack and arm) on clk0 and clk360,
and rq_core's dummy detectors put the same on clk90 to clk270, against about 95 fF on every tap.
The added gate area is about 1 um2. The inner intervals are set by the tap buffers and the stages
(2.27 and 1.43 degrees at worst, above), so a worst spacing near 3 degrees also needs the tap
buffers' first inverter matched better. That has not been run.

Trial A's sizes were then run on the repaired PFD_F of commit 55138c4 (skewed switch drivers and
delayed reset, Design failures, note 71), over the same seeds with one ngspice run at a time
(`runs/mismatch_blocks.py --corner tt --freq 700e6 --seeds 1-10 --jobs 1 --groups pfd`, cells
of commit 55138c4 with the four stack nfets and four arm pfets resized, schematic). The results
are given in the table below.

| netlist | mean (ps) | sigma (ps) | min (ps) | max (ps) | worst spacing (deg) |
|---|---|---|---|---|---|
| trial A on commit 55138c4 | -21.8 | 11.43 | -41.85 | +1.48 | 7.85 |
| trial A and XMdon at 1.26 um | -5.8 | 7.05 | -17.91 | +5.14 | 3.50 |

The sigma is 11.4 ps where trial A gave 4.7 ps on the PFD_F of commit 0cf46ff. The repair lowered
the fine pump's gain near lock from about 3.8 to 1.0 I_F, so a given charge error from mismatch
moves the static error about 3.5 times as far (Design failures, note 75). With the detector
balanced again by a narrower XMdon (Pump runs, section 8) the sigma falls to 7.05 ps, since the
lock point moves back near zero error. The second netlist is the design of commit d4e95c2, whose
line bench runs in CI.

## 8. Duty under mismatch, block by block

`runs/mismatch_blocks.py` writes signoff's `.spiceinit` (`ngbehavior=hsa`) into every run
folder, so its seed k draws what the line bench's sample k draws: with every device drawn (group
all), seed 13 gives clk270 at 48.520 %, as sample 13 of the line bench does. `make mismatch-duty`
runs sample 13's draws in one part at a time, at tt, 700 MHz, the 45 % input. The parts are listed
in the table below.

| group | devices with mismatch |
|---|---|
| stg_starve | each stage's starving devices and their bypasses (XMns, XMps, XMnb) |
| stg_switch | each stage's inverter switches (XMnw, XMpw) |
| stg_band | each stage's MIM units and band switches |
| stg_dummy | each stage's dummy load devices |
| replica | the vctlp replica in rq_line |
| inbuf | rq_inbuf |
| dcd_ref | rq_dcd's references and cascode bias |
| dcd_src | rq_dcd's sources and their cascodes |
| dcd_sw | rq_dcd's clock inverters and steering switches |
| dcd_inv | rq_dcd's clock inverters (within dcd_sw) |
| dcd_steer | rq_dcd's steering switches (within dcd_sw) |

The table below gives each tap's duty in % for the detector before the change of Design failures,
note 76 (blocks of commit 53d1021) and after it (commit 90f4635), schematic. "none" is the
line bench's run without mismatch. A group's effect is its change from "none".

| group | clk0 | clk90 | clk180 | clk270 | mean change | clk270 change |
|---|---|---|---|---|---|---|
| none, commit 53d1021 | 49.84 | 49.77 | 49.64 | 49.49 | | |
| dcd_ref, commit 53d1021 | | | | | -0.58 | |
| dcd_sw, commit 53d1021 | | | | | -0.29 | |
| dcd_inv, commit 53d1021 | | | | | -0.07 | |
| stg_switch, commit 53d1021 | | | | | | -0.61 |
| stg_starve, commit 53d1021 | | | | | | -0.28 |
| all, commit 53d1021 | | | | 47.55 | | -1.94 |
| none | 50.04 | 50.00 | 49.91 | 49.81 | | |
| all | 50.29 | 50.42 | 49.46 | 48.52 | -0.26 | -1.29 |
| stg_starve | 50.16 | 50.15 | 49.91 | 49.54 | +0.00 | -0.26 |
| stg_switch | 50.44 | 50.32 | 49.81 | 49.20 | +0.00 | -0.61 |
| stg_band | 50.04 | 50.00 | 49.91 | 49.81 | +0.00 | +0.00 |
| stg_dummy | 50.03 | 50.00 | 49.91 | 49.82 | +0.00 | +0.01 |
| replica | 50.04 | 50.00 | 49.91 | 49.81 | +0.00 | +0.00 |
| inbuf | 50.03 | 50.01 | 49.91 | 49.80 | +0.00 | -0.00 |
| dcd_ref | 49.82 | 49.75 | 49.62 | 49.46 | -0.28 | -0.34 |
| dcd_src | 50.10 | 50.08 | 49.99 | 49.90 | +0.08 | +0.10 |
| dcd_sw | 49.99 | 49.95 | 49.84 | 49.73 | -0.06 | -0.08 |
| dcd_inv | 49.97 | 49.93 | 49.82 | 49.70 | -0.08 | -0.10 |
| dcd_steer | 50.05 | 50.02 | 49.93 | 49.83 | +0.02 | +0.03 |

Before the change, the detector's offset without mismatch (-0.31 % of mean duty), its
references and its steering switches moved every tap together by about 1.2 %, and the stages'
inverter switches and starving devices took clk270 a further 0.9 % down. The detector's share is
now about a third of that (0.40 %), and the stages' share is unchanged: it is clk270's alone, since the
detector corrects the taps' mean and the stages set each tap's departure from it. Sample 13's
worst tap is 1.48 % from 50 % (the mismatch run of section 4's last paragraph).


## 9. The lock window at the lock point

The figure in_window (rows lock_window and lock_window_mismatch) comes from rq_retime's
transistor lock-window samplers. The lock deck loads each of the five taps with rq_retime's input
gates, as rq_core does, and each settled lock transient's taps are then replayed into rq_retime
(`retime_deck`): every time point that the lock run wrote, less the runs at a rail (which halves the deck but not its time), from a quarter
period before the clk0 edge three cycles ahead of the reads to the transient's end; pfd_req high,
the coarse pump's requests and clr low, as in lock. inwin is read at the last eight clk0 edges
(meas/window.py), each holding the flop's decision of the cycle before, inside the sixteen cycles
over which the fine loop has settled within 2 ps. in_window is 1 only where every read of both
inputs is in window; a read between the logic levels (20 and 80 % of vdd) fails the run.

rq_retime sits in its own deck because in the lock deck it cost more than the lock run itself:
the line bench at tt, 700 MHz took 127 s of user time with the block in both lock transients
against 73 s without it (one run alone on the eight-core machine, commit 439b4a3 and its change,
extracted line). Each replay costs about 1.1 s a cycle at tt, and about 6 s to load the kit's models,
so the reads are eight cycles. The six points without mismatch (tt, ss_hot and ff_cold at 400 and
700 MHz, `signoff sim signoff/redquad.toml line --corner C --samples 0 --at fin=F`, commit
36fd26d, extracted line) read in_window 1 for both inputs, with the replays taking 25 to 36 s of
the run. The spacings moved by at most 0.035 degrees (tt, 700 MHz: 1.0155 against 1.0239; ss_hot
1.8111 against 1.8147; ff_cold 2.1669 against 2.1701), 0.7 % of the limit, with the taps'
added input gates.
