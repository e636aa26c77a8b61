* rq_line: the delay line. Four non-inverting current-starved stages S1..S4 (t0 -> t90 -> t180 ->
* t270 -> t360) and the dummy stage SD that t360 drives (R4), so every tap sees the same load: the
* next stage's input and one rq_tapbuf (outside this block). S0, the stage that makes t0, is an
* exact copy of rq_line_stg inside rq_inbuf (rq_inbuf_stg; tools/line_curve.py checks that the two
* bodies are identical).
* Ports: vdd vss in vctl band0 band1 t90 t180 t270 t360. vctl high = short delay. Band code
* b = 2 band1 + band0 switches 0..3 unit MIM loads onto every inverter output (band 0 fastest).
*
* Figures below: schematic, model; `python3 tools/line_curve.py` (INBUF + line + tap buffers,
* 100 ohm / 80 ps source, 80 fF per tap) and `python3 tools/tables.py` (build/tables), corner tt
* unless named. Window 0.55..1.35 V:
*   (1/delay at vctl 1.35 .. 0.55 V; bands 0, 1 swept at 600 MHz, band 2 at 400, band 3 at 300)
*   band 0: 1293..675 MHz, band 1: 826..450, band 2: 602..310, band 3: 474..239 MHz
*   (each >= 1.83x; overlaps 22, 34, 53 %; 239..1293 MHz = 5.4x; R2: 260..1100, 1.6x, 10 %).
*   ss_hot: 1109..191 MHz, ff_cold: 1501..294 MHz (same sweep, 0.1 V steps).
*   600 MHz locks in band 1: delay 1667 ps at vctl 0.887 V, Kdl = d(delay)/d(vctl) = -2250 ps/V;
*   0.75 T = 1250 ps at 1.250 V (Kdl -514 ps/V). Kdl falls toward the top of the window (band 1:
*   -2350 ps/V at 0.8 V, -320 ps/V at 1.35 V): the starving nfet leaves saturation and the
*   bypass takes a larger share. Power at 600 MHz, band 1, vctl 0.887 V: 1.34 mW with the dummy
*   stage and the vctlp replica (budget 2.0 mW). Gate load on vctl (with rq_inbuf's S0): about
*   0.79 pF at vctl 0.9 V (ac, static), part of the loop capacitance.
*
* Stage (rq_line_stg): two identical starved inverters, in -> mid -> out. Each inverter:
*   MNs  nfet_01v8 9.4/0.85 (W*L = 8.0 um2, R8), gate vctl, the n starving device. svt: no lvt on
*        vctl (R7). gmid_nfet_01v8_L0.85_tt.csv: 13.5 uA/um, gm/ID 6.1 at Vgs 0.90 (near the
*        600 MHz lock point), 68 uA/um at 1.35 V, 0.13 uA/um at 0.55 V (off: the bypass rules).
*        Pelgrom sigma(Vt) = 3.36 mV um / sqrt(8) = 1.2 mV -> sigma(I)/I about 0.7 % at gm/ID 6.
*   MNb  nfet_01v8 1.8/1, gate vdd: a bypass beside MNs ("starve lightly", notes). It sets the slow
*        end, where MNs is off (below about 0.6 V), so the line still passes 600 MHz at
*        vctl = 0.55 V and each band spans about 1.9x rather than 50x, which keeps Kdl finite
*        over the whole window. Sized by sweep: 1/2 lost edges below vctl 0.8 V at 600 MHz;
*        2/1 gave 1.75x per band; 1.8/1 gives 1.84..1.98x.
*   MNw  nfet_01v8_lvt 2/0.15, the n switch: lvt for speed at the top of the window (not on vctl).
*   MPw  pfet_01v8 4/0.15, the p switch.
*   MPs  pfet_01v8_lvt 16/0.85 (W*L = 13.6 um2), gate vctlp, the p starving device. lvt because the
*        svt pfet at L = 0.85 has |Vt| near 1.05 V (gmid_pfet_01v8_L0.85_tt.csv: 3.2 uA/um at
*        |Vgs| 1.25 V against 23.3 uA/um for the lvt form), which left vctlp below 0.3 V and the
*        replica nfet in triode at the top of the window. The larger area offsets lvt's wider
*        mismatch: 10.9 mV um / sqrt(13.6) = 3.0 mV.
*   XCF  cap_mim_m3_1 1.9 x 1.9 (about 8.4 fF) fixed load: with the devices' own load it sets
*        band 0's top (1292 MHz at 1.35 V) and the ratio of one switched unit to the fixed load.
*   bank: band0 -> one unit, band1 -> two units, unit = cap_mim_m3_1 3.0 x 3.0 (about 20 fF), each
*        to vss through an nfet_01v8 switch (2/0.15 per unit, Ron about 0.4 kohm: Ron Cu < 10 ps).
*        The unit/fixed ratio was swept: 3.2/2.5 gave band 0/1 overlap 11 %, 3.0/2.8 put band 0's
*        top at 1058 MHz (< 1100); 3.0/2.4 left 1250 ps (0.75 T at 600 MHz) outside band 1's
*        window; 3.0/2.1 (with the 1.8/1 bypass) held both 1667 and 1250 ps in band 1; with the
*        final tap buffer (its input 25 % larger) 3.0/1.9 does. Band 1's shortest delay must lie
*        between 1627 ps (so that band 2 reads `late` at 600 MHz: T - 40 ps) / 1.38 (band 2/band 1)
*        = 1181 ps and 1250 ps (0.75 T reachable); 1.8 gave 1191 ps, 1.9 gives 1212 ps. Band 2's
*        shortest delay, run at 600 MHz, is then about 1632..1640 ps: only 5..13 ps above the
*        1627 ps at which the band search would take band 2 (and lock at its top, Kdl -500 ps/V).
*        c1 (second pin) is the switch side of each unit.
*   dummy load on mid: a copy of rq_tapbuf's input inverter (n 2.5 / p 5), so mid and out carry the
*        same load; with inverter 1 = inverter 2 the stage's rising and falling delays are equal
*        whatever the n/p balance (duty symmetry, R4/R8).
* Replica for vctlp: MNr 4.7/0.85 on vctl and MNrb 0.9/1 on vdd (half of MNs and MNb) into the
*   diode MPr pfet_01v8_lvt 8/0.85 (half of MPs): the p starving devices carry what the n side
*   carries. Ratio 1/2 is set by the pole on vctlp (10 MPs gates, about 1.3 pF): with ratio 1/8
*   the pole was 23 MHz at vctl 0.95 V (below the 25-40 MHz loop bandwidth); at 1/2 it is 65, 80,
*   170 MHz at vctl 0.7, 0.9, 1.35 V (ac, vctl -> vctlp), for about 130..320 uA of replica current.
* Junction areas from W and a 0.29 um diffusion extension: ad = as = 0.29 W, pd = ps = 2 (W + 0.29).
.subckt rq_line_stg vdd vss vctl vctlp band0 band1 in out
* inverter 1: in -> mid
XMns1 sn1 vctl vss vss sky130_fd_pr__nfet_01v8 w=9.4 l=0.85 ad=2.726 as=2.726 pd=19.38 ps=19.38
XMnb1 sn1 vdd vss vss sky130_fd_pr__nfet_01v8 w=1.8 l=1 ad=0.522 as=0.522 pd=4.18 ps=4.18
XMnw1 mid in sn1 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMpw1 mid in sp1 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMps1 sp1 vctlp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.85 ad=4.64 as=4.64 pd=32.58 ps=32.58
XCF1 mid vss sky130_fd_pr__cap_mim_m3_1 w=1.9 l=1.9
XC100 mid cb10 sky130_fd_pr__cap_mim_m3_1 w=3.0 l=3.0
XMsw10 cb10 band0 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XC110 mid cb11 sky130_fd_pr__cap_mim_m3_1 w=3.0 l=3.0
XC111 mid cb11 sky130_fd_pr__cap_mim_m3_1 w=3.0 l=3.0
XMsw11 cb11 band1 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* inverter 2: mid -> out
XMns2 sn2 vctl vss vss sky130_fd_pr__nfet_01v8 w=9.4 l=0.85 ad=2.726 as=2.726 pd=19.38 ps=19.38
XMnb2 sn2 vdd vss vss sky130_fd_pr__nfet_01v8 w=1.8 l=1 ad=0.522 as=0.522 pd=4.18 ps=4.18
XMnw2 out mid sn2 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMpw2 out mid sp2 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMps2 sp2 vctlp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.85 ad=4.64 as=4.64 pd=32.58 ps=32.58
XCF2 out vss sky130_fd_pr__cap_mim_m3_1 w=1.9 l=1.9
XC200 out cb20 sky130_fd_pr__cap_mim_m3_1 w=3.0 l=3.0
XMsw20 cb20 band0 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XC210 out cb21 sky130_fd_pr__cap_mim_m3_1 w=3.0 l=3.0
XC211 out cb21 sky130_fd_pr__cap_mim_m3_1 w=3.0 l=3.0
XMsw21 cb21 band1 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* dummy tap-buffer input on the inner node
XMdln dly mid vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
XMdlp dly mid vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
.ends rq_line_stg

.subckt rq_line vdd vss in vctl band0 band1 t90 t180 t270 t360
* vctlp replica (ratio 1/2 of one inverter's starving devices)
XMnr vctlp vctl vss vss sky130_fd_pr__nfet_01v8 w=4.7 l=0.85 ad=1.363 as=1.363 pd=9.98 ps=9.98
XMnrb vctlp vdd vss vss sky130_fd_pr__nfet_01v8 w=0.9 l=1 ad=0.261 as=0.261 pd=2.38 ps=2.38
XMpr vctlp vctlp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.85 ad=2.32 as=2.32 pd=16.58 ps=16.58
* stages; SD is the dummy that t360 drives (R4)
XS1 vdd vss vctl vctlp band0 band1 in t90 rq_line_stg
XS2 vdd vss vctl vctlp band0 band1 t90 t180 rq_line_stg
XS3 vdd vss vctl vctlp band0 band1 t180 t270 rq_line_stg
XS4 vdd vss vctl vctlp band0 band1 t270 t360 rq_line_stg
XSD vdd vss vctl vctlp band0 band1 t360 dmy rq_line_stg
* long nets along the five stages (about 150 um each)
Cw_vctl vctl vss 15f ; est. wire
Cw_vctlp vctlp vss 15f ; est. wire
Cw_band0 band0 vss 10f ; est. wire
Cw_band1 band1 vss 10f ; est. wire
.ends rq_line
