*------------------------------------------------------------------------------
* rq_cp_f.spice  fine charge pump, replica-trimmed, current steering
*------------------------------------------------------------------------------
* Junction areas from W and a 0.29 um diffusion extension: ad = as = 0.29 W, pd = ps = 2 (W + 0.29).

.subckt rq_cp_f vdd vss up upb dn dnb vctl band0 band1 ib

* ---- input mirror, band scaled ----
XMNB  ib  ib    vss vss sky130_fd_pr__nfet_01v8 w=2   l=1    mult=2 m=2 ad=0.58  as=0.58  pd=4.58 ps=4.58 ; 10 uA from rq_bias
XSB0  xb0 band0 ib  vss sky130_fd_pr__nfet_01v8 w=2   l=0.15     ad=0.58  as=0.58  pd=4.58 ps=4.58 ; drops a few mV
XMB0  xb0 ib    vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2       ad=0.122 as=0.122 pd=1.42 ps=1.42 ; 0.05 of the base diode: band 1 at 1/1.05
XSB1  xb1 band1 ib  vss sky130_fd_pr__nfet_01v8 w=2   l=0.15     ad=0.58  as=0.58  pd=4.58 ps=4.58
XMB1  xb1 ib    vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1       ad=0.122 as=0.122 pd=1.42 ps=1.42 ; 0.10: band 2 at 1/1.10, band 3 at 1/1.16 (beta_F)
Cw_ib ib vss 10f ; est. wire

* ---- sink ----
XMNS  nsk ib  vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 mult=18 m=18 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; I_F 90 uA at band 0: beta_F on 2.4 pF

* ---- source: fixed part on pd, trimmed part on pt ----
XMNP  pd  ib  vss vss sky130_fd_pr__nfet_01v8 w=2 l=1   mult=4 m=4  ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPD  pd  pd  vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1   mult=4 m=4  ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPS  psr pd  vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1   mult=15 m=15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 5/6 of I_F
Cw_pd pd vss 5f ; est. wire
XMNT  pt  ib  vss vss sky130_fd_pr__nfet_01v8 w=2 l=1        ad=0.58 as=0.58 pd=4.58 ps=4.58
XMTD  pt  pt  vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5      ad=0.58 as=0.58 pd=4.58 ps=4.58 ; L 0.5: pt pole far above the replica loop
XMPT  psr pt  vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 mult=3 m=3  ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 1/6 of I_F, the trimmed share

* ---- replica, 1/3 of the pump ----
* rr hangs on vctl through XCR, so it follows a vctl ramp without the replica's current; the
* amplifier only trims the rest. On 0.5 pF to vss, rr lagged vctl by 460 mV after a 0.5 V ramp.
XRPS  rps pd   vdd vdd sky130_fd_pr__pfet_01v8 w=4    l=1    mult=5 m=5 ad=1.16  as=1.16  pd=8.58 ps=8.58
XRPT  rps pt   vdd vdd sky130_fd_pr__pfet_01v8 w=2    l=0.5      ad=0.58  as=0.58  pd=4.58 ps=4.58
XRSU  rr  vss  rps vdd sky130_fd_pr__pfet_01v8 w=2.5  l=0.15     ad=0.725 as=0.725 pd=5.58 ps=5.58 ; XSU / 4
XRSD  rr  vdd  rns vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15     ad=0.189 as=0.189 pd=1.88 ps=1.88 ; XSD / 4
XRNS  rns ib   vss vss sky130_fd_pr__nfet_01v8 w=2    l=1    mult=6 m=6 ad=0.58  as=0.58  pd=4.58 ps=4.58
XCR   rr  vctl sky130_fd_pr__cap_mim_m3_1 w=10 l=10 ; 0.2 pF: 0.5 pF settled too slowly

