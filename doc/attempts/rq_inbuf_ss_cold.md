# rq_inbuf_ss_cold

INBUF's duty adjuster is a current-starved inverter whose n side is starved by an svt nfet and
whose p side by an lvt pfet, both with vduty on the gate, each with a small bypass device. With
vduty at mid-supply, clk0 should run near 50 % at every corner, so that the start-up band search
(which runs before the duty loop acts) passes every edge, and the adjuster should keep at least
+-8 % of range at 400 MHz. At ss, -40 C the p side was too weak: clk0 ran at 60.5 % at 400 MHz
with vduty at 0.9 V (35.6 % at 0 V, 76.5 % at 1.8 V, `make cross-duty-ss_cold`, commit 50687a5,
schematic), and the line bench at ss_cold lost edges at 700 MHz in every band below 0.95 to
1.05 V in its first sweep, so it found no band reaching one period (`make
cross-linebench-ss_cold`, commit 915c9e4, extracted line).

The cause was found with a DC operating point of single devices at Vgs = vdd/2 and 0.3 V of
drain headroom (design-time deck, schematic). The p to n current ratio of the lvt 4.5/0.5
starving pfet against the svt 3/0.5 nfet, per unit width, spread by 1.69 times over tt, ss and ff
at -40, 27 and 125 C (each at its sign-off supply) and ff_hot, lowest at ss, -40 C (0.49 against
0.64 at tt). An lvt
pfet at L = 0.35 tracks the same nfet within 1.40 times. With vduty fixed at 0.9 V instead of
vdd/2, no pair tracks better than 1.9 times, because vdd itself moves by 0.18 V between ss and ff.

## Attempt 1: a 3/0.5 bypass on the p side

The p side's svt bypass (gate at vss) widened from 1/0.5 to 3/0.5 (runs/line_curve.py with the
ss_hot header at -40 C, commit 50687a5, schematic; Design failures, note 39). It cured ss, -40 C,
but left ff, -40 C with -6.6 %/+5.2 % of duty range at 400 MHz, and the chain lost edges at ss,
125 C with vduty low. Failed: the bypass sets the p side's current wherever vduty is high, so a
bypass strong enough for ss, -40 C took most of the range at ff.

## Attempt 2: lvt switch and an L 0.35 starving pfet

The starving pfet became lvt 2.6/0.35 and the p switch above yd an lvt 2/0.35 (it was svt
2/0.15), commit deec11f, schematic INBUF. The line bench at ss_cold passed at 400 and 700 MHz
(spacing 0.46 and 0.63 deg, duty 0.39 and 1.37 %; band 1 reached 1449 ps at 0.95 V in the 700 MHz
sweep; `make cross-linebench-ss_cold`, extracted line). clk0 at vduty = vdd/2 ran at 47.2 to
51.6 % at 400 MHz and 45.4 to 55.7 % at 700 MHz over the corners and crossings (runs/line_curve.py
--vduty, band 1, vctl 0.9 V). The tune bench met its rows at tt and ff_cold (band_low 317.4 MHz
at ff_cold, -40 C) and at ss_hot at -40 and 27 C (band_high 752.9 MHz, overlap 15.08 %, at -40 C),
but at ss_hot, 125 C it failed: band 0 lost edges at v_g
(`signoff sim signoff/redquad.toml tune --corner ss_hot --samples 0`, extracted line).

