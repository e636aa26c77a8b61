*------------------------------------------------------------------------------
* rq_pfd_f.spice  precharged phase-frequency detector, fine pump
*------------------------------------------------------------------------------
* up and dn drive unequal CP_F gates (10.5 and 3.3 fF), so their edges differ. Judge the balance by
* pump charge, not by pulse width. The drivers are skewed so that each CP_F switch pair hands over
* with both on (pfet pair crossing low, nfet pair high): a pair that is briefly off at a hand-over
* lifts psr or pulls nsk, and that charge lands on vctl in proportion to the pulse width.

.subckt rq_pfd_f vdd vss ref fb en up upb dn dnb

* ---- up half, clocked by ref ----
XMupa2 us2 rsd vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; arm stack, off in reset; 0.84: arms the wide stack's gate in half a period
XMupa3 ua ref us2 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; arms only while ref is low
XMuna1 ua rsd vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; disarm on reset
XMupb ub ua vdd vdd sky130_fd_pr__pfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78 ; precharge ub: sets the pulse's fall
XMunb1 ub ref um vss sky130_fd_pr__nfet_01v8 w=1.89 l=0.15 ad=0.5481 as=0.5481 pd=4.36 ps=4.36 ; clock on top: little charge sharing from um; 1.89: sigma Vt 12 mV
XMunb2 um ua vss vss sky130_fd_pr__nfet_01v8 w=1.89 l=0.15 ad=0.5481 as=0.5481 pd=4.36 ps=4.36 ; evaluate while armed; 1.89: sigma Vt 12 mV
XMutgn ut vdd ub vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; always-on TG in place of an inverter; 2x for the 4x driver
XMutgp ut vss ub vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 ; 2x for the 4x driver
XMuop up ut vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 ; slow rise: XSUD lets go only once upb has XSU on
XMuon up ut vss vss sky130_fd_pr__nfet_01v8 w=7.56 l=0.15 ad=2.1924 as=2.1924 pd=15.7 ps=15.7 ; fast fall: XSUD back on before XSU lets go
XMuxp ux ub vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 ; 2x: light load on ub
XMuxn ux ub vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; 2x: light load on ub
XMuobp upb ux vdd vdd sky130_fd_pr__pfet_01v8 w=5.04 l=0.15 ad=1.4616 as=1.4616 pd=10.66 ps=10.66 ; upb driver: CP_F pfet gate, ~10.5 fF
XMuobn upb ux vss vss sky130_fd_pr__nfet_01v8 w=5.04 l=0.15 ad=1.4616 as=1.4616 pd=10.66 ps=10.66 ; 5.04 n: its fall is a stage late, so it must not be slow

* ---- dn half, clocked by fb ----
XMdpa2 ds2 rsd vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; arm stack, off in reset; 0.84: arms the wide stack's gate in half a period
XMdpa3 da fb ds2 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; arms only while fb is low
XMdna1 da rsd vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; disarm on reset
XMdpb db da vdd vdd sky130_fd_pr__pfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78 ; precharge db: sets the pulse's fall
XMdnb1 db fb dm vss sky130_fd_pr__nfet_01v8 w=1.89 l=0.15 ad=0.5481 as=0.5481 pd=4.36 ps=4.36 ; clock on top: little charge sharing from dm; 1.89: sigma Vt 12 mV
XMdnb2 dm da vss vss sky130_fd_pr__nfet_01v8 w=1.89 l=0.15 ad=0.5481 as=0.5481 pd=4.36 ps=4.36 ; evaluate while armed; 1.89: sigma Vt 12 mV
XMdtgn dt vdd db vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; always-on TG in place of an inverter; 2x for the 4x driver
XMdtgp dt vss db vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 ; 2x for the 4x driver
XMdop dn dt vdd vdd sky130_fd_pr__pfet_01v8 w=7.56 l=0.15 ad=2.1924 as=2.1924 pd=15.7 ps=15.7 ; fast rise: XSD on before XSDD lets go
XMdon dn dt vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 ; slow fall: XSD lets go after XSDD is back on; 1.26 sets the zero-error charge
XMdxp dx db vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 ; 2x: light load on db
XMdxn dx db vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; 2x: light load on db
XMdobp dnb dx vdd vdd sky130_fd_pr__pfet_01v8 w=6.72 l=0.15 ad=1.949 as=1.949 pd=14.02 ps=14.02 ; dnb driver: CP_F nfet gate, ~3.3 fF
XMdobn dnb dx vss vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 ; dnb driver

* ---- reset, rst = not(en and (ub or db)) ----
* The pull-up is split into two branches of swapped order, so ub and db see equal loads and the
* detector has no built-in offset.
XMrp1 rs1 ub vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; branch 1, ub on top
XMrp2 rst db rs1 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; branch 1
XMrp3 rs2 db vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; branch 2, db on top
XMrp4 rst ub rs2 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; branch 2
XMrpe rst en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; en low: up = dn = 0; on release a half arms only once its clock is low
XMrn1 rst ub rsn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; reset ends as ub precharges
XMrn2 rst db rsn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; reset ends as db precharges
XMrne rsn en vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; open while en is low: no fight with XMrpe
Cw_rst rst vss 1.5f ; est. wire, ~15 um across both halves

* ---- reset delay, rsd = rst late ----
* Both pulses last about 350 ps in lock (tt), so the charge that the switch hand-over moves
* between psr, nsk and vctl has settled before the pulse ends and no longer grows with its width.
XMrd1p rsm rst vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; L 0.3: about 200 ps for the pair
XMrd1n rsm rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMrd2p rsd rsm vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMrd2n rsd rsm vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends rq_pfd_f
