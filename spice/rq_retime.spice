*------------------------------------------------------------------------------
* rq_retime.spice  tap samplers and catchers for the logic
*------------------------------------------------------------------------------
.subckt rq_retime vdd vss clk0 clk90 clk180 clk270 clk360 upc dnc clr pfd_req pfd_en late
+ harm0 harm1 inwin cact_up cact_dn

*---- tap inputs --------------------------------------------------------------
XMI0n c0b clk0 vss vss    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; one minimum inverter on every tap
XMI0p c0b clk0 vdd vdd    sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMI1n c90b clk90 vss vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMI1p c90b clk90 vdd vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMI2n c18b clk180 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMI2p c18b clk180 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMI3n c27b clk270 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMI3p c27b clk270 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMI4n c36b clk360 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMI4p c36b clk360 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

*---- clk0 sample clocks ------------------------------------------------------
XMK1n   k1 c0b vss vss   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMK1p   k1 c0b vdd vdd   sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMJ1n   j1 k1 vss vss    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMJ1p   j1 k1 vdd vdd    sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMJ2n   j2 j1 vss vss    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMJ2p   j2 j1 vdd vdd    sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMJ3n   ckbh j2 vss vss  sky130_fd_pr__nfet_01v8 w=0.6 l=0.2   ad=0.174 as=0.174 pd=1.78 ps=1.78   ; L 0.2: sets the harm sample time
XMJ3p   ckbh j2 vdd vdd  sky130_fd_pr__pfet_01v8 w=1.2 l=0.2   ad=0.348 as=0.348 pd=2.98 ps=2.98
XMJ4n   ckh ckbh vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMJ4p   ckh ckbh vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMK2ln  kl j2 vss vss    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMK2lp  kl j2 vdd vdd    sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMK2an  kx kl vss vss    sky130_fd_pr__nfet_01v8 w=0.42 l=0.22 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; L 0.22: sets late's T - delta threshold
XMK2ap  kx kl vdd vdd    sky130_fd_pr__pfet_01v8 w=0.84 l=0.22 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMK2n   ckb kx vss vss   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMK2p   ckb kx vdd vdd   sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMK3n   ck ckb vss vss   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMK3p   ck ckb vdd vdd   sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Cw_ck   ck vss           2f                                                                        ; est. wire
Cw_ckb  ckb vss          2f                                                                        ; est. wire
Cw_ckh  ckh vss          3f                                                                        ; est. wire
Cw_ckbh ckbh vss         3f                                                                        ; est. wire

*---- late set pulse ----------------------------------------------------------
XMS1n  sa c18b vss vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMS1p  sa c18b vdd vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMS2n  s2 sa vss vss    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMS2p  s2 sa vdd vdd    sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMS3n  s3 s2 vss vss    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMS3p  s3 s2 vdd vdd    sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMS4n  s4 s3 vss vss    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMS4p  s4 s3 vdd vdd    sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSPna setb sa SP_x vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; setb low ~3 gate delays after clk180 rises
XMSPnb SP_x s4 vss vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMSPpa setb sa vdd vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMSPpb setb s4 vdd vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

*---- late clear pulse --------------------------------------------------------
XMD1n  d1 c36b vss vss   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMD1p  d1 c36b vdd vdd   sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMD2n  d2 d1 vss vss     sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; delta: clk360 edge 40 ps late
XMD2p  d2 d1 vdd vdd     sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMR1n  ra d2 vss vss     sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMR1p  ra d2 vdd vdd     sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMR2n  r2 ra vss vss     sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMR2p  r2 ra vdd vdd     sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMR3n  r3 r2 vss vss     sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMR3p  r3 r2 vdd vdd     sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMR4n  r4 r3 vss vss     sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMR4p  r4 r3 vdd vdd     sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMRPna clrpb ra RP_x vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; clrpb low ~3 gate delays after clk360 + delta
XMRPnb RP_x r4 vss vss   sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMRPpa clrpb ra vdd vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMRPpb clrpb r4 vdd vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

