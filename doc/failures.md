# Design failures

Each failure met while building redquad-dll, with its cause and fix. Newest last.

## Loop bench and behavioural loop (runs/loop_dev.py, benches/loop.py)

1. **Line delays jumped by whole periods in the line run.** Cause: the delay was measured from the
   sixth clk0 edge to the sixth clk360 edge; where the line swallowed its first edges (a slow stage
   at low vctl), the count paired edges one or more periods apart. Fix: the line starts from its DC
   state, the third and fourth edge pairs are both measured, and a point where they disagree by over
   5 % is dropped as having lost an edge.
2. **A failed measure inside the sweep's control loop would echo the previous point's delay.**
   Cause: ngspice keeps a vector's old value when `meas` fails. Fix: each delay vector is set to 0
   before its `meas`, and a zero is read as no point.
3. **The behavioural loop never settled: the phase error jumped by 300 ps at a time.** Cause: the
   first behavioural stage was one slewing node a stage; at a stage delay near T/4 its node needed
   T/2 for a full swing, so pulses were cut short and the delay depended on history, with a slope
   far above the real line's. Fix: two slewing halves a stage, as the two inverters of a real stage;
   the behavioural loop then locked at tt (settle 56 cycles, static error 1.2 ps; behavioural blocks,
   design-time run, not a figure of the IP).

## Bias, pumps and loop filter (spice/rq_bias, rq_cp_f, rq_cp_c, rq_lf)

4. **The preset pfet was too weak.** Cause: a W 8 / L 1 pfet with its n-well at vdd lost most of its
   drive to body effect, sourcing only 4.7 uA (a design-time deck at tt, schematic, not kept in the project). Fix: n-well
   tied to v_hi, W 40 / L 0.5.
5. **The coarse/fine current ratio read 2 instead of 4.** Cause: two sources on one `dc` line made a
   nested sweep. Fix: both pumps on the same vctl source.
6. **v_hi did not start.** Cause: a 0.5 pF capacitor on the replica's target node, which the replica
   charges with only 0.12 uA. Fix: capacitor removed.
7. **Values vanished between analyses.** Cause: vectors made with `let` are lost after the next `op`.
   Fix: they pass through `set` with `$&`.
8. **Up/down mismatch of 5 % over 0.55 to 1.35 V with long channels alone.** Fix: a replica branch
   and an error amplifier that trims the pfet bias until the replica node equals vctl (0.34 % at tt;
   runs/pump_char.py, schematic).

## Co-simulation

9. **The logic never left its idle state in some runs, with a warning that d_cosim found 0 ports.**
   Cause: ngspice lower-cases the strings of a deck, so a vvp path with a capital letter named a
   file that does not exist, and d_cosim ran an empty co-simulator. Fix: the bench compiles the
   logic into its run folder and names it by a relative path; the bench now fails on that warning.
10. **A loop run failed in the waveform reader: "time does not increase".** Cause: ngspice writes a
    time point twice at some XSPICE breakpoints, and the reader refused any repeated time. Fix: a
    repeated time point keeps its later row; time that goes back is still refused
    (tests/cases/time_repeated.txt, time_backwards.txt).
11. **With the transistor fine pump behind the behavioural PFD, the loop wandered 270 ps past lock
    and never locked** (runs/loop_dev.py, tt, transistor pumps with behavioural PFDs; a design-time
    run, not a figure of the IP). Cause: the behavioural PFD (XSPICE flops with a gated reset) left UP and DN
    high together for about 1 ns every other cycle; against ideal behavioural pumps that cancelled,
    but the transistor pump's up and down currents differ by up to 20 % while vctl moves fast, so the
    long overlap pumped a large error. Fix: the PFDs were swapped to transistors before the pumps
    were judged; the behavioural PFD is a stand-in only.

## Delay line, input buffer and tap buffers (spice/rq_line, rq_inbuf, rq_tapbuf)

12. **No model for pfet_01v8_lvt at L = 0.15 um.** The kit's lvt pfet starts at 0.35 um; the
    tables sweep it from there.
13. **An svt starving pfet pinned vctlp below 0.3 V and flattened the top of the window.** Cause:
    |Vt| near 1.05 V at L = 0.85 um. Fix: lvt starving pfets (on vctlp, not on vctl, so R7 holds).
14. **The line lost edges at low vctl.** Cause: the starving nfet is off below about 0.6 V, so a
    band's delay range grew to about 50x. Fix: a small always-on nfet beside each starving nfet
    (also mirrored in the replica), which also keeps the line passing edges when vctl collapses.
15. **The vctlp replica pole sat at 23 MHz, below the loop bandwidth, with a 1/8 replica.** Fix:
    a 1/2 replica (pole 65 to 170 MHz over the window; design-time AC runs at tt, schematic,
    not kept in the project).
16. **Tap buffers first sized 0.84/2/3/8 um gave 131 ps edges on 80 fF.** Fix: 2.5/5/6.5/20 um
    (74 to 76 ps at tt; runs/line_curve.py, schematic).
17. **The line-curve script paired edges by count and broke when the first pulse was swallowed.**
    Fix: edges paired stage by stage, with a guard against ambiguity near 0 and T.
18. **The duty adjuster's bypass at L = 0.8 um left ff_cold at -8.0 % range; at L = 1.2 um band 1
    lost edges at ss_hot.** Fix: L = 1.0 um.
19. **After the tap buffers grew, 1250 ps (90 degrees short at 600 MHz) fell outside band 1's
    window.** Fix: the fixed MIM load reduced to 1.9 x 1.9 um.

## Corners

20. **The bias block stopped ngspice at ss_hot.** Cause: the kit's ss pfet model bin for
    L = 20 um fails its own parameter check (Pclm < 0), and the start-up pull-up was one pfet of
    L = 20 um. Fix: two pfets of L = 10 um in series. The fault was hidden at first because the
    design-time header script (runs/corner_header.py) loaded the typical FET parameters at every
    corner; it now loads each corner's own parameter files, as signoff's header does.

## Whole loop on transistors

21. **The PFD's `up` output missed short pulses while `upb` had them.** Cause: the PFD's output
    inverters (0.42/0.84 um) drove the fine pump's 10 um switch gates, so a 100 ps pulse never
    crossed mid-supply on one side; the pump saw UP on one switch and not the other. Fix: output
    drivers four times larger, their first stages twice.
22. **From 90 degrees short the loop ran 280 ps past lock, stalled there for 100 cycles and rang
    with a 100-cycle period.** Cause: the fine pump's dummy-node amplifier had a 5 uA tail; while
    DN alone was on, the up source ran into the dummy node with nothing to take it, the dummy node
    rose 0.5 V above vctl, and at each switch flip the charge stored on the up source's drain went
    into vctl the wrong way (found by ammeters in series with each block on vctl in a design-time copy of the whole
    loop at tt, schematic, not kept in the project: the fine pump sourced 6 to 8 fC a cycle while
    the PFD said DN). Fix: a 16-unit tail (80 uA at band 0) and a
    stronger mirror, so the dummy node holds vctl through acquisition.
23. **About 29 ps of static error from the pump's inputs.** Cause: up and upb each drive a 10 um
    pfet switch gate (about 13 fF), dn and dnb a 2.6 um nfet gate (about 3.3 fF), so the PFD's
    outputs crossed mid-supply at different times on the two sides (PFD_F sweeps at tt,
    schematic, design-time decks not kept in the project). Fix: 7.4 um of dummy nfet gate
    on dn and dnb in the pump.

## PFDs and lock control (spice/rq_pfd_f, rq_pfd_c, rq_lockctl)

