*------------------------------------------------------------------------------
* rq_cp_c.spice  coarse charge pump, always biased, steered by en
*------------------------------------------------------------------------------
* Junction areas from W and a 0.29 um diffusion extension: ad = as = 0.29 W, pd = ps = 2 (W + 0.29).

.subckt rq_cp_c vdd vss upc dnc vctl band0 band1 ib en

* ---- input mirror, band scaled as in rq_cp_f ----
XMNB  ib  ib    vss vss sky130_fd_pr__nfet_01v8 w=2   l=1    mult=2 m=2 ad=0.58  as=0.58  pd=4.58 ps=4.58 ; 10 uA from rq_bias
XSB0  xb0 band0 ib  vss sky130_fd_pr__nfet_01v8 w=2   l=0.15     ad=0.58  as=0.58  pd=4.58 ps=4.58
XMB0  xb0 ib    vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2       ad=0.122 as=0.122 pd=1.42 ps=1.42 ; 0.05 of the base diode: band 1 at 1/1.05
XSB1  xb1 band1 ib  vss sky130_fd_pr__nfet_01v8 w=2   l=0.15     ad=0.58  as=0.58  pd=4.58 ps=4.58
XMB1  xb1 ib    vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1       ad=0.122 as=0.122 pd=1.42 ps=1.42 ; 0.10: band 2 at 1/1.10, band 3 at 1/1.16 (beta_F)
Cw_ib ib vss 20f ; est. wire

* ---- sink and source, 2.4x rq_cp_f's ----
XMNS  nsk ib  vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 mult=43 m=43 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 2.4 I_F: beta_F + beta_C under 1 / (1 + vctlp lag)
XMNP  pd  ib  vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 mult=12 m=12 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPD  pd  pd  vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 mult=12 m=12 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPS  psr pd  vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 mult=43 m=43 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 43:12 from the diode
Cw_pd pd vss 20f ; est. wire

* ---- steering logic ----
* A NAND of each pulse with en, then two matched paths to the two switches of a pair: two
* inverters to one gate, a pass gate and one inverter to the other, so the pair's gates cross
* together. With upc and dnc low, no switch gate depends on en, so en moves no charge.
XIE1  enb  en   vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIE2  enb  en   vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

XNU1  au   upc  vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNU2  au   en   vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNU3  au   upc  nu  vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNU4  nu   en   vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XBU1  bu   au   vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBU2  bu   au   vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XTU1  cu   vdd  au  vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; stands in for an inverter
XTU2  cu   vss  au  vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XGU1  gu   bu   vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 40 um pfet switch gate
XGU2  gu   bu   vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XGV1  gud  cu   vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XGV2  gud  cu   vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

XND1  ad   dnc  vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XND2  ad   en   vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XND3  ad   dnc  nd  vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XND4  nd   en   vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XBD1  bd   ad   vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBD2  bd   ad   vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XTD1  cd   vdd  ad  vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XTD2  cd   vss  ad  vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XGD1  gd   cd   vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 16 um nfet switch gate
XGD2  gd   cd   vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XGE1  gdd  bd   vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XGE2  gdd  bd   vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ---- steering switches ----
XSU   vctl gu  psr vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 mult=3 m=3 ad=2.9  as=2.9  pd=20.58 ps=20.58
XSUD  dmy  gud psr vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 mult=3 m=3 ad=2.9  as=2.9  pd=20.58 ps=20.58
XSD   vctl gd  nsk vss sky130_fd_pr__nfet_01v8 w=4  l=0.15 mult=3 m=3 ad=1.16 as=1.16 pd=8.58  ps=8.58
XSDD  dmy  gdd nsk vss sky130_fd_pr__nfet_01v8 w=4  l=0.15 mult=3 m=3 ad=1.16 as=1.16 pd=8.58  ps=8.58

* ---- dummy-node follower, complementary ----
XOT   ot  ib   vss vss sky130_fd_pr__nfet_01v8 w=2 l=1   mult=16 m=16 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 80 uA: nfet half, vctl above about 0.7 V
XOA   oa  vctl ot  vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 mult=6 m=6  ad=1.16 as=1.16 pd=8.58 ps=8.58
XOB   dmy dmy  ot  vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 mult=6 m=6  ad=1.16 as=1.16 pd=8.58 ps=8.58
XOPA  oa  oa   vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 mult=8 m=8  ad=0.58 as=0.58 pd=4.58 ps=4.58
XOPB  dmy oa   vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 mult=8 m=8  ad=0.58 as=0.58 pd=4.58 ps=4.58
XQBN  qb  ib   vss vss sky130_fd_pr__nfet_01v8 w=2 l=1   mult=2 m=2  ad=0.58 as=0.58 pd=4.58 ps=4.58
XQBP  qb  qb   vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1   mult=2 m=2  ad=1.16 as=1.16 pd=8.58 ps=8.58
XQT   qt  qb   vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1   mult=16 m=16 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 80 uA: pfet half, vctl below about 1 V
XQA   qa  vctl qt  vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 mult=6 m=6  ad=2.32 as=2.32 pd=16.58 ps=16.58
XQB   dmy dmy  qt  vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 mult=6 m=6  ad=2.32 as=2.32 pd=16.58 ps=16.58
XQNA  qa  qa   vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 mult=4 m=4  ad=0.58 as=0.58 pd=4.58 ps=4.58
XQNB  dmy qa   vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 mult=4 m=4  ad=0.58 as=0.58 pd=4.58 ps=4.58
XCD   dmy vss  sky130_fd_pr__cap_mim_m3_1 w=16 l=16 ; 0.5 pF: 80 mV for a 200 ps pulse at band 0
.ends rq_cp_c
