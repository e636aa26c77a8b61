# Delay line: drawn block

## 1. Design

rq_line is drawn as one row of seven identical stage slices and the vctlp replica. The slices are
the left dummy, S0 to S4 and the right dummy, and every other slice is mirrored, so that each stage
meets a mirror image of itself at both of its edges. S0 is drawn as is, so the dummies and S1 and
S3 are mirrored. Each slice holds three columns: inverter 1, inverter 2 and the tap buffer. The
dummy slices hold the same devices, with the left dummy's input and both dummy tap buffers' inputs
at vss, as `spice/rq_line.spice` has them. The script `layout/rq_line.py` draws the block with
gdstk from the kit's layer rules and writes `build/gds/rq_line.gds` (`make layout`). It also
generates the plot `doc/rq_line_layout.png` (`make layout-plot`).

![rq_line layout](rq_line_layout.png)

The rows of every column are the following, from the bottom of the block.

| rows | content |
|---|---|
| switch rows | substrate tap strip, band1 and band0 switches |
| bank | each inverter's MIM units: the band0 unit (2.9 um) and the two band1 units (3.3 um) on their met3 plates |
| p rows, in the n-well | n-well tap strip, starving pfet (MPs, lvt), tap-buffer load (MDlp), switching pfet (MPw) |
| n rows | switching nfet (MNw, lvt), tap-buffer load (MDln), substrate tap strip, starving nfet (MNs), bypass nfet (MNb) |

The switches sit below the bank in the floorplan rather than under its plates, because the kit's
KLayout deck allows no edge of diffusion, poly, li or met1 under a capm (capm.10). The bank sits next to the p rows, so that
each inverter's output reaches its MIM units over a short trunk.

The tap buffer's devices sit in the same rows as the inverter devices of equal type. The replica
(MPr, MNr and MNrb) sits at the right end of the row in the rows of MPs, MNs and MNb. Wide devices
are drawn as fingers of equal width (MPs eight of 3.8 um, MNs four of 4.4 um), which LVS merges.

## 2. Wiring

Each device row has met1 straps for source, drain and gate. Every net of a column has one met2
trunk that lands on its straps, and no met2 passes under a capm. vdd, vss, vctl, vctlp, band0 and
band1 run along the whole row on met3, and every stage reaches them through the same trunks, so
each stage's connection to a strap has the same length. An inverter's output reaches its MIM top
plates on met4 through a met3 island between the bank and the n-well tap.

The signal wires are on met4. The following lengths are the same for every stage.

| wire | from | to | length |
|---|---|---|---|
| tap (t0 to t360) | inverter 2 of stage k | inverter 1 of stage k + 1 | two slices (50.2 um), over both stages |
| inner node | inverter 1 | inverter 2 | 6.7 um |
| tap buffer input | inverter 2 | tap buffer | 2.6 um |
| clock output | tap buffer | upper edge of the block | 24.6 um (met2) |

The tap wires alternate between two tracks 2.1 um apart. Each one spans the whole of both the
stage that drives it and the stage it drives, so every stage, drawn as is or mirrored, has its
input and its output wire over its full width. Wires that ended at their trunks would cross the
inner node of a mirrored stage and not that of the others, so odd and even stages would load
differently.

## 3. Ports

Every port is labelled on metal in the top cell, in the order of the schematic.

| port | layer | place |
|---|---|---|
| vdd, vss, vctl, band0, band1 | met3 | left end of their straps |
| pre | met4 | left edge, on the track that runs to S0 |
| clk0, clk90, clk180, clk270, clk360 | met2 | upper edge, at each tap buffer's output trunk |

## 4. Sign-off of the drawn block

The drawn checks were run as `signoff run signoff/rq_line.toml --only drc,lvs,pex` on the layout
of commit b98087c, with the starving devices widened for the extracted wiring (section 6).
KLayout's and Magic's DRC, LVS and the extraction pass. LVS reads `spice/rq_line.spice` itself,
which carries no wire estimates, since every bench simulates the extraction. The figures of that
run are the following.

| figure | value |
|---|---|
| rq_line.area_um2 | 9342.1 um2 (184.9 x 51.2 um) |
| rq_line.wiring_fF | 1025.6 fF |