24. **Td codes of 20/40/60/80 ps were not reached.** Cause: a pulse narrower than about 50 to 70 ps
    does not reach mid-supply after PFD_C, four gates and the coarse pump's switch load with 80 ps
    clock edges. Result: Td 68 to 92 ps at tt, 87 to 112 ps at ss_hot, 52 to 72 ps at ff_cold
    (`make r1`, schematic); the loop acquires at code 0. Open: R9's Td of at most 80 ps holds at tt
    and ff_cold only.
25. **At ss_hot the loop bench finds no band for 600 MHz.** Cause: the line was sized with the
    design-time header that loaded typical FET parameters at every corner (see 20); with the real
    ss parameters, 125 C and 1.71 V, band 0 is 2.78 ns from t0 to t360 at vctl 1.4 V (about
    360 MHz; the loop bench's line run at ss_hot, schematic). Fix: not made yet; the loop rows stand on signoff/pending with this reason, and the
    line's range over corners (R2, the tune bench) is the next work.
26. **The first whole-loop sign-off run timed out at 20 minutes.** Cause: 320 cycles at 200 steps
    a cycle and an 11-point line run, on a machine with five other simulations. Fix: 280 cycles
    (lock at about 213 cycles, then the 48-cycle window), a 7-point line run, and the bench's limit
    raised to 30 minutes; a run takes about 15 minutes on a quiet core.

## Control logic (rtl/rq_ctl.sv)

27. **The band output fell to 0 for one cycle after reset.** Cause: the band register of the
    sequencer reset to 0 and took the BAND register one edge after the straps were loaded, so the
    line saw band 0 between the strap's band during reset and the strap's band in idle. Fix: the
    sequencer's band takes the strap on the edge that loads the straps. Test: the band trace of
    the search case in tests/rtl/tb_rq_ctl.sv.
28. **An acquisition held at the window's bottom by the fine pump alone never left its band.**
    Cause: with band 1 of the nominal fit scaled to 0.85, at 515 MHz the line stops 53 ps short of
    the period, below every Td, so the coarse catchers stay quiet and the pinned rule (one direction
    active for 16 cycles) never fires. The acquisition timed out, and every retry chose the same
    band (logic bench, model). Fix: a stalled rule, 8 windows in a row quiet, out of window and not
    late, steps one band up. The same stall at the window's top, too long by less than Td, reads
    like a line 22 to 40 ps short to `late` and `inwin`, so it is left to the time-out, cal_fail
    and retry. Test: the logic bench's cases of a pinned and a stalled acquisition.

## Retime block (spice/rq_retime)

29. **The lock-window samplers read in-window at +40 and -40 ps.** Cause: the first sample clock
    came from three plain inverters after the branch point, while the arbiters' inputs pass a
    MIM-loaded stage first, so the flop closed 10 ps after the arbiters' result arrived (tt,
    +40 ps, design-time copy of the block, schematic). Fix: the sample clock passes a copy of the
    fast branch, with the same MIM load, and two L = 0.5 um inverters, so that it follows the
    arbiters at every corner with about 100 ps to spare. Test: `make retime-window`; the r3r6 run
    at tt reads inwin 0 at +-40 ps.
30. **The window samplers brought the block to 0.52 mW, over its 0.15 mW share.** Cause: the four
    MIM-loaded branches, the sample clock and two arbiters switch every cycle (524 uW against
    251 uW before, `make r3r6` at tt, schematic). Fix: none made. The whole IP stays within its
    7 mW, and the budget table's share was already exceeded before the change.

## Whole-loop bench (benches/loop.py)

31. **The line run read delays a period long below about 0.9 V.** Cause: it paired the third
    edge of clk0 with the third edge of clk360, and the line swallows its first pulse where a
    stage is slow, so band 1 at tt read 8889, 3554 and 1541 ps at 0.65, 0.8 and 0.95 V against
    2222, 1884 and 1542 ps stage by stage (loop bench's line run at tt, commit 4d0a46e,
    schematic). At ss_hot it found no band, and the loop rows there stood pending as a line that
    did not reach 600 MHz. Fix: the line run reads each stage against the tap before it over
    settled cycles and keeps only steps where every tap passed every edge (meas/linedelay.py).
    Test: tests/test_bench_loop.py, a line that swallows its first pulse.
32. **The deterministic jitter fitted a drift away.** Cause: each edge type's TIE was taken
    against its own fitted line, so a slope of 10 ps over the window read 0 ps. Fix: TIE against
    the reference period with only each edge type's offset removed. Test:
    tests/test_meas_loop.py, a 10 ps drift and a 48 % duty clock.
33. **No loop run finished within the bench's 30-minute limit** (`signoff sim` at tt and
    ff_cold, commit 4d0a46e, with about nine simulations on eight cores). Cause: 280 cycles at 200
    steps a cycle after a 28-point line run; the step is set by the maximum step, not by the
    truncation error (213 points a cycle against 200). Fix: the line run became one vctl staircase
    a band (about half the time), the reset was shortened, and the cycle count follows the logic's
    lock detector (see doc/loop_runs.md).

## Line range, guard voltage and tune bench (spice/rq_line, rq_inbuf, rq_bias; benches/tune.py)

34. **With the drawn row's wiring estimated, band 0 at the window top reached about 705 MHz at
    ss_hot.** Cause: 8 fF of wire on each stage node on top of the 8.4 fF fixed MIM load
    (runs/line_curve.py at ss_hot, design-time copies of the line, schematic). Fix: the fixed
    MIM was removed, since the wiring takes its place, and the starving devices grew to 14/0.85 and
    24/0.85 with 3/6 switches (doc/line_range.md).
35. **The guard voltage at half the gain peak cost most of the fast end.** Cause: a weaker bypass
    (1.2/1) made the gain peak taller and moved it down, so the half-gain point fell to about
    0.85 V at ss_hot and band 0 reached only about 740 MHz there (the same design-time sweeps).
    Fix: a stronger bypass moves the whole range up (1.7/1 at first, 1.5/1 after note 54), and
    the band units keep band 3 at 0.55 V below 400 MHz at ff_cold.
36. **The guard voltage could not be passed by the preset pfet.** Cause: v_g (0.89 to 0.96 V)
    leaves the pfet's gate only about 0.9 V of drive, and at tt a 1.3 pF load rose by 0.17 V in
    150 ns (a design-time deck of rq_bias and rq_lf, schematic). Fix: rq_lf's preset switch is
    an nfet (commit 327128c).
37. **The first tune bench took over 4 minutes at tt.** Cause: a transient a point, each with
    the operating point of about 400 devices, and one maximum step, set by the fastest clock,
    for every point. Fix: one transient a pass, with band code, vctl and clock stepped in
    segments, rq_bias in a run of its own, and a step for each pass.
38. **Points measured on a slow clock read up to 25 % slow against their own lock frequency.**
    Causes: segments settled for one cycle, while vctlp and the floating bottom plates of the band
    units need about 8 ns after a step; and the rising-edge delay shortens as the clock rises,
    most at the fast end, where INBUF's duty is off 50 % with vduty held at mid-supply (55 % at
    1.2 GHz at tt; the low pulse narrows stage by stage until t360 drops it at 1.37 GHz). Fix:
    8 ns of settling after every step, and lock passes repeated until the clock is within 5 % of
    1/delay. A one-step correction of vduty toward 50 % was tried and dropped: at ss, -40 C the
    adjuster's gain is about six times that at tt, and the step took clk0 to about 30 % duty.
