*------------------------------------------------------------------------------
* rq_dcd.spice  duty-cycle detector of the duty loop
*------------------------------------------------------------------------------
* Each pump sinks while its clock is high and sources while it is low, so vduty falls while
* the four taps' mean duty is above 50 %. The sources never stop: each is steered to vduty or
* to a dump cascode, so its drain stays put and no switching charge reaches vduty.
.subckt rq_dcd vdd vss c0 c90 c180 c270 dcc_en vduty ib

* ---- enable ----
XME1n enb dcc_en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; enb = !dcc_en
XME1p enb dcc_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XME2n en enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; en = dcc_en, buffered
XME2p en enb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* ---- references: 10 uA in, 60 uA into the p reference, 15 uA per source ----
* Each reference is stacked like a pump (source, always-on switch, cascode), so it mirrors at
* the pumps' drain voltages. Sources and references share their length, so the ratios are W.
XMNB xb ib vss vss sky130_fd_pr__nfet_01v8 w=10 l=5 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; 50 um2: mirror mismatch set the offset; gate on top of its stack
XMNBS yb vdd xb vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; dummy down switch
XMNBC ib vcnb yb vss sky130_fd_pr__nfet_01v8 w=1.33 l=0.5 ad=0.3857 as=0.3857 pd=3.24 ps=3.24 ; cascode, 10 of 15 uA
XMNR xr ib vss vss sky130_fd_pr__nfet_01v8 w=15 l=5 mult=4 m=4 ad=4.35 as=4.35 pd=30.58 ps=30.58 ; 300 um2, 60 uA into the p reference: with XMPD it set most of the offset under mismatch
XMNRS yr vdd xr vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 mult=4 m=4 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; dummy down switch, one per unit
XMNRC pg vcnb yr vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 mult=4 m=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; cascode
XMPD xpd pg vdd vdd sky130_fd_pr__pfet_01v8 w=43 l=2.1 mult=4 m=4 ad=12.47 as=12.47 pd=86.58 ps=86.58 ; 360 um2, 15 uA a unit as in each source: p reference
XMPDS ypd vss xpd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.3 mult=4 m=4 ad=0.4872 as=0.4872 pd=4.52 ps=4.52 ; dummy up switch, one per unit
XMPDC pg vcpb ypd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 mult=4 m=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; cascode; gate of XMPD at the bottom of its stack

* ---- cascode bias ----
XMPCB vcnb vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; about 8 uA; no loop through pg, so no zero-current state
XMNCB vcnb vcnb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; cascode Vgs + 0.35 V of headroom
XMNCP vcpb vdd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; about 10 uA
XMPCP vcpb vcpb vdd vdd sky130_fd_pr__pfet_01v8 w=0.6 l=1.5 ad=0.174 as=0.174 pd=1.78 ps=1.78 ; vdd - (cascode Vsg + 0.35 V)
Cw_ib ib vss 5f ; est. wire
XCBN ib vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 ; 200 fF bypass
Cw_pg pg vss 5f ; est. wire
XCBP pg vdd sky130_fd_pr__cap_mim_m3_1 w=10 l=10 ; 200 fF bypass
XCBCN vcnb vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7 ; 100 fF bypass
XCBCP vcpb vdd sky130_fd_pr__cap_mim_m3_1 w=7 l=7 ; 100 fF bypass

* ---- pump 0 (c0) ----
XMKn0 kb0 c0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; the tap sees one inverter, as it saw one switch pair
XMKp0 kb0 c0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMAn0 ka0 kb0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; ka = tap, with sharp edges for the output switches
XMAp0 ka0 kb0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMIN0 xn0 ib vss vss sky130_fd_pr__nfet_01v8 w=15 l=5 ad=4.35 as=4.35 pd=30.58 ps=30.58 ; 75 um2, 15 uA down source
XMSN0 yn0 ka0 xn0 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; 0.25 um2: xn0 moves by the pair's Vt difference at each swap, and that charge lands on vduty
XMDN0 zn0 kb0 xn0 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMCN0 vduty vcnb yn0 vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMGN0 vdd vcnb zn0 vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; dump cascode, a copy of the output's
XMIP0 xp0 pg vdd vdd sky130_fd_pr__pfet_01v8 w=44.35 l=2.1 ad=12.862 as=12.862 pd=89.28 ps=89.28 ; 93 um2, 15 uA up source; W trims the taps' mean duty in the line bench to 50 % at tt
XMSP0 yp0 ka0 xp0 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.3 ad=0.4872 as=0.4872 pd=4.52 ps=4.52
XMDP0 zp0 kb0 xp0 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.3 ad=0.4872 as=0.4872 pd=4.52 ps=4.52
XMCP0 vduty vcpb yp0 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMGP0 vss vcpb zp0 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; dump cascode

