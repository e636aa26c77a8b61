* rq_pfd_c: sequential PFD for the coarse path; hands on only the non-overlapping parts (R1).
* Ports: vdd vss ref fb en upx dnx. upx = UP and not DN, dnx = DN and not UP: a pulse handed on is about
* |error| wide and never the reset width. en low holds both flops reset (rst high).
*
* Flops: two hand-sized TSPC-type flops with D tied high (arm node a, precharged node b, q = not b).
* Reset: g = NAND(uq, dq); a two-stage skewed chain delays
* g's fall (reset start, weak minimum devices: >= 100 ps from both set to rst at ff_cold) and
* passes its rise quickly (reset end); rst = NAND(gd, en).
* Outputs: upx = AND3(ut, dqb, gd): ut = uq through an always-on TG and dqb = dq through an inverter,
* so at zero error UP's rise meets not-DN's fall and nothing passes; gd is low through the whole
* reset, so the trailing edges of the reset never pass. dnx likewise.
*
* First-cut figures (schematic; ngspice short runs in the worker's folder unless named), clocks
* through 100 ohm with 80 ps edges:
*   clock-to-Q ~78 ps tt; reset delay (both set to rst rise) 242 ps tt, 219 ps ff_cold (>= 100 ps);
*   whole reset loop (later clock edge to rst fall, the blind time) 677 ps at ss_hot, 700 MHz
*   (limit T/2 = 714 ps); zero error: upx, dnx stay below 0.02 V at every corner;
*   supply power at 600 MHz, zero error, driving rq_lockctl: 138 uW tt, 129 ss_hot, 150 ff_cold
*   (benches/r1_coarse_quiet.py; over the 0.1 mW budget).
* The coarse threshold Td is measured through PFD_C and LOCKCTL together: benches/r1_coarse_quiet.py.
.subckt rq_pfd_c vdd vss ref fb en upx dnx
* ---- UP flop, clocked by ref: TSPC-type with D tied high; ua arms, ub precharged, uq = UP ----
XMupa2 us2 rst vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; arm stack 1/2: open during reset, so no fight with the rst pull-down; min W, arming has half a period
XMupa3 ua ref us2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; arm stack 2/2: re-arms only while ref is low, so a ref still high after reset cannot set again
XMuna1 ua rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; reset (and en low) disarms ua
XMupb ub ua vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; precharges ub once disarmed: reset-to-Q
XMunb1 ub ref um vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; evaluates ub on ref rising: clock-to-Q
XMunb2 um ua vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; evaluates only while armed
XMuqp uq ub vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 ; uq = UP, static buffer of ub; drives the reset NAND, its output TG and its not-UP inverter
XMuqn uq ub vss vss sky130_fd_pr__nfet_01v8 w=0.63 l=0.15 ad=0.1827 as=0.1827 pd=1.84 ps=1.84 ; uq = UP, static buffer of ub; drives the reset NAND, its output TG and its not-UP inverter
* ---- DN flop, clocked by fb: TSPC-type with D tied high; da arms, db precharged, dq = DN ----
XMdpa2 ds2 rst vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; arm stack 1/2: open during reset, so no fight with the rst pull-down; min W, arming has half a period
XMdpa3 da fb ds2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; arm stack 2/2: re-arms only while fb is low, so a fb still high after reset cannot set again
XMdna1 da rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; reset (and en low) disarms da
XMdpb db da vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; precharges db once disarmed: reset-to-Q
XMdnb1 db fb dm vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; evaluates db on fb rising: clock-to-Q
XMdnb2 dm da vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; evaluates only while armed
XMdqp dq db vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 ; dq = DN, static buffer of db; drives the reset NAND, its output TG and its not-DN inverter
XMdqn dq db vss vss sky130_fd_pr__nfet_01v8 w=0.63 l=0.15 ad=0.1827 as=0.1827 pd=1.84 ps=1.84 ; dq = DN, static buffer of db; drives the reset NAND, its output TG and its not-DN inverter
* ---- outputs: upx = UP and not DN = AND(ut, dqb), dnx = AND(dt, uqb); ut = uq through an always-on
* TG, uqb = uq through an inverter, so at zero error the two AND inputs cross together (UP's
* rise meets not-DN's fall); the gate's own pulse filter (~20 ps) keeps that crossing quiet.
* gd, the delayed not-both-set, is low through the whole reset: the reset's trailing edges cannot pass ----
XMutn ut vdd uq vss sky130_fd_pr__nfet_01v8 w=0.63 l=0.15 ad=0.1827 as=0.1827 pd=1.84 ps=1.84 ; always-on TG: ut = uq delayed like uqb
XMutp ut vss uq vdd sky130_fd_pr__pfet_01v8 w=0.63 l=0.15 ad=0.1827 as=0.1827 pd=1.84 ps=1.84 ; TG pfet half
XMuip uqb uq vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; uqb = not uq, for the other output's AND
XMuin uqb uq vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; uqb = not uq, for the other output's AND
XMdtn dt vdd dq vss sky130_fd_pr__nfet_01v8 w=0.63 l=0.15 ad=0.1827 as=0.1827 pd=1.84 ps=1.84 ; always-on TG: dt = dq delayed like dqb
XMdtp dt vss dq vdd sky130_fd_pr__pfet_01v8 w=0.63 l=0.15 ad=0.1827 as=0.1827 pd=1.84 ps=1.84 ; TG pfet half
XMdip dqb dq vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; dqb = not dq, for the other output's AND
XMdin dqb dq vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; dqb = not dq, for the other output's AND
XMuap1 uan ut vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; upx NAND3 pull-up
XMuap2 uan dqb vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 ; upx NAND3 pull-up: ends the pulse when d sets; wide, so the pulse ends as fast as it starts
XMuap3 uan gd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; upx NAND3 pull-up, gd input
XMuan1 uan ut um1 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 ; upx NAND3 series pull-down, ut (rises to start the pulse) on top
XMuan2 um1 dqb um2 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 ; upx NAND3 series pull-down, dqb (falls to end it)
XMuan3 um2 gd vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 ; upx NAND3 foot: gd low blanks the reset; wide, steady during a pulse
XMuaop upx uan vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 ; upx driver: LOCKCTL's two input inverters
XMuaon upx uan vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 ; upx driver: LOCKCTL's two input inverters
XMdap1 dan dt vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; dnx NAND3 pull-up
XMdap2 dan uqb vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 ; dnx NAND3 pull-up: ends the pulse when u sets; wide, so the pulse ends as fast as it starts
XMdap3 dan gd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; dnx NAND3 pull-up, gd input
XMdan1 dan dt dm1 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 ; dnx NAND3 series pull-down, dt (rises to start the pulse) on top
XMdan2 dm1 uqb dm2 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 ; dnx NAND3 series pull-down, uqb (falls to end it)
XMdan3 dm2 gd vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 ; dnx NAND3 foot: gd low blanks the reset; wide, steady during a pulse
XMdaop dnx dan vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 ; dnx driver: LOCKCTL's two input inverters
XMdaon dnx dan vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 ; dnx driver: LOCKCTL's two input inverters
* ---- reset: g = NAND(UP, DN); a skewed chain delays g's fall (reset start) and passes its rise
* quickly (reset end); rst = NAND(g delayed, en), so en low holds both flops reset ----
XMgp1 g uq vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; AND (NAND half) pull-up
XMgp2 g dq vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; AND pull-up
XMgn1 g uq gm vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; AND series pull-down: g falls once both flops are set
XMgn2 gm dq vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; AND series pull-down
XMdlp1 dl1 g vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; delay stage 1: weak pfet, slow rise = reset delay (>= 100 ps at ff_cold)
XMdln1 dl1 g vss vss sky130_fd_pr__nfet_01v8 w=0.63 l=0.15 ad=0.1827 as=0.1827 pd=1.84 ps=1.84 ; delay stage 1: strong nfet, fast fall = quick reset release
XMdlp2 gd dl1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 ; delay stage 2: strong pfet, fast rise = quick reset release
XMdln2 gd dl1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; delay stage 2: weak nfet, slow fall = reset delay
XMrp1 rst gd vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; rst NAND pull-up: reset starts (both set, delayed)
XMrp2 rst en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; en low holds rst high
XMrn1 rst gd rm vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; rst NAND pull-down: reset ends
XMrn2 rm en vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; rst NAND pull-down, en foot
Cw_rst rst vss 1.5f ; est. wire: reset line across both flops, ~15 um
Cw_gd gd vss 1.5f ; est. wire: blanking line to both output gates and the reset NAND, ~15 um
.ends rq_pfd_c