39. **At ss, -40 C INBUF passes no edge above about 800 MHz with vduty at mid-supply, and none at
    400 MHz with vduty above about 1.0 V** (runs/line_curve.py with the ss_hot header at -40 C,
    schematic). Cause: the duty adjuster's p side (lvt starving pfet, 1/0.5 svt bypass) is too
    weak there. A 3/0.5 bypass cured it at ss, -40 C but left ff, -40 C with -6.6 %/+5.2 % of
    duty range at 400 MHz and lost edges at ss, 125 C with vduty low. Fix: not made. Two
    adjusters of half the range each, in series with an inverter between them so that both act
    on the same edge, would keep the range and halve each ramp. The tune bench reruns a band's
    top on a slower clock where the chain loses edges, and its figure there is a floor.

## Pumps and loop filter, second pass (spice/rq_cp_f, rq_cp_c, rq_lf; benches/pump_*.py, cpc_enable.py)

40. **The fine pump's replica node trailed vctl by 460 mV after a 0.5 V ramp in 15 ns.** The up
    source stayed 25 % weak for over 20 cycles (`pump_ramp.py` at tt, band 1, on the pump of
    commit 8ed93a8, schematic). Cause: rr sat on 0.5 pF to vss and could move only by the
    replica's own current, which the amplifier could trim by 25 % of 5 uA, so rr slewed at about
    2.5 mV/ns against vctl's 33 mV/ns. Fix: rr hangs on vctl through 0.2 pF and follows a ramp
    without the replica's current; the replica is a quarter of the pump; the source is split into
    a fixed 5/6 on pd and a trimmed 1/6 on pt, a node of L = 0.5 devices whose pole lies far above
    the replica loop's; and the amplifier has nfet and pfet input pairs, so it trims below the
    window too. Test: `make pump-ramp` (doc/pump_runs.md).
41. **A faster replica loop rang when the amplifier trimmed the whole source.** Cause: with the
    trim on pd, the gate line of all 24 source units (about 0.8 pF), pd's pole near 200 Mrad/s
    sat below the loop's crossing once the amplifier's gain was doubled; larger input pairs also
    loaded rr and cut the share of a ramp that the coupling capacitor carries. Fix: the trimmed
    part on its own small node pt (failure 40), and input pairs of 2 um.
42. **The coarse pump had no bias when en rose.** Cause: en low cut its gate lines from the bias
    and pulled them to the rails; 10 uA then had to charge about 5.6 pF. Fix: rq_cp_c stays
    biased, and en only steers: with upc and dnc low, every switch gate is independent of en, so
    en's edges move no switch. Its dummy node is held at vctl by a follower. Result: 101 % of
    I_C x width from the first pulse, and 0.05 fC from each en edge (`cpc_enable.py` at tt,
    commit 41f095b, schematic).
43. **The coarse pump's pulses fell to 66 % of I_C x width at vctl 0.55 V, ss_hot.** Cause: the
    dummy-node follower had an nfet input pair, which starves below about 0.7 V there; the dummy
    node then rose, and the sink's drain carried that charge onto vctl at each pulse. Fix: an
    nfet and a pfet follower in parallel: 91 % in band 0 and 82 % in band 3 by the twelfth pulse
    (`cpc_enable.py ss_hot --vctl 0.55`, commit 41f095b, schematic), and 92.6 % at the least
    with the currents of commit 808e4f4.
44. **The preset switch leaked 9.6 uA into vctl at 1.42 V, ss_hot.** Cause: the core now presets
    to the guard voltage (about 0.9 V), and the preset pfet's n-well sat on that port, so its
    drain junction was forward biased whenever vctl ran above it (`make r7`, schematic). Fix:
    an nfet preset switch (0.26 nA, failure 36 gives the drive side).
45. **The gain bench took 5 minutes a band.** Cause: 11 steps at 400 MHz with four-cycle
    readings. Fix: 7 steps from 1.0 V with three-cycle readings; 480 MHz in band 0, 400 MHz
    above it, where the slow end of a band still passes every edge at its lock points.

## Retime block, crossings (spice/rq_retime)

46. **The window's delta_w spread from 16.6 to 29.8 ps over the corner crossings.** Cause: each
    branch was loaded by a MIM, whose capacitance follows the passives' corner as the resistor
    does, so R C moved by about 40 % each way, while the branch drivers make up only for the
    transistors' spread (runs/retime_window.py at ss_cold, ff_hot and tt_rc_low, netlist of
    commit e6bbec6, schematic). Fix: each branch is loaded by the gates of two 0.84/1.68 um
    inverters instead, so only the resistor follows the passives: 18.3 to 27.7 ps over all seven
    corners, 20.2 to 23.9 ps at the three sign-off corners (commit 7e66667). It is still above
    25 ps at three crossings, which stand on signoff/pending.
47. **The coarse-activity catchers did not clear at ss, -40 C.** Cause: the keeper nfet that holds
    a caught node low fought the clear pfet, and the node settled below the output inverter's high
    trip point, so cact_up stayed set after clr and cact_dn read 1 while clr was high
    (runs/r3r6_retime.py at ss_cold, commit c465af2, schematic). Fix: the keeper nfet returns
    through the set path's enable, which clr turns off, so the clear meets no fight. The catchers'
    case then read as expected at all seven corners (commit 7e66667).
## Line bench and duty loop (benches/line.py, spice/rq_dcd, runs/dcd_offset.py)

48. **The band sweep found no lock point at ss_hot.** Cause: each vctl point started the line from
    its DC state; at ss_hot, 700 MHz, the first pulses narrowed and were swallowed below about
    0.8 V, and six cycles left no settled cycle, so band 0 had no point on the long side of one
    period. Fix: one transient a band with vctl stepped down from the top of the window, so the
    line is running when its slow end is reached (line bench at ss_hot, schematic).
49. **The fine PFD, released at a fixed time, paired clk0 with the wrong clk360 edge.** Cause: at
    ss_hot clk0 comes about 0.6 T after the input's edge, so a release 3.25 periods in fell between
    clk360's edge and clk0's; PFD_F saw clk0 first and gave an UP pulse of nearly a period, vctl
    rose 130 mV, and the loop took 30 cycles to return (line bench at ss_hot, schematic). Fix:
    release a quarter period after a clk0 edge, with clk0's phase taken from the sweep.
50. **At 50 steps a cycle, ff_cold's edges moved by 3 to 5 ps from cycle to cycle.** Cause: tap
    edges of about 40 ps against a 28.6 ps step at 700 MHz; the integration error showed as a
    phase ripple and a 0.2 % duty ripple, and the spacing read 0.69 degrees against 0.23 at 100
    steps a cycle (line bench at ff_cold, schematic). trtol = 1 gave the same answer as 100 steps,
    at the same cost. Fix: at least 100 steps a cycle and no step over 15 ps.
51. **The duty detector's offset under mismatch was about 1.2 % duty, one sigma.** Cause: its
    mirror references (n 2/1 and 3/1, p 8.6/0.42) and pump sources were small, in moderate
    inversion; with the mismatch of those seven devices switched off, the spread fell to about
    0.2 % (a design-time copy of runs/dcd_offset.py, tt, seeds 1 to 11, schematic; the line bench
    at tt, seed 1, read a mean tap duty of 50.9 %). Nine times the area on sources and references
    moved the offset to -3.7 % and left the spread at 1 %: a larger source dumped more charge
    from its drain each time its switch stopped and restarted it. Fix: every source is steered to
    vduty or to a dump cascode and never stops; sources and references are 50 to 92 um2 at a
    shared length, with the up sources' width trimming the offset at tt.
52. **The steered detector then took about 100 cycles to settle after dcc_en rose.** Cause: dcc_en
    low cut the cascodes, so the large sources sat in triode; at enable their channel charge
    moved onto the bias gates, about 4 pF each, which recover over tens of nanoseconds (line bench
    at tt, schematic). Fix: the pumps keep running while disabled, into a 2.5 kohm mid-supply
    hold, and only the hold is switched.
