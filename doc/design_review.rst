..
   ----------------------------------------------------------------------------
   design_review.rst  design-review findings and their tests
   ----------------------------------------------------------------------------

redquad-dll design review
=========================

1. Findings
-----------

Each finding of the design reviews is listed below with its failing case, its severity, the fix
(or the reason for none) and the test or run that would fail if the fault came back. R1 to R10 are
the findings on the plan, S1 to S5 the cases of the second reading of the plan, F1 to F10 the
findings on the first loop on transistors, G1 to G9 those on the logic, the model and the
drawn line, and H1, H2, H5 and H7 the findings on the whole IP as built taken up so far (H1 and
H7 in part, H3, H4 and H6 stand on ``signoff/pending`` until built). Severity is high where a binding row or lock itself
fails, medium where a budget is exceeded with the row still met, and low for records.

The table below lists every finding. A run named as ``make X`` is a design-time target whose
result is recorded in the document named beside it; a bench named as ``signoff sim ... B`` is
a sign-off bench that CI runs; a pytest file runs in CI. Figures are schematic unless marked model.

.. list-table::
   :header-rows: 1
   :widths: 6 26 7 30 31

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - test or run, and its last result
   * - R1
     - Coarse pump fires every cycle in lock: PFD_C raises UP and DN together for its whole
       reset path, longer than every Td.
     - high
     - PFD_C hands LOCKCTL only UP.!DN and DN.!UP; hand-sized fast flops; Td measured through
       PFD_C, LOCKCTL and CP_C together.
     - ``make r1`` (tests/test_r1_coarse_quiet.py at tt): no UPC or DNC pulse at zero error at
       every code at tt, ss_hot, ff_cold and the four crossings (redquad-dll: corner crossings).
       Loop bench prints ``coarse_pulses_in_lock``.
   * - R2
     - Tuning range misses 700 MHz at ss_hot and 400 MHz at ff hot.
     - high
     - Line sized for about 4.2x at tt, four bands, fast end sized with the drawn line's
       estimated wiring (redquad-dll: delay line range).
     - Bench ``tune`` at every corner and at -40, 27 and 125 C: f_low 125 to 346 MHz, f_high
       807 MHz or more, overlap 6.7 % or more (bench ``tune`` in CI's way, commit 910c46a).
   * - R3
     - ``late`` depends on input duty, so the search can pick a band that never reaches T.
     - high
     - Latch set by clk180 and cleared by clk360 delayed 40 ps, sampled at clk0.
     - ``make r3r6`` (tests/test_r3r6_retime.py at tt) at 45, 50 and 55 % duty: ``late`` 0, 1,
       1, 0 at 0.9T, T, 1.1T and 2T at every corner; logic bench, pinned-acquisition case.
   * - R4
     - clk0 is not made like the other taps; S4 has no next stage.
     - high
     - INBUF ends in S0, a replica line stage; t360 drives a dummy stage; every tap sees the
       same load.
     - Bench ``line`` with mismatch off: worst spacing 1.2 ps at tt and 1.4 ps at ff_cold at
       700 MHz, within 2 ps; 5.9 ps at ss_hot, mostly the fine loop's static error
       (redquad-dll: tap spacing and duty cycle).
   * - R5
     - The line bench hid the loop's static error from the spacing row.
     - medium
     - The line bench locks the line through PFD_F, CP_F and C_LOOP on transistors.
     - Bench ``line`` prints the static error beside the spacing; over 20 mismatch samples the
       fine loop's static error spreads -29 to +25 ps and takes spacing to 6.47 degrees (open,
       signoff/pending).
   * - R6
     - Harmonic lock after the clock stops and returns faster.
     - high
     - Every re-acquisition runs the whole search from preset; lock also needs the harmonic
       samplers to read (0, 1).
     - ``make r3r6``: (0, 1) at T and (0, 0) at 2T at every corner. Bench ``logic``: a clock
       that stops and returns at 700 MHz from 400 MHz relocks in the right band, and a 2T
       pairing is refused (model).
   * - R7
     - Leakage allocation 7x too loose.
     - medium
     - nfet preset switch to the guard voltage; no lvt device on vctl.
     - ``make r7`` at ss_hot: 0.30 nA at worst from 0.40 V to v_hi, 0.0004 % of I_F against
       0.18 % (redquad-dll: pump and loop filter runs).
   * - R8
     - Duty mismatch under-allocated.
     - medium
     - Starving devices L 0.85 um; duty detector references and sources of 50 to 92 um2.
     - Bench ``line``, duty_mismatch row: worst 1.48 % over 20 samples at tt, 700 MHz.
   * - R9
     - Settling misses 60 cycles at the lowest fine gain.
     - high
     - Pump currents scaled by band on the whole capacitance; beta_F 0.1 to 0.22.
     - ``make pump-gain`` (commit 39d07ea, schematic): beta_F 0.090 to 0.198 at every lock point
       from 400 to 700 MHz, and at 600 MHz 0.121, 0.134 and 0.096 at tt, ss_hot and ff_cold, so
       ff_cold is just under 0.1 (signoff/pending). Bench ``loop`` (CI run of commit 2458e00,
       schematic): settle 15, 45 and 10 cycles at tt, ss_hot and ff_cold.
   * - R10
     - DJ pooled rising and falling edges.
     - medium
     - Each edge type against the reference period with its own offset removed.
     - tests/test_meas_loop.py: a 48 % duty clock without jitter gives 0 ps.
   * - S1
     - A pause in the lane clock stops the DLL for good.
     - high
     - DIV8 runs from INBUF ahead of S0; always-on bypass beside every starving nfet;
       ``pfd_en`` resets at once; one window with coarse activity in lock, or four windows out
       of the lock window, raise lol and re-run the search from preset (see G6).
     - ``make pause CORNER=tt``: vctl fell to 0.01 V, lol rose 21 cycles after the clock
       returned, the search re-ran and the loop locked again at its old point, 237 cycles after
       the return (redquad-dll: whole-loop runs). ``make pause CORNER=ss_hot`` not yet run.
   * - S2
     - Harmonic samplers read lock at 2T.
     - high
     - clk90 and clk270 sampled by clk0 delayed about 130 ps.
     - ``make r3r6`` at every corner and duty: (0, 1) at T, (0, 0) at 2T.
   * - S3
     - Band search refuses 700 MHz where the range row passes.
     - high
     - f_high is the highest frequency at which the transistor ``late`` circuit still reads 0
       in band 0 with vctl at the generated guard voltage.
     - Bench ``tune``, f_high as above.
   * - S4
     - STATUS stays locked with the fine loop out of range.
     - high
     - Lock-window samplers (see F4); one window with coarse activity, or four windows out of
       the lock window, lose lock (see G6).
     - Bench ``logic``: a lasting 40 ps error in lock raises lol (model); tests/rtl/tb_rq_ctl.sv.
   * - S5
     - No transistor run exercises the coarse pump's UP.
     - high
     - The agree bench starts 45 degrees long with the PFDs released after clk360's edge.
     - Bench ``agree`` (CI's way, commit 910c46a): the coarse pump fires UP first on transistors; step mismatch 40.0 % at tt and 30.4 % at ff_cold (open, signoff/pending), 12.5 % at ss_hot.
   * - F1
     - Line delay read a period off where the line swallows a start-up pulse.
     - high
     - Delay measured stage by stage over settled cycles, edges counted on every tap
       (meas/linedelay.py), in every bench.
     - tests/test_meas_linedelay.py (dropped first pulse, known delay);
       tests/test_bench_loop.py; bench ``loop`` at ss_hot picks band 1 by its own line run and locks (settle 15 cycles, static error 3.57 ps, commit 910c46a).
   * - F2
     - Fine pump's replica lags vctl after acquisition.
     - high
     - Replica node tied to vctl through 0.2 pF, a trimmed sixth of the source on a fast node,
       error amplifier with nfet and pfet input pairs.
     - ``make pump-ramp``: worst mismatch from the tenth cycle after a 0.5 V, 15 ns ramp
       0.56 % (tt), 0.69 % (ss_hot), 0.42 % (ff_cold), within 1 %; bench ``loop`` settle at
       ff_cold 11 cycles (85 on the first loop; commit 910c46a).
   * - F3
     - Turning the coarse pump off at lock kicks vctl.
     - medium
     - CP_C always biased; ``en`` only steers its current onto a dummy node held at vctl.
     - ``make cpc-enable``: largest ``en`` edge 0.13 to 0.15 ps; bench ``loop``
       ``coarse_off_step_ps`` 0.001, 0.012 and 0.002 ps at tt, ss_hot and ff_cold (commit 910c46a).
   * - F4
     - Loss of lock is blind below the lowest threshold code.
     - high
     - Lock-window samplers ``inwin`` in rq_retime, delta_w 20 to 24 ps at the three corners;
       lock needs in-window, 4 windows out of it lose lock.
     - ``make retime-window``: inwin 1, 1, 1, 0, 0 at 0, +15, -15, +40 and -40 ps at every
       corner and crossing (redquad-dll: retime block runs); with 3.2 um window resistors
       delta_w is 15.8 to 23.6 ps over the corners and crossings, under the 25 ps limit
       (``runs/retime_window.py``, commit 62bd324). Bench ``logic``: a lasting 40 ps error
       raises lol.
   * - F5
     - At ss_hot the line's slow end passes no edge.
     - high
     - The tune bench counts a point only where every tap passes every settled edge; pause run
       at ss_hot as well.
     - Bench ``tune``; ``make pause CORNER=tt`` run, ``CORNER=ss_hot`` not yet run.
   * - F6
     - Records not where the specification puts them; files open with summaries.
     - low
     - This table; documents under doc/; files restyled.
     - None; reviews read it.
   * - F7
     - The coarse pump has no bias when acquisition starts.
     - high
     - As F3.
     - ``make cpc-enable``: first pulse 104 % (tt), 96 % (ss_hot), 107 % (ff_cold) of I_C times
       the width; bench ``loop`` prints ``vctl_fall_5_mv`` beside the law's figure: 177, 346 and 199 mV against 152, 261 and 158 mV at tt, ss_hot and ff_cold (commit 910c46a).
   * - F8
     - The band search locks where the line's gain is least.
     - high
     - Preset, search and release at a guard voltage v_g below v_hi, from rq_bias, where each
       band's gain is at least half its peak.
     - ``make band-sweep`` (model, redquad-dll: loop model, section 3.4): every lock point from 400 to 700 MHz inside the control window and no cal_fail at the three corners, but beta_F near lock is 0.35 to 1.13, outside 0.1 to 0.22 at every point, because the fine pump delivers three to five times its DC current per unit of error near lock (open under fine_bandwidth). ``make loop590`` was started and stopped unfinished; no figure yet.
   * - F9
     - Loop gain and model leave out the line's gate capacitance and the vctlp lag.
     - high
     - C_LOOP 1.0 pF beside about 1.45 pF of line gate; pump currents scaled on the whole
       capacitance; model gain measured as delay change per unit charge, vctlp a second state.
     - tests/test_model_step.py (recorded transistor step within 5 %: a listed miss, the model is 35 % off the recorded tt step); bench
       ``agree``.
   * - F10
     - The DJ measurement fits away a drift.
     - high
     - TIE against the reference period, only each edge type's offset removed.
     - tests/test_meas_loop.py: a 10 ps linear drift gives 10 ps; a 48 % duty clock gives 0 ps.
   * - G1
     - Magic extracts every finger apart (431 devices where 171 distinct ones stand), so every
       run on the extracted line took about three times as long and it left the rows.
     - medium
     - ``layout/merge_fingers.py`` merges parallel fingers into one kit device with
       ``mult=N m=N``, junction sums kept and every wiring capacitor kept, and rq_line's
       ``extracted`` key names that netlist in both configurations (``make layout``). The
       starving devices are 1.26 times wider again for the drawn wiring (Design failures,
       notes 77 and 78).
     - tests/test_merge_fingers.py (known fingers, either terminal order, garbled lines).
       ``make linecell-merge`` (Delay line: drawn block, section 9): f_high and f_low at tt
       within 0.10 % of Magic's netlist, 64.0 against 145.2 s of CPU (commit 150e18d,
       extracted). Benches ``tune``, ``line`` and ``loop`` at three corners on the merged line
       (design of commit 150e18d, extracted): every row met but spacing_mismatch.
   * - G2
     - The fine pump delivers three to four times I_F per ps of error near lock, so beta_F near
       lock is 0.35 to 1.13 and fine bandwidth misses at ss_hot and tt.
     - high
     - PFD_F's drivers are skewed so that each CP_F switch pair hands over with both on, and its
       reset is delayed so pulses in lock last about 350 ps (Design failures, note 71). The
       hand-over charges of the two pairs no longer cancel, so dn's pull-down is narrowed to
       balance them near the lock points (commit d4e95c2). The charge at zero error over the
       whole window is open.
     - ``make fine-charge`` (redquad-dll: pump and loop filter runs, sections 7 and 8): slope
       near lock 1.02, 1.02 and 1.01 I_F at tt, ss_hot and ff_cold, met; charge at zero error
       -1.25 to +0.62, -1.55 to -0.20 and -1.28 to +1.06 fC against 0.25 fC (open,
       signoff/pending). Bench ``model``: fine_bw_mhz 13.9, 18.3 and 13.4, beta_F 0.11 to 0.26
       (commit 5d06096, model). Bench ``loop``: static error 4.16, 2.67 and 10.96 ps, settle 15,
       45 and 10 cycles (design of commit d4e95c2, schematic). CI run of commit 2458e00: loop
       static error 4.20, 2.65 and 10.69 ps, settle 15, 45 and 10 cycles (schematic);
       fine_bandwidth 11.35, 14.6 and 11.13 MHz (model); model_agreement 12.44, 6.19 and
       13.49 % (schematic against model).
   * - G3
     - CP_F's dummy-node follower has an nfet input pair alone, so dmy leaves vctl below about
       0.75 V.
     - high
     - A pfet half as in CP_C and both tails at 110 uA, above the largest I_F (Design failures,
       note 70).
     - ``make cpf-follower`` (same document, section 6): dmy within 4 mV of vctl at 0.4, 0.6, 0.8
       and 1.2 V in bands 0 and 3 at tt, ss_hot and ff_cold (commit 9ab802f), 24.7 mV before;
       within 3.4 mV on commit 3c7b290 (schematic).
   * - G4
     - The vctlp replica's pole is 30 to 44 MHz at the bottom of the window, so part of every
       correction lands cycles late.
     - medium
     - Not fixed. A follower loop met the pole but slowed the line, and the loop bench at ss_hot
       found no band on it, so it was backed out (Design failures, note 74).
     - ``runs/vctlp_pole.py``; the model bench prints the pole. Open on signoff/pending with
       three attempts (doc/attempts/vctlp_pole.md).
   * - G5
     - The model's pumps act on another error than the one it reports, and past the window it
       extrapolates the line with full pump current, so it can lock at 1.69 V or 0.17 V.
     - high
     - One error for the report and the pumps; each charge lands over two cycles,
       e[k+1] = e[k] - G (a q[k] + (1 - a) q[k-1]), with a from S0's share of the line and the
       charge's mean arrival time in the chain run, not fitted to the step; the delay, its slope
       and the pump currents held at their edge values outside the window; the line's delay
       read at the loop's clock (Design failures, notes 85 to 89).
     - tests/test_model.py (one error, the landing on known charges, held edges, garbled fit
       fields). Bench ``agree``: 9.274, 7.493 and 6.854 % at tt, ss_hot and ff_cold (commit
       4a33209, schematic against model). tests/test_model_step.py's 5 % step test stays a
       listed miss with those figures.
   * - G6
     - With a corner's fit, a clock that stops for 1 us and returns at another frequency keeps
       lock in the old band, and a pinned acquisition at band 0 above its range steps to band 1.
     - high
     - One window with coarse activity in lock loses lock, since a coarse pulse needs an error
       above Td; a band step is decided only at the window that completes the run, in the
       direction that the run held (Design failures, notes 83 and 84).
     - Bench ``logic``: clock change both ways on every fit, lol 3 to 4 clk_ctl cycles after the
       return and relock inside the control window, the band 0 pin holds band 0 (commit
       a73df5b, model); planted ``lol_waits_four_windows.patch`` and
       ``step_reads_catchers.patch``; tests/rtl/tb_rq_ctl.sv. Bench ``loop`` at tt with the new
       rule: locked, no coarse pulse in lock, lol stays low (RTL of fe11ddc, schematic).
   * - G7
     - The d_cosim wrapper's own power-on reset scheduled Icarus events at 0.2 and 0.5 ns, and
       a rejected step across one of them aborted the loop bench with a time reversal.
     - high
     - The wrapper holds no timed event; its outputs stay at 0 until rstb first falls. The deck
       starts rstb high, pulls it low at 1 ns and releases it at 5 ns (Design failures, notes
       90 and 91).
     - tests/test_bench_loop.py (no timed event in the wrapper, a planted copy with the old
       reset, the deck's reset source). ``make loop-range`` (Whole-loop runs, section 3.3): the
       loop from power-on locks at 400, 450, 500, 550, 650 and 700 MHz at tt with no abort,
       settle 5 to 22 cycles, static error -1.2 to -7.6 ps (commits dcce0a6 to 1a5b770,
       schematic line); on the drawn line all six lock, settle 9 to 19 cycles, static error
       -2.5 to -7.9 ps (commits 84ce7f0 and e05a081, extracted).
   * - G8
     - Records: the README mixed runs of three netlists, doc/ci_time.md named a branch that does
       not exist, the reverts dropped failure notes and an attempts file, pending rows held old
       figures, and .ci/setup did not install patch.
     - low
     - Every figure names its bench, corner, commit and netlist; the dropped notes are notes
       77 to 81 of Design failures and doc/attempts/band_overlap.md; every pending row carries
       today's figure; .ci/setup installs patch and checks magic and netgen.
     - The README's results come from one CI run, named there; ``make lock-plot`` makes the
       lock plot from that run's folder.
   * - G9
     - Every kit device with m= draws the mismatch of one finger.
     - medium
     - ``mult=N m=N`` on every kit device with a multiplier.
     - tests/test_netlist_mult.py over the schematics and the benches' decks. Duty detector
       offset over seeds 1 to 10 at tt: -0.73 to +0.43 %, sigma 0.42 % (``runs/dcd_offset.py``,
       commit 0cf46ff), against sigma 0.39 % before. With mult the detector's references and
       steering switches took sample 13's clk270 to 2.45 % from 50 %, over the 2 % limit, so the
       p reference is four units and the switches longer (Design failures, note 76): offset
       -0.33 to +0.51 %, sigma 0.28 % over the same seeds, and duty_mismatch 1.48 % at worst
       over 20 samples (``line`` at tt, commit 90f4635, schematic).

   * - H2
     - CI would not end in time on a machine with two cores: the run of commit 1e38903 took
       272 core-minutes of user time (55.5 minutes on eight cores), at least 136 minutes on two.
     - high
     - Every bench made cheaper with its rows, corners, samples and faults kept: the loop
       transient at T/100, the line bench's lock transients stopped once settled, its sweep cut
       after one period and ended after the first band locking at or below mid-window, its lock
       step 14.3 ps outside ff_cold, the tune bench's vduty walk and stopped late scan, the model
       fit moved into ``model/fit.py`` with shorter reads, the model bench's second line pass
       only at the points its figures read, the agree bench's fit reduced to what its step reads,
       line passes split over idle cores; each shortened run keeps a check that fails where it is
       too short (CI's cost, section 11). On eight busy cores still 14 core-minutes over the 150
       of the budget, on ``signoff/pending`` as ci_time_over_150.
     - ``.ci/run`` in fresh clones of commit 0601585: on eight cores 28.9 minutes and 164.3
       core-minutes, pinned to two cores (``taskset -c 0,1``) 76.3 minutes and 146.7
       core-minutes, both SIGNOFF OPEN with only pending rows failing and every fault caught
       (CI's cost, section 11.10). ``tools/run_times.py`` gives the minutes by bench
       (tests/test_run_times.py).

   * - H1
     - The fine loop's static error under mismatch is the pump's current and charge mismatch held
       over a both-on pulse of about 400 ps: -59.9 to +22.4 ps over the line bench's 20 samples
       at tt, 700 MHz, spacing_mismatch 12.30 degrees at sample 12.
     - high
     - Not built. A trial without PFD_F's reset delay cut the pulse to 125 ps and the three
       worst seeds to +1.35, -5.33 and -14.54 ps, but raised the fine pump's slope to
       1.65 I_F (Design failures, note 107); a chain run split CP_F's halves into 1.96 % of
       current and 0.296 fC of charge one sigma against 1 % and 0.12 fC. Both were made on branches
       pfd and cpf, which the repository does not keep (``signoff/pending``:
       rq_pfd_f:spec:pfd_f_both_on, pfd_f_paths_mismatch, cp_f_halves_mismatch).
     - ``signoff sim ... line`` at tt on 20 samples (spacing_mismatch, on ``signoff/pending``);
       doc/attempts/spacing_mismatch.md, attempt 4.

   * - H5
     - A part with a large static error never declares lock, and no bench read the lock-window
       samplers at the lock point.
     - high
     - The line bench reads in_window from rq_retime's transistor samplers on the locked taps of
       both inputs (doc/line_bench.md, section 9). lock_window is met at the three corners at
       400 and 700 MHz; lock_window_mismatch is not, and the ladder under the window (delta_w 20
       to 25 ps, the samplers' offset within 3 ps) is not built: delta_w spans 15.8 to 23.6 ps
       and the samplers' own offset is 7.9 ps one sigma (Design failures, note 108).
     - ``signoff sim ... line`` (lock_window, lock_window_mismatch); tests/test_meas_window.py
       and tests/test_bench_line.py; CI run of commit 36fd26d (CI's cost, section 12).

   * - H7
     - The control window's top, v_hi, collapses under mismatch (0.18 to 1.56 V over eight loop
       samples at tt), so five of eight parts find no band.
     - high
     - Not on the main line: an 80 % replica load on 32 um2 pfets holds v_hi within 1.48 to
       1.54 V at tt over 20 bias samples (branch bias, not kept), with the rows not yet run on it
       (``signoff/pending``: v_hi_under_mismatch).
     - The bias run over 20 samples (runs/bias_mismatch.py on branch bias, not kept); the loop bench on
       mismatch samples is not built.
