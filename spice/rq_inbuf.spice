*------------------------------------------------------------------------------
* rq_inbuf.spice  input buffer, duty adjuster and stage S0
*------------------------------------------------------------------------------
* rq_inbuf_stg is rq_line_stg line for line (sizes and their reasons in rq_line.spice).
* Junction areas from W and a 0.29 um diffusion extension: ad = as = 0.29 W, pd = ps = 2 (W + 0.29).

.subckt rq_inbuf_stg vdd vss vctl vctlp band0 band1 in out
* inverter 1: in -> mid
XMns1 sn1 vctl vss vss sky130_fd_pr__nfet_01v8 w=14 l=0.85 ad=4.06 as=4.06 pd=28.58 ps=28.58
XMnb1 sn1 vdd vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMnw1 mid in sn1 vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMpw1 mid in sp1 vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMps1 sp1 vctlp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=0.85 ad=6.96 as=6.96 pd=48.58 ps=48.58
XC100 mid cb10 sky130_fd_pr__cap_mim_m3_1 w=2.9 l=2.9
XMsw10 cb10 band0 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XC110 mid cb11 sky130_fd_pr__cap_mim_m3_1 w=3.3 l=3.3
XC111 mid cb11 sky130_fd_pr__cap_mim_m3_1 w=3.3 l=3.3
XMsw11 cb11 band1 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Cw_mid mid vss 8f
Cw_cb10 cb10 vss 0.5f
Cw_cb11 cb11 vss 1f

* inverter 2: mid -> out
XMns2 sn2 vctl vss vss sky130_fd_pr__nfet_01v8 w=14 l=0.85 ad=4.06 as=4.06 pd=28.58 ps=28.58
XMnb2 sn2 vdd vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMnw2 out mid sn2 vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMpw2 out mid sp2 vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMps2 sp2 vctlp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=0.85 ad=6.96 as=6.96 pd=48.58 ps=48.58
XC200 out cb20 sky130_fd_pr__cap_mim_m3_1 w=2.9 l=2.9
XMsw20 cb20 band0 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XC210 out cb21 sky130_fd_pr__cap_mim_m3_1 w=3.3 l=3.3
XC211 out cb21 sky130_fd_pr__cap_mim_m3_1 w=3.3 l=3.3
XMsw21 cb21 band1 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Cw_out out vss 8f
Cw_cb20 cb20 vss 0.5f
Cw_cb21 cb21 vss 1f

* dummy tap-buffer input on mid
XMdln dly mid vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
XMdlp dly mid vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
.ends rq_inbuf_stg

.subckt rq_inbuf vdd vss in vduty vctl band0 band1 pre out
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
XMne pre yd vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; drives S0, rq_div8 and the wire on pre
XMpe pre yd vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58

* S0's vctlp replica
XMnr vctlp vctl vss vss sky130_fd_pr__nfet_01v8 w=1.4 l=0.85 ad=0.406 as=0.406 pd=3.38 ps=3.38 ; 1/10 of MNs: rq_line's current density, two MPs gates to drive
XMnrb vctlp vdd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2.8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; 1/10 of MNb by length: W is at its minimum
XMpr vctlp vctlp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.4 l=0.85 ad=0.696 as=0.696 pd=5.38 ps=5.38 ; 1/10 of MPs

* S0: t0
XS0 vdd vss vctl vctlp band0 band1 pre out rq_inbuf_stg
Cw_pre pre vss 10f ; est. wire (to S0 and rq_div8)
.ends rq_inbuf
