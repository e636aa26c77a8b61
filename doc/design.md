# redquad-dll: design conventions and block ports

The contract between the blocks under `spice/`, the logic under `rtl/` and the benches. A block is
one `.subckt` in `spice/NAME.spice`, with exactly the ports below in this order.

## Senses and levels
- Supplies `vdd`, `vss`. Digital controls are full-swing CMOS, active high; a block makes its own
  complements.
- `vctl`: the loop's control voltage. vctl high = short line delay. It gates the starving nfets of
  every line stage; the starving pfets get `vctlp` from a replica inside the
  block that needs it. No lvt device touches vctl (R7).
- Control window: the vctl range where CP_F keeps 90 % of its current. `v_hi` (from rq_bias) is its
  top end, the shortest delay, a replica node with no drive, for benches to read. `v_g` (from
  rq_bias) is the guard voltage below it, where each band's Kdl is at least about half its peak; it
  is buffered onto 2 pF, and `preset` pulls vctl to v_g.
- Band code b = 2 band1 + band0. Band 0 has the least switched load (fastest); band 3 the most.
- Threshold code t = 2 thr1 + thr0: Td through PFD_C and LOCKCTL rises with t. Planned 20, 40, 60,
  80 ps; built 68, 78, 84, 89 ps at tt (87 to 109 at ss_hot, 52 to 70 at ff_cold; `make r1`,
  schematic). The loop acquires at code 0, and the logic sets code 0 in lock.
- PFD sense: ref = clk0, fb = clk360. `up` while ref leads fb (delay longer than T): UP charges vctl
  upward, which shortens the delay. `dn` while fb leads (delay shorter than T): vctl falls.
- `vduty` (DCD to INBUF): a higher vduty makes a longer high time at INBUF's output. The DCD lowers
  vduty while the four taps' mean duty is above 50 %. With dcc_en low, vduty is held mid-supply.
- Bias currents: rq_bias sources 10 uA out of each `ibp_*` port (pfet mirror), into the `ib` port of
  the block it feeds, which takes it in a diode-connected nfet to vss.

## Ports

| block | ports |
|---|---|
| rq_bias | vdd vss ibp_cpf ibp_cpc ibp_lck ibp_dcd v_hi v_g |
| rq_inbuf | vdd vss in vduty pre |
| rq_line | vdd vss pre vctl band0 band1 clk0 clk90 clk180 clk270 clk360 |
| rq_pfd_f | vdd vss ref fb en up upb dn dnb |
| rq_pfd_c | vdd vss ref fb en upx dnx |
| rq_lockctl | vdd vss upx dnx thr0 thr1 upc dnc ib |
| rq_cp_f | vdd vss up upb dn dnb vctl band0 band1 ib |
| rq_cp_c | vdd vss upc dnc vctl band0 band1 ib en |
| rq_lf | vdd vss vctl preset v_hi |
| rq_dcd | vdd vss c0 c90 c180 c270 dcc_en vduty ib |
| rq_div8 | vdd vss clk rstb clk_ctl |
| rq_retime | vdd vss clk0 clk90 clk180 clk270 clk360 upc dnc clr pfd_req pfd_en late harm0 harm1 inwin cact_up cact_dn |

- rq_inbuf: `pre` is the buffered lane clock ahead of S0; it clocks rq_div8, so the logic keeps its
  clock when vctl has collapsed and S0 passes no edge.
- rq_line holds the five stages S0 to S4, the five tap buffers that drive clk0 to clk360, and a
  dummy stage at each end of the row (R4). The right dummy is driven by t360, so t360 sees the load
  of every other tap. The left dummy's input is held at vss, so S0 has the same neighbours as the
  others. Each dummy stage also holds a tap buffer with its input at vss, as the drawn block has
  it (doc/rq_line_layout.md).
- rq_retime:
  - `late`: a latch set by clk180's rising edge and cleared by clk360's rising edge delayed by
    about 40 ps, sampled at clk0's rising edge (R3).
  - `harm0`, `harm1`: clk90 and clk270 sampled by clk0's rising edge delayed by about 120 ps. Lock at
    delay T reads (0, 1); at 2T both read 0 (R6).
  - `inwin`: 1 when clk360's rising edge lies within delta_w of clk0's. Two NAND arbiters compare
    clk360 with clk0 delayed by delta_w, and clk0 with clk360 delayed by delta_w, and inwin is 1
    when both see the undelayed edge first. delta_w is the difference of two matched branches, one
    with a res_high_po in series. A flop on a later clk0 edge holds the result for the whole cycle,
    for the logic's synchroniser. At 2T it reads 1 as well, and the harmonic samplers catch that.
  - `pfd_en`: a flop clocked by clk0's rising edge with D = pfd_req, reset at once while pfd_req is
    low, so dropping pfd_req stops the PFDs even with no clk0 edge.
  - `cact_up`, `cact_dn`: set while upc (dnc) is high, so a pump held on counts as activity; held
    at 0 while `clr` is high.
- rq_cp_c: off (no current, switches open) while `en` is low.
- rq_div8: clk_ctl = clk / 8; `rstb` low holds it in reset.

## Logic port (d_cosim wrapper)
The logic runs on clk_ctl. Its wrapper has one input vector and one output vector; the list in the
deck's `a` line is in concatenation order, first item the most significant bit.

## Sizing and parasitics
- Every transistor carries drain and source junction areas and perimeters
  (`ad as pd ps`, from W and a 0.29 um diffusion extension, um units like W and L).
- A long net carries a commented estimated wire capacitance, `Cw_NET NET vss VALUE ; est. wire`.
- Resistors are res_high_po, capacitors cap_mim_m3_1; no ideal source, switch, delay or amplifier
  inside any block.

## Working rules for every block, bench and script
- Every deck sets `set num_threads=1`; one ngspice process a run, in its own run folder outside the
  repository (design-time runs under /tmp); no more than one ngspice process at a time a worker,
  since eight cores are shared. Fixed seeds; limits by count, not by seconds.
- Headers for design-time decks come from `python3 runs/corner_header.py CORNER`; sign-off benches
  include $SIGNOFF_HEADER and $SIGNOFF_NETLIST instead. `signoff` itself is run only for the project's
  configuration, never edited.
- A failed ngspice `meas` keeps its old value: check every measure; a script exits non-zero when a
  simulation or a measure fails. A check that can't run fails.
- Commit no waveform, GDS or extraction output; commits are made for the whole project at once, not
  block by block. Each design failure met goes into doc/failures.md (cause, fix).
- Reasons for each size sit beside the device. Figures in docs name the deck and corner that made
  them and say schematic, model or extracted.
