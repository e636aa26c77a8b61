# loop_gain_beta_range

The budget is beta_F from 0.1 to 0.22 and beta_F + beta_C at most 1.1 at every lock point from
400 to 700 MHz, in the band that the search picks at the guard voltage, at every corner. G, the
line's delay change per unit of charge on vctl, is measured with the line, S0, both pumps and
C_LOOP on vctl (`make pump-gain`, schematic).

## Attempt 1: the landed currents on the landed capacitor

I_F = 120 uA / (1 + 0.35 b), I_C = 4 I_F, C_LOOP 1.5 pF. The first gain run at tt, band 1
(400 MHz, eight steps from 1.3 V, on the resized line shortly before its commit e586640) read
C_total 2.93 pF and G from 0.15 ps/fC at 1.27 V to 1.60 ps/fC at 0.79 V, so beta_F was 0.113 at
0.86 V, near 600 MHz's lock point, and 0.013 at 1.27 V. Failed: the line's gate nearly doubled
the capacitance that C_LOOP was sized for, so beta_F sat near the floor at the steepest lock
points, and the run stopped short of the bands' peaks.

## Attempt 2: C_LOOP 1.0 pF, landed band scaling

Pumps of commit c3f77b9. beta_F over the lock points: 0.099 to 0.150 at tt (bands 1 and 2),
0.143 to 0.194 at ss_hot (bands 0 and 1), 0.074 to 0.122 at ff_cold (bands 1 to 3). Failed:
ff_cold below 0.1 in every band it uses, and the scaling 1/(1 + 0.35 b) leaves the slow bands
with too little current against their larger G.

## Attempt 3: flatter band scaling, coarse ratio 3.83

Pumps of commit 24a2a19: 1, 1/1.12, 1/1.30 and 1/1.42 of 120 uA, I_C = 3.83 I_F, each band's
current set near the geometric middle of its G range over the corners. beta_F: 0.119 to 0.190 at
tt, 0.147 to 0.234 at ss_hot (sum up to 1.14), 0.087 to 0.172 at ff_cold. Best figure: beta_F
0.087 to 0.234, sum 1.14. Failed in band 1 only: its G runs from 0.87 ps/fC (ff_cold, 668 to
700 MHz, lock at 0.70 to 0.74 V, below the curve's peak) to 2.18 ps/fC (ss_hot, 422 to 482 MHz),
2.5 times, while one current can hold 2.2 times. A current set by band alone cannot meet it on
that line; the lock points must move, which the guard voltage and the line's band steps decide.

## Attempt 4: the line of commit b7db7b3, currents rescaled

The line's band units shrank to about 21 and 53 fF and its bypass to 1.5/1, so the search picks
other bands and G rose by up to 1.3 times. Pumps of commit 808e4f4: 90 uA at band 0, then 1/1.05,
1/1.10 and 1/1.16, I_C = 4 I_F. beta_F: 0.107 to 0.194 at tt, 0.124 to 0.189 at ss_hot, 0.106 to
0.153 at ff_cold; the sum at most 0.97. Met at every lock point read. Still open: from 400 to
444 MHz at ss_hot the lock point in band 1 lies below about 0.81 V, where band 1 loses edges in
the gain bench at 400 MHz, so no beta was read there.

## Today's figures

On commit 39d07ea, with the repaired fine pump and I_C = 2.4 I_F, `make pump-gain` places every
frequency from 400 to 700 MHz at every corner. beta_F runs from 0.090 to 0.198 over the lock
points and the sum stays at most 0.68, within the loop's 0.07 to 0.27. At 600 MHz beta_F is
0.121, 0.134 and 0.096 at tt, ss_hot and ff_cold, so ff_cold misses the 0.1 at 600 MHz of
rq_cp_f's band scaling by 0.004 (schematic). No new attempt was made on the currents.

## On the drawn line

`make pump-gain` now runs on the merged extraction of the drawn line (`runs/pump_gain.py
--line build/merged/rq_line.spice`), as every row simulates it. On the design of commit 150e18d
beta_F runs from 0.083 to 0.158 at tt, 0.095 to 0.166 at ss_hot and 0.079 to 0.135 at ff_cold
over the lock points it places, and the sum stays at most 0.57 (extracted). The least values lie
at the fast end of bands 1 (tt) and 2 (ff_cold). At ss_hot the bench places no lock point from
400 to 546 MHz, because its plateaus in bands 1 to 3 lose edges below about 0.79 V at its 400 MHz
clock. No new attempt was made on the currents.
