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

`make pump-ramp` (runs/pump_ramp.py) gives each ramp its own bias, PFD_F and CP_F, with vctl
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

The table above was made on commit 795b518 (schematic). On commit
3c7b290 (`make pump-ramp`, schematic) the worst mismatch from the tenth cycle on is 0.28, 0.36 and
0.55 % at tt, 0.36, 0.48 and 0.69 % at ss_hot and 0.21, 0.21 and 0.42 % at ff_cold (top_down,
low_down, low_up), with the latest recovery 6, 8 and 5 cycles, all met.

At rest the mismatch is -0.2 to -0.6 %. The landed pump (commit 8ed93a8) left rr 460 mV behind
vctl after the top ramp and the up source 25 % weak for over 20 cycles (tt, band 1). The slowest
case now is the return from 0.5 V at ss_hot, where the follower of the dummy node is weakest.

## 3. Coarse pump enable (review F3, F7)

`make cpc-enable` (runs/cpc_enable.py) holds vctl at 0.9 V, raises `en`, and from the next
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

The table above was made on commit 795b518 (schematic). On commit 3c7b290 (`make
cpc-enable`, schematic) the first pulse delivers at least 105.2, 96.4 and 109.6 % of I_C x width at
tt, ss_hot and ff_cold, no pulse less than 104.7, 96.4 and 109.0 %, and no edge of `en` moves more
than 0.028 fC (0.07 ps), all met.

At the bottom of the window, vctl 0.55 V at ss_hot, the pulses are smaller but within the
budget: 98.0 to 98.3 % on the first pulse and 92.6 % at the least, band 3 by the twelfth pulse
(`cpc_enable.py ss_hot --vctl 0.55`). With the follower of an nfet pair alone it was 66 %
(doc/failures.md).

## 4. Loop gain on the whole capacitance (review F9)

`make pump-gain` (runs/pump_gain.py) lets vctl float on C_LOOP with the line, S0 and both
pumps attached, the taps buffered and loaded as in the core, and the input clocked at 480 MHz in
band 0 and 400 MHz above it. From 1.0 V a bench current source takes 200 fC off vctl in seven
steps, and the line delay is read stage by stage between steps (meas/linedelay.py). G is the
change of delay over the charge moved, C_total the charge over the change of vctl. The search
is then played from 400 to 700 MHz in 2 MHz steps on these curves, the band picked at the guard
voltage v_g, and beta = G x I is read at each lock point with the pump currents of the same run.
The table below gives, by corner (pumps of commit 808e4f4, line of commit b7db7b3, schematic), the whole capacitance near v_g, the largest G measured in each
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
which are never picked there, and their largest G is that of their first points. That gap was
listed on signoff/pending as loop_gain_beta_range.

The run was repeated on commit 39d07ea (`make pump-gain`, schematic), with the repaired fine
pump, I_C = 2.4 I_F and the loop's budget of beta_F from 0.07 to 0.27. Every frequency from 400
to 700 MHz now finds a band and a lock point at every corner, ss_hot from 400 to 444 MHz
included. The table below gives the bands used and the range of beta over the lock points, with
beta_F at 600 MHz read from the same curves.

| corner | bands used | beta_F | beta_F at 600 MHz | beta_F + beta_C |
|---|---|---|---|---|
| tt | 1, 2 | 0.094 to 0.166 | 0.121 (band 1) | at most 0.56 |
| ss_hot | 0, 1 | 0.111 to 0.198 | 0.134 (band 0) | at most 0.68 |
| ff_cold | 2, 3 | 0.090 to 0.128 | 0.096 (band 3) | at most 0.43 |

Every lock point lies within 0.07 to 0.27. At ff_cold, beta_F at 600 MHz is below the 0.1 that
rq_cp_f's band scaling was set for, which stays on signoff/pending as loop_gain_beta_range.

The line's gate adds about 1.45 pF to C_LOOP, so C_LOOP went from 1.5 to 1.0 pF. On the line of
commit e586640 the currents were first scaled to 1, 1/1.12, 1/1.30 and 1/1.42 of 120 uA; when
the line's band units shrank (commit b7db7b3), G rose by up to 1.3 times and band 1's range
narrowed, and the currents became those of section 1: 90 uA at band 0, then 1/1.05, 1/1.10 and
1/1.16, with I_C = 4 I_F at the time (2.4 I_F since commit 7a7d011). The attempts are in doc/attempts/loop_gain_beta_range.md.

