* rq_bias: constant-gm (beta-multiplier) reference on res_high_po, start-up leg,
* four 10 uA pfet mirror outputs and the v_hi driver (top of the control window).
* Ports: vdd vss ibp_cpf ibp_cpc ibp_lck ibp_dcd v_hi
*
* Core: M1 (diode, 4 units) and M2 (16 units, K = 4) with R in M2's source:
*   I = 2 / (kn' (W/L)_1 R^2) (1 - 1/sqrt K)^2, about 5 uA a branch at tt.
* Each ibp_* output is 2 pfet units of the core diode (5 uA -> 10 uA), L = 2 um for
* output resistance; Vsd,sat is about 0.3 V, so any port voltage up to vdd - 0.4 V keeps
* it saturated (the diode loads sit at 0.76..0.79 V).
* v_hi: a replica of the fine pump's up branch (source pfet at the pump's current
* density, its switch, L = 1 um) is loaded with 90 % of its saturation current, so
* its drain settles where the pump's up current has fallen to 90 %; a current-mirror
* OTA (pfet output, 16x mirror) buffers it onto a 2 pF hold cap. The output pfet
* sources up to about 160 uA while v_hi is pulled down, so 2 pF of loop capacitance is
* preset from 0 V to within 1 % of v_hi in 47..56 ns over the corners (schematic), while
* the static current of the buffer is 30 uA.
.subckt rq_bias vdd vss ibp_cpf ibp_cpc ibp_lck ibp_dcd v_hi

* ---- beta multiplier ----
* nfet unit W=1 L=2 (1.25 uA a unit at 5 uA/4): long L for mirror accuracy at ibp.
XM1  nb  nb  vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 m=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
* K = 4: M2 has 4x M1's W/L.
XM2  pg  nb  ns  vss sky130_fd_pr__nfet_01v8 w=1 l=2 m=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
* R about 14 kOhm (325 ohm/sq, w = 0.35, 14 um): sets I = 5 uA with kn'(W/L)_1.
XR1  ns  vss vss sky130_fd_pr__res_high_po w=0.35 l=14
* pfet mirror of the core, unit W=4 L=2 (5 uA a unit, Vsg about 1.0 V).
XMP1 nb  pg  vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 m=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP2 pg  pg  vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 m=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Cw_pg pg vss 5f ; est. wire (gate line to the four mirrors)
Cw_nb nb vss 5f ; est. wire

* ---- start-up ----
* MSU1a/b: weak always-on pull-up (two L = 10 um in series, about 0.1 uA) holds x high while
* nb = 0; MSU2 then pulls pg low, the pfets conduct and the core starts. Once nb is up,
* MSU3 (10x stronger) pulls x to vss and MSU2 turns off. Two L = 10 um devices, not one of
* L = 20 um: the kit's ss pfet model bin for L = 20 um fails its own parameter check (Pclm < 0).
XMSU1a xs vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMSU1b x  vss xs  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMSU3 x  nb  vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSU2 pg x   vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---- 10 uA outputs (2 units of MP2 each) ----
XMO1 ibp_cpf pg vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 m=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMO2 ibp_cpc pg vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 m=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMO3 ibp_lck pg vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 m=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMO4 ibp_dcd pg vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 m=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ---- v_hi target: replica of the fine pump's up branch ----
* MRN1 (1 nfet unit, 1.25 uA) feeds the replica diode MRPD; MRPS is its copy, at the
* fine pump's source density (pump: 5 uA in each W=4 L=1 unit at band 0 -> here
* 1.25 uA in W=1 L=1); MRSW is the up switch scaled to the same drop (pump W/L = 67
* at 120 uA -> W/L = 0.7 at 1.25 uA). MRN2 (W = 0.9 of a unit) loads vt with 90 %.
XMRN1 rpd nb  vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 m=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRPD rpd rpd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRPS rps rpd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRSW vt  vss rps vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.6 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMRN2 vt  nb  vss vss sky130_fd_pr__nfet_01v8 w=0.9 l=2 m=1 ad=0.261 as=0.261 pd=2.38 ps=2.38
* (no cap on vt: the replica charges it with only 10 % of its current, 0.12 uA)

* ---- v_hi buffer: current-mirror OTA with a pfet output ----
* Tail 8 units = 10 uA. Only the output node is high impedance (MPA is a diode),
* so the hold cap CH is the dominant pole. Static: I(MPO) = I(MNO) = 20 uA, so
* I(MA) = 20/16 = 1.25 uA and I(MB) = 8.75 uA; MB is 7x MA so both sit at the same
* current density (no systematic offset).
XMT  tl  nb  vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 m=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMA  da  vt   tl vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 m=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMB  vdd v_hi tl vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 m=7 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPA da  da  vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 m=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* output pfet, 16 units of MPA: sources up to 16 x 10 = 160 uA while v_hi is low.
XMPO v_hi da vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 m=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
* static sink, 16 units = 20 uA (also the most that v_hi sinks when pulled high); it sets
* the buffer's gm (16 x gm of MA at 20/16 uA), so the preset's small-signal time constant.
XMNO v_hi nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 m=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
* hold cap, 2 pF (31.5 um square): the dominant pole, and the first charge for preset.
XCH  v_hi vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
Cw_vhi v_hi vss 20f ; est. wire (v_hi to rq_lf)
.ends rq_bias
