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

The estimated loads are the following. They are the `Cw_` capacitors in `spice/rq_line.spice`,
which now holds S0 as one of its stages. The spines were raised to 42 fF when the row grew to seven
stages. The drawn block's extracted wiring is in `doc/rq_line_layout.md`.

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
the corners (section 4). The existing v_hi buffer now drives v_g, with its 2 pF hold capacitor, so
preset keeps its drive; v_hi stays as the pump replica's node.

## 4. Results

Figures are from the schematic with the estimated wire loads. The tune bench ran on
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

The gain at v_g was checked against its peak with `python3 tools/line_curve.py` in band 0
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
