# redquad-dll: corner crossings

## 1. Crossing corners

The three sign-off corners put process, supply, temperature and passives at the same extreme. The
specification's ranges also allow them to cross, so each block's shortest design-time run was
repeated once at the four crossings in the table below, outside CI. runs/corner_header.py writes
their model headers beside the locked corners.

| crossing | process | vdd | temp | res, cap |
|---|---|---|---|---|
| ss_cold | ss | 1.71 V | -40 C | low |
| ff_hot | ff | 1.71 V | 125 C | high |
| tt_rc_low | tt | 1.8 V | 27 C | low |
| tt_rc_high | tt | 1.8 V | 27 C | high |

`make crossings` runs every run below at the four crossings, each to its end after any failure, and
keeps the printouts in build/crossings/. All figures in this record are schematic.

## 2. Retime block and start-up

The retime runs were made on commit a59376d (the window runs on the netlist of commit 7e66667 less
its catcher change), the start-up runs on commit e94b276. The table below lists what was found.

| block | run | result at the crossings |
|---|---|---|
| rq_retime | runs/r3r6_retime.py CORNER -j 1 | every reading that tests/test_r3r6_retime.py expects at all four: late, harmonic samplers, inwin at 0.9 T to 2 T and at +-40 ps, pfd_en, catchers; 452 to 556 uW |
| rq_retime | runs/retime_window.py CORNER --bisect 6 | inwin 1, 1, 1, 0, 0 at 0, +15, -15, +40, -40 ps at all four; delta_w 18.3 to 27.7 ps, above 25 ps at ss_cold, ff_hot and tt_rc_high; with 3.2 um resistors (commit 62bd324) 15.8 to 23.6 ps |
| rq_bias | runs/startup_check.py CORNER | starts on a 10 ns and a 1 us supply ramp from 0 V at all four, within 90 % of its settled current 53 to 65 ns and 736 to 851 ns from the ramp's start; ibp outputs 8.1 (tt_rc_high) to 12.1 uA (tt_rc_low); v_hi 1.34 to 1.48 V; v_g 0.85 to 0.90 V |
| rq_div8 | runs/startup_check.py CORNER | held low in reset, then divides by 8 at 400 and 700 MHz with 50.3 to 50.8 % duty at all four |

Two faults of the retime block were found at the crossings and mended (the design failures record,
entries 46 and 47). With MIM loads on its branches, delta_w reached 29.8 ps at ff_hot and fell to
16.6 ps at tt_rc_low, and gate loads brought the spread to 18.3 to 27.7 ps. The coarse-activity
catchers did not clear at ss_cold, and their keepers are now cut while clr is high. delta_w still
exceeds the 25 ps static-error limit at three crossings, by up to 2.7 ps, so a lasting error of 26
to 28 ps would still read in window there. It stood on the pending list as
`crossing_rq_retime_window` until the window resistors were shortened to 3.2 um (commit 62bd324),
after which delta_w is 15.82 to 23.55 ps over the corners and crossings (Retime block runs,
section 5). Rerun on commit 39d07ea with eight bisection steps (`runs/retime_window.py
CORNER`, schematic, rq_retime unchanged since commit 7e66667), delta_w is 24.73 and 25.66 ps at ss_cold,
24.96 and 26.84 ps at ff_hot and 26.60 and 28.01 ps at tt_rc_high, for clk360 late and early.

## 3. Pumps and leakage

The pump runs were made on commit 41cbab0. `runs/pump_char.py CORNER` sweeps vctl with the
switches held on, both pumps fed from rq_bias, and `runs/r7_leakage.py CORNER` holds vctl with
the pumps idle. The table below gives band 0's fine current at mid-window, the control window
(both fine currents within 90 % of mid-window and up/down within 2 %), the worst mismatch over the
nominal 0.55 to 1.35 V window over the bands, and the leakage into vctl as a share of I_F.

| corner | I_F, band 0 | I_C / I_F | window | mismatch, 0.55 to 1.35 V | leakage |
|---|---|---|---|---|---|
| ss_cold | 123 uA | 3.77 | 0.20 to 1.39 V | 1.28 % | 0.00001 % |
| ff_hot | 107 uA | 3.83 | 0.25 to 1.45 V | 0.43 % | 0.0005 % |
| tt_rc_low | 144 uA | 3.81 | 0.24 to 1.49 V | 0.52 % | 0.00001 % |
| tt_rc_high | 97 uA | 3.81 | 0.22 to 1.54 V | 0.45 % | 0.00001 % |
| tt | 116 uA | 3.81 | 0.23 to 1.52 V | 0.47 % | not run |
| ss_hot | 119 uA | 3.84 | 0.27 to 1.42 V | 0.76 % | 0.0003 % |
| ff_cold | 116 uA | 3.79 | 0.23 to 1.61 V | 0.36 % | not run |

The pumps keep their window and their matching at every crossing, and v_hi (1.34 to 1.48 V,
section 2) stays inside the window. The pump runs at tt, ss_hot and ff_cold were made the same way
for comparison, and the leakage run at tt and ff_cold was not made. The currents follow rq_bias's reference, which moves with the
resistor's corner (8.1 to 12.1 uA), so I_F spans 97 to 144 uA in band 0 across the crossings. That
is inside the pump's 50 to 150 uA budget. beta_F moves by the same factor, and no loop or model
run was made at the crossings (section 6).

## 4. Coarse path