## 5. Leakage into vctl (review R7)

`make r7` (runs/r7_leakage.py) holds vctl with a source and sweeps it from 0.40 V to v_hi at
ss_hot (125 C), with the fine pump idle, the coarse pump idle and disabled, and rq_lf with preset
low and its preset port on the guard voltage, as in the core. The worst leakage is 0.30 nA at
1.42 V, 0.0004 % of I_F in band 3 (73.9 uA), against the 0.18 % limit: met. With the earlier
pfet preset switch, whose n-well sat on the guard voltage, it was 9.6 uA at the same point.

## 6. Dummy node against vctl (review G3)

`make cpf-follower` (runs/cpf_follower.py) gives each vctl point its own bias, PFD_F and CP_F,
with vctl held by a source at 0.4, 0.6, 0.8 and 1.2 V and CP_F on its own supply source. The
PFD's two inputs share one 600 MHz clock, so the pump switches as in lock at zero error. After
two cycles, dmy - vctl is read at each of the next ten clock edges, where every switch still
steers into the dummy node, and the worst of the ten is held to 5 mV. Each pulse moves about
75 fF times this offset onto vctl, about 0.9 ps of static error a mV. The dip within a cycle,
while the two switch pairs hand over, lasts about 100 ps and is printed but not judged.

The table below gives the worst offset (mV) by corner, band and vctl, before the repair (an
export of commit 92bd1a0, whose rq_cp_f is that of commit 0cf46ff) and after it (commit 9ab802f).

| corner | band | 0.4 V before / after | 0.6 V before / after | 0.8 V before / after | 1.2 V before / after | result after |
|---|---|---|---|---|---|---|
| ss_hot | 0 | +19.8 / +1.7 | +5.8 / +1.4 | -1.1 / +1.1 | -11.7 / -2.5 | met |
| ss_hot | 3 | +24.7 / +2.0 | +7.1 / +1.8 | -0.8 / +1.1 | -11.5 / -2.7 | met |
| ff_cold | 0 | +13.4 / +1.2 | +4.5 / +0.1 | -1.0 / +3.8 | -7.7 / +1.2 | met |
| ff_cold | 3 | +17.7 / +1.4 | +6.6 / +0.4 | -0.6 / +3.9 | -7.4 / +1.3 | met |
| tt | 0 | +18.5 / +1.2 | +6.4 / +0.9 | -0.8 / +2.7 | -9.1 / -0.4 | met |
| tt | 3 | +22.8 / +1.3 | +7.8 / +1.2 | -0.5 / +2.8 | -8.8 / -0.3 | met |

Before the repair, the nfet pair alone was cut off at 0.4 V and dmy climbed cycle by cycle on the
pump's own mismatch, and at 1.2 V its short-channel pfet mirror left an offset of -8 to -12 mV.
The follower now has a pfet half as in CP_C, each half on a tail of 110 uA (22/18 of I_F in
every band), with lvt mirror loads. The pfet half's output mirror is drawn 5 % wider than its
diode, against the lower drain voltage it sees at the low end of the window. The hand-over dip
now reaches 3.5 to 10.8 mV.

On commit 3c7b290, with PFD_F's skewed drivers and delayed reset (Design failures, notes 71 and
75), the same bench (`make cpf-follower`, schematic) gives the worst offsets below (mV), all met.

| corner | band | 0.4 V | 0.6 V | 0.8 V | 1.2 V |
|---|---|---|---|---|---|
| ss_hot | 0 | +0.58 | +0.30 | +0.12 | -1.75 |
| ss_hot | 3 | +0.67 | +0.56 | +0.12 | -1.36 |
| ff_cold | 0 | +0.93 | -0.32 | +3.38 | +0.61 |
| ff_cold | 3 | +1.03 | -0.04 | +3.36 | +0.82 |
| tt | 0 | +0.44 | +0.10 | +1.86 | -0.90 |
| tt | 3 | +0.50 | +0.36 | +1.84 | -0.65 |

The ends of the window lie outside the points held to 5 mV. The table below gives the same
bench there in band 0 (`runs/cpf_follower.py CORNER --bands 0 --vctl 0.3,1.35,1.5`), before
(export of commit 92bd1a0) and after (commit 9ab802f). Above about 1.3 V at ss_hot the nfet
half's mirror runs short of headroom on 1.71 V, and dmy falls below vctl.

