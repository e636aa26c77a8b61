* rq_dcd: duty-cycle detector of the duty loop (redquad-dll, first cut)
* Ports (doc/design.md): vdd vss c0 c90 c180 c270 dcc_en vduty ib
* Four equal pumps, one per tap output, into one cap_mim_m3_1 integrator on vduty. Each pump sinks
* its current while its clock is high and sources it while the clock is low, so vduty FALLS while the
* four taps' mean duty is above 50 % (design.md: a higher vduty lengthens the high time at INBUF).
* Each pump is a stack: current source at the rail, clock switch, cascode to vduty. The cascode keeps
* the switched nodes off vduty, so the charge that each switching moves through the output (the source's
* channel and junction charge as its drain collapses and recovers) depends on the bias voltages only,
* not on vduty: it gives a constant offset, which the up-source size (8.6/0.42) balances against the down
* side (offset within +-0.35 % at mid-supply over tt and the process corners, scratch runs).
* Each clock drives its two switches directly (one 0.42 nfet, one 0.84 pfet gate, about 2 fF a tap).
* Schematic, scratch runs at 600 MHz (taps through 100 ohm, 80 ps edges, 80 fF; vduty held by a source):
* offset within +-0.5 % duty for vduty 0.6 to 1.2 V at tt, ss and ff (outside it the cascodes run out
* of headroom); closed around a behavioural INBUF of 20 or 43 %/V from a 45 or 55 % input, the duty
* settles within 0.1 % in <= 100 cycles; 130 uW at tt (supply only; ib comes from rq_bias).
* ib: 10 uA into the port (rq_bias's pfet mirror), taken by a diode-connected nfet; mirrored 1.5:1.
* dcc_en low: the pumps' cascodes are cut off, and vduty is held at mid-supply by a res_high_po divider
* (switched out while dcc_en is high, so it draws nothing then).

.subckt rq_dcd vdd vss c0 c90 c180 c270 dcc_en vduty ib

* ---- enable ----
XME1n enb dcc_en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; enb = !dcc_en
XME1p enb dcc_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XME2n en enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; en = dcc_en, buffered
XME2p en enb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* ---- bias: 10 uA in; 15 uA per pump source; cascode gates ----
* The bias stays up while dcc_en is low (about 33 uA with ib); only the cascode gates are switched
* off, so the pumps restart balanced when dcc_en rises (gating the cascode-bias legs too was tried: the
* two legs restart at different rates and vduty dropped 0.35 V in the first 5 ns). The reference diodes are stacked exactly like a pump (source, always-on
* dummy switch, cascode), so each mirror copies its current at the pumps' drain voltages.
XMNB xb ib vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; n reference: takes ib (10 uA); gate on the top of its stack (cascoded diode)
XMNBS yb vdd xb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; dummy of a down switch (always on)
XMNBC ib vcnb yb vss sky130_fd_pr__nfet_01v8 w=1.33 l=0.5 ad=0.3857 as=0.3857 pd=3.24 ps=3.24 ; cascode, 2/3 of a pump's (10 of 15 uA)
XMNR xr ib vss vss sky130_fd_pr__nfet_01v8 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; 15 uA leg into the p reference, stacked as a down pump
XMNRS yr vdd xr vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; dummy switch
XMNRC pg vcnb yr vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; cascode
XMPD xpd pg vdd vdd sky130_fd_pr__pfet_01v8 w=8.6 l=0.42 ad=2.494 as=2.494 pd=17.78 ps=17.78 ; p reference: bias of the up sources, stacked as an up pump
XMPDS ypd vss xpd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; dummy of an up switch (always on)
XMPDC pg vcpb ypd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; cascode; gate of MPD on the bottom of its stack
XMPCB vcnb vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; ~8 uA into the down-cascode bias diode (no loop through pg: no zero-current state)
XMNCB vcnb vcnb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; small-W/L diode: vcnb = cascode Vgs + ~0.35 V of headroom
XMNCP vcpb vdd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; ~10 uA out of the up-cascode bias diode
XMPCP vcpb vcpb vdd vdd sky130_fd_pr__pfet_01v8 w=0.6 l=1.5 ad=0.174 as=0.174 pd=1.78 ps=1.78 ; small-W/L diode: vcpb = vdd - (cascode Vsg + ~0.35 V)
Cw_ib ib vss 5f ; est. wire, bias to four pumps
XCBN ib vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 ; bias bypass (~200 fF): steadies the sources' gates
Cw_pg pg vss 5f ; est. wire, bias to four pumps
XCBP pg vdd sky130_fd_pr__cap_mim_m3_1 w=10 l=10 ; bias bypass (~200 fF)
XCBCN vcnb vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7 ; cascode bias bypass (~100 fF)
XCBCP vcpb vdd sky130_fd_pr__cap_mim_m3_1 w=7 l=7 ; cascode bias bypass (~100 fF)
* enable: cascode gates follow their bias while dcc_en is high, else they cut the pumps off
XMECNn vcnb en vcn vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; vcn = vcnb while enabled
XMECNp vcnb enb vcn vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMNOF vcn enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; disabled: down cascodes off
XMECPn vcpb en vcp vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; vcp = vcpb while enabled
XMECPp vcpb enb vcp vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMPOF vcp en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; disabled: up cascodes off
Cw_vcn vcn vss 3f ; est. wire
Cw_vcp vcp vss 3f ; est. wire

* ---- four equal pumps: rail source, switch, cascode to the output ----
* The cascode holds the switched nodes away from vduty: the charge each switching moves through
* the output depends on the bias voltages only, not on vduty, so it cannot bend the offset with vduty.
XMIN0 xn0 ib vss vss sky130_fd_pr__nfet_01v8 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; pump 0: down source, 15 uA
XMSN0 yn0 c0 xn0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; down switch, on while c0 high
XMCN0 vduty vcn yn0 vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; down cascode
XMIP0 xp0 pg vdd vdd sky130_fd_pr__pfet_01v8 w=8.6 l=0.42 ad=2.494 as=2.494 pd=17.78 ps=17.78 ; up source, 15 uA
XMSP0 yp0 c0 xp0 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; up switch, on while c0 low
XMCP0 vduty vcp yp0 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; up cascode
XMIN1 xn1 ib vss vss sky130_fd_pr__nfet_01v8 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; pump 1: down source, 15 uA
XMSN1 yn1 c90 xn1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; down switch, on while c90 high
XMCN1 vduty vcn yn1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; down cascode
XMIP1 xp1 pg vdd vdd sky130_fd_pr__pfet_01v8 w=8.6 l=0.42 ad=2.494 as=2.494 pd=17.78 ps=17.78 ; up source, 15 uA
XMSP1 yp1 c90 xp1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; up switch, on while c90 low
XMCP1 vduty vcp yp1 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; up cascode
XMIN2 xn2 ib vss vss sky130_fd_pr__nfet_01v8 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; pump 2: down source, 15 uA
XMSN2 yn2 c180 xn2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; down switch, on while c180 high
XMCN2 vduty vcn yn2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; down cascode
XMIP2 xp2 pg vdd vdd sky130_fd_pr__pfet_01v8 w=8.6 l=0.42 ad=2.494 as=2.494 pd=17.78 ps=17.78 ; up source, 15 uA
XMSP2 yp2 c180 xp2 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; up switch, on while c180 low
XMCP2 vduty vcp yp2 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; up cascode
XMIN3 xn3 ib vss vss sky130_fd_pr__nfet_01v8 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; pump 3: down source, 15 uA
XMSN3 yn3 c270 xn3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; down switch, on while c270 high
XMCN3 vduty vcn yn3 vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; down cascode
XMIP3 xp3 pg vdd vdd sky130_fd_pr__pfet_01v8 w=8.6 l=0.42 ad=2.494 as=2.494 pd=17.78 ps=17.78 ; up source, 15 uA
XMSP3 yp3 c270 xp3 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; up switch, on while c270 low
XMCP3 vduty vcp yp3 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; up cascode

* ---- integrator: 1 pF MIM ----
XCI vduty vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22 ; integrator, ~1 pF (2 fF/um2)
Cw_vduty vduty vss 10f ; est. wire to INBUF

* ---- hold at mid-supply while dcc_en is low ----
XMPRH rt en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; divider top switch, on while disabled
XR1 rt mid vss sky130_fd_pr__res_high_po w=0.35 l=160 ; 150 kOhm
XR2 mid rb vss sky130_fd_pr__res_high_po w=0.35 l=160 ; 150 kOhm (6 uA while disabled)
XMNRH rb enb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; divider bottom switch, on while disabled
XMHMn mid enb vduty vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; connects vduty to mid-supply while disabled
XMHMp mid en vduty vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends rq_dcd
