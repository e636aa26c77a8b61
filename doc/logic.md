# redquad-dll: control logic

## 1. Design

The control logic (`rtl/rq_ctl.sv`) starts the loop, picks the delay line's band, declares lock and
watches it. It runs on clk_ctl, the lane clock divided by eight in rq_div8, and is synthesisable
SystemVerilog. The analog side reaches it through rq_retime, whose six outputs each pass a two-flop
synchroniser. The host sets it up through four registers on a synchronous port, and tie-off straps
give those registers their power-on values, so the IP starts on its own after reset.

A cold start waits for the duty loop, pulls vctl to the guard voltage v_g (the shortest delay that
start-up uses, against harmonic lock), and searches the bands upward from band 0 with vctl held
there. In each band it waits for the line, then reads `late` four times, and it takes the first
band that a majority (three or four reads) finds late as the first one too slow. The band below it
is chosen, band 3 when none is late. The loop is then released: `preset` falls, `pfd_req` and
`coarse_en` rise, and rq_retime releases the PFDs on clk0, so the PFDs see clk360's edge first.
Lock is declared when the coarse catchers have been quiet for 16 cycles, the harmonic samplers read
(harm0, harm1) = (0, 1) and the lock-window samplers read in-window. In lock the coarse pump is off
and the threshold is code 0, unless CTRL.coarse_in_lock is set.

## 2. Ports

The module's ports are listed in the table below. Every output is a flop output except `band` and
`dcc_en`, which follow the straps until the straps are loaded, and `reg_rdata`, which is a
multiplexer of flops.

| port | dir | width | function |
|---|---|---|---|
| clk_ctl | in | 1 | f_ref / 8 from rq_div8 |
| rstb | in | 1 | asynchronous reset, active low, released through a two-flop synchroniser |
| late, harm0, harm1, inwin | in | 1 each | rq_retime samplers, asynchronous |
| cact_up, cact_dn | in | 1 each | rq_retime coarse-activity catchers, asynchronous |
| strap_ctrl | in | 5 | power-on value of CTRL |
| strap_band, strap_thr | in | 2 each | power-on values of BAND and THR |
| reg_addr | in | 2 | register address |
| reg_wdata | in | 16 | write data |
| reg_we | in | 1 | write enable, sampled on clk_ctl's rising edge |
| reg_rdata | out | 16 | read data of the addressed register, in the same cycle |
| preset | out | 1 | rq_lf: pulls vctl to v_g |
| pfd_req | out | 1 | rq_retime: releases the PFDs on the next clk0 edge |
| coarse_en | out | 1 | rq_cp_c: steers the coarse current onto vctl |
| band | out | 2 | line, INBUF and pump band code |
| thr | out | 2 | rq_lockctl threshold code |
| dcc_en | out | 1 | rq_dcd: duty loop on |
| clr | out | 1 | rq_retime: holds the catchers clear |
| locked, lol, cal_fail | out | 1 each | status, as in STATUS |
| state | out | 4 | state code (section 4) |

## 3. Registers

The registers are listed in the table below. All are in the clk_ctl domain. They reset to the
values in the table and take the straps on the first clk_ctl edge after reset.

| address | name | bits | access | reset | function |
|---|---|---|---|---|---|
| 0 | CTRL | 0 en | RW | 0 | 0 holds the logic idle with the loop off |
| | | 1 auto_band | RW | 0 | 1: band search; 0: the BAND register's band |
| | | 2 dcc_en | RW | 1 | duty loop on |
| | | 3 coarse_in_lock | RW | 0 | coarse pump and THR kept in lock |
| | | 4 warm | RW | 0 | leaving idle, acquire at once in BAND, with no wait, preset or search |
| 1 | BAND | 1:0 | RW | 0 | band used when auto_band = 0 or warm = 1 |
| 2 | THR | 1:0 | RW | 0 | threshold code during acquisition |
| 3 | STATUS | 0 locked | R | 0 | |
| | | 1 lol | R, W1C | 0 | sticky loss of lock |
| | | 2 cal_fail | R, W1C | 0 | sticky calibration failure |
| | | 5:4 band | R | 0 | band in use |
| | | 11:8 state | R | 0 | state code |