`runs/r1_coarse_quiet.py CORNER` (commit 41cbab0) drives PFD_C and LOCKCTL with two 600 MHz
clocks through 100 ohm, counts UPC and DNC pulses over 20 cycles at zero error for each threshold
code, checks the sign of every pulse, and sweeps the error up to find Td. The table below gives the
results with the sign-off corners' figures from the design failures record (entry 24).

| corner | pulses at zero error | wrong-sign pulses | Td, code 0 (up/dn) | Td, code 3 (up/dn) |
|---|---|---|---|---|
| ss_cold | 0 | 0 | 95 / 98 ps | 120 / 124 ps |
| ff_hot | 0 | 0 | 70 / 72 ps | 90 / 92 ps |
| tt_rc_low | 0 | 0 | 68 / 71 ps | 89 / 92 ps |
| tt_rc_high | 0 | 0 | 68 / 71 ps | 89 / 92 ps |
| tt, ss_hot, ff_cold | 0 | 0 | 68, 87, 52 ps | 92, 112, 72 ps |

The coarse path stays quiet at zero error at every crossing, so R1 holds. Its Td is largest at
ss_cold, 95 to 124 ps over the codes against 87 to 112 ps at ss_hot, and further above the 80 ps
that R9's settling budget assumes. It stood on the pending list as `crossing_ss_cold_rq_lockctl`
until the loop's settling at ss_cold was run. `make loop-crossing CORNER=ss_cold` starts the
whole loop on transistors from power-on at 600 MHz with the logic's band search (750 cycles,
commit 7ea901c, extracted line). The search picked band 0, and the loop locked with settle 18
cycles, overshoot 18.69 %, static error -3.98 ps and deterministic jitter 0.38 ps, with no
coarse pulse in lock and no cal_fail. The longer Td therefore leaves settle and overshoot within
their 60 cycles and 20 %, though overshoot has little margin there. The run predates the
retime window's 3.2 um resistors (commit 62bd324).

## 5. Line and input buffer

The tune command bench ran at each crossing with the crossing's header and its cells, as signoff
hands a corner's (`make crossings`, target cross-tune, commit 50687a5). The table below gives its
figures against the rows' limits (f_low at most 400 MHz, f_high at least 700 MHz, overlap at least
5 %).

| corner | f_low | f_high | overlap | v_g | v_hi |
|---|---|---|---|---|---|
| ss_cold | 199.9 MHz | 810.4 MHz | 15.3 % | 0.888 V | 1.335 V |
| ff_hot | 169 MHz | at least 1188 MHz | 28.8 % | 0.853 V | 1.431 V |
| tt_rc_low | 231.7 MHz | 1154 MHz | 27.6 % | 0.901 V | 1.460 V |
| tt_rc_high | 182.7 MHz | at least 1194 MHz | 21.7 % | 0.902 V | 1.484 V |

Every range row holds at every crossing, the least margin being f_high at ss_cold, 810 / 700 =
1.16, the same as ss_hot at -40 C in the line's range record. At ff_hot and tt_rc_high `late` still
read 0 at the top of the bench's scan, so f_high there is a floor (ff_hot's 1188 MHz too).

`runs/line_curve.py` (bands 0 to 3 on clocks of 900, 600, 400 and 300 MHz, vctl 0.5 to 1.4 V,
commit 50687a5) gave the curves at each crossing. Points at the slow end of a band lose edges
where the band is too slow for its fixed clock, as at the sign-off corners, and the tune bench
judges the range on clocks of each point's own frequency. At ss_cold, with vduty at mid-supply,
INBUF passes no edge of the 900 MHz clock, and clk0 runs at 61 % duty at 600 MHz. That is the
fault that stands on the pending list as `rq_inbuf_ss_cold`, seen there at ss, -40 C with the
passives high. The tune bench sets vduty for 50 % first, so its figures are not affected.

The duty adjuster's range was run at 400 MHz in band 1 at vctl 0.9 V, vduty swept from 0 to
1.8 V (`runs/line_curve.py --vduty`, commit 50687a5). The table below gives clk0's duty at the
ends of the sweep and near mid-supply, against INBUF's budget of at least +-8 % of range.

| corner | vduty 0 V | vduty 0.9 V | vduty 1.8 V |
|---|---|---|---|
| ss_cold | 35.6 % | 60.5 % | 76.5 % |
| ff_hot | 30.8 % | 49.7 % | 68.6 % |
| tt_rc_low | 36.8 % | 50.4 % | 66.5 % |
| tt_rc_high | 33.7 % | 50.3 % | 69.8 % |

The range covers 42 to 58 % at every crossing. At ss_cold the adjuster is steep (46 to 61 %
between 0.75 and 0.9 V) and off centre at mid-supply, as in `rq_inbuf_ss_cold`.

## 6. Not run

The runs above are the short ones. The following were not run at the crossings, each for the
reason given.

| block or row | bench | reason |
|---|---|---|
| whole loop: lock, settle, overshoot, static error, jitter, power | loop | 15 to 30 minutes a corner on a loaded machine; the loop's figures at the crossings are not known |
| rq_dcd, spacing and duty rows | line | the duty loop's shortest bench locks the fine loop, about 20 minutes a corner |
| rq_pfd_f | none of its own | it runs only inside the line and loop benches |
| rq_cp_f ramp, rq_cp_c enable | pump_ramp.py, cpc_enable.py | the DC sweep of section 3 was taken as the pumps' shortest run |
| model, agreement, cold start | model, agree | they fit and run the model at sign-off corners, and the agree bench runs the whole loop |

`make crossings` runs every bench of sections 2 to 5 at the four crossings. The runs recorded here
were made one by one from exports of the named commits, the tune runs through the target itself.
