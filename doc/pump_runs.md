# redquad-dll: pump and loop filter runs

The fine pump (rq_cp_f) steers a sink of I_F and a source trimmed to match it, between vctl and a
dummy node that a follower holds at vctl. A quarter-size replica of both paths meets at node rr,
which hangs on vctl through 0.2 pF, and an error amplifier with nfet and pfet input pairs trims
a sixth of the source until rr equals vctl. The coarse pump (rq_cp_c) has the same mirrors at
3.83 times the current, stays biased at all times, and lets `en` only steer its current: while
`en` is low both currents run into its own dummy node, held at vctl by an nfet and a pfet
follower. The loop filter (rq_lf) is a 1.0 pF MIM capacitor and an nfet preset switch to the
guard voltage.

Every figure below is from the schematic (transistor netlists with estimated wire loads), made by
the design-time make targets of `mk/pump.mk`, each a run of one corner at a time. The pump
circuits are those of commit 24a2a19 and the line that of commit e586640. The runs were made in
the working tree at commits a1c98fd to b7db7b3, whose later commits touched no circuit that these
benches hold.

## 1. Pump currents

The pump currents by band are given in the table below, read by `make pump-char` at tt (DC,
switches on, both pumps fed from rq_bias). The control window is where both fine currents stay
within 90 % of their mid-window value and up and down agree within 2 %.

| band | I_F (uA) | I_C (uA) | I_C / I_F | window (V) | mismatch 0.55 to 1.35 V (%) |
|---|---|---|---|---|---|
| 0 | 115.6 | 440.1 | 3.81 | 0.23 to 1.52 | 0.47 |
| 1 | 104.0 | 395.9 | 3.81 | 0.22 to 1.53 | 0.45 |
| 2 | 90.7 | 345.1 | 3.81 | 0.22 to 1.55 | 0.44 |
| 3 | 83.4 | 317.3 | 3.81 | 0.22 to 1.55 | 0.43 |

## 2. Fine pump matching after a fast vctl move (review F2)

`make pump-ramp` (benches/pump_ramp.py) gives each ramp its own bias, PFD_F and CP_F, with vctl
held by a source. The PFD's two inputs share one 600 MHz clock, so the pump switches as in lock.
vctl ramps 0.5 V in 15 ns: from 1.35 V to 0.85 V (the window's top), from 1.0 V to 0.5 V (below
the window) and from 0.5 V back to 1.0 V. The mismatch of a cycle is the mean source current
against the mean sink current over that cycle. The budget is 1 % from the tenth cycle after the
ramp on. The table below gives the worst mismatch from that cycle on, over the four bands, and
the latest cycle after which a ramp stays within 1 %.

| corner | top_down (%) | low_down (%) | low_up (%) | latest recovery (cycles) | result |
|---|---|---|---|---|---|
| tt | 0.38 | 0.55 | 0.70 | 8 | met |
| ss_hot | 0.47 | 0.62 | 0.92 | 10 | met |
| ff_cold | 0.26 | 0.45 | 0.55 | 7 | met |

At rest the mismatch is -0.2 to -0.6 %. The landed pump (commit 8ed93a8) left rr 460 mV behind
vctl after the top ramp and the up source 25 % weak for over 20 cycles (tt, band 1). The replica
loop now settles within a few cycles; the slowest case is the return from 0.5 V at ss_hot,
where the follower of the dummy node is weakest.

## 3. Coarse pump enable (review F3, F7)

