# redquad-dll: whole-loop runs

## 1. The loop bench

The loop bench (`benches/loop.py`, bench `loop` of `signoff/redquad.toml`) runs the whole IP on
transistors with the logic co-simulated through d_cosim, at 600 MHz, from a control voltage 90
degrees short of lock. It makes three ngspice runs at each corner, one after the other.

1. The line run measures the delay of INBUF and the line (S0 to S4 and the tap buffers) against vctl in
   every band. vctl steps down from 1.4 V to 0.55 V in one transient a band (1.4, 1.25, 1.1, 1.0,
   0.9, 0.8, 0.75, 0.7, 0.65 and 0.55 V), six cycles a step, and the delay is read stage by stage
   over the last three cycles of each step,
   each tap's edge against the latest edge of the tap before it. A step counts only where every
   tap passed every settled edge. The bench takes the band whose lock point lies nearest the
   middle of the control window with the point 90 degrees short also inside it. The window runs
   from 0.55 V to rq_bias's v_hi, read from an operating point of rq_bias at the corner.
2. The law run holds vctl with a source and measures the fine and coarse pump currents (I_F, I_C)
   by operating points, and the whole capacitance on vctl (C_total) from a 0.2 V ramp while the
   line runs, in the chosen band.
3. The loop run starts with vctl set by `.ic` to the point 90 degrees short, the logic in warm
   start with the band forced, and runs for a fixed count of reference cycles at a maximum step of
   T/100 (T/200 until commit 99eaf47, CI's cost, section 11). The deck drives the power-on reset of the divider and the logic. rstb starts high, is
   pulled low at 1 ns and is released at 5 ns, so the logic sees a falling edge. The logic's
   d_cosim wrapper (`rtl/rq_ctl_cosim.sv`) holds no timed event of its own, because ngspice can
   step back behind Icarus, which cannot roll back.

The bench prints the figures of the limits and the diagnostics in the table below.

| figure | meaning |
|---|---|
| `locked` | 1 when the logic declared lock once, never lost it, and held it through the last 48 cycles |
| `settle_cycles` | cycles from release until the error stays within 10 ps of its final value |
| `overshoot_pct` | largest excursion past the final value, in % of the initial error |
| `static_error_ps` | mean error of the last 48 cycles, clk360 against clk0 |
| `dj_pp_ps` | TIE of clk90 over the last 48 cycles against the reference period, each edge type with its own offset removed, the worse of the two |
| `power_mw` | supply power over the last 48 cycles |
| `coarse_off_step_ps` | mean error over four cycles after coarse_en falls at lock, minus four cycles before |
| `vctl_fall_5_mv` | vctl's fall over the first five cycles after the PFDs are released |
| `vctl_fall_5_law_mv` | the same by the pump law from the run's own errors, dV = (I_F abs(e) + I_C max(abs(e) - Td, 0)) / C_total a cycle |
| `law_i_f_ua`, `law_i_c_ua`, `law_c_total_pf` | the law run's figures |
| `law_td_ps` | Td of threshold code 0, as stated in the bench: 68 ps at tt, 87 ps at ss_hot and 52 ps at ff_cold through PFD_C and LOCKCTL (`make r1`, schematic) |

Every figure of the bench is from the schematic: transistor netlists with estimated wire loads.

## 2. Runs

The runs are listed in the order they were made. Each names its bench or command, its corner and
its commit.

### 2.1 Baseline on the first loop

`signoff sim signoff/redquad.toml loop --corner tt,ss_hot,ff_cold` on commit 4d0a46e (schematic).
No figure came out of it.

| corner | result |
|---|---|
| tt | not finished within the bench's 30-minute limit (the machine ran about nine processes on eight cores) |
| ss_hot | failed in the line run with no band: the old line run paired the third edge of clk0 with the third edge of clk360 and read 2.8 to 4.8 ns where the line had swallowed a start-up pulse (review F1) |
| ff_cold | not finished within the bench's 30-minute limit |

The same line run at tt read band 1 as 8889, 3554 and 1541 ps at 0.65, 0.8 and 0.95 V, where the
stage-by-stage line run on the same netlist reads 2222, 1884 and 1542 ps, so the old readings below
0.9 V were a period long. At ss_hot the stage-by-stage line run on that netlist reads band 0 as
1663, 1368, 1228, 1155 and 1112 ps from 0.8 to 1.4 V and loses edges at 0.65 V and below. The lock
point (1667 ps) then lies just under 0.8 V, on the edge of the region where edges are lost, so the
bench still finds no band there; the line's resize is to move it up the window.

### 2.2 New logic and fine pump, first line

`python3 runs/loop_dev.py --all-transistors` at tt, ss_hot and ff_cold on commit 794ef91: the full
logic (inwin held high, since rq_core did not yet bring it out), the fine pump with its faster
replica, the first coarse pump and the first line; the design-time corner header, 280 cycles.
Schematic. The tt and ff_cold runs gave the figures in the table below.

| figure | tt | ff_cold |
|---|---|---|
| band | 1 | 2 |
| locked | 1 (lock at cycle 205 of 280) | 1 (lock at cycle 205) |
| settle_cycles | 29 | 29 |
| overshoot_pct | 0.67 | 0.26 |
| static_error_ps | 1.46 (signed -1.46) | 2.08 (signed +2.08) |
| dj_pp_ps | 0.60 | 0.79 |
| power_mw | 4.45 | 5.17 |
| coarse_off_step_ps | 0.04 | 0.05 |
| vctl_fall_5_mv | 90.8 | 56.5 |
| vctl_fall_5_law_mv | 306 | 278 |
| law run: I_F, I_C, C_total | 87.4 uA, 345 uA, 2.48 pF | 70.6 uA, 278 uA, 2.34 pF |

At tt the PFDs were released at cycle 38, the last coarse pulse came at cycle 62, and lock
followed 143 cycles later, the lock detector's 16 clk_ctl cycles of quiet and its synchronisers.
vctl fell at a third (tt) and a fifth (ff_cold) of the law's rate over the first five cycles: the
coarse pump of this commit starts unbiased (review F7). The ff_cold settle of 85 cycles on the
first loop is 29 here, with the faster replica of the fine pump (review F2). At ss_hot the line run found no band (section 2.3).

### 2.3 The resized line at ss_hot

The line run alone at ss_hot on commit 330c73e (the resized line, with the guard voltage), design
header, schematic, with vctl steps of 0.15 V and then of 0.05 V at the slow end, gave the delays
below (ps, every settled edge passed; lost where some tap passed none).

| vctl (V) | 1.4 | 1.2 | 1.0 | 0.9 | 0.85 | 0.8 | 0.75 | 0.7 | 0.65 | 0.6 |
|---|---|---|---|---|---|---|---|---|---|---|
| band 0 | 827 | 876 | 993 | 1121 | 1226 | 1362 | 1537 | 1749 | lost | lost |
| band 1 | 1357 | 1448 | 1662 | 1912 | lost | lost | lost | lost | lost | lost |

At 600 MHz (1667 ps) band 0 locks at 0.72 V, 70 mV above the step where clk270 and clk360 stop
(0.65 V), and starts 90 degrees short at 0.84 V. Band 1 locks at 1.0 V, near the middle of the
window, but cannot start 90 degrees short inside it: its shortest delay, 1357 ps at 1.4 V, is
longer than 0.75 T (1250 ps). With 0.15 V steps the bench saw no complete step between the lock
point and the lossy region and found no band, so the line run now steps 50 mV apart below 0.8 V.

Note for the line: at ss_hot, 600 MHz sits at the slow end of band 0, 70 mV from the region
that loses edges (review F5), and band 1 is too slow at the top of the window for the 90 degree
start. A line whose band 0 reaches 1667 ps nearer the middle of the window, or whose band 1
reaches 1250 ps inside it, would give the loop rows at ss_hot margin.

### 2.4 ss_hot on the resized line

`python3 runs/loop_dev.py --corner ss_hot --all-transistors` on commit f55a64e (the resized line,
the coarse pump kept biased, the pumps' first band scaling), design header, 280 cycles, schematic.
The bench took band 0, lock at 0.72 V and start at 0.85 V.

| figure | ss_hot |
|---|---|
| locked | 1 (lock at cycle 180, 100 cycles in lock) |
| settle_cycles | 31 |
| overshoot_pct | 42.6 |
| static_error_ps | 0.22 |
| dj_pp_ps | 0.16 |
| power_mw | 5.31 |
| coarse_off_step_ps | -0.05 |
| vctl_fall_5_mv | 199, against 216 by the law (I_F 119 uA, I_C 476 uA, C_total 2.43 pF, Td 87 ps) |

The error rings with a period of about eight cycles: -456, -384, -109, +74, +195, +175, -13,
-180, -142, -37, +71, +134 ps and so on, decaying by about 0.7 each half period, the coarse pump
firing on both sides until cycle 13. vctl falls from 0.855 V to 0.645 V in three cycles, below
the step where the line stops passing edges at this corner, before coming back to 0.70 V. The
lock point sits where band 0 is steepest (about -4.2 ns/V between 0.70 and 0.75 V), so the fine
gain there is about 0.21 and the coarse gain about 0.83, and with the line's vctlp lag the
loop rings. The coarse pump now follows the law over the first five cycles (199 against 216 mV),
where the first coarse pump gave a third of it (review F7).

Note for the line and the pumps: at ss_hot, 600 MHz locks at the steep foot of band 0, and the
coarse-to-fine overshoot is twice the limit. Moving 600 MHz up band 0's curve (the line), or
scaling the pump currents on the gain at the lock point rather than on the band (the pumps),
would remove it.

### 2.5 The control window's top at the corner

`signoff sim signoff/redquad.toml loop --corner ss_hot` on commit a9ea7b6 (the pumps rescaled on
the resized line) failed in the line run: band 0 passed no edge at 0.7 V and below and read
1614 ps at 0.75 V, so its lock point (1667 ps) lay in the lossy region, and band 1, which locks at
0.94 V, reaches 1250 ps (90 degrees short) only at 1.38 V, above the bench's fixed window top of
1.35 V. The window's top is rq_bias's v_hi, which an operating point of rq_bias alone puts at
1.476 V at tt, 1.426 V at ss_hot and 1.446 V at ff_cold (commit a9ea7b6, design header,
schematic). The bench now takes the window as 0.55 V to v_hi at the corner, from an operating
point of rq_bias before the line run. On the same line run it takes band 1 at ss_hot (lock
0.944 V, start 1.382 V) and keeps band 1 at tt (lock 0.805 V, start 0.941 V).

### 2.6 tt on the rescaled pumps

`signoff sim signoff/redquad.toml loop --corner tt` on commit a9ea7b6 (pumps rescaled on the
resized line: I_F 90 uA at band 0, I_C = 4 I_F), signoff's corner header, 264 cycles, schematic.
The bench took band 1, lock at 0.805 V and start at 0.941 V. The window's top was still fixed at
1.35 V in this commit; on the same line run the v_hi window keeps band 1 and both points
(section 2.5). The lock transient is plotted in `doc/lock_tt.png` (`doc/plot_lock.py`, from this
run).

| figure | tt | limit |
|---|---|---|
| locked | 1 (lock at 300 ns, 84 cycles in lock) | 1 |
| settle_cycles | 9 | 60 |
| overshoot_pct | 25.5 | 20 |
| static_error_ps | 0.68 (signed +0.68) | 25 |
| dj_pp_ps | 0.15 | 8 |
| power_mw | 5.94 | 7 |
| coarse_pulses_in_lock | 0 | |
| coarse_off_step_ps | 0.001 | 1 (review F3) |
| vctl_fall_5_mv | 177, against 152 by the law (I_F 81.4 uA, I_C 323 uA, C_total 2.40 pF, Td 68 ps) | |

The error runs -450, -386, -191, -9, +90, +116, +97, +53, +25 ps and is inside 10 ps from cycle
9. The coarse pump fires DN in cycles 0, 1 and 2 and UP in cycles 5, 6 and 7. vctl passes its
lock value (0.805 V) during cycle 2 and bottoms at 0.772 V, while the line's delay follows vctl
only through the vctlp replica's lag, so the third DN pulse (at -191 ps, about 40 fC) lands when
vctl has already gone far enough. The coarse pump now delivers its charge from the first cycle
(177 mV over five cycles, 1.16 times the law's figure; 91 mV, a third of the law, on the first
coarse pump), which took settle from 29 cycles to 9 and brought the overshoot over the limit.
The phase step at coarse_en's fall is 0.001 ps (review F3 budget 1 ps).

Note for the pumps and the line: the no-overshoot condition of the reference holds only without
the vctlp lag. A coarse current that leaves the last coarse pulse short of the lock point (a
lower I_C / I_F ratio in band 1, or I_C scaled on the gain at the lock point), or a faster vctlp
replica, is needed at tt; at ss_hot the same overshoot was 42.6 % (section 2.4).

### 2.7 ss_hot with the window's top at v_hi

`signoff sim signoff/redquad.toml loop --corner ss_hot` on commit 7543fc6 (the v_hi window, the
same blocks as section 2.6), signoff's corner header, 264 cycles, schematic. The bench took band
1, lock at 0.944 V and start at 1.382 V.

| figure | ss_hot | limit |
|---|---|---|
| locked | 1 (lock at 300 ns, 84 cycles in lock) | 1 |
| settle_cycles | 15 | 60 |
| overshoot_pct | 5.6 | 20 |
| static_error_ps | 3.57 (signed -3.57) | 25 |
| dj_pp_ps | 0.15 | 8 |
| power_mw | 5.69 | |
| coarse_pulses_in_lock | 0 | |
| coarse_off_step_ps | 0.012 | 1 (review F3) |
| vctl_fall_5_mv | 346, against 261 by the law (I_F 84.8 uA, I_C 333 uA, C_total 2.55 pF, Td 87 ps) | |

In band 1 the lock point sits near the middle of the window, where the line's gain is moderate,
and the overshoot that band 0 gave at this corner (42.6 %, section 2.4) is gone. ff_cold was not
rerun on the rescaled pumps: its last run (section 2.2, commit 794ef91) is the only ff_cold
figure of this record.

### 2.8 The three corners in CI's way

`signoff run signoff/redquad.toml` in CI's way (`CI=true bash .ci/run` in a fresh clone) at commit
910c46a ran the loop bench at the three corners on the final pumps, line and logic. Schematic.

| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| band | 1 | 1 | 3 |
| locked | 1 | 1 | 1 |
| settle_cycles | 9 | 15 | 11 |
| overshoot_pct | 25.5 | 5.6 | 11.5 |
| static_error_ps | 0.68 | 3.57 | 0.35 |
| dj_pp_ps | 0.15 | 0.15 | 0.17 |
| power_mw | 5.94 | 5.69 | 7.46 |
| coarse_pulses_in_lock | 0 | 0 | 0 |
| coarse_off_step_ps | 0.001 | 0.012 | 0.002 |
| vctl_fall_5_mv, by the law | 177, 152 | 346, 261 | 199, 158 |

Every loop row is met at the three corners except overshoot at tt. Power is a row at tt alone.

### 2.9 The coarse pump at 2.4 I_F

`signoff sim signoff/redquad.toml loop --corner tt,ss_hot` and then `--corner ff_cold`, full
length (264 cycles), on commit 602d0f8 with the coarse pump of commit 7a7d011 (CP_C's sink and
source at 2.4 I_F in place of 4 I_F), signoff's corner header, schematic. The bench took the same
bands and start points as in section 2.8.

| figure | tt | ss_hot | ff_cold | limit |
|---|---|---|---|---|
| band | 1 | 1 | 3 | |
| locked | 1 | 1 | 1 | 1 |
| settle_cycles | 11 | 16 | 7 | 60 |
| overshoot_pct | 11.56 | 0.75 | 1.77 | 20 |
| static_error_ps | 0.68 | 3.57 | 0.35 | 25 |
| dj_pp_ps | 0.15 | 0.15 | 0.17 | 8 |
| power_mw | 5.71 | 5.46 | 7.24 | 7 at tt |
| coarse_pulses_in_lock | 0 | 0 | 0 | |
| coarse_off_step_ps | 0.001 | 0.013 | 0.002 | 1 (review F3) |
| vctl_fall_5_mv, by the law | 162, 127 | 249, 191 | 170, 139 | |
| law run: I_C | 193.5 uA | 200.1 uA | 170.4 uA | |

At tt the error runs -450, -408, -282, -147, -36, +31, +53, +51, +39 ps. The coarse pump fires
DN in cycles 0 to 3 and not after, and the peak past lock is 53 ps where it was 116 ps. Power at
tt fell by 0.23 mW, the coarse pump's idle current. vctl still falls faster than the law over the
first five cycles (1.28 times at tt), because at code 0 LOCKCTL passes about the whole pulse
(doc/attempts/overshoot.md, attempt 3).

`runs/cpc_enable.py` on the same netlist at tt, ss_hot and ff_cold, schematic (review F7, F3):
the least share of I_C x width over the four bands is 104.7, 96.4 and 109.0 % from the first
pulse, and each edge of `en` moves at most 0.05, 0.07 and 0.04 ps.

### 2.10 The coarse pump at 2.4 I_F with S0 and the tap buffers in rq_line

`signoff sim signoff/redquad.toml loop --corner tt,ss_hot` and then `--corner ff_cold`, full
length (264 cycles), on commit 6502199 (S0 and the tap buffers in rq_line, the coarse pump of
section 2.9), signoff's corner header, schematic. The bench took the same bands as in section
2.9. C_total is about 0.2 pF larger than there.

| figure | tt | ss_hot | ff_cold | limit |
|---|---|---|---|---|
| band, lock and start vctl (V) | 1, 0.803, 0.940 | 1, 0.942, 1.380 | 3, 0.903, 1.075 | |
| locked | 1 | 1 | 1 | 1 |
| settle_cycles | 11 | 18 | 7 | 60 |
| overshoot_pct | 7.83 | 0.40 | 2.12 | 20 |
| static_error_ps | 0.75 | 3.58 | 0.19 | 25 |
| dj_pp_ps | 0.15 | 0.15 | 0.17 | 8 |
| power_mw | 5.76 | 5.52 | 7.33 | 7 at tt |
| coarse_pulses_in_lock | 0 | 0 | 0 | |
| coarse_off_step_ps | 0.001 | 0.011 | 0.002 | 1 (review F3) |
| lock_time_ns | 300.1 | 300.3 | 299.9 | |
| law run: I_C, C_total | 193.5 uA, 2.60 pF | 200.1 uA, 2.75 pF | 170.4 uA, 2.60 pF | |

### 2.11 PFD_F with the switch hand-over repaired

`signoff sim signoff/redquad.toml loop --corner tt`, then `--corner ss_hot` and `--corner
ff_cold`, each in its own run folder, full length (264 cycles), on commit 5d06096 (PFD_F's skewed
drivers and delayed reset, Design failures, note 71), signoff's corner header, schematic. The
bench took the same bands as in section 2.10.

| figure | tt | ss_hot | ff_cold | limit |
|---|---|---|---|---|
| band, lock and start vctl (V) | 1, 0.806, 0.940 | 1, 0.919, 1.380 | 3, 0.908, 1.076 | |
| locked | 1 | 1 | 1 | 1 |
| settle_cycles | 16 | 37 | 8 | 60 |
| overshoot_pct | 7.10 | 0.01 | 0.72 | 20 |
| static_error_ps (signed) | 10.31 (-10.31) | 9.52 (+9.52) | 16.03 (-16.03) | 25 |
| dj_pp_ps | 0.15 | 0.15 | 0.17 | 8 |
| power_mw | 5.83 | 5.58 | 7.42 | 7 at tt |
| coarse_pulses_in_lock | 0 | 0 | 0 | |
| coarse_off_step_ps | 0.002 | 0.006 | 0.001 | 1 (review F3) |

Every row is met (power is judged at tt only; ff_cold reads 7.42 mW, 7.33 mW in section 2.10),
but the static error grew from 0.75, 3.58 and 0.19 ps. With the gain near lock now close to I_F, the fine
pump's charge at zero error sets it: the fine-charge bench reads +0.88 fC at 0.8 V and tt and
about -0.9 fC at 0.92 V and ss_hot, which at 91 and 95 uA per ps predicts -9.7 and +9.4 ps. At
ff_cold it reads +1.31 fC at 0.9 V in band 1, about -15 ps, where the loop locked in band 3,
which the bench did not run. The settling at ss_hot took 37 cycles, where it took 18, because the
fine correction per cycle fell to a quarter.

### 2.12 PFD_F with wider evaluate stacks and a slower dn fall

`signoff sim signoff/redquad.toml loop --corner tt`, then `--corner ss_hot` and `--corner
ff_cold`, each in its own run folder, full length (264 cycles), on commit 0a48b0a (the diode
replica, the dummy-node follower of note 70 and the PFD_F of note 71) with PFD_F's stacks at
1.89/0.15, its arm pfets at 0.84/0.15 and XMdon at 1.26 um (Pump runs, section 8), signoff's
corner header, schematic. That is the design of commit d4e95c2. The same runs of commit 73205e9,
whose design is 0a48b0a's without these sizes, are given in section 2.13.

| figure | tt | ss_hot | ff_cold | limit |
|---|---|---|---|---|
| band, lock and start vctl (V) | 1, 0.805, 0.940 | 1, 0.922, 1.380 | 3, 0.906, 1.076 | |
| locked | 1 | 1 | 1 | 1 |
| settle_cycles | 15 | 45 | 10 | 60 |
| overshoot_pct | 4.32 | 0.01 | 0.01 | 20 |
| static_error_ps (signed) | 4.16 (-4.16) | 2.67 (+2.67) | 10.96 (-10.96) | 25 |
| dj_pp_ps | 0.15 | 0.15 | 0.17 | 8 |
| power_mw | 5.99 | 5.72 | 7.51 | 7 at tt |
| coarse_pulses_in_lock | 0 | 0 | 0 | |
| coarse_off_step_ps | 0.001 | 0.005 | 0.001 | 1 (review F3) |

Every row is met (power is judged at tt only). The static error fell from 10.31, 9.52 and 16.03 ps
(section 2.11) at tt, ss_hot and ff_cold. The settling took 45 cycles against 37 at ss_hot and 10
against 8 at ff_cold, most likely because the fine pump's gain near lock fell from 1.13 to 1.02 I_F at ss_hot
and from 1.09 to 1.01 I_F at ff_cold. Both stay well inside 60 cycles, and the static error and
its spread under mismatch (Tap spacing and duty cycle, section 7) gain more, so the sizes went
into the design (commit d4e95c2).

### 2.13 The merged blocks before the stack sizes

`signoff sim signoff/redquad.toml loop --corner C -j 1` at tt, ss_hot and ff_cold, full length,
on commit 73205e9 (the PFD_F of note 71, the dummy-node follower of note 70, the diode replica,
mult beside m), signoff's corner header, schematic. The table below gives the figures beside
section 2.12's.

| figure | tt | ss_hot | ff_cold | limit |
|---|---|---|---|---|
| settle_cycles | 16 | 41 | 9 | 60 |
| overshoot_pct | 5.91 | 0.01 | 0.005 | 20 |
| static_error_ps (signed) | 11.30 (-11.30) | 8.52 (+8.52) | 18.23 (-18.23) | 25 |
| dj_pp_ps | 0.15 | 0.15 | 0.17 | 8 |
| power_mw | 5.96 | 5.69 | 7.49 | 7 at tt |

Every row is met. The model bench at ss_hot on the same commit gives fine_bw_mhz 16 and
cold_start_us 1.34 (model).

## 3. Runs outside CI

### 3.1 Pause of the lane clock

`make pause CORNER=tt` (`runs/pause_dev.py --corner tt --pause-at 200 --cycles 560`, commit
c2ebecf) and `make pause CORNER=ss_hot` (520 cycles, commit bb14b8b), design header, schematic: the
whole loop on transistors starts at the lock point of band 1 (0.827 V at tt, 0.944 V at ss_hot),
the logic in warm start; the clock stops from 333.3 to 353.3 ns and then runs again. What happened
is listed below.

| event | tt | ss_hot |
|---|---|---|
| lock declared | 273.4 ns | 273.6 ns |
| vctl when the clock stopped | 0.807 V | 0.919 V |
| vctl lowest in the pause, and when the clock returned | 0.012 V, 0.051 V | 0.113 V, 0.220 V |
| clk_ctl edges in the pause | 0 (the divider stops with the clock) | 0 |
| locked falls, lol rises, preset rises | 388.4 ns, 21 cycles after the return | 388.6 ns, 21 cycles after |
| PFDs released again after the search | 496.5 ns | 496.9 ns |
| locked again | 748.4 ns, 237 cycles after the return | 748.6 ns, 237 cycles after |
| clk0 and clk360 edges after the return | 341 and 328 | 279 and 265 |
| at the end | locked, lol held (sticky), vctl 0.808 V, error 0.6 ps | locked, lol held, vctl 0.917 V, error -3.5 ps |

The fine pump's DN, left on when the clock stopped, took vctl towards the ground in the pause. At
tt the line still passed edges there. At ss_hot, where band 1 loses edges at 0.8 V and below (the loop bench's line run), the
line passed fewer edges after the return (279 on clk0 against 341 at tt), but the divider runs from
INBUF ahead of the line, so the logic kept its clock, saw four bad windows, raised lol and re-ran
the whole search from preset. At both corners the loop locked again at its old point.

### 3.2 590 MHz with the logic's band search

`make loop590` (`runs/loop_dev.py --corner tt --all-transistors --freq 590e6 --auto-band`) ran on
commit bb14b8b, design header, schematic: the whole loop on transistors from power-on reset, with
the logic's own duty settle, preset to the guard voltage, band search and acquisition. The search
picked band 1 at 590 MHz, where the review's first loop had locked in band 2 near its top. The
figures are the following.

| figure | tt, 590 MHz |
|---|---|
| band chosen by the search | 1 |
| PFD releases | 1, at 645.6 ns |
| vctl at release, in lock | 0.885 V, 0.800 V |
| locked | 1, at 901.8 ns |
| settle_cycles | 9 |
| overshoot_pct | 20.5 |
| static_error_ps | 0.77 |
| dj_pp_ps | 0.24 |
| power_mw | 5.88 |
| coarse pulses in lock, cal_fail | 0, 0 |

The lock point lies in the lower half of band 1's window, on the steep part of its curve, as the
guard voltage intends. The overshoot, 20.5 %, is the same mechanism as the 600 MHz row's at tt.


### 3.3 400 to 700 MHz with the reset from the deck

`make loop-range` runs `runs/loop_dev.py --corner tt --all-transistors --freq F --auto-band` at
400, 450, 500, 550, 650 and 700 MHz, each in its own folder under /tmp/rq_loop, and prints a table
of the runs, which it also writes to build/loop_range.txt. Each run is the whole loop on
transistors from the deck's power-on reset, with the logic's own duty settle, preset, band search
and acquisition, at 200 time steps a reference cycle, with the design header (schematic). The
logic's wrapper holds no timed event, and the deck starts rstb high, pulls it low at 1 ns and
releases it at 5 ns. 600 MHz is left to the loop bench itself.

The 400 MHz run went first, at 1000 cycles, to check lock with the new reset. It locked at cycle
595, so the target's run length was then cut to 750 cycles. The 450 and 500 MHz runs had already
started at 1000 cycles. The runs were started one at a time by the target's rules
(`make loop-range-F`), never more than three at once, and the table was made by the target's
summary step. The figures are those of the loop bench (section 1) at the run's own frequency.

The table below gives the six runs. The static error is signed, clk360 against clk0.

| MHz | band chosen | locked | settle cycles | overshoot % | static error ps | DJ ps p-p | power mW | cycles run | lock declared | commit |
|---|---|---|---|---|---|---|---|---|---|---|
| 400 | 2 | 1 | 14 | 16.02 | -4.34 | 0.03 | 5.19 | 1000 | 1487.2 ns (cycle 595) | dcce0a6 |
| 450 | 2 | 1 | 5 | 0.03 | -6.73 | 0.13 | 5.60 | 1000 | 1322.0 ns (cycle 595) | 0df47de |
| 500 | 1 | 1 | 19 | 6.98 | -1.22 | 0.03 | 5.41 | 1000 | 1061.9 ns (cycle 531) | 0df47de |
| 550 | 1 | 1 | 16 | 6.54 | -3.01 | 0.13 | 5.77 | 750 | 965.5 ns (cycle 531) | b6d2aa9 |
| 650 | 1 | 1 | 8 | 0.02 | -5.81 | 0.11 | 6.45 | 750 | 818.6 ns (cycle 532) | b6d2aa9 |
| 700 | 1 | 1 | 22 | 0.05 | -7.57 | 0.10 | 6.80 | 750 | 760.2 ns (cycle 532) | 1a5b770 |

Every run locked once and held lock to its end, with no coarse pulse in lock and cal_fail 0, and
none aborted or printed a time reversal. The search picked band 2 at 400 and 450 MHz and band 1
from 500 to 700 MHz, and the PFDs were released once in each run. Every figure lies within the
limits that the loop bench applies at 600 MHz. The largest overshoot, 16.0 %, is at 400 MHz,
where the error at release was -386 ps. The four commits hold the same circuits, logic and loop
deck. Commit dcce0a6 still saved every node, which wrote the same waves byte for byte on a 16-cycle
run (failure note 91), and
the later commits change only the target, its summary and the tests.

The loop bench at 600 MHz with the same reset
(`signoff sim signoff/redquad.toml loop --corner tt -j 1`, commit 3543ac8, signoff's corner
header, schematic) chose band 1 and gave locked 1, settle_cycles 15, overshoot_pct 4.19,
static_error_ps 4.20 (signed -4.20), dj_pp_ps 0.15 and power_mw 6.11, with lock declared at
300.1 ns. These are the same, to the digits printed there, as the README's tt row, which was
made with the wrapper's own reset.

On the drawn line's merged extraction (`make loop-range`, which passes `--line
build/merged/rq_line.spice` to `runs/loop_dev.py`), the same six runs of 750 cycles gave the
figures below. The 400 to 500 MHz runs were made on commit 84ce7f0 and the others on commit
e05a081, which hold the same circuits, logic and decks (both trees held uncommitted record edits
alone, which the runs print as "dirty"). Three ran at once, beside a CI run.

| MHz | band chosen | locked | settle cycles | overshoot % | static error ps | DJ ps p-p | power mW |
|---|---|---|---|---|---|---|---|
| 400 | 2 | 1 | 15 | 13.44 | -4.66 | 0.03 | 5.47 |
| 450 | 2 | 1 | 9 | 0.03 | -6.69 | 0.13 | 5.92 |
| 500 | 1 | 1 | 19 | 7.97 | -2.48 | 0.04 | 5.72 |
| 550 | 1 | 1 | 16 | 5.88 | -3.55 | 0.12 | 6.10 |
| 650 | 1 | 1 | 12 | 0.02 | -6.33 | 0.10 | 6.85 |
| 700 | 1 | 1 | 17 | 0.09 | -7.85 | 0.10 | 7.23 |

Every run locked once, held lock to its end with no coarse pulse in lock and cal_fail 0, and none
aborted. Power at 700 MHz exceeds 7 mW, but the power row is judged at 600 MHz alone.
