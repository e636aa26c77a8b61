* rq_tapbuf: tap buffer, two inverters, one size for all five taps (t0, t90, t180, t270, t360).
* Ports: vdd vss in out. Load at `out`: four lane-sampler gates of 5 fF + 60 fF of wire = 80 fF.
* Targets (tt, 600 MHz): 10-90 % edge at out <= 80 ps, about 0.2 mW.
*
* Sizing (schematic, model; tables from `python3 tools/tables.py`, build/tables, tt):
* - inv_fo_svt_tt.csv: the minimum inverter (n 0.42 / p 0.84, L 0.15) gives tr 186 ps, tf 119 ps
*   at FO8. Scaling that to 80 fF asks for about p 8 / n 3; a sweep of this buffer with its input
*   a 300 ps ramp (a line tap's edge) and 80 fF gave (tt, 600 MHz; tr/tf 10-90 %, power):
*     n1/p1/n2/p2 0.84/2/3/8: 131/113 ps, 0.20 mW;  1.5/4/6/16: 80/68 ps, 0.25 mW;
*     2/4/6/18: 72/70 ps, 0.26 mW (ss_hot 80/84 ps). In the line (tools/line_curve.py, tt,
*   600 MHz, band 1, vctl 0.9 V) the taps' ramps are slower (about 450 ps) and 2/4/6/18 gave
*   81/77 ps; with a 450 ps ramp alone 2/4/6/18 gives 77/74 ps and 2.5/5/6.5/20 71/69 ps.
*   Taken: 2.5/5/6.5/20: 74..76 ps rising, 72..74 ps falling at the five taps in the line (same
*   run; time step T/100, crossings interpolated). The 80 fF load alone costs C V^2 f = 0.16 mW, and the second
*   inverter's gate (about 35 fF) most of the rest, so the 0.2 mW budget and an 80 ps edge do
*   not both fit: about 0.27 mW each, reported to the lead.
* - first inverter skewed strong-n (n 2.5 / p 5 against the second's 6.5 / 20): its falling edge
*   turns on the large output pfet, which sets the slower (rising) output edge.
* - its gate, about 12 fF with Miller, is all that a line tap sees of this buffer besides the next
*   stage; rq_line puts the same load on each stage's inner node (R4, duty symmetry).
* - svt, L = 0.15 throughout: lvt would add leakage and spread for no needed speed.
* Junction areas from W and a 0.29 um diffusion extension (ad = as = 0.29 W, pd = ps = 2 (W + 0.29)).
.subckt rq_tapbuf vdd vss in out
* first inverter: n 2.5 / p 5
XMn1 mid in vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
XMp1 mid in vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
* second inverter: n 6.5 / p 20, drives the 80 fF tap load
XMn2 out mid vss vss sky130_fd_pr__nfet_01v8 w=6.5 l=0.15 ad=1.885 as=1.885 pd=13.58 ps=13.58
XMp2 out mid vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
.ends rq_tapbuf