*---- late latch --------------------------------------------------------------
XMLQna lq setb LQ_x vss   sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMLQnb LQ_x lqb vss vss   sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMLQpa lq setb vdd vdd    sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMLQpb lq lqb vdd vdd     sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMLBna lqb clrpb LB_x vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMLBnb LB_x lq vss vss    sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMLBpa lqb clrpb vdd vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMLBpb lqb lq vdd vdd     sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

*---- late flop ---------------------------------------------------------------
XMLD1n ldx lqb vss vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; light load on the latch
XMLD1p ldx lqb vdd vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMLD2n dl ldx vss vss   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMLD2p dl ldx vdd vdd   sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMFL1n dl ckb fm1 vss   sky130_fd_pr__nfet_01v8 w=0.6 l=0.15  ad=0.174 as=0.174 pd=1.78 ps=1.78
XMFL1p dl ck fm1 vdd    sky130_fd_pr__pfet_01v8 w=0.6 l=0.15  ad=0.174 as=0.174 pd=1.78 ps=1.78
XMFL2n fm2 fm1 vss vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMFL2p fm2 fm1 vdd vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMFL3n fm2b fm2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMFL3p fm2b fm2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMFL4n fm2b ck fm1 vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMFL4p fm2b ckb fm1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMFL5n fm2 ck fs1 vss   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMFL5p fm2 ckb fs1 vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMFL6n fq fs1 vss vss   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMFL6p fq fs1 vdd vdd   sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMFL7n fqb fq vss vss   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMFL7p fqb fq vdd vdd   sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMFL8n fqb ckb fs1 vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMFL8p fqb ck fs1 vdd   sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMFLOn late fq vss vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; late = lq as sampled
XMFLOp late fq vdd vdd  sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

*---- harmonic flops ----------------------------------------------------------
XMH01n c90b ckbh hm1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMH01p c90b ckh hm1 vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMH02n hm2 hm1 vss vss   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMH02p hm2 hm1 vdd vdd   sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMH03n hm2b hm2 vss vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMH03p hm2b hm2 vdd vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMH04n hm2b ckh hm1 vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMH04p hm2b ckbh hm1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMH05n hm2 ckh hs1 vss   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMH05p hm2 ckbh hs1 vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMH06n hq hs1 vss vss    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMH06p hq hs1 vdd vdd    sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMH07n hqb hq vss vss    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMH07p hqb hq vdd vdd    sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMH08n hqb ckbh hs1 vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMH08p hqb ckh hs1 vdd   sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMH0On harm0 hq vss vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; harm0 = clk90 as sampled
XMH0Op harm0 hq vdd vdd  sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMH11n c27b ckbh gm1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMH11p c27b ckh gm1 vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMH12n gm2 gm1 vss vss   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMH12p gm2 gm1 vdd vdd   sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMH13n gm2b gm2 vss vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMH13p gm2b gm2 vdd vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMH14n gm2b ckh gm1 vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMH14p gm2b ckbh gm1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMH15n gm2 ckh gs1 vss   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMH15p gm2 ckbh gs1 vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMH16n gq gs1 vss vss    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMH16p gq gs1 vdd vdd    sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMH17n gqb gq vss vss    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMH17p gqb gq vdd vdd    sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMH18n gqb ckbh gs1 vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMH18p gqb ckh gs1 vdd   sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMH1On harm1 gq vss vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; harm1 = clk270 as sampled
XMH1Op harm1 gq vdd vdd  sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

*---- pfd_en flop -------------------------------------------------------------
XMPRn     prst pfd_req vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPRp     prst pfd_req vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMP1n     pfd_req ckbh pm1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; on the harm clock: release ~0.4 ns after clk0
XMP1p     pfd_req ckh pm1 vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP2na    pm2 pm1 P2_x vss     sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMP2nb    P2_x pfd_req vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMP2pa    pm2 pm1 vdd vdd      sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMP2pb    pm2 pfd_req vdd vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMP3n     pm2b pm2 vss vss     sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP3p     pm2b pm2 vdd vdd     sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP4n     pm2b ckh pm1 vss     sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP4p     pm2b ckbh pm1 vdd    sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP5n     pm2 ckh ps1 vss      sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP5p     pm2 ckbh ps1 vdd     sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP6pa    pq ps1 P6_x vdd      sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 ; pq forced low while pfd_req low, no clock needed
XMP6pb    P6_x prst vdd vdd    sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMP6na    pq ps1 vss vss       sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP6nb    pq prst vss vss      sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP7n     pqb pq vss vss       sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMP7p     pqb pq vdd vdd       sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMP8n     pqb ckbh ps1 vss     sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP8p     pqb ckh ps1 vdd      sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPOn     pfd_en pqb vss vss   sky130_fd_pr__nfet_01v8 w=1 l=0.15    ad=0.29 as=0.29 pd=2.58 ps=2.58     ; two PFD en inputs, ~10 fF
XMPOp     pfd_en pqb vdd vdd   sky130_fd_pr__pfet_01v8 w=2 l=0.15    ad=0.58 as=0.58 pd=4.58 ps=4.58
Cw_pfd_en pfd_en vss           3f                                                                        ; est. wire

