*------------------------------------------------------------------------------
* rq_line.spice  banded current-starved delay line
*------------------------------------------------------------------------------
* Junction areas from W and a 0.29 um diffusion extension: ad = as = 0.29 W, pd = ps = 2 (W + 0.29).

.subckt rq_line_stg vdd vss vctl vctlp band0 band1 in out
* inverter 1: in -> mid
XMns1 sn1 vctl vss vss sky130_fd_pr__nfet_01v8 w=17.6 l=0.85 ad=5.104 as=5.104 pd=35.78 ps=35.78 ; 15 um2: duty mismatch; svt: vctl leakage; W sets each band's top, 1.26x for the drawn wiring
XMnb1 sn1 vdd vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; bypass: sets the slow end and the Kdl peak; MNs/MNb against rq_bias places v_g
XMnw1 mid in sn1 vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; switch wide enough that MNs, not it, limits at v_g
XMpw1 mid in sp1 vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMps1 sp1 vctlp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=30.4 l=0.85 ad=8.816 as=8.816 pd=61.38 ps=61.38 ; lvt: svt |Vt| near 1.05 V at this L
XC100 mid cb10 sky130_fd_pr__cap_mim_m3_1 w=2.9 l=2.9 ; band0 unit, about 21 fF: band steps near 1.6, so bands overlap at ss, -40 C
XMsw10 cb10 band0 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XC110 mid cb11 sky130_fd_pr__cap_mim_m3_1 w=3.3 l=3.3 ; band1 pair, about 53 fF: band 3 at 0.55 V below 400 MHz at ff_cold
XC111 mid cb11 sky130_fd_pr__cap_mim_m3_1 w=3.3 l=3.3
XMsw11 cb11 band1 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* inverter 2: mid -> out
XMns2 sn2 vctl vss vss sky130_fd_pr__nfet_01v8 w=17.6 l=0.85 ad=5.104 as=5.104 pd=35.78 ps=35.78
XMnb2 sn2 vdd vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMnw2 out mid sn2 vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMpw2 out mid sp2 vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMps2 sp2 vctlp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=30.4 l=0.85 ad=8.816 as=8.816 pd=61.38 ps=61.38
XC200 out cb20 sky130_fd_pr__cap_mim_m3_1 w=2.9 l=2.9
XMsw20 cb20 band0 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XC210 out cb21 sky130_fd_pr__cap_mim_m3_1 w=3.3 l=3.3
XC211 out cb21 sky130_fd_pr__cap_mim_m3_1 w=3.3 l=3.3
XMsw21 cb21 band1 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* dummy tap-buffer input on mid
XMdln dly mid vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 ; = rq_line_tap input: equal loads on mid and out keep the duty
XMdlp dly mid vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
.ends rq_line_stg

.subckt rq_line_tap vdd vss in out
* first inverter: skewed strong-n, its fall turns on the large output pfet
XMn1 mid in vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 ; gate about 12 fF with Miller: the tap's only load besides the next stage
XMp1 mid in vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58

* second inverter: 80 fF of lane load
XMn2 out mid vss vss sky130_fd_pr__nfet_01v8 w=6.5 l=0.15 ad=1.885 as=1.885 pd=13.58 ps=13.58 ; 72..74 ps fall at the taps, tt
XMp2 out mid vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; 74..76 ps rise at the taps, tt
.ends rq_line_tap

.subckt rq_line vdd vss pre vctl band0 band1 clk0 clk90 clk180 clk270 clk360
* vctlp replica
XMnr vctlp vctl vss vss sky130_fd_pr__nfet_01v8 w=12.32 l=0.85 ad=3.5728 as=3.5728 pd=25.22 ps=25.22 ; 0.7 of MNs: 14 MPs gates (7 stages) against 10 before, so the vctlp pole stays at 65..170 MHz
XMnrb vctlp vdd vss vss sky130_fd_pr__nfet_01v8 w=1.05 l=1 ad=0.3045 as=0.3045 pd=2.68 ps=2.68 ; 0.7 of MNb
XMpr vctlp vctlp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=21.3 l=0.85 ad=6.177 as=6.177 pd=43.18 ps=43.18 ; 0.7 of MPs

* stages, a dummy at each end
XSL vdd vss vctl vctlp band0 band1 vss dml rq_line_stg ; dummy: input held low, S0 keeps the neighbours of every stage
XS0 vdd vss vctl vctlp band0 band1 pre t0 rq_line_stg
XS1 vdd vss vctl vctlp band0 band1 t0 t90 rq_line_stg
XS2 vdd vss vctl vctlp band0 band1 t90 t180 rq_line_stg
XS3 vdd vss vctl vctlp band0 band1 t180 t270 rq_line_stg
XS4 vdd vss vctl vctlp band0 band1 t270 t360 rq_line_stg
XSR vdd vss vctl vctlp band0 band1 t360 dmr rq_line_stg ; dummy: t360 sees the load of every tap

* tap buffers
XT0 vdd vss t0 clk0 rq_line_tap
XT1 vdd vss t90 clk90 rq_line_tap
XT2 vdd vss t180 clk180 rq_line_tap
XT3 vdd vss t270 clk270 rq_line_tap
XT4 vdd vss t360 clk360 rq_line_tap
XTL vdd vss vss dtl rq_line_tap ; dummy in each dummy stage, input held low
XTR vdd vss vss dtr rq_line_tap
.ends rq_line
