# Delay line: tuning range and guard voltage

## 1. Design

The line covers 400 to 700 MHz with four bands of a 2-bit MIM bank. Each band is used between the
bottom of the control window (0.55 V, where CP_F keeps 90 % of its current) and the guard voltage
v_g that rq_bias makes. v_g lies where each band's gain Kdl = d(delay)/d(vctl) is about half its
peak, so the band search, which presets to v_g and reads `late` there, always chooses a band that
locks on the steep part of its curve. The band's top of range is therefore its lock frequency at
v_g, not at v_hi.

Each starved inverter has a small always-on bypass nfet beside its starving nfet. The bypass sets
the slow end of every band and the position of the gain peak, and so, through the half-gain rule,
the top of every band. The starving devices set the current at v_g. The band units set the spacing
of the bands.

## 2. Wiring estimate of the drawn line

The estimate is for a first placement of the drawn line: one row of eight stage positions (a dummy,
S0, S1 to S4, the t360 dummy stage SD, a dummy), about 28 um a stage, so about 225 um long. Each
inverter has its MIM column beside it (one 2.9 um and two 3.3 um units), and the tap buffers sit in
a row below with straps of equal length. Metal 1 of 0.3 um width has 25.8 aF/um2 of area and
40.6 aF/um of fringe capacitance per edge to substrate (the kit's Magic extraction rules), about
0.09 fF/um, and neighbours at 0.5 um add about 0.03 fF/um. The estimate takes 0.15 fF/um, which
leaves some room for vias and crossings.

The estimated loads are the following. They were the `Cw_` capacitors in `spice/rq_line.spice`,
which now holds S0 as one of its stages, until every bench simulated the drawn block's extraction.
The spines were raised to 42 fF when the row grew to seven stages. The drawn block's extracted
wiring is in `doc/rq_line_layout.md`.

| net | route | length | load |
|---|---|---|---|
| stage output (tap) | stage to stage 28 um, MIM column 8 um, strap to its tap buffer 20 um | 56 um | 8 fF |
| stage inner node (mid) | routed to the same length, with a dummy strap to its dummy tap-buffer input | 56 um | 8 fF |
| band-unit bottom plate | metal 3 plate under each unit, fringe | | 0.5 fF a unit |
| vctl, vctlp | spine along the row and to the replica and pumps | 250 um | 42 fF each |
| band0, band1 | spine along the row | 250 um | 42 fF each |

The 8 fF on each stage node replaces the 8.4 fF fixed MIM load of the earlier line, which had no
wiring estimate. The rest of the extraction loss (diffusion and contact resistance, gate-to-wire
coupling inside the devices) is not estimated. It is covered by the margin of section 4.

## 3. Sizing

The fast end was sized with the wiring estimate in place. The following table gives the devices
of one starved inverter before and after.

| device | before | after | reason |
|---|---|---|---|
| starving nfet MNs | 9.4/0.85 | 14/0.85 | more current at v_g; it loads only the source node |
| starving pfet MPs (lvt) | 16/0.85 | 24/0.85 | the same for the p side |
| bypass MNb | 1.8/1 | 1.5/1 | sets the slow end and the gain peak, so v_g and each band's range |
| switches MNw, MPw | 2/0.15, 4/0.15 | 3/0.15, 6/0.15 | MNs, not the switch, limits the current at v_g |
| fixed MIM | 1.9 x 1.9 | none | the wiring estimate takes its place |
| band0 unit | 3.0 x 3.0 | 2.9 x 2.9 (about 21 fF) | steps of about 1.6 between bands 0, 1 and 2 |
| band1 units | 2 x 3.0 x 3.0 | 2 x 3.3 x 3.3 (about 53 fF) | band 3 at 0.55 V below 400 MHz at ff, -40 C |

With a 2-bit bank of added capacitance, band 3's load is the sum of the other two, so the steps
cannot all be equal. The largest step is least (about 1.6) when the steps from band 0 to 1 and from
1 to 2 are equal, and the step from 2 to 3 is then about 1.25. The range of one band between
0.55 V and v_g is about 1.7 at ss, -40 C and about 2 at tt, so the overlap is least at ss, -40 C.

The vctlp replica in rq_line follows MNs, MNb and MPs. It was one half of an inverter, with a
one-tenth copy for S0 in rq_inbuf; since S0 moved into rq_line, one replica at 0.7 of an inverter
drives the starving pfets of all seven stages. The gate load on vctl rises with MNs by about half, so the loop capacitance that the pumps
see rises with it.

The guard voltage is made in rq_bias from replicas of the line's n side: a copy of the bypass nfet
(0.42/1, gate at vdd) feeds a pfet mirror into a diode-connected copy of the starving nfet
(1.47/0.85), so v_g is the voltage at which a starving nfet carries 2.66 times the current of a
bypass nfet of the line's proportions. The ratio was set from the half-gain points of band 0 over
the corners (section 4). On the extracted line the starving devices were widened to 17.6/0.85 and
30.4/0.85 with the bypass kept at 1.5/1, so the ratio is now 3.35 and v_g lies past the half-gain
point (Delay line: drawn block, section 6). The existing v_hi buffer now drives v_g, with its 2 pF hold capacitor, so
preset keeps its drive; v_hi stays as the pump replica's node.

## 4. Results

Figures are from the schematic with the estimated wire loads, at the sizes of section 3 before
the widening for the extracted line, whose figures are in Delay line: drawn block, section 6. The
tune bench ran on
commit fe00a0d (`signoff sim signoff/redquad.toml tune --corner tt,ss_hot,ff_cold -j 2`, which
runs each corner at -40, 27 and 125 C).

The table gives the three figures at each corner and temperature of the rows. The figure marked
"at least" is a floor: there `late` still read 0 at the 1.2 GHz ceiling of the scan.

| corner | temp (C) | v_g (V) | f_low (MHz) | f_high (MHz) | overlap (%) |
|---|---|---|---|---|---|
| tt | -40 | 0.912 | 236.2 | 1174 | 15.6 |
| tt | 27 | 0.902 | 205.6 | 1147 | 23.3 |
| tt | 125 | 0.889 | 175.7 | at least 1193 | 38.3 |
| ss_hot | -40 | 0.890 | 158.1 | 806.8 | 6.7 |
| ss_hot | 27 | 0.877 | 140.6 | 818.9 | 14.6 |
| ss_hot | 125 | 0.860 | 125.0 | 841.1 | 22.4 |
| ff_cold | -40 | 0.933 | 345.8 | at least 1193 | 24.8 |
| ff_cold | 27 | 0.926 | 293.8 | at least 1193 | 35.3 |
| ff_cold | 125 | 0.917 | 241.9 | at least 1193 | 46.9 |

The band ranges at tt, 27 C (lock frequency at 0.55 V and at v_g, same run) are 584 to 1216 MHz
for band 0, 386 to 761 MHz for band 1, 250 to 487 MHz for band 2 and 206 to 399 MHz for band 3.
At ss_hot, 125 C they are 409 to 889, 249 to 517, 155 to 318 and 125 to 256 MHz. Late's
threshold, read from band 0's scan, is 50 ps at tt and 64 ps at ss_hot, 125 C.

The gain at v_g was checked against its peak with `python3 runs/line_curve.py` in band 0
(schematic, commit b7db7b3, a 500 MHz clock at tt and 400 MHz at ss_hot). At tt the peak is
3.23 ns/V at 0.75 V and the gain at v_g (0.902 V) is about 1.9 ns/V, 0.59 of the peak. At ss_hot
the peak is 5.02 ns/V at 0.70 V and the gain at v_g (0.860 V) is about 2.8 ns/V, 0.55 of the
peak. At ss, -40 C the guard voltage sits about 70 mV below the half-gain point of the earlier
sizing (design-time sweeps), which costs range there (Design failures, note 54).

At 600 MHz, tt, the line locks in band 1 at vctl 0.806 V with Kdl about -4.0 ns/V, and draws
1.42 mW with the dummy stage and the vctlp replica; INBUF draws 0.44 mW (the same tool, band 1,
600 MHz, commit b7db7b3).

A tune run took 1.7 to 7 minutes on one core while the machine ran 12 to 17 processes on 8
cores; about half of it is the late scan and the vduty run.

The margin at the fast end is f_high at ss_hot over 700 MHz: 841.1 / 700 = 1.20 at the corner's
own 125 C, and 806.8 / 700 = 1.15 at -40 C, the least over the three temperatures. The wiring is
already in these figures, so the margin is left for the rest of the extraction loss only.

## 5. How the tune bench measures

The bench runs rq_bias alone for v_hi and v_g. It then drives INBUF, the line, the five tap buffers
with lane loads and rq_div8 on `pre` from a 100 ohm source with 80 ps edges, with vduty at
mid-supply, where the duty loop holds it in reset. Every band is measured at 0.55 V and at v_g,
first on a clock below the point's slowest lock frequency over the corners, then on a clock at the
delay found, repeated until the clock lies within 5 % of 1/delay, since the delay shortens as the
clock rises. Each point settles 8 ns after a step of vctl or band, which vctlp and the floating
bottom plates of the band units need. A point counts only where every tap passes every settled
edge (meas/linedelay.py). Last, rq_retime reads the taps in band 0 at v_g while the clock rises
slowly from 0.88 to 1.25 times band 0's lock frequency there.

The figures are the following.

| figure | meaning |
|---|---|
| f_low_mhz | band 3's lock frequency at 0.55 V |
| f_high_mhz | the highest clock of the scan at which `late` reads 0 and every edge passes |
| overlap_pct | least of band b+1's search top over band b's lowest lock frequency, less one |

A band's search top is its lock frequency at v_g, lowered by late's threshold where that is
positive (the threshold is read from band 0's scan). No clock runs above 1.2 GHz. A point that
locks above it, or a band's top that loses edges on its own clock and is rerun slower, gives a
floor, and so does a scan in which `late` still reads 0 where the chain stops passing edges or at
1.2 GHz. Every such floor is printed as one.

## 6. vctlp replica

vctlp sets the current of the starving pfets (MPs) of all seven stages, about 2 pF of gate. A
diode-connected replica pfet drove that load through its own 1/gm, so vctlp followed vctl through
a pole of 30 to 220 MHz, least at the bottom of the window where the replica current is least.
The replica now closes a loop around MPr. MNr and MNrb pull the replica current out of MPr's drain
x, MF (an lvt source follower with its gate on x) drives vctlp, and MC drops x by about MF's vgs
so that MNr's drain sits near vctlp, as in the diode replica. vctlp is then driven through 1/gm of
MF divided by the loop gain. MS sinks MF's bias current, mirrored from a reference of about 7 uA
that a long pfet with its gate at vss sets. The devices are the following.

| device | size (W/L, um) | role |
|---|---|---|
| MNr, MNrb | 9.8/0.85, 1.05/1 | 0.7 of MNs and MNb, as before |
| MPr (lvt) | 25.2/0.85 | 1.05 of MPs (0.7 before) |
| MC (lvt) | 40/0.15 | diode from x to MNr's drain |
| MF (lvt) | 40/0.15 | follower from x to vctlp |
| MS, MD | 20/0.5, 1/0.5 | follower bias, 20:1 mirror |
| MB | 1/4 | bias reference |

MPr's drain sits a vgs of MF above vctlp, where a diode's drain would sit at vctlp, so MPr needs
more gate drive for the same current. With MPr at 0.7 of MPs, vctlp fell 50 to 90 mV at the bottom
of the window and the band overlap at ss_hot, -40 C fell to 4.06 % (Design failures, note 73). MPr
was widened until that overlap returned above 5 %. The tune bench at ss_hot, -40 C alone gave
4.57 % with MPr at 19.6 um, 5.26 % at 22.4 um, 5.69 % at 25.2 um and 6.18 % at 28 um, while f_high fell
from 801 to 746 MHz (schematic, `signoff sim ... tune --corner ss_hot --at temp=-40` on commit
5428ac1 with MPr changed). 25.2 um keeps both margins. MC and MF set only drain voltages in the
replica, so their mismatch reaches vctlp through the output conductance of MPr and MNr alone, and
the wider MPr matches better than before. The replica's mismatch was not simulated. Above the
bottom of the window vctlp now sits higher than before (at tt, 0.766 V against 0.704 V at vctl
0.9 V, and 0.486 V against 0.353 V at 1.4 V), so the p side carries less of the delay slope.

The pole, from `runs/vctlp_pole.py` (the line held at DC with `pre` low and band 0, an ac
analysis from vctl to vctlp at 0.3 to 1.4 V in steps of 0.1 V), is given in the following table.
A point counts where vctlp follows vctl with a DC gain of at least 0.05, the rule of the model
bench. Before is commit 0cf46ff and after is commit 2f542cf, both schematic.

| corner | window counted (V) | pole before (MHz) | pole after (MHz) | peaking after |
|---|---|---|---|---|
| tt | 0.6 to 1.4 | 44 to 171 | 516 to 864 | 1.08 or less |
| ss_hot | before 0.5, after 0.6, to 1.4 | 30 to 123 | 312 to 474 | 1.00 |
| ff_cold | before 0.6, after 0.7, to 1.4 | 63 to 222 | 887 to 1397 | 1.30 or less |

Peaking is the largest gain over the DC gain. At ff_cold the loop peaks by up to 1.30 at 630
to 800 MHz, and at 0.6 V, where the DC gain is 0.04, by 1.96.

The line with the follower draws about 155 uA more at tt than with the diode replica (279 against
123 uA at vctl 0.5 V, 410 against 255 uA at 0.9 V, the line held at DC). The loop bench at tt
(`signoff sim signoff/redquad.toml loop --corner tt -j 2`, commit ae0d918, schematic) gives
6.057 mW for the IP.

The tune bench (`signoff sim signoff/redquad.toml tune --corner C -j 1`, commit 2f542cf,
schematic) gives the following figures, with those of section 4 in parentheses.

| corner | temp (C) | f_low (MHz) | f_high (MHz) | overlap (%) |
|---|---|---|---|---|
| tt | -40 | 221.2 (236.2) | 1111 (1174) | 13.11 (15.6) |
| tt | 27 | 200.7 (205.6) | 1145 (1147) | 20.17 (23.3) |
| tt | 125 | 186.9 (175.7) | at least 1193 | 26.69 (38.3) |
| ss_hot | -40 | 148.1 (158.1) | 763.2 (806.8) | 5.687 (6.7) |
| ss_hot | 27 | 137.4 (140.6) | 785.5 (818.9) | 11.56 (14.6) |
| ss_hot | 125 | 133.7 (125.0) | 822.9 (841.1) | 13.22 (22.4) |
| ff_cold | -40 | 321.1 (345.8) | at least 1193 | 25.29 (24.8) |
| ff_cold | 27 | 283.1 (293.8) | at least 1193 | 32.98 (35.3) |
| ff_cold | 125 | 252.1 (241.9) | at least 1193 | 39.99 (46.9) |

Every row is met at every corner and temperature. The least overlap is 5.687 % at ss_hot, -40 C,
and the least f_high 763.2 MHz at the same point, 1.09 times 700 MHz, against 1.15 before.

The line's delay at tt, 27 C before and after is given in the following table
(`runs/line_curve.py --corner tt --bands 0,3 --freq 900e6,300e6 --vctl 0.5:1.4:0.1`, schematic,
commit 0cf46ff before and commit 2f542cf after). The line's supply includes the replica.

| band, clock | vctl (V) | delay before (ps) | delay after (ps) | Kdl before / after (ps/V) | line supply before / after (mW) |
|---|---|---|---|---|---|
| 0, 900 MHz | 0.8 | 1066.7 | 1065.3 | -1809 / -1610 | 3.843 / 4.100 |
| 0, 900 MHz | 0.9 | 876.2 | 904.4 | -1567 / -1423 | 3.990 / 4.258 |
| 0, 900 MHz | 1.0 | 753.3 | 780.7 | -951 / -977 | 4.154 / 4.424 |
| 0, 900 MHz | 1.4 | 603.9 | 621.0 | -169 / -181 | 4.733 / 5.026 |
| 3, 300 MHz | 0.5 | 4667.7 | 4652.8 | -1224 / -1069 | 2.124 / 2.420 |
| 3, 300 MHz | 0.8 | 3248.3 | 3402.4 | -7683 / -7336 | 2.300 / 2.581 |
| 3, 300 MHz | 0.9 | 2537.4 | 2691.6 | -5768 / -5856 | 2.402 / 2.686 |
| 3, 300 MHz | 1.4 | 1574.0 | 1648.5 | -515 / -621 | 3.095 / 3.394 |

The slow end of each band is kept within 0.3 %, and above it the line is 3 to 6.5 % slower. In
band 0 at 0.7 V (about 1.24 ns) the after run lost edges at the 900 MHz clock, as both runs did at
0.5 and 0.6 V. The model bench (`signoff sim signoff/redquad.toml model --corner tt -j 2`, commit
2f542cf, schematic) prints the pole at its points 0.4 to 1.5 V as 739 739 739 645 696 764 826
864 802 623 516 460 MHz (0.4 and 0.5 V, where vctlp does not follow, take the figure of 0.6 V), a p-side share of 0.227 and a fine bandwidth of 47.62 MHz.

The same loop bench run locks in band 1 at vctl 0.821 V and gives the following rows, all met.
ss_hot and ff_cold were not run.

| row | figure at tt |
|---|---|
| lock | 1 |
| settle | 6 cycles |
| overshoot | 1.01 % |
| static_error | 0.48 ps |
| jitter_dj | 0.146 ps p-p |
| power | 6.057 mW |

The follower loop was then backed out. On the same replica with the repaired PFD_F and dummy-node
follower merged in (commit 55138c4, schematic), the loop bench at ss_hot found no band that holds
both the lock point and the 90 degree start in the window. Band 0 lost edges up to 0.74 V and read
1610 ps at 0.83 V, so its lock point at 1667 ps fell between a lost point and a measured one, and
band 1 reached only 1289 ps at 1.4 V against the 1250 ps start (Design failures, note 74). The
line again has the diode replica, with its 30 to 44 MHz pole at the bottom of the
window, and the pole stays open on signoff/pending.
