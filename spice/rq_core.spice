* rq_core: the redquad-dll analog core, joining the twelve leaf blocks (not a listed cell).
* Benches .include this file; the leaf blocks come from $SIGNOFF_NETLIST.
*
* clk_in -> INBUF (duty adjuster) -pre-> LINE (S0 to S4, five matched tap buffers) -> clk0..clk360.
* clk0/clk360 -> PFD_F -> CP_F and PFD_C -> LOCKCTL -> CP_C, both into C_LOOP on vctl.
* pre (INBUF ahead of S0) -> DIV8 -> clk_ctl for the logic; RETIME reads the taps for the logic.
*
* Ports: supplies; clk_in; the logic's controls (rstb ... clr); the four lane clocks; the logic's
* inputs (clk_ctl ... cact_dn).
.subckt rq_core vdd vss clk_in rstb preset pfd_req coarse_en band0 band1 thr0 thr1 dcc_en clr
+ clk0 clk90 clk180 clk270 clk_ctl late harm0 harm1 cact_up cact_dn inwin
Xbias vdd vss ib_cpf ib_cpc ib_lck ib_dcd v_hi v_g rq_bias
Xinb  vdd vss clk_in vduty pre rq_inbuf
Xline vdd vss pre vctl band0 band1 clk0 clk90 clk180 clk270 clk360 rq_line
* fine loop
Xpf  vdd vss clk0 clk360 pfd_en up upb dn dnb rq_pfd_f
Xcf  vdd vss up upb dn dnb vctl band0 band1 ib_cpf rq_cp_f
* coarse loop: PFD_C hands LOCKCTL only the non-overlapping parts (R1)
Xpc  vdd vss clk0 clk360 pfd_en upx dnx rq_pfd_c
Xlc  vdd vss upx dnx thr0 thr1 upc dnc ib_lck rq_lockctl
Xcc  vdd vss upc dnc vctl band0 band1 ib_cpc coarse_en rq_cp_c
Xlf  vdd vss vctl preset v_g rq_lf ; preset to the guard voltage
* duty loop on the four lane clocks
Xdcd vdd vss clk0 clk90 clk180 clk270 dcc_en vduty ib_dcd rq_dcd
* logic clock from INBUF ahead of S0, so it runs whatever vctl does
Xdiv vdd vss pre rstb clk_ctl rq_div8
Xrt  vdd vss clk0 clk90 clk180 clk270 clk360 upc dnc clr pfd_req pfd_en late harm0 harm1
+ inwin cact_up cact_dn rq_retime
* Matching dummies: every tap output sees the same load. clk0 and clk360 each drive one PFD_F and
* one PFD_C input; clk90, clk180 and clk270 get the same from two disabled PFD pairs. clk360 gets
* a lane's load (four sampler gates and 60 fF of wire) and a DCD input's dummy, as the lanes and the
* DCD load clk0 to clk270.
Xpf_d1 vdd vss clk90 clk180 vss nc_u1 nc_ub1 nc_d1 nc_db1 rq_pfd_f
Xpf_d2 vdd vss clk270 vss vss nc_u2 nc_ub2 nc_d2 nc_db2 rq_pfd_f
Xpc_d1 vdd vss clk90 clk180 vss nc_x1 nc_y1 rq_pfd_c
Xpc_d2 vdd vss clk270 vss vss nc_x2 nc_y2 rq_pfd_c
Xsmp_d vdd vss clk360 rq_sampler_load
Cw_clk360 clk360 vss 60f ; est. wire: the lane wire that clk0..clk270 carry, matched
* a DCD input is one 0.42/0.15 nfet and one 0.84/0.15 pfet gate (rq_dcd): the same on clk360
XDd_n nc_dd clk360 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDd_p nc_dd clk360 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends rq_core

* rq_sampler_load: four lane-sampler gates of about 5 fF each, as the lanes present them:
* inverters of W 1/2 um at minimum length (about 4.5 fF of gate each with overlap).
.subckt rq_sampler_load vdd vss in
XN1 o1 in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP1 o1 in vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XN2 o2 in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP2 o2 in vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XN3 o3 in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP3 o3 in vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XN4 o4 in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP4 o4 in vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends rq_sampler_load