The extraction is capacitance only. Per net, it gives 18.5 to 18.6 fF on t0 to t270 and 18.2 fF on
t360, 13.9 fF on every inner node, 4.9 to 5.4 fF on each starving source node, 148 fF on vctlp,
81 fF on vctl, and 32 and 33 fF on the band lines (`signoff extract` at the same commit). The
schematic's former estimates were 8 fF on each inner node and each output. The block of commit
8d5732b, before the widening, passed the same checks at 9027.7 um2 (184.9 x 49.5 um) and 988.1 fF.

## 5. Extracted speed

The line's delay from clk0 to clk360, before the widening of section 6, was measured at tt, 27 C
with the deck of `runs/line_curve.py` (INBUF driving the line through 100 ohm with 80 ps edges,
80 fF on each clock output), once with `spice/rq_line.spice` and its former wire estimates and once
with `build/extracted/rq_line.spice`, both of commit 07fe23b. The results are the following.

| band | clock | vctl | schematic | extracted | extracted speed / schematic |
|---|---|---|---|---|---|
| 0 | 500 MHz | 0.9 V | 904.9 ps | 1108.5 ps | 0.816 |
| 0 | 500 MHz | 1.4 V | 606.0 ps | 733.4 ps | 0.826 |
| 1 | 400 MHz | 0.9 V | 1353.4 ps | 1592.3 ps | 0.850 |
| 1 | 400 MHz | 1.4 V | 870.5 ps | 1013.9 ps | 0.859 |
| 2 | 300 MHz | 0.9 V | 2084.5 ps | 2394.3 ps | 0.871 |
| 2 | 300 MHz | 1.4 V | 1301.7 ps | 1481.2 ps | 0.879 |
| 3 | 250 MHz | 0.9 V | 2542.4 ps | 2871.0 ps | 0.886 |
| 3 | 250 MHz | 1.4 V | 1572.9 ps | 1764.1 ps | 0.892 |

The extracted stages S1 to S4 agree within 1.2 % of each other in every band (band 0 at 0.9 V: 275.5
to 278.8 ps). Band 0, with the least switched load, loses the most, so the schematic with its
estimates must reach about 1.23 times the fast end that the extracted line is to keep. The same
deck at ss_hot (125 C, 1.71 V) in band 0 gives 1149.8 ps against 1419.0 ps at 0.9 V (0.810) and
824.8 ps against 992.5 ps at 1.4 V (0.831), with the extraction of commit 6cc4452.

## 6. The extracted line in the loop

Every bench of `signoff/redquad.toml` simulates the extraction of the drawn block, capacitance
only, through rq_line's layout key there (`make layout` builds the GDS first). The schematic
`spice/rq_line.spice` carries no wire estimates, and LVS reads it directly. Every figure in this
section is from the extracted line, with the other blocks as schematics.

At its first sizes the extracted line missed band_high at ss_hot. Band 0's lock frequency at v_g
was 0.77 of the schematic's with estimated wiring, more than the extraction loss of section 5,
because the tap and inner-node wiring exceeds the estimate and the starving source nodes carry
4.6 to 5.2 fF each. The starving devices were then widened in `spice/rq_line.spice` and
`layout/rq_line.py` together, while the bypass kept its size. v_g, which rq_bias makes from fixed
replicas, so lies past each band's half-gain point, where the bands reach further above their
slow ends. The devices of one starved inverter and of the vctlp replica are the following.

| device | before | now |
|---|---|---|
| starving nfet MNs | 14/0.85 (four fingers of 3.5 um) | 17.6/0.85 (four of 4.4 um) |
| starving pfet MPs (lvt) | 24/0.85 (eight of 3 um) | 30.4/0.85 (eight of 3.8 um) |
| bypass MNb | 1.5/1 | 1.5/1 |
| replica MNr, MNrb, MPr | 9.8/0.85, 1.05/1, 16.8/0.85 | 12.32/0.85, 1.05/1, 21.3/0.85 |

The tune bench ran at three corners, each at -40, 27 and 125 C (`signoff sim
signoff/redquad.toml tune --corner ss_hot,ff_cold,tt -j 3`, commit b98087c, extracted). Every
row is met. The figures are the following, f_high of 1193 MHz being a floor at the scan's ceiling.

