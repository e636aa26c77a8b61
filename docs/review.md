# Design review: the test or run that answers each finding

The findings R1 to R10 are those of the design review of the plan (the design review, findings R1
to R10); S1 to S5 are the cases of a second review of the plan and the specification. Each row names
what in the project would fail if the fault came back, and its last result. "Not built yet" means
no test stands for it yet; the row's part is then on signoff/pending.

| finding | fix in the design | test or run | result |
|---|---|---|---|
| R1 coarse pump fires every cycle in lock | PFD_C hands LOCKCTL only UP.!DN and DN.!UP; hand-sized fast flops | `make r1` (benches/r1_coarse_quiet.py; tests/test_r1_coarse_quiet.py at tt): no UPC/DNC pulse at zero error; loop bench prints `coarse_pulses_in_lock` | see below |
| R2 range misses the extreme corners | line sized for about 4.2x at tt, four bands | tune bench at every corner and temperature | not built yet |
| R3 `late` depends on input duty | latch set by clk180, cleared by clk360 + 40 ps, sampled at clk0 | `make r3r6` (benches/r3r6_retime.py; tests/test_r3r6_retime.py at tt) at 45, 50, 55 % duty, delay 0.9T, T, 1.1T, 2T | see below |
| R4 clk0 not made like the other taps | INBUF ends in S0, a replica stage; t360 drives a dummy stage | line bench, spacing with mismatch off | not built yet |
| R5 line bench hid the loop's static error | line bench locks the line through PFD_F, CP_F and C_LOOP | line bench | not built yet |
| R6 harmonic lock after a faster clock | harmonic samplers (clk90, clk270 at clk0 + 120 ps) in the lock rule | `make r3r6` at delay T and 2T; logic case of a 400 to 700 MHz jump | retime run: see below; logic case not built yet |
| R7 leakage allocation 7x too loose | long preset pfet, no lvt on vctl | `make r7` (benches/r7_leakage.py) at ss_hot: leakage as a share of I_F | see below |
| R8 duty mismatch under-allocated | starving devices L 0.85 um, WL about 8 um2 | line bench, duty_mismatch row | not built yet |
| R9 settling misses 60 cycles at low fine gain | pump currents scaled by band; Td codes 20 to 80 ps | model's fine_bw_mhz and settling; loop bench's settle_cycles | loop bench: see below; model not built yet |
| R10 DJ pooled rising and falling edges | each edge type against its own fit | tests/test_meas_loop.py: a 48 % duty clock without jitter gives 0 ps; tests/test_bench_loop.py on the loop figures | passes (pytest) |

## Second review

| case | held for the plan? | answer | test or run | result |
|---|---|---|---|---|
| S1 a pause in the lane clock stops the DLL for good | see below | see below | see below | see below |
| S2 harmonic samplers can read lock at 2T | see below | see below | see below | see below |
| S3 band search can refuse 700 MHz where the range row passes | see below | see below | see below | see below |
| S4 STATUS stays locked with the fine loop out of range | see below | see below | see below | see below |
| S5 no transistor run exercises the coarse pump's UP | see below | see below | see below | see below |
