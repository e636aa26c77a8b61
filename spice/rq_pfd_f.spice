*------------------------------------------------------------------------------
* rq_pfd_f.spice  precharged phase-frequency detector, fine pump
*------------------------------------------------------------------------------
* up and dn drive unequal CP_F gates (10.5 and 3.3 fF), so their edges differ. Judge the balance by
* pump charge, not by pulse width.

.subckt rq_pfd_f vdd vss ref fb en up upb dn dnb

* ---- up half, clocked by ref ----
XMupa2 us2 rst vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; arm stack, off in reset; min W: half a period to arm
XMupa3 ua ref us2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; arms only while ref is low
XMuna1 ua rst vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; disarm on reset
XMupb ub ua vdd vdd sky130_fd_pr__pfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78 ; precharge ub: sets the pulse's fall
XMunb1 ub ref um vss sky130_fd_pr__nfet_01v8 w=0.63 l=0.15 ad=0.1827 as=0.1827 pd=1.84 ps=1.84 ; clock on top: little charge sharing from um
XMunb2 um ua vss vss sky130_fd_pr__nfet_01v8 w=0.63 l=0.15 ad=0.1827 as=0.1827 pd=1.84 ps=1.84 ; evaluate while armed
XMutgn ut vdd ub vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; always-on TG in place of an inverter; 2x for the 4x driver
XMutgp ut vss ub vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 ; 2x for the 4x driver
XMuop up ut vdd vdd sky130_fd_pr__pfet_01v8 w=6.72 l=0.15 ad=1.949 as=1.949 pd=14.02 ps=14.02 ; up driver: CP_F pfet gate, ~10.5 fF
XMuon up ut vss vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 ; up driver
XMuxp ux ub vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 ; 2x: light load on ub
XMuxn ux ub vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; 2x: light load on ub
XMuobp upb ux vdd vdd sky130_fd_pr__pfet_01v8 w=6.72 l=0.15 ad=1.949 as=1.949 pd=14.02 ps=14.02 ; upb driver: CP_F pfet gate, ~10.5 fF
XMuobn upb ux vss vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 ; upb driver

* ---- dn half, clocked by fb ----
XMdpa2 ds2 rst vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; arm stack, off in reset; min W: half a period to arm
XMdpa3 da fb ds2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; arms only while fb is low
XMdna1 da rst vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; disarm on reset
XMdpb db da vdd vdd sky130_fd_pr__pfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78 ; precharge db: sets the pulse's fall
XMdnb1 db fb dm vss sky130_fd_pr__nfet_01v8 w=0.63 l=0.15 ad=0.1827 as=0.1827 pd=1.84 ps=1.84 ; clock on top: little charge sharing from dm
XMdnb2 dm da vss vss sky130_fd_pr__nfet_01v8 w=0.63 l=0.15 ad=0.1827 as=0.1827 pd=1.84 ps=1.84 ; evaluate while armed
XMdtgn dt vdd db vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; always-on TG in place of an inverter; 2x for the 4x driver
XMdtgp dt vss db vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 ; 2x for the 4x driver
XMdop dn dt vdd vdd sky130_fd_pr__pfet_01v8 w=6.72 l=0.15 ad=1.949 as=1.949 pd=14.02 ps=14.02 ; dn driver: CP_F nfet gate, ~3.3 fF
XMdon dn dt vss vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 ; dn driver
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
.ends rq_pfd_f