| corner | temp (C) | v_g (V) | f_low (MHz) | f_high (MHz) | overlap (%) |
|---|---|---|---|---|---|
| tt | -40 | 0.912 | 221.1 | 1062 | 24.14 |
| tt | 27 | 0.902 | 193.2 | 1061 | 34.73 |
| tt | 125 | 0.889 | 165.9 | 1047 | 48.93 |
| ss_hot | -40 | 0.890 | 150.1 | 739.6 | 15.03 |
| ss_hot | 27 | 0.877 | 134.3 | 754.0 | 24.81 |
| ss_hot | 125 | 0.860 | 120.0 | 775.8 | 35.74 |
| ff_cold | -40 | 0.933 | 317.2 | at least 1193 | 36.21 |
| ff_cold | 27 | 0.926 | 270.6 | at least 1193 | 48.82 |
| ff_cold | 125 | 0.917 | 223.7 | at least 1193 | 64.81 |

The least margins are 5.7 % on band_high at ss_hot, -40 C (739.6 MHz against 700), 20.7 % on
band_low at ff_cold, -40 C (317.2 MHz against 400) and 10 points on band_overlap at ss_hot, -40 C.
There the bands run from 426.9 to 781.5, 282.1 to 516.9, 182.0 to 332.3 and 150.1 to 273.7 MHz
(0.55 V to v_g), and late's threshold is 72.5 ps. At tt, 27 C they run from 516.7 to 1117.9,
351.8 to 741.6, 231.6 to 484.9 and 193.2 to 402.7 MHz (the same run).

The line alone meets both rows of its own configuration on the same commit at the nine points
(`signoff sim signoff/rq_line.toml linecell --corner ss_hot,ff_cold,tt`, extracted). The least
line_alone_high is 1161 MHz at ss_hot, 125 C, and the greatest line_alone_low is 317.4 MHz at
ff_cold, -40 C.

The earlier runs of the tune bench on the extracted line are the following. Runs that were
stopped once a row had missed give no figure.

| commit | sizes | corner, temp | f_low (MHz) | f_high (MHz) | overlap (%) |
|---|---|---|---|---|---|
| 486e0cf | first sizes | tt, 27 C | 187.5 | 908.8 | 23.57 |
| 486e0cf | first sizes | ss_hot, -40 C | 146.2 | 657.8 | 5.89 |
| c2d8c07 | MNs, MPs, MNb and replica 1.2 times wider | tt, -40 / 27 / 125 C | 254.3 / 222.7 / 190.7 | 1077 / 1066 / 1057 | 10.73 / 18.90 / 31.22 |
| c2d8c07 | the same | ss_hot, -40 / 27 C | 173.6 / 155.4 | 758.4 / 765.3 | 2.78 / 10.84 |

On commit 486e0cf the bench refused its late scan at tt, -40 and 125 C and at ss_hot, 27 C (Design
failures, note 79).

## 7. Lock frequency of the line alone

The figures of this section were taken on the block before the widening of section 6; the
widened block's least figures are given there.

The command bench `linecell` (`benches/linecell.py`, in `signoff/rq_line.toml`) holds rq_line
alone. A 50 % clock with 80 ps edges drives `pre` through 100 ohm, and each clock output carries a
lane's load (four sampler gates and 60 fF of wire). vctl and the band code come from sources. The
control window runs from 0.55 V to v_hi, which the bench takes from an operating point of
`spice/rq_bias.spice` at the run's corner and temperature. `f_high_mhz` is measured in band 0 at
v_hi and `f_low_mhz` in band 3 at 0.55 V.

For each point the clock is moved until the line's delay from clk0 to clk360, measured stage by
stage over nine settled cycles, lies within 0.5 % of the period, and the figure is the inverse of
that delay. Every run checks that each settled edge of `pre`, rising and falling, reaches every
clock output and that no edge is added. A lost or added edge fails the bench, which then prints no
figure. A run holds 14 cycles at 50 time steps a cycle.

The extracted figures below come from `signoff sim signoff/rq_line.toml linecell --corner
tt,ss_hot,ff_cold` at commit 9fb351f (layout of commit 8d5732b). The schematic figures come from
the same bench at commit 7cd1072 on `spice/rq_line.spice` with its `Cw_` wire estimates.

