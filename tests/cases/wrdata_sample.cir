* wrdata format sample for meas/wave.py: an RC low-pass driven by a 1 GHz pulse
*------------------------------------------------------------------------------
* wrdata_sample.cir  wrdata format sample, RC low-pass
*------------------------------------------------------------------------------
Vdd in 0 PULSE(0 1.8 0 10p 10p 0.5n 1n)
R1 in out 1k
C1 out 0 100f
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 50p 2n
wrdata wrdata_sample.txt v(in) v(out) i(vdd)
.endc
.end
