*------------------------------------------------------------------------------
* rq_bias.spice  beta-multiplier bias, window top and guard voltage
*------------------------------------------------------------------------------
* Junction areas from W and a 0.29 um diffusion extension: ad = as = 0.29 W, pd = ps = 2 (W + 0.29).

.subckt rq_bias vdd vss ibp_cpf ibp_cpc ibp_lck ibp_dcd v_hi v_g

* ---- beta multiplier ----
* nfet unit W=1 L=2 (1.25 uA a unit at 5 uA/4): long L for mirror accuracy at ibp.
XM1  nb  nb  vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 mult=4 m=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
* K = 4: M2 has 4x M1's W/L.
XM2  pg  nb  ns  vss sky130_fd_pr__nfet_01v8 w=1 l=2 mult=16 m=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
* R about 14 kOhm (325 ohm/sq, w = 0.35, 14 um): sets I = 5 uA with kn'(W/L)_1.
XR1  ns  vss vss sky130_fd_pr__res_high_po w=0.35 l=14
* pfet mirror of the core, unit W=4 L=2 (5 uA a unit, Vsg about 1.0 V).
XMP1 nb  pg  vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 mult=1 m=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP2 pg  pg  vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 mult=1 m=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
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
XMO1 ibp_cpf pg vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 mult=2 m=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMO2 ibp_cpc pg vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 mult=2 m=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMO3 ibp_lck pg vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 mult=2 m=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMO4 ibp_dcd pg vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 mult=2 m=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ---- v_hi target: replica of the fine pump's up branch ----
* MRN1 (1 nfet unit, 1.25 uA) feeds the replica diode MRPD; MRPS is its copy, at the
* fine pump's source density (pump: 5 uA in each W=4 L=1 unit at band 0 -> here
* 1.25 uA in W=1 L=1); MRSW is the up switch scaled to the same drop (pump W/L = 67
* at 120 uA -> W/L = 0.7 at 1.25 uA). MRN2 (W = 0.9 of a unit) loads v_hi with 90 %.
XMRN1 rpd nb  vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 mult=1 m=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRPD rpd rpd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRPS rps rpd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRSW v_hi vss rps vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.6 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMRN2 v_hi nb  vss vss sky130_fd_pr__nfet_01v8 w=0.9 l=2 mult=1 m=1 ad=0.261 as=0.261 pd=2.38 ps=2.38
* no cap on v_hi: the replica charges it with only 10 % of its current, 0.12 uA

* ---- v_g: the line's half-gain point, from replicas of its n side ----
* v_g is where a starving nfet carries 3.35 times the current of a bypass nfet (W and L as in
* rq_line_stg, both scaled by 0.42/1.5). The ratio puts v_g a little past each band's half-gain
* point, which the drawn line's band overlap needs. Resize with rq_line_stg's MNs and MNb.
XMGB  gb   vdd  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; MNb replica, 0.42/1.5 of it
XMGP  gb   gb   vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMGQ  vgr  gb   vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMGS  vgr  vgr  vss vss sky130_fd_pr__nfet_01v8 w=1.47 l=0.85 ad=0.4263 as=0.4263 pd=3.52 ps=3.52 ; MNs replica at 1/3.35 of its share: sets v_g
Cw_vgr vgr vss 2f ; est. wire

* ---- v_g buffer: current-mirror OTA with a pfet output ----
* Tail 8 units = 10 uA. Only the output node is high impedance (MPA is a diode), so the hold
* cap CH is the dominant pole. Static I(MPO) = I(MNO) = 20 uA, so I(MA) = 1.25 uA and
* I(MB) = 8.75 uA: MB is 7x MA, both at one current density (no systematic offset).
XMT  tl  nb  vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 mult=8 m=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMA  da  vgr  tl vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 mult=1 m=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMB  vdd v_g  tl vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 mult=7 m=7 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPA da  da  vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 mult=1 m=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPO v_g da vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 mult=16 m=16 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; sources up to about 160 uA while v_g is pulled down (preset)
XMNO v_g nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 mult=16 m=16 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; static sink, 20 uA: sets the buffer's gm
XCH  v_g vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5 ; 2 pF: dominant pole, first charge for preset
Cw_vg v_g vss 20f ; est. wire (v_g to rq_lf)
.ends rq_bias