| corner | temp | v_hi | f_high extracted | f_high schematic | f_low extracted | f_low schematic |
|---|---|---|---|---|---|---|
| tt | -40 C | 1.386 V | 1490 MHz | 1860 MHz | 215.2 MHz | 237.1 MHz |
| tt | 27 C | 1.476 V | 1448 MHz | 1793 MHz | 187.2 MHz | 206.2 MHz |
| tt | 125 C | 1.505 V | 1366 MHz | 1695 MHz | 159.2 MHz | 175.9 MHz |
| ss_hot | -40 C | 1.239 V | 1061 MHz | 1326 MHz | 146.1 MHz | 159.7 MHz |
| ss_hot | 27 C | 1.357 V | 1073 MHz | 1325 MHz | 130.2 MHz | 141.9 MHz |
| ss_hot | 125 C | 1.423 V | 1054 MHz | 1296 MHz | 114.8 MHz | 125.7 MHz |
| ff_cold | -40 C | 1.524 V | 2004 MHz | 2570 MHz | 309.1 MHz | 345.7 MHz |
| ff_cold | 27 C | 1.584 V | 1894 MHz | 2413 MHz | 262.8 MHz | 293.8 MHz |
| ff_cold | 125 C | 1.577 V | 1718 MHz | 2217 MHz | 215.3 MHz | 240.7 MHz |

Both rows are met on the extracted line at every corner and temperature. The worst f_high is
1054 MHz (ss_hot, 125 C) against at least 700 MHz, and the worst f_low is 309.1 MHz (ff_cold,
-40 C) against at most 400 MHz. The extracted line runs at 0.77 to 0.81 of the schematic's
f_high and at 0.89 to 0.92 of its f_low. At the top of band 0 the stage delays fall along the line,
by up to 2.6 % (extracted) and 4 % (schematic). At the bottom of band 3 they agree within 1.6 %.

With `--schematic`, which reads the LVS netlist without wire estimates, band 0 at v_hi runs above
3.2 GHz at ff_cold, where the last taps lose their edges, and at tt, -40 C the delay near 2.7 GHz falls
almost as fast as the period, so no lock is found within five runs. The bench fails in both cases
(bench at commit 7cd1072).

The nine extracted runs took 8.4 minutes on one worker with two ngspice processes, 14 CPU minutes
in all. `signoff run signoff/rq_line.toml` at commit dddec0f ended SIGNOFF PASS (DRC, LVS, pex and
both rows with the same figures) in 5.4 minutes on two workers, 16 CPU minutes in all.

## 8. Sign-off with the vctlp follower (backed out)

A trial replica with a follower loop (Delay line: tuning range and guard voltage, section 6) added five
devices to the replica column and widened the block to 188.6 um. `signoff run
signoff/rq_line.toml -j 2` on commit 2f542cf ended SIGNOFF PASS in about 6 minutes. DRC (KLayout
and Magic) found no violation, LVS matched 190 devices and 11 ports, and the extraction found
1029 fF of wiring. The figures of that run are the following, with the earlier ones of sections 4
and 7 in parentheses.

| figure | value |
|---|---|
| rq_line.area_um2 | 9208.4 um2 (9027.7 um2, commit 8d5732b) |
| line_alone_high, worst | 1023 MHz at ss_hot, -40 C (1054 MHz at ss_hot, 125 C) |
| line_alone_low, worst | 293.5 MHz at ff_cold, -40 C (309.1 MHz) |

Both rows are on the extracted line. f_high falls by about 3 % at ss_hot, since vctlp now sits
higher near the top of the window, and f_low falls by about 5 % at ff_cold, -40 C.

The follower was backed out of the line at commit 55138c4's successor, because the loop bench at
ss_hot then found no band that holds both the lock point and the 90 degree start in the window
(Design failures, note 74). The drawn block is again that of sections 1 to 7.

## 9. The merged extraction in every row

Magic extracts every finger of a device as a device of its own, so its netlist of the drawn line
holds 431 devices (389 transistors and 42 MIM units) and 700 wiring capacitors. `make layout`
writes that netlist with `signoff extract` to `build/magic/rq_line.spice` and then merges it with
`layout/merge_fingers.py` into `build/merged/rq_line.spice`. Fingers merge where model, W, L and
nets agree, a transistor's drain and source in either order. Each merged device is one kit device
with `mult=N m=N`, its junction areas and perimeters averaged over the fingers so that their sums
hold, and every wiring capacitor is kept. The merged netlist holds 171 devices (143 transistors and
28 MIM groups). rq_line's `extracted` key names it in `signoff/rq_line.toml` and
`signoff/redquad.toml`, so every bench of both configurations simulates it. signoff takes it after
its own LVS match and its check that it holds at least half of Magic's capacitance.

