* rq_cp_c: coarse charge pump, 4x the fine current, current steering, no amplifier.
* Ports: vdd vss upc dnc vctl band0 band1 ib en
*
* Same mirrors as rq_cp_f with 4x the output units: I_C(b) = 4 I_F(b) = 480 uA / (1 + k b),
* k = 0.35 (480, 356, 282, 234 uA at tt, nominal). RETUNE with rq_cp_f: m of XMNS and
* XMPS (96 each). Idle, both currents meet in the dummy node dmy, held by the switches
* themselves (no amplifier).
* en low: the mirror gate line is cut from ib and pulled to vss, the pfet gate line is
* pulled to vdd (no current), and all four steering switches are held open.
.subckt rq_cp_c vdd vss upc dnc vctl band0 band1 ib en

* ---- logic: complements and enables (W 1 / 2 um, L 0.15) ----
XIE1 enb en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIE2 enb en vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XIU1 upcb upc vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIU2 upcb upc vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XID1 dncb dnc vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XID2 dncb dnc vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* gu = NAND(upc, en): gate of the up switch to vctl (pfet, on when low)
XGU1 gu  upc vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XGU2 gu  en  vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XGU3 gu  upc gu1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XGU4 gu1 en  vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* gud = NAND(upcb, en): gate of the up switch to dmy
XGV1 gud upcb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XGV2 gud en   vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XGV3 gud upcb gv1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XGV4 gv1 en   vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* gd = NOR(dncb, enb) = dnc.en: gate of the down switch to vctl (nfet, on when high)
XGD1 gd1 dncb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XGD2 gd  enb  gd1 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XGD3 gd  dncb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XGD4 gd  enb  vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* gdd = NOR(dnc, enb) = dncb.en: gate of the down switch to dmy
XGE1 ge1 dnc vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XGE2 gdd enb ge1 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XGE3 gdd dnc vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XGE4 gdd enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---- input mirror with band scaling (as rq_cp_f) ----
XMNB  ib  ib  vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSB0  xb0 band0 ib vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMB0  xb0 ib  vss vss sky130_fd_pr__nfet_01v8 w=1.4 l=1 m=1 ad=0.406 as=0.406 pd=3.38 ps=3.38
XSB1  xb1 band1 ib vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMB1  xb1 ib  vss vss sky130_fd_pr__nfet_01v8 w=1.4 l=1 m=2 ad=0.406 as=0.406 pd=3.38 ps=3.38
* enable: pass gate from ib to the sink gate line ng; ng to vss while en is low.
XSEN  ng  en  ib  vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSEP  ng  enb ib  vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSOFF ng  enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Cw_ng ng vss 20f ; est. wire (gate line of the large sinks)

* ---- sink: 96 units = 48x the base diode ----
XMNS  nsk ng  vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 m=96 ad=0.58 as=0.58 pd=4.58 ps=4.58
* ---- up path: 16 nfet units into the pfet diode, source 6x ----
XMNP  pd  ng  vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 m=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPD  pd  pd  vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 m=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
* pfet gate line to vdd while en is low
XPOFF pd  en  vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPS  psr pd  vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 m=96 ad=1.16 as=1.16 pd=8.58 ps=8.58
Cw_pd pd vss 20f ; est. wire

* ---- steering switches, 4x the fine pump's ----
XSU   vctl gu  psr vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 m=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
XSUD  dmy  gud psr vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 m=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
XSD   vctl gd  nsk vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 m=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSDD  dmy  gdd nsk vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 m=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends rq_cp_c
