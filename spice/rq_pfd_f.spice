* rq_pfd_f: precharged (dynamic) phase-frequency detector for the fine pump, no dead zone.
* Ports: vdd vss ref fb en up upb dn dnb. ref = clk0, fb = clk360. up while ref leads fb (line delay
* longer than T), dn while fb leads. en low holds rst high: up = dn = 0, upb = dnb = 1 at once; when en
* rises, a half arms only once its clock is low, so the first rising edge to arrive is judged.
*
* Each half (TSPC-type, D tied high): arm node a (pulled up through rst and clk pfets only while the
* clock is low, pulled down by rst), precharged node b (precharged by a pfet gated by a, evaluated by
* clk over a), up = not b through an always-on TG and one inverter, upb = not up through two
* inverters: one TG stands in for the extra inverter, so up and upb cross within a few ps. Reset:
* rst = not(en and (ub or db)), a NOR on the two precharged nodes (pull-up split in two series branches
* of swapped order, so ub and db see equal loads and the detector has no built-in offset). Both outputs
* pulse for the reset loop (rst rise, a fall, b rise) at zero error, which is what removes the dead zone.
*
* First-cut figures (schematic, ngspice, a short sweep run in the worker's folder, not a project bench):
* clocks 600 MHz through 100 ohm with 80 ps edges, each output loaded by 3.3 fF:
*   reset width (up and dn pulse at zero error, at vdd/2): 130 ps tt, 136 ps ss_hot, 122 ps ff_cold;
*   net up-minus-dn width against input error, -20..20 ps: linear through zero, slope 1.23 ps/ps tt
*   (1.27 ss_hot, 1.20 ff_cold), no dead zone; slope about 1.0 beyond 40 ps of error;
*   supply power 135 uW at tt (over the 0.1 mW budget: 3 dynamic nodes and 3 outputs per half switch
*   every cycle).
* CP_F as drawn loads up/upb with pfet switches of W = 10 um (~10.5 fF) and dn/dnb with nfets of
* W = 2.6 um (~3.3 fF): unequal loads make unequal edges; the balance must be judged by pump charge.
.subckt rq_pfd_f vdd vss ref fb en up upb dn dnb
* ---- up half, clocked by ref: ua arms, ub is the precharged node, up = not ub ----
XMupa2 us2 rst vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; arm stack 1/2: open during reset (and while en is low), so no fight with the rst pull-down; min W, arming has half a period
XMupa3 ua ref us2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; arm stack 2/2: re-arms only while ref is low, so a ref still high after reset cannot set again
XMuna1 ua rst vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; reset disarms ua (reset loop, 2nd device)
XMupb ub ua vdd vdd sky130_fd_pr__pfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78 ; precharges ub once disarmed (reset loop, 3rd device): sets the pulse's fall
XMunb1 ub ref um vss sky130_fd_pr__nfet_01v8 w=0.63 l=0.15 ad=0.1827 as=0.1827 pd=1.84 ps=1.84 ; evaluates ub on ref rising; clock on the top device keeps the um charge share small
XMunb2 um ua vss vss sky130_fd_pr__nfet_01v8 w=0.63 l=0.15 ad=0.1827 as=0.1827 pd=1.84 ps=1.84 ; evaluates only while armed
XMutgn ut vdd ub vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; always-on TG, up path: matches the upb path's extra inverter (2x, to drive the 4x output stage)
XMutgp ut vss ub vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 ; always-on TG, pfet half (2x, to drive the 4x output stage)
XMuop up ut vdd vdd sky130_fd_pr__pfet_01v8 w=6.72 l=0.15 ad=1.949 as=1.949 pd=14.02 ps=14.02 ; up driver: CP_F switch gate (pfet W = 10 um, ~10.5 fF)
XMuon up ut vss vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 ; up driver: CP_F switch gate (pfet W = 10 um, ~10.5 fF)
XMuxp ux ub vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 ; upb path stage 1 of 2, small: light load on ub (2x, to drive the 4x output stage)
XMuxn ux ub vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; upb path stage 1 of 2, small: light load on ub (2x, to drive the 4x output stage)
XMuobp upb ux vdd vdd sky130_fd_pr__pfet_01v8 w=6.72 l=0.15 ad=1.949 as=1.949 pd=14.02 ps=14.02 ; upb driver: CP_F switch gate (pfet W = 10 um, ~10.5 fF)
XMuobn upb ux vss vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 ; upb driver: CP_F switch gate (pfet W = 10 um, ~10.5 fF)
* ---- dn half, clocked by fb: da arms, db is the precharged node, dn = not db ----
XMdpa2 ds2 rst vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; arm stack 1/2: open during reset (and while en is low), so no fight with the rst pull-down; min W, arming has half a period
XMdpa3 da fb ds2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; arm stack 2/2: re-arms only while fb is low, so a fb still high after reset cannot set again
XMdna1 da rst vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; reset disarms da (reset loop, 2nd device)
XMdpb db da vdd vdd sky130_fd_pr__pfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78 ; precharges db once disarmed (reset loop, 3rd device): sets the pulse's fall
XMdnb1 db fb dm vss sky130_fd_pr__nfet_01v8 w=0.63 l=0.15 ad=0.1827 as=0.1827 pd=1.84 ps=1.84 ; evaluates db on fb rising; clock on the top device keeps the dm charge share small
XMdnb2 dm da vss vss sky130_fd_pr__nfet_01v8 w=0.63 l=0.15 ad=0.1827 as=0.1827 pd=1.84 ps=1.84 ; evaluates only while armed
XMdtgn dt vdd db vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; always-on TG, dn path: matches the dnb path's extra inverter (2x, to drive the 4x output stage)
XMdtgp dt vss db vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 ; always-on TG, pfet half (2x, to drive the 4x output stage)
XMdop dn dt vdd vdd sky130_fd_pr__pfet_01v8 w=6.72 l=0.15 ad=1.949 as=1.949 pd=14.02 ps=14.02 ; dn driver: CP_F switch gate (nfet W = 2.6 um, ~3.3 fF)
XMdon dn dt vss vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 ; dn driver: CP_F switch gate (nfet W = 2.6 um, ~3.3 fF)
XMdxp dx db vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 ; dnb path stage 1 of 2, small: light load on db (2x, to drive the 4x output stage)
XMdxn dx db vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; dnb path stage 1 of 2, small: light load on db (2x, to drive the 4x output stage)
XMdobp dnb dx vdd vdd sky130_fd_pr__pfet_01v8 w=6.72 l=0.15 ad=1.949 as=1.949 pd=14.02 ps=14.02 ; dnb driver: CP_F switch gate (nfet W = 2.6 um, ~3.3 fF)
XMdobn dnb dx vss vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 ; dnb driver: CP_F switch gate (nfet W = 2.6 um, ~3.3 fF)
* ---- reset: rst = not(en and (ub or db)), high once both halves have evaluated; pull-up split in two
* series branches of swapped order so ub and db see the same load (no built-in offset) ----
XMrp1 rs1 ub vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; NOR pull-up, branch 1 top
XMrp2 rst db rs1 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; NOR pull-up, branch 1 bottom
XMrp3 rs2 db vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; NOR pull-up, branch 2 top (order swapped)
XMrp4 rst ub rs2 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; NOR pull-up, branch 2 bottom
XMrpe rst en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; en low holds rst high: both halves disarmed at once
XMrn1 rst ub rsn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; NOR pull-down: rst ends when up half precharges
XMrn2 rst db rsn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; NOR pull-down: rst ends when dn half precharges
XMrne rsn en vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; foot: opens the pull-down while en is low (no fight with rpe)
Cw_rst rst vss 1.5f ; est. wire: reset line across both halves, ~15 um
.ends rq_pfd_f
