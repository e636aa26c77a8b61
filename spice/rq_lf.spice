* rq_lf: loop filter of the DLL: one MIM loop capacitor and the preset switch.
* Ports: vdd vss vctl preset v_hi
*
* C_LOOP = 1.5 pF (27.24 um square, 2 fF/um2 + fringe): beta_F = I_F Kdl / C_LOOP =
* 88 uA x 2.5 ns/V / 1.5 pF = 0.15 at band 1, the middle of 0.1..0.22 (R9), with room
* for the pump current's spread over corners either way; a larger C would cut vctl ripple
* and leakage drift further but needs more pump current for the same beta.
.subckt rq_lf vdd vss vctl preset v_hi
XCL  vctl vss sky130_fd_pr__cap_mim_m3_1 w=27.24 l=27.24
* preset switch: pfet from v_hi to vctl, on while preset is high (gate = !preset).
* Regular Vt, L = 0.5 um (3x minimum; R7): off, its gate sits at vdd, 0.3..0.5 V above its
* source, so subthreshold leakage is nil and only the junction of its drain (11.6 um2)
* reaches vctl. Its n-well is tied to v_hi, not vdd: the sky130 pfet's body effect at
* Vsb = 0.5 V cuts its current 3x. W = 40: about 2.5 kOhm on at ss_hot, so the preset
* time is set by the v_hi driver (about 60 uA), not by this switch.
XMPR vctl preb v_hi v_hi sky130_fd_pr__pfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
* inverter for !preset
XIN1 preb preset vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIP1 preb preset vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Cw_vctl vctl vss 20f ; est. wire (vctl to the line, S0 and both pumps)
.ends rq_lf
