* rq_lockctl: lock control circuit of the dual-pump DLL: per direction four inverters and two NANDs.
* Ports: vdd vss upx dnx thr0 thr1 upc dnc ib. ib: 10 uA into the port, taken by a diode nfet (vbn).
* upc = AND(direct copy, delayed copy) of upx: high only for the part of the pulse that outlasts Td;
* dnc likewise from dnx. Threshold code t = 2 thr1 + thr0.
*
* Inverters 1, 2 give the direct copy; inverters 3, 4 the delayed copy. Inverter 3's pull-down goes
* through either the code-0 switch (code0 = NOR(thr0, thr1): unstarved, Td set by the chain alone) or
* starving mirrors of vbn: A (always), B (thr0 = 0), C (thr1 = 0); code 3 leaves A alone. Inverter 1
* carries an always-on copy of the code-0 switch, so both paths match at code 0. NAND 1 ANDs the
* copies; NAND 2 (second input tied high) drives upc. The critical nfets are lvt (speed, and none of
* them touches vctl). In lock upx and dnx stay low and nothing here switches; the static draw is ib.
* Loads: upc and dnc drive CP_C's switch gates (about 20 fF) and the retime catcher.
*
* First-cut figures, benches/r1_coarse_quiet.py (schematic; Td = least error, ps, that puts a pulse
* above vdd/2 on upc / dnc, through PFD_C and LOCKCTL with 20 fF + catcher loads, 600 MHz):
*   code      0        1        2        3
*   tt      68/71    78/80    84/87    89/92
*   ss_hot  87/90   99/102  105/107  109/112
*   ff_cold 52/53    60/62    65/67    70/72
*   no pulse at zero error in 20 cycles for any code at any of the three corners.
* Below about 50 to 70 ps a pulse does not reach vdd/2 through PFD_C, four gates and 20 fF, so the
* codes do not reach the plan's 20/40/60/80 ps. Supply power in lock: 18 uW tt (the 10 uA of ib).
.subckt rq_lockctl vdd vss upx dnx thr0 thr1 upc dnc ib
* ---- bias: ib (10 uA in) into a diode nfet; its gate (the ib node) is vbn for every starver ----
XMbd ib ib vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; diode nfet: takes ib, 10 uA; long L gives a high vbn, so short narrow starvers carry tens of uA with small junctions
XMc0p thr0b thr0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; thr0b = not thr0
XMc0n thr0b thr0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; thr0b = not thr0
XMc1p thr1b thr1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; thr1b = not thr1
XMc1n thr1b thr1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; thr1b = not thr1
XMc2p1 c2m thr0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; code0 = NOR(thr0, thr1): pull-up 1/2
XMc2p2 code0 thr1 c2m vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; code0 NOR pull-up 2/2
XMc2n1 code0 thr0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; code0 NOR pull-down
XMc2n2 code0 thr1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; code0 NOR pull-down
* ---- upc: direct copy u2 (inverters 1, 2) and delayed copy ud (inverters 3, 4);
* inverter 3's pull-down is starved by the code; upc = AND(u2, ud) by NAND 1 and NAND 2 ----
XMui1p u1 upx vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 ; inverter 1 (direct copy) pull-up
XMui1n u1 upx us1 vss sky130_fd_pr__nfet_01v8_lvt w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 ; inverter 1 pull-down
XMui1a us1 vdd vss vss sky130_fd_pr__nfet_01v8_lvt w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 ; always on: copies inverter 3's code-0 switch, so both paths match at code 0
XMui2p u2 u1 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; inverter 2 (direct copy)
XMui2n u2 u1 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; inverter 2 (direct copy)
XMui3p u3 upx vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 ; inverter 3 (delayed copy) pull-up: quick recovery
XMui3n u3 upx us3 vss sky130_fd_pr__nfet_01v8_lvt w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 ; inverter 3 pull-down: its fall is the delayed copy's rise
XMui3a us3 code0 vss vss sky130_fd_pr__nfet_01v8_lvt w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 ; code 0 switch: with thr0 = thr1 = 0 inverter 3 is not starved
XMui3s us3 ib vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; starver A, on at every code: alone it sets code 3 (narrow, short: small junction on s3, so little charge sharing)
XMui3t us3 ib usB vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; starver B, on while thr0 = 0: with A it sets code 2
XMui3u usB thr0b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; starver B's switch
XMui3v us3 ib usC vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.5 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 ; starver C, on while thr1 = 0: with A it sets code 1
XMui3w usC thr1b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; starver C's switch
XMui4p ud u3 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; inverter 4 (delayed copy), as inverter 2
XMui4n ud u3 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; inverter 4 (delayed copy), as inverter 2
XMua1p un u2 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; NAND 1 pull-up
XMua2p un ud vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; NAND 1 pull-up
XMua1n un ud uam vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; NAND 1 series pull-down, delayed copy (last to rise) on top
XMua2n uam u2 vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; NAND 1 series pull-down
XMub1p upc un vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 ; NAND 2 pull-up: drives upc (CP_C switch gates ~20 fF, a catcher)
XMub2p upc vdd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; NAND 2 second input tied high: its pull-up is off
XMub1n upc un ubm vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; NAND 2 series pull-down, n1 input
XMub2n ubm vdd vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; NAND 2 series pull-down, second input tied high
* ---- dnc: direct copy d2 (inverters 1, 2) and delayed copy dd (inverters 3, 4);
* inverter 3's pull-down is starved by the code; dnc = AND(d2, dd) by NAND 1 and NAND 2 ----
XMdi1p d1 dnx vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 ; inverter 1 (direct copy) pull-up
XMdi1n d1 dnx ds1 vss sky130_fd_pr__nfet_01v8_lvt w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 ; inverter 1 pull-down
XMdi1a ds1 vdd vss vss sky130_fd_pr__nfet_01v8_lvt w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 ; always on: copies inverter 3's code-0 switch, so both paths match at code 0
XMdi2p d2 d1 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; inverter 2 (direct copy)
XMdi2n d2 d1 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; inverter 2 (direct copy)
XMdi3p d3 dnx vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 ; inverter 3 (delayed copy) pull-up: quick recovery
XMdi3n d3 dnx ds3 vss sky130_fd_pr__nfet_01v8_lvt w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 ; inverter 3 pull-down: its fall is the delayed copy's rise
XMdi3a ds3 code0 vss vss sky130_fd_pr__nfet_01v8_lvt w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 ; code 0 switch: with thr0 = thr1 = 0 inverter 3 is not starved
XMdi3s ds3 ib vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; starver A, on at every code: alone it sets code 3 (narrow, short: small junction on s3, so little charge sharing)
XMdi3t ds3 ib dsB vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; starver B, on while thr0 = 0: with A it sets code 2
XMdi3u dsB thr0b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; starver B's switch
XMdi3v ds3 ib dsC vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.5 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 ; starver C, on while thr1 = 0: with A it sets code 1
XMdi3w dsC thr1b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; starver C's switch
XMdi4p dd d3 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; inverter 4 (delayed copy), as inverter 2
XMdi4n dd d3 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; inverter 4 (delayed copy), as inverter 2
XMda1p dn d2 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; NAND 1 pull-up
XMda2p dn dd vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; NAND 1 pull-up
XMda1n dn dd dam vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; NAND 1 series pull-down, delayed copy (last to rise) on top
XMda2n dam d2 vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; NAND 1 series pull-down
XMdb1p dnc dn vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 ; NAND 2 pull-up: drives dnc (CP_C switch gates ~20 fF, a catcher)
XMdb2p dnc vdd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; NAND 2 second input tied high: its pull-up is off
XMdb1n dnc dn dbm vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; NAND 2 series pull-down, n1 input
XMdb2n dbm vdd vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; NAND 2 series pull-down, second input tied high
Cw_ib ib vss 2f ; est. wire: vbn line to both directions' starvers, ~20 um
Cw_code0 code0 vss 1f ; est. wire: code line to both directions, ~10 um
Cw_thr0b thr0b vss 1f ; est. wire: code line to both directions, ~10 um
Cw_thr1b thr1b vss 1f ; est. wire: code line to both directions, ~10 um
Cw_upc upc vss 3f ; est. wire: upc to CP_C and the retime catcher, ~30 um
Cw_dnc dnc vss 3f ; est. wire: dnc to CP_C and the retime catcher, ~30 um
.ends rq_lockctl
