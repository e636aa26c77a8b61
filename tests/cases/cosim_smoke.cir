* cosim_smoke: rq_ctl_cosim under ngspice d_cosim (simulation="ivlng", Icarus)
*------------------------------------------------------------------------------
* cosim_smoke.cir  bit order of the d_cosim wrapper, checked by codes
*------------------------------------------------------------------------------
* Run from a folder that holds build/rtl/rq_ctl_cosim.vvp. Asymmetric codes
* (band 2, thr 1, state 5) and the times at which cact_up and inwin let go
* place every bit: a bit out of place changes a word or the lock time.

* warm start at 600 MHz / 8, en, dcc_en
vclk  clk_ctl        0 pulse(0 1.8 0 100p 100p 6.567n 13.334n)
* rstb starts high and falls at 1 ns: Icarus starts it at 0 and needs a falling edge
vrstb rstb           0 pwl(0 1.8 1n 1.8 1.1n 0 45n 0 45.1n 1.8)
vlate late           0 0
vh0   harm0          0 0
vh1   harm1          0 1.8
viw   inwin          0 pwl(0 0 500n 0 500.1n 1.8)
vcu   cact_up        0 pwl(0 1.8 250n 1.8 250.1n 0)
vcd   cact_dn        0 0
ven   en             0 1.8
vab   auto_band      0 0
vwarm warm           0 1.8
vcil  coarse_in_lock 0 0
vdcc  dcc_en_cfg     0 1.8
vb1   band_cfg1      0 1.8
vb0   band_cfg0      0 0
vt1   thr_cfg1       0 0
vt0   thr_cfg0       0 1.8

* din[16:0], first listed = din[16]
aadc [rstb late harm0 harm1 inwin cact_up cact_dn en auto_band warm coarse_in_lock dcc_en_cfg
+     band_cfg1 band_cfg0 thr_cfg1 thr_cfg0 clk_ctl]
+    [d_rstb d_late d_harm0 d_harm1 d_inwin d_cact_up d_cact_dn d_en d_auto_band d_warm d_cil d_dcc_cfg
+     d_bc1 d_bc0 d_tc1 d_tc0 d_clk] a2d
.model a2d adc_bridge in_low=0.9 in_high=0.9 rise_delay=1e-12 fall_delay=1e-12

* dout[15:0], first listed = dout[15]
actl [d_rstb d_late d_harm0 d_harm1 d_inwin d_cact_up d_cact_dn d_en d_auto_band d_warm d_cil d_dcc_cfg
+     d_bc1 d_bc0 d_tc1 d_tc0 d_clk]
+    [d_preset d_pfd_req d_coarse_en d_band1 d_band0 d_thr1 d_thr0 d_dcc_en d_clr d_locked d_lol
+     d_cal_fail d_st3 d_st2 d_st1 d_st0] null ctl
.model ctl d_cosim simulation="ivlng" sim_args=["build/rtl/rq_ctl_cosim.vvp"] delay=1e-12

adac [d_preset d_pfd_req d_coarse_en d_band1 d_band0 d_thr1 d_thr0 d_dcc_en d_clr d_locked d_lol
+     d_cal_fail d_st3 d_st2 d_st1 d_st0]
+    [preset pfd_req coarse_en band1 band0 thr1 thr0 dcc_en clr locked lol
+     cal_fail st3 st2 st1 st0] d2a
* out_undef = 0.9 V: an unknown output would sit at mid-rail
.model d2a dac_bridge out_low=0 out_high=1.8 out_undef=0.9 t_rise=100p t_fall=100p

.control
set num_threads=1
tran 1n 800n 0 20p
* a 1 ns grid: w[30] below is the value at 30 ns. Everything after this line works on that plot.
linearize
let t_lock = -1
meas tran t_lock when v(locked)=0.9 rise=1
let t_clr = -1
meas tran t_clr when v(clr)=0.9 fall=3
* word = sum of output bits, dout[15] weight 32768 ... dout[0] weight 1; clr (weight 128) is
* masked out where it toggles
let w = (v(preset) gt 0.9)*32768 + (v(pfd_req) gt 0.9)*16384 + (v(coarse_en) gt 0.9)*8192
let w = w + (v(band1) gt 0.9)*4096 + (v(band0) gt 0.9)*2048 + (v(thr1) gt 0.9)*1024
let w = w + (v(thr0) gt 0.9)*512 + (v(dcc_en) gt 0.9)*256 + (v(clr) gt 0.9)*128
let w = w + (v(locked) gt 0.9)*64 + (v(lol) gt 0.9)*32 + (v(cal_fail) gt 0.9)*16
let w = w + (v(st3) gt 0.9)*8 + (v(st2) gt 0.9)*4 + (v(st1) gt 0.9)*2 + (v(st0) gt 0.9)
let wm = w - (v(clr) gt 0.9)*128
let nchk = 0
let nfail = 0
* in reset (30 ns): band1, dcc_en, clr = 4096 + 256 + 128
let got = w[30]
let exp = 4480
let nchk = nchk + 1
if got ne exp
  let nfail = nfail + 1
  echo "FAIL in reset: word $&got, expected $&exp"
else
  echo "ok   in reset: word $&got"
end
* ACQUIRE, cact_up active (200 ns): pfd_req, coarse_en, band1, thr0, dcc_en, state 4
let got = wm[200]
let exp = 29444
let nchk = nchk + 1
if got ne exp
  let nfail = nfail + 1
  echo "FAIL acquire: word $&got, expected $&exp"
else
  echo "ok   acquire: word $&got"
end
* LOCKED (700 ns): pfd_req, band1, dcc_en, locked, state 5; coarse_en 0, thr 0
let got = wm[700]
let exp = 20805
let nchk = nchk + 1
if got ne exp
  let nfail = nfail + 1
  echo "FAIL locked: word $&got, expected $&exp"
else
  echo "ok   locked: word $&got"
end
* lock waits for inwin (500 ns), 2 to 3 cycles of synchroniser later
let nchk = nchk + 1
if (t_lock lt 5.2e-7) or (t_lock gt 5.6e-7)
  let nfail = nfail + 1
  echo "FAIL lock time $&t_lock s, expected 520 to 560 ns"
else
  echo "ok   lock time $&t_lock s"
end
* clr toggles (third fall seen)
let nchk = nchk + 1
if (t_clr lt 5e-8) or (t_clr gt 2e-7)
  let nfail = nfail + 1
  echo "FAIL clr third fall $&t_clr s, expected 50 to 200 ns"
else
  echo "ok   clr toggles, third fall at $&t_clr s"
end
echo "cosim_smoke checks = $&nchk"
echo "cosim_smoke failed = $&nfail"
eprvcd d_preset d_pfd_req d_coarse_en d_band1 d_band0 d_thr1 d_thr0 d_dcc_en d_clr d_locked d_lol d_cal_fail d_st3 d_st2 d_st1 d_st0 > cosim_smoke.vcd
quit
.endc
.end
