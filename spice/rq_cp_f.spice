* rq_cp_f: fine charge pump, current steering, dummy node held at vctl by a
* unity-gain OTA (replica bias, no charge sharing when the switches flip).
* Ports: vdd vss up upb dn dnb vctl band0 band1 ib
*
* I_F(b) = I_F0 / (1 + k b), b = 2 band1 + band0, k = 0.35: the band bits add diode
* units (k and 2k of the base diode) to the input mirror, so the gain of the mirror is
* 1/(1 + k b) at every corner.
*   I_F0 = 10 uA x (MNS width / MNB width) = 10 uA x 48/4 = 120 uA at band 0,
*   89 uA at band 1, 71 uA at band 2, 59 uA at band 3 (tt, nominal).
* RETUNE: I_F scales with the multiplier m of XMNS and XMPS together (and XMNP, XMPD
* keep the up path at I_F/6): change m of XMNS (24) and XMPS (24) by the same factor.
* k: widths of XMB0 (= k x 4 um) and XMB1 (= 2k x 4 um).
* Up/down matching over the window (replica bias): a 1/24 replica of the up source, its
* switch, the down switch and the down sink meets at node rr; an error amplifier (symmetric
* OTA) adds or takes current at the pfet diode pd until rr = vctl, so the up source gives
* the sink's current at the actual vctl (channel-length modulation cancels). The up path
* is a 1:6 nfet mirror into the pfet diode, then a 1:6 pfet mirror (L = 1 um throughout).
* No lvt device anywhere on vctl (R7): vctl sees only switch drains and an nfet gate.
.subckt rq_cp_f vdd vss up upb dn dnb vctl band0 band1 ib

* ---- input mirror with band scaling ----
* base diode: 2 x (W=2 L=1), takes the 10 uA from rq_bias at Vgs about 0.6 V.
XMNB  ib  ib  vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* band0 adds k x 4 um = 1.4 um of diode; band1 adds 2k x 4 um = 2.8 um. The series
* switch (W = 2, L = 0.15) drops a few mV only, so the unit stays a diode in effect.
XSB0  xb0 band0 ib vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMB0  xb0 ib  vss vss sky130_fd_pr__nfet_01v8 w=1.4 l=1 m=1 ad=0.406 as=0.406 pd=3.38 ps=3.38
XSB1  xb1 band1 ib vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMB1  xb1 ib  vss vss sky130_fd_pr__nfet_01v8 w=1.4 l=1 m=2 ad=0.406 as=0.406 pd=3.38 ps=3.38
Cw_ib ib vss 10f ; est. wire (gate line to the sinks)

* ---- down (sink) current source: 24 units = 12x the base diode ----
XMNS  nsk ib  vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 m=24 ad=0.58 as=0.58 pd=4.58 ps=4.58
* ---- up path: fixed part on pd, trimmed part on pt ----
XMNP  pd  ib  vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 m=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPD  pd  pd  vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 m=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPS  psr pd  vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 m=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
Cw_pd pd vss 5f ; est. wire
XMNT  pt  ib  vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 m=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMTD  pt  pt  vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 m=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPT  psr pt  vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 m=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---- replica branch, 1/4 of the main one (30 uA at band 0) ----
XRPS  rps pd  vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 m=5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRPT  rps pt  vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 m=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRSU  rr  vss rps vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
XRSD  rr  vdd rns vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
XRNS  rns ib  vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 m=6 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCR   rr  vctl sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* ---- error amplifier, complementary input, rr (+) against vctl (-), current into pd ----
XET   et  ib  vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 m=3 ad=0.58 as=0.58 pd=4.58 ps=4.58
XEA   ea  rr   et vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XEB   eb  vctl et vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XEPA  ea  ea  vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XEPB  eb  eb  vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XEPO  pt  ea  vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XEPC  en1 eb  vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XEND  en1 en1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 m=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XENO  pt  en1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 m=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPTN  pb  ib  vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 m=3 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPTD  pb  pb  vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 m=3 ad=1.16 as=1.16 pd=8.58 ps=8.58
XFT   ft  pb  vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 m=3 ad=1.16 as=1.16 pd=8.58 ps=8.58
XFA   en1 rr   ft vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 m=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XFB   fb  vctl ft vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 m=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XFBD  fb  fb  vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 m=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XFBM  ea  fb  vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 m=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---- steering switches ----
* up: psr -> vctl while up is high (gate upb), psr -> dmy while up is low (gate up).
* W = 10, L = 0.15: drop about 30 mV at 120 uA.
XSU   vctl upb psr vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XSUD  dmy  up  psr vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
* down: vctl -> nsk while dn is high, dmy -> nsk while dn is low. W = 2.6, L = 0.15:
* sized against the up switches so that their switching charges cancel on vctl (lock-like
* 150 ps up and dn pulses at 600 MHz, tt, band 1, vctl 0.9 V: drift 0.01 mV a cycle, against
* -0.3 mV with W = 4 and +0.23 mV with W = 2).
XSD   vctl dn  nsk vss sky130_fd_pr__nfet_01v8 w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78
XSDD  dmy  dnb nsk vss sky130_fd_pr__nfet_01v8 w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78
* dummy gates: up and upb each drive a 10 um pfet gate (about 13 fF), dn and dnb a 2.6 um nfet
* gate (about 3.3 fF); unequal loads gave the PFD's outputs unequal widths (about 29 ps at zero
* error), a static error. 7.4 um more of nfet gate on dn and dnb makes the four loads equal.
XLDN  vss dn  vss vss sky130_fd_pr__nfet_01v8 w=7.4 l=0.15 ad=2.146 as=2.146 pd=15.38 ps=15.38
XLDNB vss dnb vss vss sky130_fd_pr__nfet_01v8 w=7.4 l=0.15 ad=2.146 as=2.146 pd=15.38 ps=15.38

* ---- dummy-node amplifier: 5-transistor OTA in unity gain, dmy follows vctl ----
* While DN alone is on, the up source runs into dmy with nothing to take it, and while UP alone
* is on, the sink draws on dmy: the OTA must carry up to the whole pump current for |error| of
* every cycle (13 uA average at 250 ps of error and 87 uA, band 1). Tail 16 base units (80 uA at
* band 0, scaled by band with I_F), so dmy holds vctl through acquisition; a 1-unit tail
* (5 uA) let dmy run 0.5 V above vctl and the charge it stored on each switch flip pushed vctl
* the wrong way (doc/failures.md). nfet pair 4 x (4/0.5) and pfet mirror 8 x (2/0.5) carry
* 40 uA a side with about 0.25 V of overdrive, input range down to about 0.5 V.
XOT   ot  ib  vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 m=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
XOA   oa  vctl ot vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 m=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XOB   dmy dmy  ot vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 m=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XOPA  oa  oa  vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 m=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XOPB  dmy oa  vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 m=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
* reservoir on the dummy node, 0.3 pF (12 um square): limits its excursion while one
* switch alone is on (100 uA x 50 ps / 0.3 pF = 17 mV).
XCD   dmy vss sky130_fd_pr__cap_mim_m3_1 w=12 l=12
.ends rq_cp_f