| corner | 0.3 V before / after | 1.35 V before / after | 1.5 V before / after |
|---|---|---|---|
| ss_hot | +25.9 / +3.9 | -19.5 / -6.6 | -65.0 / -20.1 |
| ff_cold | +17.8 / +3.4 | -11.6 / -1.6 | -34.0 / -4.6 |
| tt | +22.4 / +3.4 | -15.2 / -3.4 | -58.3 / -7.8 |

The two tails and the pfet half's bias are sized for 230 uA in band 0 (46 units of the 5 uA
input unit), against 80 uA before. A half whose tail runs out of headroom near its end of the
window draws less. The table below gives CP_F's mean supply current at tt in band 0 from the
same runs (the pump's source current included, the bias input not).

| vctl (V) | 0.4 | 0.6 | 0.8 | 1.2 |
|---|---|---|---|---|
| before (uA) | 176.3 | 187.9 | 240.5 | 258.9 |
| after (uA) | 287.2 | 303.8 | 318.2 | 297.2 |

The pump's matching after a fast vctl move (section 2) was run again on the repaired follower
(`make pump-ramp`, one corner a run, all four bands, commit 9ab802f, schematic). The table
below gives the worst mismatch from the tenth cycle after each ramp on, over the four bands.

| corner | top_down (%) | low_down (%) | low_up (%) | latest recovery (cycles) | result |
|---|---|---|---|---|---|
| tt | 0.38 | 0.26 | 0.62 | 7 | met |
| ss_hot | 0.44 | 0.38 | 0.75 | 8 | met |
| ff_cold | 0.29 | 0.14 | 0.48 | 5 | met |

## 7. Fine pump charge near lock (review G2)

`make fine-charge` (runs/fine_charge.py) runs bias, PFD_F and CP_F with vctl held by a source,
one ngspice process a corner, in band 1 as the model bench. ref and fb come from two tap buffers
driven through 100 ohm by set edges at 600 MHz, each into a lane load. The error sweep holds vctl
at 0.9 V: four warm cycles at zero error, then one cycle per error from -30 to +30 ps in 2 ps
steps and at +-100 and +-300 ps. The charge of a cycle is the held source's current integrated
from a third of a period before clk0's edge to two thirds after it. I_F is the mean of the up and
down currents of a second pump with its switches held on, at the same vctl and band. The bench
fails where the slope within +-20 ps lies outside 0.8 to 1.3 I_F, or where the charge at zero
error exceeds 0.25 fC anywhere from 0.4 to 1.2 V (zero-error runs of eight cycles, the last three
averaged). Band 0, the largest I_F, was not run.

The results before and after the repair of PFD_F (Design failures, note 71) are given in the
table below. Before is the design of commit 0cf46ff run by the bench of commit 72e7497, after is
commit 5d06096, all from the schematic.

| corner | I_F at 0.9 V (uA) | slope before (I_F) | slope after (I_F) | zero-error charge before, 0.4 to 1.2 V (fC) | after (fC) |
|---|---|---|---|---|---|
| tt | 81.4 | 3.78 | 1.12 | -1.11 to +1.68 | -0.47 to +0.91 |
| ss_hot | 84.4 | 4.38 | 1.13 | -1.51 to +3.00 | -2.85 to -0.39 |
| ff_cold | 80.4 | 3.10 | 1.09 | -0.73 to +1.48 | -0.03 to +1.38 |

The charge against error at 0.9 V is given in the table below (fC, after the repair), against
I_F e alone: 8.1 fC at 100 ps and 24.4 fC at 300 ps at tt.

| corner | -300 ps | -100 ps | -20 ps | 0 | +20 ps | +100 ps | +300 ps |
|---|---|---|---|---|---|---|---|
| tt, before | -22.26 | -15.92 | -6.44 | +0.31 | +5.69 | +19.49 | +37.72 |
| tt, after | -10.46 | -7.62 | -0.90 | +0.90 | +2.73 | +9.76 | +25.70 |
| ss_hot, after | +59.56 | -9.79 | -2.71 | -0.82 | +1.10 | +8.68 | +25.75 |
| ff_cold, after | -21.94 | -7.22 | -0.43 | +1.31 | +3.05 | +9.67 | +25.26 |

The slope is met at the three corners. The charge at zero error is not: it runs up to 0.9, 2.9
and 1.4 fC at tt, ss_hot and ff_cold, 11, 34 and 17 ps of static error at I_F, where the loop
bench of commit 04abe82 read 0.75, 3.59 and 0.19 ps with four times the gain near lock. It comes
from the hand-over charge of the two switch pairs, which no longer depends on the width but no
longer cancels, and from the pairs' overlap, in which part of a side's current goes into the
dummy node. At -300 ps, ss_hot's PFD_F misses a feedback edge as before the repair, and tt
delivers 10.5 fC where 24.4 fC was due. That cycle follows one at +300 ps, so fb is low for only
about 150 ps before its early edge. In a probed run of the same deck at tt, the dn half armed
57 ps before that edge and dn rose 360 ps after it, where it takes about 200 ps in lock. The
slow fall of the delayed reset rsd, on the arm stack's gate, is the likely cause. A reset delay
that is slow on its rise only was not tried.

## 8. Fine pump charge at zero error after the stack resize

PFD_F's evaluate stacks were widened to 1.89/0.15 and its arm pfets to 0.84/0.15, for the static
error under mismatch (Tap spacing and duty cycle, section 7). That moved the charge at zero error by
+0.3 to +1.9 fC at 0.9 V. The balance was then set again with one device, XMdon, the pull-down of
the dn driver: narrowed from 2.52 to 1.26 um, it lets dn fall later, so XSD stays on longer after
XSDD is back on and the dn pulse delivers more charge. Only the fall of dn moves, so each switch
pair still hands over with both on. Other knobs (driver skews of up and upb, XLDN, XLDNB and the
switch sizes) were not tried.

The bench and its conditions are those of section 7 (`runs/fine_charge.py`, band 1, the
corner's own ngspice process). The results are given in the table below, all from the schematic.
Before is commit 5d06096 (section 7). Stacks only is the design of commit 55138c4 with the stack
and arm sizes above (`make fine-charge`, ff_cold stopped after 0.8 V and its 0.9 V point read from
the error sweep's warm cycles). After adds XMdon at 1.26 um, which is the design of commit d4e95c2
(Loop runs, section 2.12).

| corner | slope before (I_F) | stacks only | after | zero-error charge before, 0.4 to 1.2 V (fC) | stacks only (fC) | after (fC) |
|---|---|---|---|---|---|---|
| tt | 1.12 | 1.02 | 1.02 | -0.47 to +0.91 | +0.04 to +1.59 | -1.25 to +0.62 |
| ss_hot | 1.13 | 1.02 | 1.02 | -2.85 to -0.39 | +0.06 to +1.14 | -1.55 to -0.20 |
| ff_cold | 1.09 | 1.01 | 1.01 | -0.03 to +1.38 | -0.24 to +1.61 (0.4 to 0.9 V) | -1.28 to +1.06 |

The charge at zero error over vctl after the trim is given in the table below (fC). `make
fine-charge` on commit 39d07ea (schematic), whose PFD_F and CP_F are those of commit d4e95c2, gave
the same figures to 0.01 fC and the same slopes.

| corner | 0.4 V | 0.5 V | 0.6 V | 0.7 V | 0.8 V | 0.9 V | 1.0 V | 1.1 V | 1.2 V |
|---|---|---|---|---|---|---|---|---|---|
| tt | -1.25 | -0.95 | -0.51 | -0.08 | +0.29 | +0.56 | +0.62 | +0.45 | +0.13 |
| ss_hot | -1.55 | -1.24 | -0.84 | -0.49 | -0.24 | -0.20 | -0.40 | -0.78 | -1.25 |
| ff_cold | -1.28 | -1.04 | -0.62 | -0.11 | +0.37 | +0.79 | +1.06 | +1.06 | +0.83 |

The charge at zero error is not met. It now varies with vctl by about 1.3 to 1.6 fC over the
window at every corner, a hump with its top near 0.9 V, where the spread between corners at 0.9 V
fell from 2.1 fC before to under 0.5 fC with the wider stacks. The trim brings the charge at the loop's lock
points (0.80 to 0.92 V in its bench) to +0.29, -0.20 and +0.79 fC at tt, ss_hot and ff_cold, and
leaves the bottom of the window at -1.25 to -1.55 fC. A trim that is fixed over vctl cannot bring the window within 0.25 fC.
The hump's cause was not found in the time run.