A new lol or cal_fail event wins over a clear in the same cycle. CTRL.en, dcc_en, coarse_in_lock
and THR act on the next edge. BAND and auto_band are read when an acquisition starts, so a write
while locked leaves the lock alone and takes effect at the next start. The straps for the
specification's start-up are CTRL = 00111b (en, auto_band, dcc_en), BAND = 0 and THR = 0.

## 4. States

The states are listed in the table below, with the outputs that each holds.

| code | state | preset | pfd_req | coarse_en | leaves |
|---|---|---|---|---|---|
| 0 | IDLE | 0 | 0 | 0 | to ACQUIRE when warm, else to SETTLE |
| 1 | SETTLE | 0 | 0 | 0 | after 8 cycles, to PRESET |
| 2 | PRESET | 1 | 0 | 0 | after 8 cycles, to SEARCH with auto_band, else to ACQUIRE |
| 3 | SEARCH | 1 | 0 | 0 | to ACQUIRE with a band chosen; to HOLDOFF with cal_fail if band 0 is late |
| 4 | ACQUIRE | 0 | 1 | 1 | to LOCKED; to PRESET one band over when pinned; to HOLDOFF with cal_fail after 64 cycles |
| 5 | LOCKED | 0 | 1 | coarse_in_lock | to PRESET with lol on loss of lock |
| 6 | HOLDOFF | 1 | 0 | 0 | after 32 cycles, to PRESET |

CTRL.en = 0 sends every state to IDLE on the next edge. Every re-acquisition after a loss of lock
or a calibration failure runs the whole search from preset. The search spends 8 cycles in each band
(4 for the line to settle, then 4 reads of `late`), and 4 more after choosing a band below the
late one, so that the line settles in it before release.

The catchers are read in windows of two cycles. `clr` is high for one cycle and low for the next,
and the synchronised catchers are sampled at the edge that ends each open cycle, so every window is
counted once. Only windows in which `pfd_req` was high count. The rules use the windows as follows.

| rule | condition |
|---|---|
| lock | 8 quiet windows in a row (16 cycles), harmonics (0, 1) and in-window |
| loss of lock | one window with activity, 4 windows in a row out of window, or one harmonic reading other than (0, 1) |
| pinned | 8 windows in a row with activity in one direction only; UP steps one band down, DN one band up |
| stalled | 8 windows in a row quiet, out of window and not late; steps one band up |
| time-out | 64 cycles in ACQUIRE without lock |

A single window with coarse activity loses lock because a coarse pulse needs an error above Td,
while lock holds the error within the in-window limit of 22 ps. Td at code 0 is at least 52 ps,
the least of every corner and crossing in the coarse-path runs (ff_cold, `make r1`, schematic). The
catchers see the lock control's pulses whether or not `coarse_en` is set, so the rule also holds
with coarse_in_lock, where the threshold stays at THR. After a clock that stops and returns at
another frequency, the fine pump alone can pull the line back to one period within a window or
two, so a rule that waits for several active windows can miss it. With fit_tt, a lock in band 2
at 400 MHz that sees 700 MHz falls from 1071 to 131 ps of error in 11 reference cycles, less than
one window of 16 (model, `model.Loop` with the coarse pump off, commit 6878a51).

