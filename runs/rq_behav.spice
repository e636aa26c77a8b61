*------------------------------------------------------------------------------
* rq_behav.spice  behavioural stand-ins for design-time loop runs
*------------------------------------------------------------------------------
* B sources, XSPICE gates and ideal sources stand in for the circuits here, so no sign-off run may
* use this file. The loop bench refuses these cells unless RQ_DEV_BEHAV=1 is set.

.param bh_is=566u bh_cn=100f bh_if=62u

* ---- starved stage, two slewed halves ----
.subckt bh_half vdd vss in out vctl band0 band1
Bg n vss I=-tanh(10*(v(in)-v(n)))*bh_is*pwr(max(v(vctl)-0.35,0.02),1.3)/(1+0.35*(v(band0)/vdd+2*v(band1)/vdd))
Cn n vss {bh_cn/2}
Bo out vss V=vdd/2*(1+tanh(40*(v(n)-vdd/2)))
.ends bh_half
.subckt bh_stage vdd vss in out vctl band0 band1
X1 vdd vss in m vctl band0 band1 bh_half
X2 vdd vss m out vctl band0 band1 bh_half
.ends bh_stage

.subckt rq_bias vdd vss ibp_cpf ibp_cpc ibp_lck ibp_dcd v_hi v_g
I1 vdd ibp_cpf 10u
I2 vdd ibp_cpc 10u
I3 vdd ibp_lck 10u
I4 vdd ibp_dcd 10u
Vhi v_hi vss 1.3
Vg  v_g  vss 0.9
.ends rq_bias

.subckt rq_inbuf vdd vss in vduty pre
Bpre pre vss V=vdd/2*(1+tanh(20*(v(in)-vdd/2)))
.ends rq_inbuf

.subckt rq_line vdd vss pre vctl band0 band1 clk0 clk90 clk180 clk270 clk360
X0 vdd vss pre t0 vctl band0 band1 bh_stage
X1 vdd vss t0 t90 vctl band0 band1 bh_stage
X2 vdd vss t90 t180 vctl band0 band1 bh_stage
X3 vdd vss t180 t270 vctl band0 band1 bh_stage
X4 vdd vss t270 t360 vctl band0 band1 bh_stage
Bb0 clk0 vss V=vdd/2*(1+tanh(20*(v(t0)-vdd/2)))
Bb1 clk90 vss V=vdd/2*(1+tanh(20*(v(t90)-vdd/2)))
Bb2 clk180 vss V=vdd/2*(1+tanh(20*(v(t180)-vdd/2)))
Bb3 clk270 vss V=vdd/2*(1+tanh(20*(v(t270)-vdd/2)))
Bb4 clk360 vss V=vdd/2*(1+tanh(20*(v(t360)-vdd/2)))
.ends rq_line

.subckt rq_pfd_f vdd vss ref fb en up upb dn dnb
aad [ref fb en] [dref dfb den] bha
apu one bhpu
af1 one dref NULL rst dup dupb bhff
af2 one dfb NULL rst ddn ddnb bhff
aan [dup ddn] both bhand
aor [both ~den] rst bhor
ada [dup dupb ddn ddnb] [up upb dn dnb] bhd
.model bha adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
.model bhpu d_pullup
.model bhff d_dff clk_delay=20p reset_delay=20p
.model bhand d_and rise_delay=60p fall_delay=20p
.model bhor d_or rise_delay=20p fall_delay=20p
.model bhd dac_bridge out_low=0 out_high={vdd} t_rise=30p t_fall=30p
.ends rq_pfd_f

.subckt rq_pfd_c vdd vss ref fb en upx dnx
aad [ref fb en] [dref dfb den] bha
apu one bhpu
af1 one dref NULL rst dup dupb bhff
af2 one dfb NULL rst ddn ddnb bhff
aan [dup ddn] both bhand
aor [both ~den] rst bhor
aux [dup ~ddn] dux bhand2
adx [ddn ~dup] ddx bhand2
ada [dux ddx] [upx dnx] bhd
.model bha adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
.model bhpu d_pullup
.model bhff d_dff clk_delay=20p reset_delay=20p
.model bhand d_and rise_delay=100p fall_delay=20p
.model bhand2 d_and rise_delay=5p fall_delay=5p
.model bhor d_or rise_delay=20p fall_delay=20p
.model bhd dac_bridge out_low=0 out_high={vdd} t_rise=20p t_fall=20p
.ends rq_pfd_c