* ---- pump 1 (c90) ----
XMKn1 kb1 c90 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMKp1 kb1 c90 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMAn1 ka1 kb1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMAp1 ka1 kb1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMIN1 xn1 ib vss vss sky130_fd_pr__nfet_01v8 w=15 l=5 ad=4.35 as=4.35 pd=30.58 ps=30.58
XMSN1 yn1 ka1 xn1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMDN1 zn1 kb1 xn1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMCN1 vduty vcnb yn1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMGN1 vdd vcnb zn1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMIP1 xp1 pg vdd vdd sky130_fd_pr__pfet_01v8 w=44.35 l=2.1 ad=12.862 as=12.862 pd=89.28 ps=89.28
XMSP1 yp1 ka1 xp1 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.3 ad=0.4872 as=0.4872 pd=4.52 ps=4.52
XMDP1 zp1 kb1 xp1 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.3 ad=0.4872 as=0.4872 pd=4.52 ps=4.52
XMCP1 vduty vcpb yp1 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMGP1 vss vcpb zp1 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ---- pump 2 (c180) ----
XMKn2 kb2 c180 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMKp2 kb2 c180 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMAn2 ka2 kb2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMAp2 ka2 kb2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMIN2 xn2 ib vss vss sky130_fd_pr__nfet_01v8 w=15 l=5 ad=4.35 as=4.35 pd=30.58 ps=30.58
XMSN2 yn2 ka2 xn2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMDN2 zn2 kb2 xn2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMCN2 vduty vcnb yn2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMGN2 vdd vcnb zn2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMIP2 xp2 pg vdd vdd sky130_fd_pr__pfet_01v8 w=44.35 l=2.1 ad=12.862 as=12.862 pd=89.28 ps=89.28
XMSP2 yp2 ka2 xp2 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.3 ad=0.4872 as=0.4872 pd=4.52 ps=4.52
XMDP2 zp2 kb2 xp2 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.3 ad=0.4872 as=0.4872 pd=4.52 ps=4.52
XMCP2 vduty vcpb yp2 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMGP2 vss vcpb zp2 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ---- pump 3 (c270) ----
XMKn3 kb3 c270 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMKp3 kb3 c270 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMAn3 ka3 kb3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMAp3 ka3 kb3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMIN3 xn3 ib vss vss sky130_fd_pr__nfet_01v8 w=15 l=5 ad=4.35 as=4.35 pd=30.58 ps=30.58
XMSN3 yn3 ka3 xn3 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMDN3 zn3 kb3 xn3 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMCN3 vduty vcnb yn3 vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMGN3 vdd vcnb zn3 vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMIP3 xp3 pg vdd vdd sky130_fd_pr__pfet_01v8 w=44.35 l=2.1 ad=12.862 as=12.862 pd=89.28 ps=89.28
XMSP3 yp3 ka3 xp3 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.3 ad=0.4872 as=0.4872 pd=4.52 ps=4.52
XMDP3 zp3 kb3 xp3 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.3 ad=0.4872 as=0.4872 pd=4.52 ps=4.52
XMCP3 vduty vcpb yp3 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMGP3 vss vcpb zp3 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ---- integrator ----
XCI vduty vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22 ; 1 pF
Cw_vduty vduty vss 10f ; est. wire to INBUF

* ---- mid-supply hold while disabled ----
* The pumps keep running while disabled, into this 2.5 kohm hold, so no bias node moves when
* dcc_en rises; cutting their cascodes instead left the large sources' gates to settle for 100
* cycles after enable.
XMPRH rt en vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 180 uA with about 50 mV
XR1 rt mid vss sky130_fd_pr__res_high_po w=0.35 l=5.3 ; 5 kohm
XR2 mid rb vss sky130_fd_pr__res_high_po w=0.35 l=5.3 ; 5 kohm, 180 uA while disabled
XMNRH rb enb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMHMn mid enb vduty vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMHMp mid en vduty vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends rq_dcd
