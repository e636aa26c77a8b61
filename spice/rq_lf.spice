*------------------------------------------------------------------------------
* rq_lf.spice  loop capacitor and preset switch
*------------------------------------------------------------------------------
* Junction areas from W and a 0.29 um diffusion extension: ad = as = 0.29 W, pd = ps = 2 (W + 0.29).

.subckt rq_lf vdd vss vctl preset v_hi

* ---- loop capacitor ----
XCL  vctl vss sky130_fd_pr__cap_mim_m3_1 w=22.24 l=22.24 ; 1.0 pF: the line adds 1.45 pF of gate
Cw_vctl vctl vss 20f ; est. wire

* ---- preset switch ----
* An nfet, not a pfet: the core presets to the guard voltage, about 0.9 V, and vctl runs above
* it in acquisition. A pfet's n-well on that port then forward-biases its drain (10 uA at 1.42 V,
* ss_hot), and on vdd its body effect leaves no drive.
XBP1 pb1  preset vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBP2 pb1  preset vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XBP3 pg   pb1    vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XBP4 pg   pb1    vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPR vctl pg     v_hi vss sky130_fd_pr__nfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58 ; L 0.5, svt: off-state leakage (R7)
.ends rq_lf