*---- coarse-activity catchers ------------------------------------------------
XMCLn   clrb clr vss vss    sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMCLp   clrb clr vdd vdd    sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMCUs   nbu upc cku vss     sky130_fd_pr__nfet_01v8 w=4 l=0.15    ad=1.16 as=1.16 pd=8.58 ps=8.58     ; wide: discharges nbu within a 20 ps pulse
XMCUe   cku clrb vss vss    sky130_fd_pr__nfet_01v8 w=4 l=0.15    ad=1.16 as=1.16 pd=8.58 ps=8.58     ; off while clr high: clear dominates
XMCUc   nbu clrb vdd vdd    sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMCUk1n qu nbu vss vss      sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMCUk1p qu nbu vdd vdd      sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1   ; strong p: a partial discharge flips qu
XMCUk2n nbu qu cku vss      sky130_fd_pr__nfet_01v8 w=0.42 l=0.5  ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; keeper cut while clr high: clear dominates
XMCUk2p nbu qu vdd vdd      sky130_fd_pr__pfet_01v8 w=0.42 l=1    ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; weak long keeper: the set wins at once
XMCUo1n qux qu vss vss      sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMCUo1p qux qu vdd vdd      sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMCUo2n cact_up qux vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMCUo2p cact_up qux vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMCDs   nbd dnc ckd vss     sky130_fd_pr__nfet_01v8 w=4 l=0.15    ad=1.16 as=1.16 pd=8.58 ps=8.58
XMCDe   ckd clrb vss vss    sky130_fd_pr__nfet_01v8 w=4 l=0.15    ad=1.16 as=1.16 pd=8.58 ps=8.58
XMCDc   nbd clrb vdd vdd    sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMCDk1n qd nbd vss vss      sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMCDk1p qd nbd vdd vdd      sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XMCDk2n nbd qd ckd vss      sky130_fd_pr__nfet_01v8 w=0.42 l=0.5  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMCDk2p nbd qd vdd vdd      sky130_fd_pr__pfet_01v8 w=0.42 l=1    ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMCDo1n qdx qd vss vss      sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMCDo1p qdx qd vdd vdd      sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMCDo2n cact_dn qdx vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMCDo2p cact_dn qdx vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Cw_clrb clrb vss            2f                                                                        ; est. wire