`make cpc-enable` (benches/cpc_enable.py) holds vctl at 0.9 V, raises `en`, and from the next
cycle fires twelve 200 ps DN pulses at 600 MHz into CP_C. A pulse's charge is held against I_C
(the sink's mean current over the same cycle) times the pulse's width at half supply. After the
train `en` falls and rises again with no pulse, and the charge that each edge moves onto vctl is
given as phase through G = 2.2 ps/fC, the largest gain of section 4. The budgets are 90 % of
I_C x width from the first pulse and 1 ps for each edge of `en`. The table below gives, over the
four bands, the least share of any pulse and the largest edge.

| corner | first pulse (%) | least pulse (%) | en falls (fC / ps) | en rises (fC / ps) | result |
|---|---|---|---|---|---|
| tt | 104.5 | 101.2 | -0.087 / -0.19 | -0.020 / -0.05 | met |
| ss_hot | 94.6 | 93.6 | -0.100 / -0.22 | -0.025 / -0.05 | met |
| ff_cold | 107.6 | 103.3 | -0.098 / -0.22 | -0.020 / -0.04 | met |

At the bottom of the window the coarse pump falls short. At vctl 0.55 V, ss_hot, band 0 gave
97.5 % on the first pulse and 91 % by the twelfth, band 3 95.6 % and 82 % (`cpc_enable.py
ss_hot --vctl 0.55`, commit 41f095b, before the band scaling of section 4). This is listed on
signoff/pending as cp_c_window_bottom.

## 4. Loop gain on the whole capacitance (review F9)

`make pump-gain` (benches/pump_gain.py) lets vctl float on C_LOOP with the line, S0 and both
pumps attached, the taps buffered and loaded as in the core, and the input clocked at 480 MHz in
band 0 and 400 MHz above it. From 1.0 V a bench current source takes 200 fC off vctl in seven
steps, and the line delay is read stage by stage between steps (meas/linedelay.py). G is the
change of delay over the charge moved, C_total the charge over the change of vctl. The search
is then played from 400 to 700 MHz in 2 MHz steps on these curves, the band picked at the guard
voltage v_g, and beta = G x I is read at each lock point with the pump currents of the same run.
The table below gives, by corner, the whole capacitance near v_g, the largest G measured in each band,
and the range of beta over the lock points.

| corner | v_g (V) | C_total (pF) | largest G, bands 0 / 1 / 2 / 3 (ps/fC) | bands used | beta_F | beta_F + beta_C |
|---|---|---|---|---|---|---|
| tt | 0.926 | 2.45 | 1.10 / 1.76 / 2.64 / 2.36 | 1, 2 | 0.119 to 0.190 | at most 0.92 |
| ss_hot | 0.886 | 2.56 | 1.59 / 2.20 / 1.48 / - | 0, 1 | 0.147 to 0.234 | at most 1.14 |
| ff_cold | 0.955 | 2.35 | 0.76 / 1.18 / 1.83 / 2.14 | 1, 2, 3 | 0.087 to 0.172 | at most 0.83 |

At ss_hot band 2 loses edges below about 0.9 V at 400 MHz and band 3 below about 0.95 V, so
only their first points stand; neither is picked there. From 400 to 420 MHz at ss_hot the lock point
in band 1 lies below the range where that band passes every edge at 400 MHz, and no beta was
read there. The line's gate adds about 1.45 pF to C_LOOP, so C_LOOP went from 1.5 to 1.0 pF, and
the band scaling of the pump currents went from 1/(1 + 0.35 b) to 1, 1/1.12, 1/1.30 and 1/1.42,
with I_C at 3.83 I_F.

The budget of 0.1 to 0.22 for beta_F, and 1.1 for the sum, is missed in band 1 at both extreme
corners. At ff_cold, 668 to 700 MHz lock in band 1 at 0.70 to 0.74 V, below the peak of its
curve (G 0.87 to 1.00 ps/fC, beta_F 0.087 to 0.099). At ss_hot, 422 to 482 MHz lock in band 1
near its peak (G up to 2.18 ps/fC, beta_F up to 0.234, sum 1.14). Band 1's G spans 2.5 times
over the corners, more than the 2.2 times that one band-scaled current can hold. This is listed
on signoff/pending as loop_gain_beta_range, with its attempts in
doc/attempts/loop_gain_beta_range.md. The line's band units are being resized, which moves the
bands' lock points, and these runs must be repeated on the new line.

## 5. Leakage into vctl (review R7)

`make r7` (benches/r7_leakage.py) holds vctl with a source and sweeps it from 0.40 V to v_hi at
ss_hot (125 C), with the fine pump idle, the coarse pump idle and disabled, and rq_lf with preset
low and its preset port on the guard voltage, as in the core. The worst leakage is 0.26 nA at
1.42 V, 0.0003 % of I_F in band 3 (82.0 uA), against the 0.18 % limit: met. With the earlier
pfet preset switch, whose n-well sat on the guard voltage, it was 9.6 uA at the same point.