`make linecell-merge` (`runs/linecell_merge.py`) runs linecell at tt and at its three
temperatures on both netlists side by side and fails where f_high or f_low differ by more than
0.5 %. Its results on commit 150e18d are given in the table below (extracted).

| figure | temp (C) | Magic's netlist (MHz) | merged (MHz) | difference |
|---|---|---|---|---|
| f_high | -40 | 1615.0 | 1615.0 | 0.00 % |
| f_high | 27 | 1572.0 | 1572.0 | 0.00 % |
| f_high | 125 | 1495.0 | 1495.0 | 0.00 % |
| f_low | -40 | 220.8 | 220.8 | 0.00 % |
| f_low | 27 | 192.7 | 192.9 | +0.10 % |
| f_low | 125 | 165.6 | 165.5 | -0.06 % |

The three linecell runs took 145.2 s of CPU on Magic's netlist and 64.0 s on the merged one.
`signoff run signoff/rq_line.toml -j 2` on the same design ended SIGNOFF PASS in 69 s: DRC
(KLayout and Magic) found no violation, LVS matched 185 devices and 11 ports, the extraction held
1026 fF of wiring, the area is 9342.1 um2, the least line_alone_high is 1161 MHz (ss_hot, 125 C)
and the greatest line_alone_low is 317.3 MHz (ff_cold, -40 C).

The tune bench ran on the merged netlist at three corners and three temperatures each
(`signoff sim signoff/redquad.toml tune --corner tt,ss_hot,ff_cold -j 3`, design of commit
150e18d, extracted line with the other blocks as schematics). Every row is met, and the figures
are within 0.5 MHz of section 6's. The least margins are band_high 740.1 MHz at ss_hot, -40 C,
band_low 317.2 MHz at ff_cold, -40 C, and band_overlap 15.06 % at ss_hot, -40 C. The nine runs
took 5.3 minutes on three workers.

The loop bench ran on the same netlists at the three corners (`signoff sim signoff/redquad.toml
loop --corner tt,ss_hot,ff_cold -j 3`, design of commit 150e18d with the logic of commit 5d23c8c,
extracted line). Each run took about 16 minutes, beside other runs on the eight cores, as on the
schematic. The figures are the following.

| corner | band | lock at (V) | settle (cycles) | overshoot (%) | static error (ps) | DJ (ps) | power (mW) |
|---|---|---|---|---|---|---|---|
| tt | 1 | 0.819 | 16 | 3.95 | 4.92 | 0.161 | 6.47 |
| ss_hot | 0 | 0.746 | 23 | 6.59 | 3.97 | 0.153 | 5.69 |
| ff_cold | 3 | 0.914 | 13 | 0.005 | 11.29 | 0.173 | 8.12 |

Every loop row is met. Power is a row at tt alone, and the figures at ss_hot and ff_cold are given
for reference.

The line bench ran on the merged netlist at 400 and 700 MHz at the three corners (`signoff sim
signoff/redquad.toml line --corner ss_hot,ff_cold,tt --samples 0 -j 3`, design of commit 150e18d,
extracted line). spacing reads 1.09, 1.59 and 2.16 degrees at 700 MHz at tt, ss_hot and ff_cold,
and duty at most 0.60 % (ss_hot, 400 MHz), so both rows are met. Its 20 mismatch samples at tt give
a worst duty error of 1.19 % (met) and a worst spacing of 12.23 degrees at sample 12, over the
5 degree limit (Attempts, spacing_mismatch, section on the extracted line).

The model bench at tt on the same netlists gave fine_bw_mhz 10.97 and cold_start_us 1.5 (design of
commit 83b723f, model fitted on the extracted line). The agree bench with the model of
commit 057c0a4 gave step_mismatch_pct 10.95, 7.836 and 7.786 at tt, ss_hot and ff_cold (`signoff
sim signoff/redquad.toml agree --corner tt,ss_hot,ff_cold -j 3`, extracted line against the model).