53. **Design-time decks run outside signoff gave other results under mismatch.** Cause: signoff
    runs ngspice with its own .spiceinit (SPICE_USERINIT_DIR), which sets ngbehavior=hsa; a deck
    run without it read the same seed differently: at tt, seed 2 (line bench, commit 794ef91),
    the fine loop drifted to 80 ps under signoff, with the up source of that fine pump at about
    half the sink's current, but locked at +12 ps without hsa. Fix: runs/dcd_offset.py writes
    the same settings into its run folder. The same seed settles at +11 ps with the fine pump of
    commit 24a2a19 (line bench, commit dcbdd1d).

## Line range, second pass (spice/rq_line, rq_bias; benches/tune.py)

54. **Adjacent bands did not overlap at ss, -40 C** (bands 0 and 1: -1.4 %, bands 1 and 2:
    0.6 %; tune bench at ss_hot, -40 C, commit f0c5fca, schematic). Cause: binary band units
    (27 and 69 fF) gave steps of 1.77, 1.71 and 1.25 between bands, against a band's own range
    of 1.72 between 0.55 V and v_g there, and late's threshold (68 ps) lowers each band's search
    top by a further 4 %. Fix: units of 21 and 53 fF (steps of about 1.6, 1.6 and 1.25) and a
    1.5/1 bypass, which widens each band's range (7.3 % at ss, -40 C; f_low 346 MHz at ff,
    -40 C; tune bench, commit b7db7b3). Open: v_g at ss, -40 C is 0.89 V where the gain falls
    to half its peak near 0.96 V, so the guard voltage gives away range there; its temperature
    slope is about a third of the half-gain point's.

## Loop model (model/, benches/model.py)

55. **The model started a 45 degree step at 80 ps, not 208 ps.** Cause: the line curve was
    measured at a low clock (250 MHz in band 1) so that every edge passed, and the line runs
    shorter at its lock clock: band 1 at tt, vctl 0.835 V, read 1807 ps at 250 MHz and 1726 ps at
    600 MHz, and the whole loop read 1747 ps there (design-time line decks and the agree run at
    tt, schematic). The .ic for a 1.125 T start was 21 mV off. Fix: a first pass at a low clock
    finds each point's delay, and a second pass clocks every point at the frequency at which its
    delay is one period.
56. **The model settled several times slower than the transistors on a 45 degree step (50 %
    apart).** Cause: the ideal law I_F e does not describe the fine pump through PFD_F: it
    delivered 2.4 fC at 5 ps and 31 fC at 200 ps against 0.4 and 17 fC for 87 uA, about five
    times its DC current near lock, and the coarse pump's DN side twice its UP side (chain run of
    the model bench at tt, schematic, the pumps of the work tree at 00:00 UTC). Fix: the fit
    carries the charge that the PFDs, the lock control and the pumps deliver a cycle against the
    error, and the model takes q_F and q_C from it; beta_F near lock uses that law's slope.
57. **The transistor loop corrected a step a cycle later than the model.** Cause: clk0 leaves
    S0, a line stage on vctl, so a rise of vctl moves the reference edge one cycle before the
    clk360 edge it is paired with, which makes the first correction look about a quarter smaller.
    Fix: the model carries clk0's own delay (a quarter of the line's) from one cycle to the next.
    Open: the transistors still show most of each correction a cycle late.
58. **The line sweep on the whole core took 14 s a transient**, against 1.7 s for INBUF, the line,
    the tap buffers and the divider alone (subcircuit expansion 21 s against 1.5 s, design-time
    decks at tt). Fix: each run holds only the blocks that it measures, taken from rq_core's own
    instance lines so that its wiring follows the core.
59. **The p side's share read 1.14.** Cause: it divided a delay change at one clock by the
    slope between neighbouring points, each clocked at its own lock frequency. Fix: three runs at
    one clock, vctl 50 mV either side and vctlp pulled alone.
60. **The charge that the pumps move a cycle reaches vctl late.** Cause: the coarse pump's charge
    arrives 380 to 660 ps after clk0's edge, and the fine pump's 250 to 490 ps after it (chain run
    of the model bench at tt, schematic), when the next clk360 edge is one or two stages into the
    line, so that edge sees only part of the change. Fix: the fit carries each law's mean charge
    time, and the model holds the share of each change that the next edge misses over to the
    cycle after. The model's gap to the recorded tt step fell from 51 to 35 % of the step
    (tests/test_model_step.py, model only); model_agreement stays pending
    (doc/attempts/model_agreement.md).
61. **At ss_hot the fitted fine law pushed vctl up on a short line, and cold start failed.**
    Cause: the chain run's first and last error of each threshold code (+60 and -300 ps) fell
    next to the change of code, which kicked the fine pump by about 60 fC, the wrong sign at
    -300 ps; the law's end segment then gave UP charge below -300 ps, and the cocotb cold start
    ran vctl to the supply (model bench at ss_hot, commit 556b7e2, schematic). With two cycles at
    zero error after every change of code the +60 ps point came right, and the -300 ps point did
    not: at ss_hot PFD_F misses a feedback edge 300 ps early that follows one 300 ps late, and
    reads UP for the cycle (model bench at ss_hot, commit 2204386). Fix: the errors run in blocks
    of one sign, each after two cycles at zero error, and each error's charge is the median of
    its runs. Such a flip of sign from one cycle to the next does not arise in the loop.

## Whole-loop bench (benches/loop.py), continued

62. **At ss_hot the loop bench found no band on the rescaled pumps and line.** Cause: the bench
    held the control window's top at 1.35 V, while rq_bias's v_hi is 1.426 V at ss_hot; band 0's
    lock point had moved into the region where the line loses edges, and band 1's 90 degree start
    lay at 1.38 V (`signoff sim` at ss_hot, commit a9ea7b6, schematic). Fix: the window's top is
    v_hi from an operating point of rq_bias at the corner; the bench then takes band 1 there,
    locking at 0.94 V.
63. **With 0.15 V steps the line run saw no complete step between band 0's lock point and the
    edges it loses at ss_hot.** Cause: the lock point lay at 0.72 V, between a lossy step at
    0.65 V and a good one at 0.8 V. Fix: steps 50 mV apart below 0.8 V.

## Drawn delay line (layout/rq_line.py)

64. **Magic refused metal3 within 1.34 um of a capm.** Cause: the first drawing put the band0
    plate 1.2 um from a band1 unit and the output's met3 island 0.7 um from one, and Magic's
    capm.11 holds every metal3 that does not enclose a capm 1.34 um away from it, across column
    edges as well. Fix: plates and island keep 1.4 um from other capm, and each capm keeps 1.0 um
    from its column's edge.
65. **N-diffusion lay more than 15 um from a substrate tap (LU.2).** Cause: a single tap strip
    below the n rows. Fix: a second strip between the starving nfets and the tap-buffer loads.
66. **LVS refused the schematic's wire estimates.** Cause: `spice/rq_line.spice` carries the `Cw_`
    capacitors, which no layout can match. Fix: LVS reads the schematic without them
    (`build/lvs/rq_line.spice`, written by `make layout`), while the benches of
    `signoff/redquad.toml` keep them until the extracted line replaces the schematic there.
