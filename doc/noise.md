# redquad-dll: random jitter of clk90, an estimate

## 1. Design

The random jitter of the 90 degree output is estimated, not simulated. ngspice has no periodic
noise analysis and its devices are silent in transient, so the noise bench (`benches/noise.py`,
bench `noise`) joins three simulated parts: an impulse sensitivity function (ISF) from small
charge kicks in one transient of the locked line, the device noise at bias points of the locked
cycle from `.noise`, and the fine loop's shaping. Every figure below is such an estimate, and the
bench prints it as one. The jitter of a noiseless run (the loop bench's jitter_dj) is
deterministic jitter only and is never counted here.

The bench holds the input buffer, the drawn line as its merged extraction (the netlist that
signoff gives the bench), PFD_F, CP_F, the loop capacitor, the duty detector and the bias. Its
deck is the line bench's (`benches/line.py`): every tap loaded as in `rq_core`, the input at
600 MHz and 50 % duty with 80 ps edges through 100 ohm. The duty loop is held in reset with vduty
at mid-supply. The jitter is that of clk90's rising edge against the input clock's edge, which
is taken as noiseless because in a forwarded-clock link its jitter is common with the data.

## 2. Operation

A run at one corner takes four ngspice processes and 3.5 to 4.2 minutes on one core.

1. The line's delay against vctl in every band, and the band whose lock point lies nearest the
   middle of the control window, as in the line bench.
2. The lock run. vctl is held at the start point until PFD_F is released, and the fine loop
   locks the line for 48 cycles. The fine loop's error must stay within 1 ps over the last
   8 cycles. Every node that the bench kicks or holds is written, and the last complete chain of
   edges (pre through the stages and tap buffers to clk0, clk90 and clk360) is found by walking
   back from clk360's last rising edge.
3. The kick run. vctl starts at the lock run's last-cycle average, the fine loop is released
   again and runs closed for six cycles, and PFD_F is then turned off half a period after a clk0
   edge. The line runs open loop from there, so every shift stays in the edges. Each of the
   17 line and tap nodes on the chain (pre, each stage's mid and output node S0 to S4, and the
   mid and output nodes of the clk0, clk90 and clk360 tap buffers) gets a 0.5 fC kick 4 ps wide
   at two phases of its 10-90 % transition, one kick a cycle followed by a quiet cycle. The
   kick on t90 is repeated at 1 fC, and the shift must double within 15 %. vctlp gets two 5 fC
   kicks, each followed over six cycles, and vctl two 10 fC kicks, read as steps. A shift is
   taken against a straight line through the quiet edges on either side. 39 kicks in all.
4. The noise run. At each kick's phase, and at three points of PFD_F's pulse and three of the
   rest of the cycle for vctl, every kicked node and vctl, vctlp, up, upb, dn, dnb, vduty and
   clk_in are held by sources at their voltages in the lock run. `.noise` (10 points a decade,
   1 MHz to 1 GHz, the default sparse solver, since KLU breaks `.noise`) then gives each
   device's current noise into the node of that phase through its holding source. Two operating
   points with one half of the pump on give I_F.

The combination is `meas/noise.py`, with tests in `tests/test_noise.py`. A kick of charge q that
moves clk90's edge of its cycle by h90 and the fine loop's error (clk360 against the next clk0)
by herr gives the tap, with the loop, the transfer

    G(z) = h90(z) / q - L(z) herr(z) / q,   L(z) = a beta_F / (z - 1 + beta_F)

where a is clk90's share of the line's delay change and beta_F = I_F times the error's shift per
coulomb on vctl, both from the vctl kicks. Charge on vctl reaches the tap through
K90 / (z - 1 + beta_F), with K90 clk90's shift per coulomb on vctl. A device's white noise S (A²/Hz)
that flows for a width w of each cycle gives T S w |G|² (s²/Hz) from 0 to f_ref/2. Its coloured
noise, taken at each offset, adds coherently over the phases of one node. The sum is the
edge-shift spectrum of clk90, L(f) is (2 pi f_ref)² times half of it, and rj_rms_ps is its root
integral from 1 to 300 MHz.

## 3. Approximations

The estimate rests on the approximations listed below. Each is also stated in the bench's
header.

| approximation | effect |
|---|---|
| the ISF of a line or tap node is sampled at two phases of its 10-90 % transition and is zero elsewhere | the first half of a transition carries most of it (t90: -3.08 and +0.12 ps/fC at tt), so two points give its area coarsely |
| a node's noise is the short-circuit current into it with the node held at its voltage at that phase | internal nodes (the starved inverters' source nodes) settle to DC values of the held state |
| a device's white part is the floor of its spectrum from 1 MHz to 1 GHz, folded into 0 to f_ref/2; the rest (flicker, and noise that reaches a held node through a capacitor) is taken at each offset without folding | noise coupled through CP_F's XCR, high-pass, is not folded; flicker above f_ref/2 is not folded |
| the fine loop is first order, removing beta_F of the error each cycle | the late landing through the vctlp pole is left out |
| vctlp's replica noise acts through its own kick response, over six cycles | its shaping above the replica's pole is not lowered |
| only the last stage of the input buffer (the pre node) is kicked | the input buffer's other stages, the reference clock, PFD_F and the duty loop are noiseless |
| the shift of a line or tap kick in the next cycle is left out | not measured: that edge serves as the quiet baseline |

