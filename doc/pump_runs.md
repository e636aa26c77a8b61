# redquad-dll: pump and loop filter runs

The fine pump (rq_cp_f) steers a sink of I_F and a source trimmed to match it, between vctl and a
dummy node that a follower holds at vctl. A replica of both paths, a third of the pump's size,
meets at node rr, which hangs on vctl through 0.2 pF, and an error amplifier with nfet and pfet
input pairs trims a sixth of the source until rr equals vctl. The coarse pump (rq_cp_c) has the
same mirrors at 2.4 times the current, stays biased at all times, and lets `en` only steer its
current: while `en` is low both currents run into its own dummy node, held at vctl by an nfet
and a pfet follower. The loop filter (rq_lf) is a 1.0 pF MIM capacitor and an nfet preset switch
to the guard voltage.

Every figure below is from the schematic (transistor netlists with estimated wire loads), made by
the design-time make targets of `mk/pump.mk`, one corner at a time. The pump circuits are those
of commit 808e4f4 and the line that of commit b7db7b3, when the coarse pump ran at four times the
fine current. It was cut to 2.4 times at commit 7a7d011 (Design failures, note 69), and the runs
of this document were not made again after that. The pump-char run was made in the working
tree at commit 808e4f4, every other run in an export of commit 808e4f4 or a9ea7b6, which differ
only in the enable bench's gain constant.

## 1. Pump currents

The pump currents by band are given in the table below, read by `make pump-char` at tt (DC,
switches on, both pumps fed from rq_bias). The control window is where both fine currents stay
within 90 % of their mid-window value and up and down agree within 2 %.

| band | I_F (uA) | I_C (uA) | I_C / I_F | window (V) | mismatch 0.55 to 1.35 V (%) |
|---|---|---|---|---|---|
| 0 | 86.7 | 344.4 | 3.97 | 0.23 to 1.52 | 0.41 |
| 1 | 81.3 | 322.9 | 3.97 | 0.23 to 1.53 | 0.40 |
| 2 | 78.4 | 311.5 | 3.97 | 0.22 to 1.53 | 0.40 |
| 3 | 73.9 | 293.6 | 3.97 | 0.22 to 1.54 | 0.39 |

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
| tt | 0.36 | 0.46 | 0.56 | 7 | met |
| ss_hot | 0.43 | 0.54 | 0.69 | 8 | met |
| ff_cold | 0.25 | 0.41 | 0.42 | 5 | met |

At rest the mismatch is -0.2 to -0.6 %. The landed pump (commit 8ed93a8) left rr 460 mV behind
vctl after the top ramp and the up source 25 % weak for over 20 cycles (tt, band 1). The slowest
case now is the return from 0.5 V at ss_hot, where the follower of the dummy node is weakest.

## 3. Coarse pump enable (review F3, F7)

`make cpc-enable` (benches/cpc_enable.py) holds vctl at 0.9 V, raises `en`, and from the next
cycle fires twelve 200 ps DN pulses at 600 MHz into CP_C. A pulse's charge is held against I_C
(the sink's mean current over the same cycle) times the pulse's width at half supply. After the
train `en` falls and rises again with no pulse, and the charge that each edge moves onto vctl is
given as phase through G = 2.5 ps/fC, the largest gain at a lock point in section 4. The budgets
are 90 % of I_C x width from the first pulse and 1 ps for each edge of `en`. The table below
gives, over the four bands, the least share of a first pulse and of any pulse, and the largest
charge of each edge.

| corner | first pulse (%) | least pulse (%) | en falls (fC / ps) | en rises (fC / ps) | result |
|---|---|---|---|---|---|
| tt | 104.1 | 102.8 | -0.054 / -0.13 | -0.010 / -0.02 | met |
| ss_hot | 95.7 | 95.7 | -0.062 / -0.15 | -0.014 / -0.03 | met |
| ff_cold | 107.3 | 105.1 | -0.059 / -0.15 | -0.008 / -0.02 | met |

At the bottom of the window, vctl 0.55 V at ss_hot, the pulses are smaller but within the
budget: 98.0 to 98.3 % on the first pulse and 92.6 % at the least, band 3 by the twelfth pulse
(`cpc_enable.py ss_hot --vctl 0.55`). With the follower of an nfet pair alone it was 66 %
(doc/failures.md).

## 4. Loop gain on the whole capacitance (review F9)

`make pump-gain` (benches/pump_gain.py) lets vctl float on C_LOOP with the line, S0 and both
pumps attached, the taps buffered and loaded as in the core, and the input clocked at 480 MHz in
band 0 and 400 MHz above it. From 1.0 V a bench current source takes 200 fC off vctl in seven
steps, and the line delay is read stage by stage between steps (meas/linedelay.py). G is the
change of delay over the charge moved, C_total the charge over the change of vctl. The search
is then played from 400 to 700 MHz in 2 MHz steps on these curves, the band picked at the guard
voltage v_g, and beta = G x I is read at each lock point with the pump currents of the same run.
The table below gives, by corner, the whole capacitance near v_g, the largest G measured in each
band, and the range of beta over the lock points.

| corner | v_g (V) | C_total (pF) | largest G, bands 0 / 1 / 2 / 3 (ps/fC) | bands used | beta_F | beta_F + beta_C |
|---|---|---|---|---|---|---|
| tt | 0.902 | 2.44 | 1.31 / 1.91 / 3.03 / 3.35 | 1, 2 | 0.107 to 0.194 | at most 0.97 |
| ss_hot | 0.860 | 2.56 | 1.94 / 2.26 / 2.31 / 1.71 | 0, 1 | 0.124 to 0.189 | at most 0.95 |
| ff_cold | 0.932 | 2.33 | 0.91 / 1.30 / 1.87 / 2.19 | 2, 3 | 0.106 to 0.153 | at most 0.76 |

Over the lock points read, beta_F stays within 0.1 to 0.22 and the sum within 1.1 at every
corner. G at a lock point is at most 2.5 ps/fC (tt, band 2, 400 MHz). From 400 to 444 MHz at
ss_hot no beta was read: the lock point in band 1 lies below about 0.81 V, where band 1 loses
edges in this bench at 400 MHz. The same holds at ss_hot for the slow ends of bands 2 and 3,
which are never picked there, and their largest G is that of their first points. This gap is
listed on signoff/pending as loop_gain_beta_range.

The line's gate adds about 1.45 pF to C_LOOP, so C_LOOP went from 1.5 to 1.0 pF. On the line of
commit e586640 the currents were first scaled to 1, 1/1.12, 1/1.30 and 1/1.42 of 120 uA; when
the line's band units shrank (commit b7db7b3), G rose by up to 1.3 times and band 1's range
narrowed, and the currents became those of section 1: 90 uA at band 0, then 1/1.05, 1/1.10 and
1/1.16, with I_C = 4 I_F at the time (2.4 I_F since commit 7a7d011). The attempts are in doc/attempts/loop_gain_beta_range.md.

## 5. Leakage into vctl (review R7)

`make r7` (benches/r7_leakage.py) holds vctl with a source and sweeps it from 0.40 V to v_hi at
ss_hot (125 C), with the fine pump idle, the coarse pump idle and disabled, and rq_lf with preset
low and its preset port on the guard voltage, as in the core. The worst leakage is 0.30 nA at
1.42 V, 0.0004 % of I_F in band 3 (73.9 uA), against the 0.18 % limit: met. With the earlier
pfet preset switch, whose n-well sat on the guard voltage, it was 9.6 uA at the same point.