*---- lock window, clk0 branches ----------------------------------------------
XMW0n   w0 c0b vss vss      sky130_fd_pr__nfet_01v8   w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; w0 = clk0
XMW0p   w0 c0b vdd vdd      sky130_fd_pr__pfet_01v8   w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMWF0an wf0 w0 vss vss      sky130_fd_pr__nfet_01v8   w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMWF0ap wf0 w0 vdd vdd      sky130_fd_pr__pfet_01v8   w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMWF0bn a0f wf0 vss vss     sky130_fd_pr__nfet_01v8   w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMWF0bp a0f wf0 vdd vdd     sky130_fd_pr__pfet_01v8   w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMWS0an ws0 w0 vss vss      sky130_fd_pr__nfet_01v8   w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMWS0ap ws0 w0 vdd vdd      sky130_fd_pr__pfet_01v8   w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMWS0bn a0s wr0 vss vss     sky130_fd_pr__nfet_01v8   w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMWS0bp a0s wr0 vdd vdd     sky130_fd_pr__pfet_01v8   w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMWF0cn nc_wf0c wf0 vss vss sky130_fd_pr__nfet_01v8   w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; gate loads: same on both branches
XMWF0cp nc_wf0c wf0 vdd vdd sky130_fd_pr__pfet_01v8   w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMWF0dn nc_wf0d wf0 vss vss sky130_fd_pr__nfet_01v8   w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMWF0dp nc_wf0d wf0 vdd vdd sky130_fd_pr__pfet_01v8   w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XRWS0   ws0 wr0 vss         sky130_fd_pr__res_high_po w=0.35 l=3.2                                      ; 3.2 um: delta_w 16 to 24 ps over every corner and crossing
XMWS0cn nc_ws0c wr0 vss vss sky130_fd_pr__nfet_01v8   w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; gate loads, not MIM: R alone moves with the passives
XMWS0cp nc_ws0c wr0 vdd vdd sky130_fd_pr__pfet_01v8   w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMWS0dn nc_ws0d wr0 vss vss sky130_fd_pr__nfet_01v8   w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMWS0dp nc_ws0d wr0 vdd vdd sky130_fd_pr__pfet_01v8   w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Cw_wf0  wf0 vss             1f                                                                          ; est. wire
Cw_wr0  wr0 vss             1f                                                                          ; est. wire

*---- lock window, clk360 branches --------------------------------------------
XMW4n   w4 c36b vss vss     sky130_fd_pr__nfet_01v8   w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; w4 = clk360
XMW4p   w4 c36b vdd vdd     sky130_fd_pr__pfet_01v8   w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMWF4an wf4 w4 vss vss      sky130_fd_pr__nfet_01v8   w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMWF4ap wf4 w4 vdd vdd      sky130_fd_pr__pfet_01v8   w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMWF4bn a4f wf4 vss vss     sky130_fd_pr__nfet_01v8   w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMWF4bp a4f wf4 vdd vdd     sky130_fd_pr__pfet_01v8   w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMWS4an ws4 w4 vss vss      sky130_fd_pr__nfet_01v8   w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMWS4ap ws4 w4 vdd vdd      sky130_fd_pr__pfet_01v8   w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMWS4bn a4s wr4 vss vss     sky130_fd_pr__nfet_01v8   w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMWS4bp a4s wr4 vdd vdd     sky130_fd_pr__pfet_01v8   w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMWF4cn nc_wf4c wf4 vss vss sky130_fd_pr__nfet_01v8   w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMWF4cp nc_wf4c wf4 vdd vdd sky130_fd_pr__pfet_01v8   w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMWF4dn nc_wf4d wf4 vss vss sky130_fd_pr__nfet_01v8   w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMWF4dp nc_wf4d wf4 vdd vdd sky130_fd_pr__pfet_01v8   w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XRWS4   ws4 wr4 vss         sky130_fd_pr__res_high_po w=0.35 l=3.2
XMWS4cn nc_ws4c wr4 vss vss sky130_fd_pr__nfet_01v8   w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMWS4cp nc_ws4c wr4 vdd vdd sky130_fd_pr__pfet_01v8   w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMWS4dn nc_ws4d wr4 vss vss sky130_fd_pr__nfet_01v8   w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMWS4dp nc_ws4d wr4 vdd vdd sky130_fd_pr__pfet_01v8   w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Cw_wf4  wf4 vss             1f                                                                          ; est. wire
Cw_wr4  wr4 vss             1f                                                                          ; est. wire

