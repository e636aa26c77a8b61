# fine_bandwidth

The limit is 40 MHz at every corner: the largest beta_F f_ref / 2 pi over the lock points from
400 to 700 MHz, in every band that holds lock inside the control window, with beta_F taken from
the fine pump's charge per ps of error near lock in the model bench's chain run. The figures
below come from `signoff sim signoff/redquad.toml model --corner CORNER` on the schematic.

## Before: the pump as landed

53.75 MHz at tt (commit 556b7e2), 78.72 MHz at ss_hot and 41.99 MHz at ff_cold (commit ac09be1).
The fine pump delivered 317, 386 and 253 uA per unit of error near lock against 81, 85 and
80 uA at DC (band 1), so beta_F near lock ran from 0.35 to 1.13. Failed at every corner.

## Attempt 1: switch hand-over with both on, PFD_F reset delayed

PFD_F's switch drivers are skewed so that each CP_F switch pair hands over with both on, and its
reset passes two slow inverters, so that both pulses last about 350 ps in lock at tt (Design
failures, note 71). The fine-charge bench reads a slope of 1.12, 1.13 and 1.09 I_F near lock at
tt, ss_hot and ff_cold. I_F, the band scaling and C_LOOP are unchanged. The model bench's
figures (commit 5d06096) are given in the table below, with beta_F over the lock points from
`python3 -m model.sweep` on each corner's fit.

| corner | fine_bw_mhz | worst point | fine pump near lock / DC (uA) | beta_F over the lock points | bands used |
|---|---|---|---|---|---|
| tt | 13.93 | band 1, 518 MHz, 0.751 V | 90 / 81 | 0.117 to 0.209 | 1, 2 |
| ss_hot | 18.30 | band 0, 600 MHz, 0.750 V | 101 / 89 | 0.152 to 0.258 | 0, 1 |
| ff_cold | 13.38 | band 2, 626 MHz, 0.851 V | 84 / 77 | 0.112 to 0.153 | 2, 3 |

Met at the three corners. At ss_hot from 400 to 444 MHz, band 1 gives beta_F above 0.22, the
upper end of the loop-gain budget (loop_gain_beta_range).
