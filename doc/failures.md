# Design failures

Each failure met while building redquad-dll, with its cause and fix. Newest last.

## Loop bench and behavioural loop (tools/loop_dev.py, benches/loop.py)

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
   benches/pump_char.py, schematic).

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
    and never locked** (tools/loop_dev.py, tt, transistor pumps with behavioural PFDs; a design-time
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
    (74 to 76 ps at tt; tools/line_curve.py, schematic).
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
    design-time header script (tools/corner_header.py) loaded the typical FET parameters at every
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
