# Design review: the test or run that answers each finding

The findings R1 to R10 are those of the design review of the plan (the design review, findings R1
to R10); S1 to S5 are the cases of a second review of the plan and the specification. Each row names
what in the project would fail if the fault came back, and its last result. "Not built yet" means
no test stands for it yet; the row's part is then on signoff/pending.

| finding | fix in the design | test or run | result |
|---|---|---|---|
| R1 coarse pump fires every cycle in lock | PFD_C hands LOCKCTL only UP.!DN and DN.!UP; hand-sized fast flops | `make r1` (benches/r1_coarse_quiet.py; tests/test_r1_coarse_quiet.py at tt): no UPC/DNC pulse at zero error; loop bench prints `coarse_pulses_in_lock` | `make r1`, schematic: no coarse pulse at zero error for any code at tt, ss_hot and ff_cold, right sign at +-100 ps; loop bench (`signoff sim ... loop`, schematic): no coarse pulse after lock at tt and ff_cold (`coarse_pulses_in_lock = 0`); in lock the logic also turns the coarse pump off |
| R2 range misses the extreme corners | line sized for about 4.2x at tt, four bands (233 to 1378 MHz at tt, tools/line_curve.py, schematic) | tune bench at every corner and temperature | tune bench not built yet; the loop bench's line run at ss_hot finds band 0 at about 360 MHz at most (schematic): the finding stands at ss_hot, open on signoff/pending |
| R3 `late` depends on input duty | latch set by clk180, cleared by clk360 + 40 ps, sampled at clk0 | `make r3r6` (benches/r3r6_retime.py; tests/test_r3r6_retime.py at tt) at 45, 50, 55 % duty, delay 0.9T, T, 1.1T, 2T | `make r3r6`, schematic, tt, ss_hot and ff_cold, each duty: `late` 0, 1, 1, 0 at 0.9T, T, 1.1T, 2T (T - delta < D < 2(T - delta), as the plan defines it) |
| R4 clk0 not made like the other taps | INBUF ends in S0, a replica stage; t360 drives a dummy stage | line bench, spacing with mismatch off | not built yet |
| R5 line bench hid the loop's static error | line bench locks the line through PFD_F, CP_F and C_LOOP | line bench | not built yet |
| R6 harmonic lock after a faster clock | harmonic samplers (clk90, clk270 at clk0 + 120 ps) in the lock rule | `make r3r6` at delay T and 2T; logic case of a 400 to 700 MHz jump | `make r3r6`, schematic, tt, ss_hot and ff_cold, each duty: (0, 1) at T, (0, 0) at 2T; logic case not built yet |
| R7 leakage allocation 7x too loose | long preset pfet, no lvt on vctl | `make r7` (benches/r7_leakage.py) at ss_hot: leakage as a share of I_F | `make r7`, schematic, ss_hot: 3.3 nA, 0.0058 % of I_F at band 3 (limit 0.18 %) |
| R8 duty mismatch under-allocated | starving devices L 0.85 um, WL about 8 um2 | line bench, duty_mismatch row | not built yet |
| R9 settling misses 60 cycles at low fine gain | pump currents scaled by band; Td codes planned 20 to 80 ps, built 68 to 89 ps at tt (`make r1`) | model's fine_bw_mhz and settling; loop bench's settle_cycles | loop bench, schematic: 29 cycles at tt, 85 at ff_cold (over 60: open, signoff/pending), no run at ss_hot; model not built yet |
| R10 DJ pooled rising and falling edges | each edge type against its own fit | tests/test_meas_loop.py: a 48 % duty clock without jitter gives 0 ps; tests/test_bench_loop.py on the loop figures | passes (pytest) |

## Second review

Each case held for the plan as it was written (S0 on vctl and DIV8 on clk0; samplers clocked at
clk0's edge; `late` with a fixed delta; a lock rule blind below the acquisition threshold; benches
that start short only). Answers: fixed, not built yet (with the rule placed where the part will be
built), or still open (listed).

| case | answer | what stands for it | result |
|---|---|---|---|
| S1 a pause in the lane clock stops the DLL for good | partly fixed, re-acquisition not built yet | DIV8 is clocked from INBUF's `pre`, ahead of S0, so the logic keeps its clock; every starving nfet in the line and S0 has an always-on nfet beside it, so a collapsed vctl still passes edges; `pfd_en` resets at once when `pfd_req` drops (no clk0 edge needed); the catchers set on a held `dnc` level. The logic's LOST state holds; re-acquisition (preset and band search) is listed under `band_search` in signoff/pending | retime run: `pfd_en` falls 189 to 212 ps after `pfd_req` with clk0 stopped, a held `dnc` sets `cact_dn` (`make r3r6`, tt, schematic). `python3 tools/pause_dev.py` (whole loop on transistors, tt, schematic, from the lock point, clock stopped 20 ns): vctl fell to 0 V in the pause, as the case says, but clk_ctl kept running (9 edges after the pause), clk0 came back (74 edges), and the loop re-acquired by itself from -239 ps to -1.1 ps within 130 cycles |
| S2 harmonic samplers read lock at 2T | fixed | clk90 and clk270 are sampled by clk0 delayed by about 130 ps (rq_retime) | `make r3r6` at tt, ss_hot and ff_cold, 45/50/55 % duty: (0, 1) at T, (0, 0) at 2T (schematic) |
| S3 band search refuses 700 MHz where the range row passes | not built yet | the rule is in signoff/pending under band_high: the tune bench reports f_high as the highest frequency at which the transistor `late` circuit reads 0 in band 0 with vctl at the generated v_hi | the tune bench and the band search are not built |
| S4 STATUS stays locked with the fine loop out of range | fixed (detection); re-acquisition not built yet | in LOCKED the logic turns the coarse pump off (unless coarse_in_lock) and sets the threshold to code 0 (about 20 ps) with the catchers running, so a lasting error above about 20 ps is activity and 4 active windows set lol | tests/rtl/tb_rq_ctl.sv (pytest tests/test_rtl.py): lock then coarse_en and thr change; 4 windows of activity set lol |
| S5 no transistor run exercises the coarse pump's UP | not built yet | the rule is in signoff/pending under model_agreement: the agree bench starts 45 degrees long, with the PFDs released after clk360's edge | the agree bench is not built |