*---- lock window, sample clock -----------------------------------------------
XMWK1n   wk1 w0 vss vss        sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMWK1p   wk1 w0 vdd vdd        sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMWK2n   wk2 wk1 vss vss       sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMWK2p   wk2 wk1 vdd vdd       sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMWK3n   wk3 wk2 vss vss       sky130_fd_pr__nfet_01v8 w=0.42 l=0.5  ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; L 0.5: arbiter settles before ckw
XMWK3p   wk3 wk2 vdd vdd       sky130_fd_pr__pfet_01v8 w=0.84 l=0.5  ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMWK4n   wk4 wk3 vss vss       sky130_fd_pr__nfet_01v8 w=0.42 l=0.5  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMWK4p   wk4 wk3 vdd vdd       sky130_fd_pr__pfet_01v8 w=0.84 l=0.5  ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMWK5n   ckwb wk4 vss vss      sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMWK5p   ckwb wk4 vdd vdd      sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMWK6n   ckw ckwb vss vss      sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMWK6p   ckw ckwb vdd vdd      sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMWKDn   wkd w4 vss vss      sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; dummy: w4 loaded as w0
XMWKDp   wkd w4 vdd vdd      sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMWK1cn  nc_wk1c wk1 vss vss   sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; as the fast branch: the sample follows the data
XMWK1cp  nc_wk1c wk1 vdd vdd   sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMWK1dn  nc_wk1d wk1 vss vss   sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMWK1dp  nc_wk1d wk1 vdd vdd   sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMWKDcn  nc_wkdc wkd vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMWKDcp  nc_wkdc wkd vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMWKDdn  nc_wkdd wkd vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMWKDdp  nc_wkdd wkd vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Cw_wk1   wk1 vss               1f                                                                        ; est. wire
Cw_wkd   wkd vss               1f                                                                        ; est. wire
Cw_ckw   ckw vss               2f                                                                        ; est. wire
Cw_ckwb  ckwb vss              2f                                                                        ; est. wire

*---- lock window, arbiters ---------------------------------------------------
XMAA1na qa1 a4f qa1_x vss     sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; clk360 fast against clk0 slow
XMAA1nb qa1_x qa2 vss vss     sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMAA1pa qa1 a4f vdd vdd       sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMAA1pb qa1 qa2 vdd vdd       sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMAA2na qa2 a0s qa2_x vss     sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMAA2nb qa2_x qa1 vss vss     sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMAA2pa qa2 a0s vdd vdd       sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMAA2pb qa2 qa1 vdd vdd       sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMAB1na qb1 a0f qb1_x vss     sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; clk0 fast against clk360 slow
XMAB1nb qb1_x qb2 vss vss     sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMAB1pa qb1 a0f vdd vdd       sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMAB1pb qb1 qb2 vdd vdd       sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMAB2na qb2 a4s qb2_x vss     sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMAB2nb qb2_x qb1 vss vss     sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMAB2pa qb2 a4s vdd vdd       sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMAB2pb qb2 qb1 vdd vdd       sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMWDna  wd qa2 wd_x vss       sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; wd low in window
XMWDnb  wd_x qb2 vss vss      sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMWDpa  wd qa2 vdd vdd        sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMWDpb  wd qb2 vdd vdd        sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMWDDna nc_wd qa1 nc_wd_x vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; dummy: qa1, qb1 loaded as qa2, qb2
XMWDDnb nc_wd_x qb1 vss vss   sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMWDDpa nc_wd qa1 vdd vdd     sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMWDDpb nc_wd qb1 vdd vdd     sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

*---- lock window, flop -------------------------------------------------------
XMWQ1n wd ckwb wm1 vss   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMWQ1p wd ckw wm1 vdd    sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMWQ2n wm2 wm1 vss vss   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMWQ2p wm2 wm1 vdd vdd   sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMWQ3n wm2b wm2 vss vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMWQ3p wm2b wm2 vdd vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMWQ4n wm2b ckw wm1 vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMWQ4p wm2b ckwb wm1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMWQ5n wm2 ckw ws1 vss   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMWQ5p wm2 ckwb ws1 vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMWQ6n wq ws1 vss vss    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMWQ6p wq ws1 vdd vdd    sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMWQ7n wqb wq vss vss    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMWQ7p wqb wq vdd vdd    sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMWQ8n wqb ckwb ws1 vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMWQ8p wqb ckw ws1 vdd   sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMWQOn inwin wq vss vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; inwin = !wd as sampled
XMWQOp inwin wq vdd vdd  sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

*---- outputs -----------------------------------------------------------------
Cw_late    late vss    3f   ; est. wire
Cw_harm0   harm0 vss   3f   ; est. wire
Cw_harm1   harm1 vss   3f   ; est. wire
Cw_inwin   inwin vss   3f   ; est. wire
Cw_cact_up cact_up vss 3f   ; est. wire
Cw_cact_dn cact_dn vss 3f   ; est. wire

.ends rq_retime