Failed: the lvt switch at L = 0.35 slows yd's rise at high rates. With vduty set for 50 % at
400 MHz, clk0's high time at 770 MHz in the tune bench's first lock pass was 699 ps against 669 ps
before, and the line's delay in band 0 at v_g read 1221 ps against 1255 ps. The lock passes then
raised the clock to 820, 865 and 934 MHz, where band 0 lost edges (design-time reruns of the
tune bench's lock deck at ss_hot, 125 C, commit deec11f against 9fe8196). An svt switch at L =
0.15 with the new starving pfet gave 670 ps there.

## Attempt 3: svt 3/0.15 switch and an L 0.35 starving pfet

The starving pfet stays lvt 2.6/0.35, and the p switch goes back to svt at L = 0.15, widened
from 2 to 3 um (commit 9c7275c, schematic INBUF). The runs below were made on that commit.

| run | corner | figure |
|---|---|---|
| `make cross-linebench-ss_cold`, 400 MHz | ss_cold | spacing 0.45 deg, duty 0.38 %, vduty settled at 0.877 / 0.771 V, passed |
| `make cross-linebench-ss_cold`, 700 MHz | ss_cold | spacing 0.62 deg, duty 1.36 %, band 1 reached 1433 ps at 0.95 V against a 1429 ps period, passed |
| `signoff sim ... tune --samples 0` | ss_hot | band_high 743.8 MHz and overlap 15.03 % at -40 C, 784.3 MHz at 125 C, band_low at most 150.1 MHz, met |
| `signoff sim ... tune --samples 0` | tt | -40 and 27 C met (band_high 1066 and 1071 MHz); at 125 C band 0 at v_g found no clock within 5 % of its lock frequency in 4 passes, failed |
| `signoff sim ... tune --samples 0` | ff_cold | band_low 317.2 MHz at -40 C, band_high at least 1193 MHz, overlap 36.04 % at -40 C, met |
| `signoff sim ... line --samples 0` | tt, ss_hot, ff_cold | spacing 1.07, 1.52 and 2.18 deg, duty at most 0.58 %, met |

The tune and line runs used the extracted line. The table below gives clk0's duty at 400 MHz from
runs/line_curve.py --vduty (band 1, vctl 0.9 V, schematic line), against the same runs on the
adjuster before (commit 03f1199, whose INBUF is that of 9fe8196).

| corner | vduty 0 V | vdd/2 | 0.9 V | 1.8 V | vdd/2 before | 0.9 V before |
|---|---|---|---|---|---|---|
| tt | 34.0 % | 47.5 % | 49.7 % | 68.5 % | 48.3 % | 50.6 % |
| ss_hot | lost | 47.4 % | 50.6 % | 74.7 % | 48.3 % | 51.5 % |
| ff_cold | 41.6 % | 47.8 % | 49.2 % | 62.9 % | 48.4 % | 49.7 % |
| ss_cold | 34.1 % | 52.8 % | 57.1 % | 76.5 % | 55.8 % | 60.6 % |
| ff_hot | 29.4 % | 47.8 % | 49.7 % | 69.1 % | 48.5 % | 50.2 % |
| tt_rc_low | 35.4 % | 47.8 % | 49.9 % | 67.0 % | 48.6 % | 50.6 % |
| tt_rc_high | 32.4 % | 47.2 % | 49.7 % | 70.1 % | 48.0 % | 50.6 % |

At ss_hot (125 C) the line lost edges up to vduty 0.3 V before as well. The range keeps more than
+-8 % everywhere except at ff_cold, whose low end is 41.6 % (42.5 % before).

Failed: at tt, 125 C the tune bench's lock passes for band 0 at v_g ran from 1068 to 1128 and
1187 MHz, each finding the line's delay more than 5 % short of the clock's period, as in attempt
2 at ss, 125 C (vduty for 50 % at 400 MHz was 0.939 V there). The adjuster's duty at band 0's top
still moves with the p side's sizes, and the line's delay at its top moves with that duty. The
netlist went back to the adjuster of commit 9fe8196 (commit 0f314a8), since a tune row met before
would fail. The 700 MHz duty sweeps of runs/line_curve.py were not completed on this commit.

## Not tried

The two adjusters of half the range each, in series with an inverter between them (note 39),
were not tried. Neither the loop, the model nor the agree bench was run on any attempt, because
each takes too long for this record. INBUF's power was not rerun on the loop bench; a
design-time deck of INBUF alone at tt, 600 MHz read 145 uW before and 152 uW with attempt 2.