67. **Mirrored stages were slower than the others.** Cause: with stage-to-stage wires that ended
    at their trunks, a mirrored stage's input and output wires both crossed its inner node's
    trunk and those of a stage drawn as is did not, and the two met3 tracks, 0.3 um apart, coupled
    neighbouring taps by 3.7 fF. The extracted stage delays alternated by 1 to 3 % (line_curve
    deck, tt, band 0 at 0.9 V, on a drawing between commits 96bb530 and 07fe23b that was not
    kept). Fix: every stage-to-stage wire runs on met4 over the whole of both its stages, on
    tracks 2.1 um apart, and the stages agree within 1.2 % (commit 07fe23b, extracted).

## Coarse loop overshoot (spice/rq_cp_c, rq_lockctl)

68. **The lock control passes the whole coarse pulse at code 0.** At code 0 the unstarved
    switch makes the delayed copy rise with the direct one, so a pulse that passes PFD_C and the
    gates passes whole: |e| + 4 to 7 ps wide at 100 ps of error and |e| + 14 to 17 ps at
    300 ps, none below 70 ps (PFD_C and LOCKCTL alone at tt, design-time deck, schematic). The
    coarse pump then moves I_C |e| where the law has I_C (|e| - Td), which is why vctl's first
    fall in the loop bench reads 1.16 times the law at tt (commit 910c46a). Starving the
    delayed copy at code 0 as well takes 20 to 40 ps off each pulse but raises the cut-off to
    95 ps, because the late copy leaves a narrow pulse that the NAND gates swallow. Not changed:
    the coarse current carries the fix (note 69), and the law stays a diagnostic.