A band step is taken only with auto_band, once an attempt, and never past band 0 or 3. It is
decided at the window that completes the run of 8, in the direction that the run held, and never
between windows. An UP pin at band 0 (an input above band 0's range) therefore takes no step and
runs to the time-out, as does a DN pin at band 3. A step re-presets for 8 cycles and releases in
the new band without a search. The stalled rule covers an acquisition held at the window's bottom
by the fine pump alone, with an error below every Td, which the coarse catchers cannot see.

## 5. Co-simulation wrapper

`rtl/rq_ctl_cosim.sv` serves ngspice's d_cosim (Icarus through ivlng) with one input vector and one
output vector. The first item of a deck's port list is the most significant bit. The straps come
in as static inputs and the host port is held idle, so a deck sets the registers by tie-offs. The
bit order is given below.

| vector | bits, most significant first |
|---|---|
| din[16:0] | rstb late harm0 harm1 inwin cact_up cact_dn en auto_band warm coarse_in_lock dcc_en_cfg band_cfg1 band_cfg0 thr_cfg1 thr_cfg0 clk_ctl |
| dout[15:0] | preset pfd_req coarse_en band1 band0 thr1 thr0 dcc_en clr locked lol cal_fail st3 st2 st1 st0 |

ivlng starts every input at 0, and an always block that starts with its reset already low sees no
edge, so the wrapper gives the core one reset pulse of its own in the first 0.5 ns and holds its
outputs at 0 meanwhile. The loop bench uses the warm start: straps en, warm and dcc_en, with the band
it picks and code 0, so `pfd_req` rises on the fourth clk_ctl edge after reset with vctl set by .ic.

## 6. Verification

The bench `logic` (`signoff sim signoff/redquad.toml logic`, `benches/logic.py`) runs the logic in
cocotb on Icarus, with its loops closed around the model (`model/dll.py`). Each clk_ctl cycle it
reads the outputs, runs the model for 8 reference cycles, catches coarse activity per direction
(sticky, cleared by `clr`), reads late, harm0, harm1 and inwin from the model, drives the inputs
and clocks the logic. The fits are the nominal tt fit (`Fit.nominal()`), every fitted corner
committed as `tests/cases/fit_*.json`, and three test lines made from the nominal fit in
`benches/logic_tb/harness.py`. The cases are listed below.

| case | fit | expected |
|---|---|---|
| cold start at 400, 550 and 700 MHz | nominal and each committed corner | lock within 4 us in the band the search rule gives, in window, vctl inside the control window, held 64 cycles |
| cold start at 550 MHz | test line of about 385 to 740 MHz | lock |
| 350 and 800 MHz | the same test line | cal_fail, a retry from preset after the hold-off, no lock |
| clock stops 1 us at 400 MHz, returns at 700 MHz, and from 700 to 400 MHz | nominal and each committed corner | lol within 100 cycles, relock in the search's band for the new frequency, held 32 cycles |
| clock returns at 800 MHz with the PFDs paired at 2T | nominal | lol from the harmonic samplers, relock at T |
| pinned acquisition, short band by more than Td | nominal, band 1 at 0.75 | one band up with a re-preset, lock |
| stalled acquisition, short band by less than Td | nominal, band 1 at 0.85 | one band up with a re-preset, lock |
| pinned acquisition at band 0, input above its range | nominal held flat beyond the window, 1451 MHz | no band step, cal_fail at the time-out, a retry from preset, no lock |
| lasting 40 ps error in lock | nominal | lol |
| register writes while running | nominal | read-back, lock kept through THR, BAND and coarse_in_lock writes, en off and on, lol cleared |
| every threshold code | nominal | THR on `thr` in acquisition, code 0 in lock, lock |

Every lock and relock check requires the lock at delay T, in window (an error below inwin_delta),
with the model's vctl inside the fit's control window [v_lo, v_hi]. The pinned case at band 0
starts warm in band 0 with auto_band set and vctl at v_hi, at the input where band 0's shortest
delay (773 ps) is long of the period by 84 ps, the mean of Td at code 0 (68 ps) and the PFDs'
release delay (100 ps), so that the PFDs pair it with the next clk0 edge and the coarse pump
pushes UP in every window.

Every case also fails on an unknown output, on `preset` with `pfd_req`, on `coarse_en` without
`pfd_req`, and on `locked` held more than 3 cycles (the synchronisers' latency) at a delay away
from T. The reset test (`benches/logic_tb/tb_reset.sv`) holds reset with the analog inputs unknown
and no clock, releases it, runs 400 cycles with a fixed pseudo-random pattern on the analog inputs
and the address, resets again mid-cycle and runs 200 more, counting unknown output bits of rq_ctl and of the
wrapper (which starts, as under ivlng, with every input at 0).

The results below come from the logic RTL against the model (figures marked model), in the run
`signoff sim signoff/redquad.toml logic` at commit a73df5b.

| figure | result |
|---|---|
| logic.failures | 0 of 281 checks |
| logic.reset_unknowns | 0 in 1211 samples |
| cold start, 400 MHz, nominal fit | 1.500 us (model) |
| cold start, 550 MHz, nominal fit | 0.975 us (model) |
| cold start, 700 MHz, nominal fit | 0.674 us (model) |
| cold start, 400, 550 and 700 MHz, fit_tt | 1.500, 0.975 and 0.766 us (model) |
| cold start, 400, 550 and 700 MHz, fit_ss_hot | 1.340, 0.858 and 0.674 us (model) |
| cold start, 400, 550 and 700 MHz, fit_ff_cold | 1.420, 1.033 and 0.857 us (model) |

The clock-change cases of the same run are given below. The cycles to lol count clk_ctl cycles
from the clock's return, the synchronisers included, and the relock time runs from the clock's
return to `locked`. Every relock lies inside the fit's control window.

| fit | 400 to 700 MHz: lol, relock, band, vctl | 700 to 400 MHz: lol, relock, band, vctl |
|---|---|---|
| nominal | 4 cycles, 0.571 us, band 0, 0.650 V | 3 cycles, 1.320 us, band 2, 0.852 V |
| fit_tt | 4 cycles, 0.663 us, band 1, 0.871 V | 3 cycles, 1.320 us, band 2, 0.827 V |
| fit_ss_hot | 4 cycles, 0.571 us, band 0, 0.802 V | 4 cycles, 1.160 us, band 1, 0.773 V |
| fit_ff_cold | 4 cycles, 0.754 us, band 2, 0.893 V | 4 cycles, 1.240 us, band 3, 0.732 V |

With the four-window rule of commit 5d23c8c the same cases kept lock in the old band from 400 to
700 MHz at fit_tt, fit_ss_hot and fit_ff_cold, and from 700 to 400 MHz at fit_ss_hot, at delay T
inside the window (band 2 at 1.159 V, band 1 at 1.079 V, band 3 at 0.979 V and band 0 at 0.561 V).
The pinned case at band 0 stepped to band 1 there, once the pin had saturated (the bench of commit
67cf356 on the RTL of commit 5d23c8c, 10 misses of 281 checks).

The transistor loop bench (`signoff sim signoff/redquad.toml loop --corner tt`, schematic, RTL of
commit fe11ddc, run from commit 6878a51) checks the new loss-of-lock rule with the logic
co-simulated. The loop locked at 300 ns in band 1 and held lock for the 60 cycles measured, with
settling in 15 cycles, 4.19 % overshoot, 4.20 ps static error, 0.154 ps DJ and 6.11 mW. lol stayed
low through the whole run, the catchers (cact_up, cact_dn) stayed low in lock and the bench
counted no coarse pulse in lock.

`python3 benches/logic_tb/run.py cold_start --fit FIT.json --fref 400e6 --work DIR` runs the cold
start alone against a given fit and prints `cold_start_us`, for the model bench. pytest keeps short
cases of the same logic in `tests/rtl/tb_rq_ctl.sv` (Icarus), `tests/test_rtl.py` (that testbench,
Verilator lint, Yosys synthesis, the d_cosim smoke deck) and `tests/test_logic_bench.py` (the
harness, the runner and four planted slips applied to a copy: the unreset register of
`tests/cases/unreset_thr.patch`, which the reset test must count, the loss of lock blind to the
harmonic samplers of `tests/cases/lol_ignores_harmonics.patch`, which the bench's 2T case must
miss, the four-window loss of lock of `tests/cases/lol_waits_four_windows.patch`, which the
clock-change cases from 400 to 700 MHz on the three fitted corners must miss, and the band step
between windows of `tests/cases/step_reads_catchers.patch`, which the pinned case at band 0 must
miss).
