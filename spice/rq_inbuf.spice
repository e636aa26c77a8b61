*------------------------------------------------------------------------------
* rq_inbuf.spice  input buffer and duty adjuster
*------------------------------------------------------------------------------
* Junction areas from W and a 0.29 um diffusion extension: ad = as = 0.29 W, pd = ps = 2 (W + 0.29).

.subckt rq_inbuf vdd vss in vduty pre
* inverter A: in -> xa
XMna xa in vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; gate about 8 fF: 1 ps pole with the 100 ohm source
XMpa xa in vdd vdd sky130_fd_pr__pfet_01v8 w=3.5 l=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58

* inverter B: xa -> xb
XMnb xb xa vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMpb xb xa vdd vdd sky130_fd_pr__pfet_01v8 w=3.5 l=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58

* duty adjuster D: xb -> yd, higher vduty = longer high time at pre
XMnds dsn vduty vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMndb dsn vdd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.0 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; bypass: L 0.8 left ff_cold at -8.0 %, L 1.2 lost edges at ss_hot
XMndw yd xb dsn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMpdw yd xb dsp vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMpds dsp vduty vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4.5 l=0.5 ad=1.305 as=1.305 pd=9.58 ps=9.58 ; lvt: both sides conduct alike at vduty = vdd/2
XMpdb dsp vss vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; keeps the edge alive with vduty at a rail
XCd yd vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2 ; about 9 fF: sets the adjuster's ramp

* restoring inverter E: yd -> pre
XMne pre yd vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; drives rq_line's S0, rq_div8 and the wire on pre
XMpe pre yd vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58

Cw_pre pre vss 10f ; est. wire (to S0 and rq_div8)
.ends rq_inbuf
