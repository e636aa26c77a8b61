* rq_inbuf: input buffer. Lane clock `in` (through 100 ohm, 80 ps edges) -> inverters A, B -> duty
* adjuster D (starved by vduty) -> restoring inverter E -> `pre` (buffered clock: clocks rq_div8,
* about 10 fF, so the logic keeps its clock when vctl has collapsed) -> S0 -> `out` = t0.
* Ports: vdd vss in vduty vctl band0 band1 pre out.
* S0 (rq_inbuf_stg) is an exact copy of rq_line's stage (rq_line_stg), on vctl and the band code,
* with its own vctlp replica at the same current density, so t0 has the edge, drive and load of
* every other tap (R4): `out` drives S1's input and one rq_tapbuf, like every tap.
* tools/line_curve.py refuses to run if the two stage bodies differ.
*
* Figures: schematic, model; `python3 tools/line_curve.py` (INBUF + line + tap buffers) at tt
* unless named. Polarity: four inversions from in to pre (A, B, D, E), so pre and t0 follow `in`.
*   duty at the t0 tap buffer against vduty, 400 MHz, 50 % input, band 1, vctl 0.9 V
*   (`line_curve.py --vduty`): higher vduty = longer high time.
*              vduty 0      0.75    0.9     1.05    1.8 V
*     tt       35.5 %   42.6    50.5    57.2    68.1 %
*     ss_hot   28.2 %   42.2    50.4    56.3    69.6 %
*     ff_cold  40.1 %   43.8    50.2    56.8    66.1 %
*   so >= +-8 % at every corner (-9.9 % at ff_cold is the least), about 43 %/V near mid-supply.
*   Power 0.41 mW at 600 MHz, band 1, vctl 0.887 V (budget 0.9 mW).
*
* Sizes:
*   A, B: n 1.5 / p 3.5 (L 0.15, svt): square up the 80 ps input edges; A's gate (about 8 fF)
*     with 100 ohm is a 1 ps pole. inv_fo_svt_tt.csv: FO2..4 stages, 30..50 ps each.
*   D: starved inverter, switches n 1 / p 2; n starving MNds nfet_01v8 3/0.5 and p starving
*     MPds pfet_01v8_lvt 4.5/0.5, both gates on vduty, so a higher vduty speeds D's falling and
*     slows its rising output edge (through E: longer high time at pre). The p device is lvt so
*     that both conduct about equally at vduty = 0.9 V (gmid_nfet_01v8_L0.5_tt.csv: 18 uA/um at
*     0.90 V; gmid_pfet_01v8_lvt_L0.5_tt.csv: 15 uA/um at |Vgs| 0.90 V). Bypasses MNdb
*     nfet_01v8 0.42/1.0 (gate vdd) and MPdb pfet_01v8 1/0.5 (gate vss) keep each edge alive when
*     vduty sits at a rail, and bound the range. Load MIM 2 x 2 (about 9 fF) plus E's gate sets
*     the ramp (about 150 ps). MNdb's length was swept: 0.8 left ff_cold at 42.0 % (-8.0 %) at
*     vduty 0; 1.2 took ss_hot to 28.8 % at vduty 0.6 V, where band 1 lost edges at 400 MHz;
*     1.0 is taken.
*   E: n 2 / p 5, drives S0's input, the divider's 10 fF and the wire on pre.
*   S0 replica for vctlp: MNr/MNrb/MPr at 1/10 of one inverter's starving devices (the bypass at
*     its minimum width, length scaled): the same current density as rq_line's 1/2 replica, so
*     about the same vctlp (0.636 V against rq_line's 0.629 V at vctl 0.9 V), with two MPs gates
*     to drive instead of ten: pole 64, 77, 158 MHz at vctl 0.7, 0.9, 1.35 V (rq_line: 65, 80, 170).
* Junction areas from W and a 0.29 um diffusion extension: ad = as = 0.29 W, pd = ps = 2 (W + 0.29).
.subckt rq_inbuf_stg vdd vss vctl vctlp band0 band1 in out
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
.ends rq_inbuf_stg

.subckt rq_inbuf vdd vss in vduty vctl band0 band1 pre out
* inverter A: in -> xa
XMna xa in vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMpa xa in vdd vdd sky130_fd_pr__pfet_01v8 w=3.5 l=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58
* inverter B: xa -> xb
XMnb xb xa vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMpb xb xa vdd vdd sky130_fd_pr__pfet_01v8 w=3.5 l=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58
* duty adjuster D: xb -> yd, starved by vduty on both sides, bypasses on the rails
XMnds dsn vduty vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMndb dsn vdd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.0 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMndw yd xb dsn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMpdw yd xb dsp vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMpds dsp vduty vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4.5 l=0.5 ad=1.305 as=1.305 pd=9.58 ps=9.58
XMpdb dsp vss vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCd yd vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
* restoring inverter E: yd -> pre
XMne pre yd vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMpe pre yd vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
* S0's vctlp replica, 1/10 of one inverter's starving devices
XMnr vctlp vctl vss vss sky130_fd_pr__nfet_01v8 w=0.94 l=0.85 ad=0.2726 as=0.2726 pd=2.46 ps=2.46
XMnrb vctlp vdd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2.333 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMpr vctlp vctlp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.6 l=0.85 ad=0.464 as=0.464 pd=3.78 ps=3.78
* S0: t0
XS0 vdd vss vctl vctlp band0 band1 pre out rq_inbuf_stg
Cw_pre pre vss 10f ; est. wire (to S0 and rq_div8)
.ends rq_inbuf