## 4. Results

The table below gives the estimate at the three sign-off corners, from `signoff sim
signoff/redquad.toml noise --corner C --samples 0` at commit c089b10, drawn line as its merged
extraction and the other blocks as schematics. Each is an estimate, not a noise simulation.

| corner | rj_rms_ps, 1 to 300 MHz | band, lock vctl (V) | beta_F, bandwidth (MHz) | I_F (uA) | PFD_F pulse in lock (ps) | L(f) at 1 / 10 / 100 MHz (dBc/Hz) |
|---|---|---|---|---|---|---|
| tt | 0.407 | 2, 1.021 | 0.054, 5.3 | 78.7 | 520 | -131.9 / -139.2 / -145.0 |
| ss_hot | 0.987 | 0, 0.755 | 0.141, 14.5 | 89.0 | 653 | -131.1 / -133.6 / -136.4 |
| ff_cold | 0.441 | 3, 0.914 | 0.099, 10.0 | 71.9 | 420 | -133.4 / -138.0 / -143.9 |

Every corner meets the stretch row rj_estimate (at most 3 ps), with the largest margin at tt.
The shares of the variance from 1 to 300 MHz are given below for the sources above 1 %.

| source | tt | ss_hot | ff_cold |
|---|---|---|---|
| line stages, white | 38.4 % | 62.4 % | 42.1 % |
| fine pump, coloured | 24.5 % | 16.9 % | 30.1 % |
| input buffer's last stage, white | 18.4 % | 11.4 % | 7.4 % |
| fine pump, white | 10.6 % | 4.9 % | 12.3 % |
| tap buffers, white | 4.9 % | 1.8 % | 5.1 % |
| tap buffers, coloured | 1.3 % | 0.4 % | 0.1 % |
| line stages, coloured | 0.6 % | 0.7 % | 1.4 % |
| vctlp replica, white | 0.7 % | 1.0 % | 0.8 % |

The thermal noise of S0's and S1's starving nfets (XMns1 of each) leads among single devices,
because S0 and S1 are on clk90's own path and the loop removes only the part of their noise that
the error sees: at ss_hot they give 20.5 and 18.0 % of the variance. The fine pump's coloured
noise is mostly the replica sink XRNS, whose noise reaches vctl through XCR (13.8 % at tt, 14.7 %
at ff_cold), and its main sink XMNS adds 7.7 and 8.5 %. The pump's noise lands during PFD_F's
both-on pulse, 420 to 653 ps of the 1667 ps cycle, and the fine loop low-passes it, so it sets
L(f) below the loop's bandwidth and the line sets it above.

beta_F from the kicks agrees with the loop-gain runs at 600 MHz in the same band (0.134 in band 0
at ss_hot and 0.096 in band 3 at ff_cold, `make pump-gain` at commit 39d07ea, schematic line). At tt the
line bench's choice of band takes band 2 at 1.02 V, where the line's gain is lower than in the
band 1 of those runs, so beta_F is 0.054 and the bandwidth 5.3 MHz rather than about 10 MHz.

![clk90 phase noise by source](phase_noise_by_source.png)

`doc/phase_noise_by_source.png` is made by `make noise-plot` (`doc/plot_noise.py`) from the
`phase_noise_by_source.txt` that the bench writes in its run folder, here the tt run above
(commit c089b10, extracted line). `make noise NOISE_CORNER=tt` makes that run folder under
`build/`.
