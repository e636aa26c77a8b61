# redquad-dll: loop model

## 1. Model

The loop is modelled as a sampled system with one update per reference cycle (`model/dll.py`).
Each cycle the PFDs see the error e of clk360 against clk0 (positive when the line is longer than
one period), the pumps move a charge q onto vctl, and the line's delay follows vctl:

    e[k+1] = e[k] - G(b, vctl) * (q_F(e[k]) + q_C(e[k])) + offsets
    q_F(e) = I_F(b) * dz(e)
    q_C(e) = I_C(b) * max(|e| - Td(thr), 0) * sign(e)

G is the delay change per unit of UP charge with the whole line on vctl, G = -Kdl(b, vctl) / C(vctl),
where Kdl is the slope of the measured delay curve and C counts C_LOOP, the line's gates and the
pumps. The state is carried as vctl, so G follows the measured curve point by point. The p-side
devices of every stage see vctlp, which follows vctl through the replica's pole, so the delay is

    delay = (1 - p) * D(b, vctl) + p * D(b, vctlp')

with vctlp' a second state that relaxes to vctl with the measured time constant and p the p side's
share of the delay slope. The two laws above hold for ideal pumps. A fitted corner replaces them by
the charge that PFD_F and CP_F, and PFD_C, LOCKCTL and CP_C, deliver a cycle against the error,
measured in one band and scaled to the others by the pumps' currents, so that the pumps' real
dead zone, mismatch and edge charge are in the model. The nominal set of `Fit.nominal()` (hand-typed
tt figures, for tests) uses the ideal laws.

The PFDs pair each clk360 edge with a clk0 edge when they are released. Released by the retime flop
on clk0, a delay a little under T is seen as feedback leading; released after clk360's edge, as the
agree bench does, a long line is seen as feedback lagging. The pairing holds while the error stays
within one period, so a release at the wrong edge settles at 2T in the model as on transistors.
`Loop.retime()` reads `late`, the harmonic samplers and the lock-window samplers from the present
delay, for the logic's bench.

## 2. Fit

The bench `model` (`benches/model.py`) fits the model at the corner that signoff hands over, from
transistor runs of the blocks in rq_core's own wiring:

| run | blocks | fitted |
|---|---|---|
| pump | rq_bias, rq_cp_f, rq_cp_c, rq_lf, DC sweeps of vctl | I_F, I_C and their mismatch per band, the control window, v_hi and v_g, idle leakage into vctl |
| line, first pass | rq_inbuf, rq_line, tap buffers, rq_div8, vctl held | delay at a low clock, every other point |
| line, second pass | the same | delay per band and vctl point, each point clocked at the frequency at which its delay is one period; the vctlp pole (ac); the p side's share |
| charge on vctl | every block on vctl, PFD outputs idle | C(vctl) from six charge steps across the window, and G read directly in band 1 |
| chain | PFD_F, CP_F, PFD_C, LOCKCTL, CP_C, tap buffers, set edges at 600 MHz | fine and coarse charge against error, Td per code (the least error that moves coarse charge), PFD dead zone and the offset at zero error |

The line is clocked at its own lock frequency because its delay depends on the clock. In band 1
at tt the line at vctl 0.835 V ran 1807 ps at 250 MHz and 1726 ps at 600 MHz (design-time runs of
the line deck, schematic), and the whole loop at 600 MHz read 1747 ps there.

Three figures are design values and are not measured at the corner: `late`'s delta (45 ps), the
lock window's delta_w (22 ps) and the harmonic samplers' delay (130 ps), from the retime block's
runs at tt, and the preset time constant (11 ns) from rq_bias.

## 3. Results

RESULTS