* ---- lock control, Td fixed at 60 ps ----
.subckt rq_lockctl vdd vss upx dnx thr0 thr1 upc dnc ib
Rib ib vss 60k
aad [upx dnx] [du dd] bha
adu du dud bhdl
add dd ddd bhdl
au [du dud] uc bhand
adn [dd ddd] dc bhand
ada [uc dc] [upc dnc] bhd
.model bha adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
.model bhdl d_buffer rise_delay=60p fall_delay=1p
.model bhand d_and rise_delay=1p fall_delay=1p
.model bhd dac_bridge out_low=0 out_high={vdd} t_rise=20p t_fall=20p
.ends rq_lockctl

.subckt rq_cp_f vdd vss up upb dn dnb vctl band0 band1 ib
Rib ib vss 60k
Bcp vss vctl I=bh_if/(1+0.35*(v(band0)/vdd+2*v(band1)/vdd))*(0.5*(1+tanh(20*(v(up)-vdd/2)))-0.5*(1+tanh(20*(v(dn)-vdd/2))))
.ends rq_cp_f

.subckt rq_cp_c vdd vss upc dnc vctl band0 band1 ib en
Rib ib vss 60k
Bcp vss vctl I=4*bh_if/(1+0.35*(v(band0)/vdd+2*v(band1)/vdd))*0.5*(1+tanh(20*(v(en)-vdd/2)))*(0.5*(1+tanh(20*(v(upc)-vdd/2)))-0.5*(1+tanh(20*(v(dnc)-vdd/2))))
.ends rq_cp_c

.subckt rq_lf vdd vss vctl preset v_hi
Cl vctl vss 1.5p
Bpre vss vctl I=0.5*(1+tanh(20*(v(preset)-vdd/2)))*(v(v_hi)-v(vctl))*1m
.ends rq_lf

.subckt rq_dcd vdd vss c0 c90 c180 c270 dcc_en vduty ib
Rib ib vss 60k
Vd vduty vss {vdd/2}
.ends rq_dcd

.subckt rq_div8 vdd vss clk rstb clk_ctl
aad [clk] [dclk] bha
adv dclk dq bhdiv
ada [dq] [clk_ctl] bhd
.model bha adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
.model bhdiv d_fdiv div_factor=8 high_cycles=4 i_count=0 rise_delay=50p fall_delay=50p
.model bhd dac_bridge out_low=0 out_high={vdd} t_rise=50p t_fall=50p
.ends rq_div8

.subckt rq_retime vdd vss clk0 clk90 clk180 clk270 clk360 upc dnc clr pfd_req pfd_en late harm0 harm1
+ inwin cact_up cact_dn
aad [clk0 clk90 clk270 upc dnc clr pfd_req] [d0 d90 d270 du dd dclr dreq] bha
apu one bhpu
adl d0 d0d bhdl
ah0 d90 d0d NULL NULL qh0 nh0 bhff
ah1 d270 d0d NULL NULL qh1 nh1 bhff
ape dreq d0 NULL ~dreq qen nen bhff
acu one du NULL dclr qcu ncu bhff
acd one dd NULL dclr qcd ncd bhff
apd zero bhpd
* stand-in reads in-window at all times
ada [qh0 qh1 qen qcu qcd zero one] [harm0 harm1 pfd_en cact_up cact_dn late inwin] bhd
.model bha adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
.model bhpu d_pullup
.model bhpd d_pulldown
.model bhdl d_buffer rise_delay=120p fall_delay=120p
.model bhff d_dff clk_delay=20p reset_delay=20p
.model bhd dac_bridge out_low=0 out_high={vdd} t_rise=50p t_fall=50p
.ends rq_retime