69. **The loop overshot 25.5 % at tt with the coarse pump at 4 I_F.** Cause: the error follows
    vctl about 1.2 cycles late (the vctlp replica's pole and the line), and a loop whose
    correction lands L cycles late overshoots once its gain a cycle passes about 1 / (1 + L);
    at tt's lock point in band 1 the pumps gave about 0.66 against 0.45. Fix: CP_C at 2.4 I_F
    (sink and source 43 units in place of 72): 11.6 % at tt, 0.75 % at ss_hot and 1.77 % at
    ff_cold (loop bench, schematic, doc/loop_runs.md section 2.9).

## Fine pump dummy node (spice/rq_cp_f)

70. **The fine pump's dummy node left vctl by up to 25 mV.** Cause: the follower that holds the
    dummy node had an nfet input pair alone, on an 80 uA tail below I_F in band 0. Below about
    0.6 V the pair is cut off and the node drifts on the pump's own mismatch. At 1.2 V the pfet
    mirror's short channel and high vsg left the buffer an offset near -10 mV. Every pulse moves
    about 75 fF times that offset onto vctl. At ss_hot, dmy - vctl read +19.8 mV at 0.4 V and
    -11.7 mV at 1.2 V in band 0, +24.7 mV at 0.4 V in band 3 (`make cpf-follower`, commit
    92bd1a0, schematic). Fix: a pfet half as in CP_C, both tails at 22 units (110 uA, 22/18 of
    I_F in every band), lvt mirror loads so the nfet pair stays saturated at 1.2 V and the pfet
    half's diode sits near the low end of dmy, and the pfet half's output mirror 5 % wider
    against its lower drain voltage there. The worst offset is now -2.7 mV at ss_hot, +3.9 mV
    at ff_cold and +2.8 mV at tt (same bench, commit 9ab802f, schematic).

## Fine pump gain near lock (spice/rq_cp_f, rq_pfd_f)

71. **The fine pump delivered 3 to 4 times I_F per ps of error near lock.** The fine-charge
    bench gave a slope of 3.78, 4.38 and 3.10 I_F within 20 ps of lock at tt, ss_hot and
    ff_cold (commit 72e7497, schematic, band 1, vctl 0.9 V). Cause: the switch pairs handed over
    with both off. With the deck's nodes probed (tt, vctl held at 0.9 V, zero error), upb fell
    37 ps after up rose and rose 18 ps before up fell, so XSU and XSUD were both off at each
    end of the pulse and psr rose from 1.12 to 1.33 V. The nfet pair overlapped by only 12 ps
    at the start and not at all at the end, and nsk moved 0.60 to 0.75 V. Each jump was
    released into vctl over about 60 ps, while XSU was on for only 81 ps, so the part that
    landed grew with the pulse width. At +20 and +100 ps the pulses widened by the error and
    delivered 5.7 and 19.4 fC against 1.6 and 8.1 fC for I_F alone. Fix: PFD_F's drivers are
    skewed so that each pair hands over with both on, and its reset is delayed by two slow
    inverters, so pulses in lock last about 350 ps at tt and the remaining hand-over charge
    settles within the pulse. The slope is then 1.09 to 1.13 I_F at the three corners (commit
    5d06096). The hand-over charges of the two pairs no longer cancel, so the charge at zero error
    is up to 0.9 fC at tt and 2.9 fC at ss_hot, and the loop's static error rose to about 10 ps.

## vctlp replica (spice/rq_line.spice)

72. **vctlp followed vctl through a 30 to 180 MHz pole.** Cause: the diode-connected MPr drove
    the gates of all 14 MPs, about 2 pF, through its own 1/gm, and its current is least at the
    bottom of the window (30 MHz at ss_hot, 44 MHz at tt, `runs/vctlp_pole.py`, commit 0cf46ff). A
    five-times replica reached about 150 MHz at ss_hot for 3.3 mA at tt, and a unity-gain OTA
    with 0.54 mA of tail current about 106 MHz (design-time decks), both over the power left. Fix: MF, an lvt source follower
    whose gate is MPr's drain, drives vctlp, and MC keeps MNr's drain near vctlp. The loop
    around MPr lowers vctlp's source impedance by its gain, for about 150 uA more at tt.
73. **The first follower loop left the overlap at ss_hot, -40 C at 4.1 %.** Cause: MPr's drain
    sits a vgs of MF above vctlp, so MPr needs more gate drive than a diode for the same current,
    and vctlp fell 50 to 90 mV at the bottom of the window. Each band's slow end ran faster than
    its top (tune bench at ss_hot, commit 5428ac1, schematic). A PMOS level shifter that held
    MPr's drain at vctlp kept vctlp within 20 mV of the diode's up to 1.2 V, but the loop rang: at
    tt its response peaked at 3.5 to 15 times its DC gain between 0.6 and 1.0 V. Fix: MPr at 1.05 of MPs in place of 0.7, which brings the overlap back to 5.7 % (commit
    2f542cf).
74. **The follower loop left the loop bench at ss_hot without a band.** Cause: the follower
    loop (notes 72 and 73) made the line 3 to 6.5 % slower above the bottom of each band, and at
    ss_hot band 0 lost edges up to 0.74 V while band 1 no longer reached the 90 degree start of
    1250 ps at 600 MHz (1289 ps at 1.4 V). The loop bench stopped on "no band holds both the lock
    point and the 90 degree start in the window" (`signoff sim signoff/redquad.toml loop
    --corner ss_hot`, commit 55138c4, schematic). Only tt had been run on the follower. Fix: the
    diode replica is back. A faster replica must keep the diode's law at every corner, and the
    loop bench must run at ss_hot before it lands.

## Fine loop static error under mismatch (spice/rq_pfd_f.spice)

75. **Wider evaluate stacks left the static error's sigma at 11.4 ps on the repaired PFD_F.**
    On the PFD_F of commit 0cf46ff, stacks at 1.89/0.15 and arm pfets at 0.84/0.15 cut the
    sigma of the fine loop's static error with PFD_F's mismatch alone from 13.8 to 4.7 ps. With
    the same sizes on the PFD_F of commit 5d06096 it read 11.4 ps (tt, 700 MHz, seeds 1 to 10,
    `runs/mismatch_blocks.py --groups pfd`, schematic). Cause: the repair of note 71 lowered the
    fine pump's gain near lock from about 3.8 to 1.0 I_F, so a given charge error from mismatch
    moves the lock point about 3.5 times as far. With XMdon narrowed to 1.26 um, which brings the
    offset from -21.8 to -5.8 ps, it read 7.05 ps. Fix, in part: both are in the design, and
    spacing_mismatch stays pending on its attempts (Attempts, spacing_mismatch).
76. **duty_mismatch missed on one sample after the fine pump's repair.** The line bench at tt,
    700 MHz with 120-cycle transients read a worst duty error of 2.45 % (sample 13, clk270 at
    47.55 % with the 45 % input, 47.69 % with 55 %) against 2 %, the other 19 samples within
    1.53 % (`signoff sim signoff/redquad.toml line --corner tt --samples 20`, commit 7cb3cd2,
    schematic). At commit 910c46a the worst was 1.48 %. In the CI-way run of commit c2fe5d6 this
    sample gave no figure, since its 60-cycle transient had not settled. The duty loop settled
    within 20 to 27 cycles, so the error is a settled one. Cause: with mismatch in one part at a
    time on sample 13's draws (`make mismatch-duty`, 45 % input, blocks of commit 53d1021,
    schematic), the duty detector's references moved the taps' mean duty by -0.58 %, its steering
    switches by -0.29 % (node xn moves by the pair's threshold difference at each swap, and that
    charge lands on vduty), the stages' inverter switches clk270 by -0.61 % and their starving
    devices by -0.28 %, on top of the detector's own offset of -0.31 % without mismatch. Fix: the p
    reference and the mirror that feeds it at four units each (60 uA, 300 and 360 um2), the
    steering switches and the references' dummy switches at 0.84/0.3 (n) and 1.68/0.3 (p), and
    the up sources trimmed to 44.35 um so that the taps' mean duty is 50 % at tt. Section 8 of
    the line bench's notes gives the figures.

## Extracted line in the loop

77. **On the extracted line band_high missed at ss_hot.** Cause: the drawn wiring is 18.5 fF on
    each tap and 13.9 fF on each inner node against the 8 fF that the schematic estimated, and a
    further 4.6 to 5.2 fF sits on every starving source node, which the estimate left out. Band 0's
    lock frequency at v_g fell to 0.77 of the schematic's, and f_high at ss_hot, -40 C was 657.8 MHz
    (tune bench, commit 486e0cf, extracted). Fix: the starving devices 1.26 times wider, with the
    bypass at its old size (see note 78).
78. **Widening every starving device and the bypass by 1.2 cost the bands their overlap at ss_hot.**
    Cause: the slow end at 0.55 V, where the bypass carries most of the current, gained the full
    1.2, while the top at v_g gained only 1.16, held back by the switches and the source nodes'
    wiring. Each band's range at ss, -40 C shrank from 1.67 to 1.63, and band 1's slow end rose
    above band 2's search top by less than late's threshold, so band_overlap read 2.78 %
    (commit c2d8c07, extracted). Fix: the bypass stays 1.5/1 under wider starving devices, so v_g
    lies past the half-gain point and each band's range grows.
79. **The tune bench refused its late scan on the extracted line at tt.** Cause: at -40 C one cycle
    landed on late's threshold and read mixed, and at 125 C late left 1 again 1.155 times above
    f_high, close to where the chain lost edges, and the bench required every reading past the
    threshold to be 1 (commit 486e0cf, extracted). Fix: a mixed reading between the last 0 and the
    first 1 is taken as the threshold cycle, late must then read 1 for three cycles, and a later
    departure from 1 is printed with its clock.
80. **At ss_hot, 700 MHz the line bench's fine loop did not settle on the extracted line.** The
    run ended with the fine loop not within 2 ps of its final error (-7.08 ps) before the last
    16 cycles, so the bench gave no figure (`signoff sim signoff/redquad.toml line --corner ss_hot
    --samples 0`, design of commit b98087c, extracted). Band 0 there passes edges only above
    about 0.8 V (1295 ps at 0.85 V, lost at 0.75 V), so the lock point at 700 MHz lies close to
    the steep foot of the band, where the fine loop's gain is highest. Cause and fix were open when
    the extracted line left the loop. The line bench's transients at 700 MHz have since grown to
    96 cycles, and its runs on the extracted line are in Delay line: drawn block, section 9.
81. **The model bench stopped on the extracted line.** Cause: its pump chain drives the PFDs
    through `rq_line_tap`, which the flat extraction does not hold (model bench at tt, design of
    commit b98087c). Fix: the chain takes that subcircuit from `spice/rq_line.spice` where the
    netlist has none.
82. **Every run on the extracted line took about three times as long as on the schematic.**
    Cause: Magic extracts every finger as a device of its own, so rq_line's netlist held 389
    transistors where 143 distinct devices stand, and the merge of the extracted line into every
    row was backed out on its CI time (doc/ci_time.md). Fix: `layout/merge_fingers.py` merges
    parallel fingers into one kit device with `mult=N m=N`, and rq_line's `extracted` key names
    its netlist.

## Control logic, loss of lock and band step (rtl/rq_ctl.sv)

83. **A clock that stopped and returned at another frequency kept lock in the old band.** With
    each fitted corner in place of the nominal fit, a lock at 400 MHz, 1 us without a clock and
    its return at 700 MHz never raised lol within 100 cycles at fit_tt, fit_ss_hot and
    fit_ff_cold, and the loop stayed locked at delay T in its 400 MHz band (band 2 at 1.159 V at
    fit_tt). From 700 to 400 MHz the same held at fit_ss_hot (band 0 at 0.561 V). These runs were
    the logic bench of commit 67cf356 on the RTL of commit 5d23c8c (model). Cause: loss of lock
    needed four bad windows in a row, while the fitted fine pump brings the error below Td within
    one window or two, so coarse activity showed in too few windows. The case had run on the
    nominal fit alone, whose fine pump is weaker near lock. Fix: one window with coarse activity in
    lock loses lock, since a coarse pulse needs an error above Td (at least 52 ps at code 0) and
    lock holds it within 22 ps. Test: the bench's clock-change cases both ways on every fit, the
    planted `lol_waits_four_windows.patch`, and the loss_activity case of tests/rtl/tb_rq_ctl.sv.
84. **A pinned acquisition at band 0 stepped to the slower band.** A warm start in band 0 with
    auto_band, vctl at v_hi and a 1451 MHz input, above band 0's range, stepped to band 1 with a
    re-preset once the pin had counted its 8 windows (same run). Cause: the pin stayed true between
    windows once saturated, and the step's direction was read from the catchers of the present
    cycle. In the cleared cycle of a window they read 0, which took the UP pin for a DN one. Fix:
    a step is decided only at the window that completes the run, in the direction that the run
    held. Test: the bench's pinned case at band 0, the planted `step_reads_catchers.patch`, and
    the pinned-up case at band 0 in tests/rtl/tb_rq_ctl.sv.

## Loop model, third review (model/dll.py, benches/model.py)

85. **The model's pumps acted on another error than the one it reported.** S0's shift of the
    reference edge entered the reported error only: at tt the model reported 188, 77, -28 and
    -48 ps and its pumps acted on 188, 40, -51 and -48 ps (third review, G5). Fix: one error,
    clk360 against the clk0 edge it is paired with, for both; a cycle's charge lands as a q in
    the next cycle and (1 - a) q in the one after, a q = (1 - s) q - m / D with s S0's share and
    m the charge's first moment after clk0 from the chain run (doc/model.md, section 1.1).
86. **The model locked outside the control window.** It extrapolated the line's curve past the
    window and kept the full pump current there, so that a clock change during acquisition
    locked at 1.69 V or 0.17 V on the nominal fit (window 0.55 to 1.35 V; G5). Fix: beyond the
    window the delay, its slope and the pump currents are held at their edge values (the
    currents as the pump run measures them at the edges); vctl may run to a rail, but no lock
    point lies outside the window (tests/test_model.py).
87. **With the two-cycle landing the model's first corrections came out too large.** On the CI
    run of commit 58b956b's recordings the gap to the transistor step rose from 12.44 to 17.07 %
    at tt and from 13.49 to 19.71 % at ff_cold (tests/test_model_step.py's measure, model only).
    Cause: the line's curve was measured at each point's lock clock, about 530 MHz at a 45
    degree step's start, while the loop runs at 600 MHz, where the line is shorter and flatter:
    the model started the step 5.7 mV above the transistors' vctl at tt and 8.2 mV at ff_cold.
    Fix: the model takes the line at the loop's own clock (attempt 5 in
    doc/attempts/model_agreement.md: 11.6, 5.53 and 18.14 %, agree bench, commit 6d55e7d).
88. **The line's delay does not follow its clock linearly.** At ff_cold, band 3, 0.8 V the line
    ran 2201 ps at 150 MHz, 2171 ps at 454 MHz (its lock clock) and 2066 ps at 600 MHz, where a
    straight line through the first two gives 2157 ps (line passes of the agree bench at
    ff_cold, commit 4a33209, schematic). The model's line at 600 MHz was therefore about 90 ps
    long near the start of ff_cold's step, and the agreement stayed at 18.14 %. Fix: the line's second pass
    also clocks every point at 600 MHz, and the model interpolates each point's delay between
    the clocks at which it was measured (commit 4a33209).
89. **At ss_hot, band 0, 600 MHz, the line swallows its edges below about 0.71 V.** The line
    deck of the model bench held at 0.7 V passed edges to t270 (peaks of 1.45 V) while t360
    peaked at 0.62 V and clk360 never rose, also over 20 cycles; at 0.708 V t360 peaked at
    1.0 V, and at 0.72 V it passed every edge (runs of the bench's line deck on commit
    4a33209's netlists, ss_hot, schematic). In the whole loop of the agree bench at 0.708 V,
    45 degrees long, clk360 passed every edge with clk0 at 49.2 % duty and vduty at 0.855 to
    0.872 V, so the 45 degree start at ss_hot sits at the edge where the line drops pulses. For
    the model, the points from 0.4 to 0.7 V in band 0 carry only their 400 MHz delay, and the
    model's line reads 1875 ps at 0.708 V where the loop's ran 1772 ps: the agree row is met
    (7.493 %), but the model starts its step 21 mV above the transistors. Open: the line's pulse
    margin at ss_hot in band 0 at 600 MHz (rq_line), and a model curve there.

## Co-simulation across the range (rtl/rq_ctl_cosim.sv, benches/loop.py)

90. **The wrapper's own power-on reset aborted a loop run.** The d_cosim wrapper reset the logic
    itself from an initial block, with events at 0.2 and 0.5 ns. Icarus ran ahead to each of
    them, and where ngspice then rejected a step across 0.5 ns it stepped back behind the
    co-simulator, which cannot roll back: one loop run inside 400 to 700 MHz at tt aborted with
    "time reversal (5e-10->4.99e-10) in Icarus Shim VPI". Fix: the wrapper holds no timed event
    and takes rstb from the deck, which starts it high, pulls it low at 1 ns and releases it at
    5 ns. The wrapper holds its outputs at 0 until rstb first falls, so the bridges never drive
    the core's unknown registers. The smoke deck and the Icarus reset test start rstb the same
    way, and a pytest case refuses a delay or an initial block in the wrapper. Note that with
    ngspice-45 and Icarus 13 the shim hands a deck's level at time 0 to Icarus as an event, so
    the smoke deck with rstb low from time 0 still reset the logic. The high start does not
    depend on that. With the fix the loop locked from power-on at each of 400, 450, 500, 550, 650
    and 700 MHz at tt (whole-loop runs, section 3.3).
91. **A 1000-cycle loop run held 7.4 GB of the machine's 23 GB near its end.** The 400 MHz run
    of `make loop-range` (tt, commit dcce0a6, schematic) grew to that in 54 minutes, so three
    such runs at once could not fit. Cause: ngspice kept every node of the whole IP at every time
    point. Fix: the loop deck saves only the waves it writes, and a run then holds about 1.1 GB.
    A 16-cycle run at 400 MHz wrote the same file byte for byte both ways (commits dcce0a6 and
    0df47de).

## Fine loop under mismatch on the drawn line

92. **spacing_mismatch read 12.23 degrees on the extracted line.** With the merged extraction in
    the line bench, the 20 samples drew other numbers for every device, and sample 12's fine loop
    locked 59.9 ps off, where no sample of the schematic line had passed 33.5 ps (CI run of commit
    e05a081, extracted). Cause: by block, CP_F's mismatch alone gives -46.6 ps, its switches, main
    mirrors and replica adding 10 to 14 ps each, and PFD_F's -20.1 ps (`runs/mismatch_blocks.py
    --seeds 12`). A current mismatch between the pump's halves acts over the both-on pulse of
    about 350 ps in lock. Fix: none yet. The row stays pending on its three attempts.

## Control logic through the flow (flow/rq_ctl)

93. **The logic's power at typical took total_power_mw over 7 mW.** The first flow bench run gave
    0.5634 mW in lock, and with the loop's 6.47 mW the total was 7.03 mW (`signoff sim
    signoff/redquad.toml flow --corner tt`, commit 233d0f3, routed layout). Cause: the stock clock
    tree drove 70 sinks at 87.5 MHz through nine clkbuf_16 and balanced them with seven dummy
    loads, 271 uW of the total, while in lock almost no data switches. Fix: the tree is built of
    clkbuf_4 alone without dummy loads (CTS_ARGS in the flow's configuration). The tree then takes
    111 uW, the logic 0.4025 mW and the total 6.87 mW, with setup and hold slack at 3.55 and
    0.12 ns (`make flow`, commit 852d826).

## Lock window at the crossings (spice/rq_retime)

94. **The lock window was wider than the 25 ps static-error limit at three crossings.** With
    3.8 um window resistors, delta_w read 25.66 ps at ss_cold, 26.84 ps at ff_hot and 28.01 ps at
    tt_rc_high on the early side, so a lasting error just over 25 ps still read in window there.
    Cause: delta_w follows res_high_po, whose sheet resistance spreads with the passives' corner,
    and the nominal 23 ps left too little room for it. Fix: 3.2 um resistors. delta_w is now
    15.82 to 23.55 ps over the three corners and four crossings, and inwin still reads 1 at
    +-15 ps and 0 at +-40 ps everywhere (Retime block runs, section 5).

## Planted circuit faults (doc/faults.md)

95. **A fine pump at three or four times its current gave the model bench no figure at ss_hot.**
    With rq_bias's output to CP_F at 8 units in place of 2, the fine pump's halves read 297.6 and
    308.9 uA at 0.9 V, 3.7 % apart, and the bench found no control window. With 6 units it found
    one and stopped in the chain run on coarse charge of the wrong sign. At tt the 8-unit slip read
    43.21 MHz. Cause: CP_F's replica trim cannot hold the halves within 2 % at that current at
    1.71 V and 125 C, so a slip that scales every band ends the run before fine_bandwidth is
    printed (model bench runs on the circuits of commit 064e30d). Fix: the planted slip puts the
    base diode on the band0 node, which leaves band 1, where the bench measures the window and the
    chain, as designed.
96. **A duty loop held at mid-supply gave the line bench no figure at 700 MHz.** With rq_dcd's
    enable inverters swapped, the hold kept vduty at 0.85 to 0.91 V while the loop was enabled. At
    400 MHz, tt the duty read 5.82 %. At 700 MHz the 55 % input's transient started 155 ps from
    lock, since the line's delay follows the uncorrected input duty, and the fine loop was still
    drifting after its 72 cycles (line bench, tt, circuits of commit 064e30d). Fix: the planted
    slip moves the point at which the duty loop balances, so both inputs settle to the same duty
    and lock point.

## Noise bench (benches/noise.py)

Notes 93 to 99 are left free. The notes below are numbered from 100.

97. **The first charge kicks fell in the line's start-up.** The kick run first held vctl at the
    lock run's final value for three cycles, then let it float with the PFD off, and kicked from
    cycle 6. The line's edges from the operating point settle over about 12 cycles (clk0 moved
    from 919 to 964 ps of phase between cycles 5 and 11 at tt), so the interpolated baseline was
    curved, and the kick on pre read +6.5 ps/fC on clk90 with clk360 moving 12 ps for clk0's 5 ps.
    The open line also settled 16 ps short of the locked error (-24 against -8.4 ps). Fix: vctl
    is held at the lock run's last-cycle average, the fine loop is released as in the lock run
    and runs closed for six cycles, the PFD is turned off half a period after a clk0 edge, once
    its pulse is over, and the first kick comes at cycle 18. The pre kick then reads -2.6 ps/fC,
    with clk0 and clk360 moving alike, and the open line sits about 3 ps from the locked error
    (tt, commit c089b10, extracted line).
98. **The lock check failed at ss_hot on start-up edges.** The check paired clk0 and clk360
    over the whole lock run, and at ss_hot a clk360 edge of the first cycles had no clk0 edge
    within 0.6 T, so the bench exited with an error before any figure. Fix: only the edges of
    the last ten cycles are paired (commit c089b10).
99. **Replica noise through a capacitor was folded as white.** The first version read each
    device's white level at 100 MHz. CP_F's replica sink (XRNS) reaches vctl through the 0.2 pF
    XCR, so its current into the held vctl rises with frequency, and at 100 MHz it stood as white
    noise over the whole cycle. Together with note 97, rj read 0.77 ps at tt with the fine
    pump's white noise at 46 %. Fix: a device's white part is the floor of its spectrum from
    1 MHz to 1 GHz, and the rest (flicker and such high-pass noise) is taken at each offset
    without folding. With both fixes rj reads 0.41 ps at tt (commit 923a8d8 and c089b10).

## Sign-off benches' cost (benches/)

100. **The stopped late scan failed on its own stop.** ngspice reports a met `stop when` with a
     doAnalyses line whose status need not read "pause requested" (the first stop read "Too many
     iterations without convergence"), followed by the interrupted analysis, and the benches' log
     check took both lines for errors. Fix: the log check allows exactly the two lines after each
     met stop's notice, and a notice without them is an error (tune bench, tt, commit 58899df;
     one check for every bench from commit d95bfd8).
101. **A short settle after a band step up read the step at ff_cold, 125 C.** Two cycles suffice
     at tt and ss_hot, but band 1 at v_g moved from 1050.5 to 1061.2 ps over the next cycle, and
     the settle check stopped the run. Fix: 4 ns and at least two cycles (commit 0c19adf).
102. **Shorter vduty runs moved every lock point.** Reading cycles 2 to 5 in place of 4 to 7
     moved vduty by 2 mV at ff_cold, -40 C and band 0 at 0.55 V by 0.16 %, within the
     cycle-to-cycle noise of the duty but beyond what the figures allow. Fix: the eight-cycle
     runs were kept (commit 2e85a62).
103. **At ss_hot some tune points are still settling when read.** Band 1 at 0.55 V after a step
     down moves from 4315 to 4303 ps between its two read cycles at 125 C, and band 0 at v_g
     after the vctl step from 1257 to 1255 ps (1267 ps two cycles earlier). Fix: not made, since
     a longer settle costs time and moves the figures by less than 0.3 % of the delay. A
     transient of its own for the v_g sweep would need alter of the PWL sources, and ngspice drops
     PWL vectors of 800 points or more without a message.
104. **The line bench read ss_hot at 700 MHz before the fine loop had settled.** After its fixed
     96 cycles the loop still drifted by 0.1 ps a cycle, and its two inputs read static errors of
     +3.0 and +6.6 ps, so spacing read 1.59 deg. The 2 ps settling check passed, because the
     drift over the 16-cycle window was 1.6 ps. Fix: each transient ends only once vctl and the
     lane duty have stopped moving (commit 9fd9102). It now ends at cycle 189, both inputs read
     +7.5 ps, and spacing is 1.76 deg.
105. **The second lock transient started from vctl's last time point.** The line bench holds the
     55 % input's vctl at the 45 % input's final vctl until PFD_F is released, and took the last
     time point, which carries about a millivolt of the edges' ripple (1.2 mV at tt, 700 MHz,
     sample 5); the fine loop took some 40 cycles to undo it. Fix: the start is vctl's mean over
     the first transient's last period, and the bench fails where the deck reports none (commit
     08d7904). Over the 20 mismatch samples the second transients ran 996 cycles against 1084.
106. **The settling check read ngspice's avg measure.** The deck takes each cycle mean of vctl
     and of the lane taps with `meas avg`, which ends at the first time point past its window
     (to=3.024n for a window ending at 2.33n, on a run of 1 ns steps) and misread a tap's mean
     by 0.14 to 0.23 % of the supply at ff_cold, 400 MHz, against the 0.01 % of duty that a stop
     allows. The bench's own read of the waveforms then refused the deck's stop: at tt, 700 MHz,
     sample 15 (0.0110 % against 0.01 %, checks ending on clk0's fall and clk180's rise), and,
     with the checks moved an eighth of a period from every edge (commit 5c046e9), in the duty
     fault's rerun at ff_cold, 400 MHz (0.0148 %), where the failed run left the fault uncaught
     in the CI run of commit 0d7b69d. `meas integ` over one period was tried and refused: over
     vctl's edge ripple it differed from the waveforms by up to 6e-14 V s, as much as the 0.07 mV
     that a stop allows, and three of five runs at tt failed. Fix: a stop that the waveforms do
     not bear out is run again to the transients' caps of 200 and 120 cycles, and the figures
     are read from that run.

107. **A short PFD_F pulse left the fine pump's slope on the pulse's length.** With PFD_F's reset
     delay taken out, each half of CP_F is on for about 125 ps in lock at tt, 700 MHz in place
     of about 400 ps, and the mismatch samples' static error fell (doc/attempts/spacing_mismatch.md,
     attempt 4), but the fine pump's charge per ps near lock rose to 1.65 I_F against 0.8 to 1.3
     (runs/fine_charge.py tt, band 1, schematic; a trial kept off the main line). Cause: the
     charge that the switch hand-over moves between psr, nsk and vctl keeps growing through the
     first 190 ps of a pulse. Fix, not made yet: cut that charge at its source in CP_F (the
     drivers' skews and the switch pairs), then shorten the pulse.
108. **The lock-window samplers' own offset is 8 ps one sigma.** Over 20 mismatch samples of
     rq_retime at tt_rc_low its window's centre reads -21.6 to +11.3 ps and its width 11.3 to
     46.9 ps (runs/retime_offset.py, schematic, a run kept off the main line), against 3 ps at
     3 sigma; at two samples the whole window lies below zero, so a part locked with no static
     error would read out of window. Cause: minimum-area inverters and arbiters in both window
     branches. Fix, not made yet: the branches and arbiters sized for matching, priced against a
     block already at 548 uW.