* ---- error amplifier, rr against vctl, current into pt ----
* Complementary input: the nfet pair fails near 0.5 V, the pfet pair near 1 V, and vctl must be
* trimmed below the window as well, since an acquisition that overshoots it must come back.
XET   et  ib   vss vss sky130_fd_pr__nfet_01v8 w=2 l=1   mult=3 m=3 ad=0.58 as=0.58 pd=4.58 ps=4.58
XEA   ea  rr   et  vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 mult=2 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; small: its gate loads rr
XEB   eb  vctl et  vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 mult=2 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XEPA  ea  ea   vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 mult=2 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XEPB  eb  eb   vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 mult=2 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XEPO  pt  ea   vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 mult=2 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XEPC  en1 eb   vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 mult=2 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XEND  en1 en1  vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 mult=2 m=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XENO  pt  en1  vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 mult=2 m=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPTN  pb  ib   vss vss sky130_fd_pr__nfet_01v8 w=2 l=1   mult=3 m=3 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPTD  pb  pb   vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1   mult=3 m=3 ad=1.16 as=1.16 pd=8.58 ps=8.58
XFT   ft  pb   vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1   mult=3 m=3 ad=1.16 as=1.16 pd=8.58 ps=8.58
XFA   en1 rr   ft  vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 mult=2 m=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XFB   fb  vctl ft  vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 mult=2 m=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XFBD  fb  fb   vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 mult=2 m=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XFBM  ea  fb   vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 mult=2 m=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---- steering switches ----
XSU   vctl upb psr vdd sky130_fd_pr__pfet_01v8 w=7.5  l=0.15 ad=2.175 as=2.175 pd=15.58 ps=15.58 ; 30 mV at 90 uA
XSUD  dmy  up  psr vdd sky130_fd_pr__pfet_01v8 w=7.5  l=0.15 ad=2.175 as=2.175 pd=15.58 ps=15.58
XSD   vctl dn  nsk vss sky130_fd_pr__nfet_01v8 w=1.95 l=0.15 ad=0.566 as=0.566 pd=4.48  ps=4.48  ; switching charge cancels XSU's at 0.9 V
XSDD  dmy  dnb nsk vss sky130_fd_pr__nfet_01v8 w=1.95 l=0.15 ad=0.566 as=0.566 pd=4.48  ps=4.48
XLDN  vss  dn  vss vss sky130_fd_pr__nfet_01v8 w=5.55 l=0.15 ad=1.61 as=1.61 pd=11.68 ps=11.68 ; dn load equals up's 7.5 um of gate
XLDNB vss  dnb vss vss sky130_fd_pr__nfet_01v8 w=5.55 l=0.15 ad=1.61 as=1.61 pd=11.68 ps=11.68

* ---- dummy-node follower, complementary ----
XOT   ot  ib   vss vss sky130_fd_pr__nfet_01v8     w=2    l=1   mult=22 m=22 ad=0.58  as=0.58  pd=4.58  ps=4.58  ; 110 uA, 22/18 of I_F in every band: nfet half, vctl above about 0.75 V
XOA   oa  vctl ot  vss sky130_fd_pr__nfet_01v8     w=4    l=0.5 mult=12 m=12 ad=1.16  as=1.16  pd=8.58  ps=8.58
XOB   dmy dmy  ot  vss sky130_fd_pr__nfet_01v8     w=4    l=0.5 mult=12 m=12 ad=1.16  as=1.16  pd=8.58  ps=8.58
XOPA  oa  oa   vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4    l=1   mult=20 m=20 ad=1.16  as=1.16  pd=8.58  ps=8.58  ; lvt: keeps XOA saturated at vctl 1.2 V, ss_hot
XOPB  dmy oa   vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4    l=1   mult=20 m=20 ad=1.16  as=1.16  pd=8.58  ps=8.58
XQBN  qb  ib   vss vss sky130_fd_pr__nfet_01v8     w=2    l=1   mult=2  m=2  ad=0.58  as=0.58  pd=4.58  ps=4.58
XQBP  qb  qb   vdd vdd sky130_fd_pr__pfet_01v8     w=4    l=1   mult=2  m=2  ad=1.16  as=1.16  pd=8.58  ps=8.58
XQT   qt  qb   vdd vdd sky130_fd_pr__pfet_01v8     w=4    l=1   mult=22 m=22 ad=1.16  as=1.16  pd=8.58  ps=8.58  ; 110 uA: pfet half, vctl below about 1 V
XQA   qa  vctl qt  vdd sky130_fd_pr__pfet_01v8     w=8    l=0.5 mult=12 m=12 ad=2.32  as=2.32  pd=16.58 ps=16.58
XQB   dmy dmy  qt  vdd sky130_fd_pr__pfet_01v8     w=8    l=0.5 mult=12 m=12 ad=2.32  as=2.32  pd=16.58 ps=16.58
XQNA  qa  qa   vss vss sky130_fd_pr__nfet_01v8_lvt w=2    l=1   mult=24 m=24 ad=0.58  as=0.58  pd=4.58  ps=4.58  ; lvt, wide: diode vgs near the low end of dmy
XQNB  dmy qa   vss vss sky130_fd_pr__nfet_01v8_lvt w=2.1  l=1   mult=24 m=24 ad=0.609 as=0.609 pd=4.78  ps=4.78  ; 5 % wide: offsets its lower vds at the window's low end
XCD   dmy vss  sky130_fd_pr__cap_mim_m3_1 w=12 l=12 ; 0.3 pF: 17 mV for one switch alone for 50 ps
.ends rq_cp_f
