# redquad-dll: planted faults

Each planted fault is a slip that a designer could make in one part of the IP, kept as a patch in
`tests/cases/faults/` and named by a `[[fault]]` entry in `signoff/redquad.toml`. signoff applies
the patch with `patch -p1` to a copy of the project, reruns the row named by `fails` at every corner
of that row, and counts the fault as caught only where that row, met without the slip, fails by its
figure. A bench that stops with an error is no catch. The patches' first lines say that they are
deliberate test bugs. The product itself carries no switch for any of them.

The circuit slips are in blocks that the benches simulate from their schematics. rq_line is
simulated from its extraction (`build/merged/rq_line.spice`), so a slip in `spice/rq_line.spice`
alone would be seen by LVS only.

## 1. Fine pump: base mirror diode on the band0 node

**Slip.** In `spice/rq_cp_f.spice` the base diode of the input mirror, XMNB, is written with its
drain on xb0, the node of the band0 switch XSB0, in place of ib
(`tests/cases/faults/cpf_diode_on_band_node.patch`). The diode then conducts only while band0 is
high. In band 1 and band 3 it reaches ib through XSB0, and the currents are as designed. In band 0
no device is diode-connected on ib, so ib rises until the output of rq_bias leaves saturation. In
band 2 only the 0.1 leg XMB1 sets ib.

**Row.** fine_bandwidth (at most 40 MHz), bench `model`, at tt, ss_hot and ff_cold. The model
bench finds the control window and measures the PFD and pump chain in band 1, which the slip leaves
as it was, so every block run completes and the fitted model carries the large currents of bands 0
and 2 into the fine bandwidth.

The fine pump's current at mid-window, from the model bench's pump run, is given below for each
band (uA).

| corner | band 0 | band 1 | band 2 | band 3 | source |
|---|---|---|---|---|---|
| tt, clean | 86.7 | 81.3 | 78.4 | 73.9 | schematic CP_F, CI run of commit 064e30d |
| tt, with the slip | 706.1 | 81.3 | 575.5 | 74.0 | schematic CP_F, run below |
| ss_hot, clean | 89.4 | 84.5 | 81.4 | 77.4 | schematic CP_F, CI run of commit 064e30d |
| ss_hot, with the slip | 511.8 | 84.7 | 439.2 | 77.5 | schematic CP_F, run below |
| ff_cold, clean | 86.5 | 80.1 | 77.0 | 71.8 | schematic CP_F, CI run of commit 064e30d |
| ff_cold, with the slip | 946.5 | 80.1 | 694.4 | 71.8 | schematic CP_F, run below |

The row's figures without and with the slip are listed below. Both are model figures, fitted at
the corner to block runs with the line extracted.

| corner | fine_bw_mhz, clean | fine_bw_mhz, with the slip | worst point with the slip | cold_start_us, clean / with the slip |
|---|---|---|---|---|
| tt | 10.39 | 74.75 | band 0, 700 MHz, beta_F 0.671 | 1.50 / 1.50 |
| ss_hot | 13.63 | 78.06 | band 0, 560 MHz, beta_F 0.876 | 1.34 / 1.34 |
| ff_cold | 9.25 | 83.43 | band 2, 602 MHz, beta_F 0.871 | 1.42 / 1.42 |

**Runs.** Clean: the CI run of commit 064e30d. With the slip:
`signoff sim signoff/redquad.toml model --corner C --samples 0` at each corner, on a copy of the
project with the patch applied by `patch -p1` (circuits of commit 064e30d, rq_line extracted by
`make layout`). The same figures came from `signoff run signoff/redquad.toml --only =spec
--items=fine_bandwidth -j 3` on a clone of commit d3a3fd0 with the patch applied, the run that
signoff's faults check makes on its copy; 750 s on three cores. It ended with fine_bandwidth
failed, "3 values from 74.75 to 83.43, 3 outside". cold_start is unchanged because the search at 400 MHz takes band 2 at tt, band 1 at
ss_hot and band 3 at ff_cold, and its time is set by the logic's wait and vote counters.

**Slips that were not kept.** A fine pump whose current rises in every band gives the model bench
no figure at ss_hot before it moves the row far enough. rq_bias's output to CP_F written with 8
units in place of 2 (4 I_F) read 43.21 MHz at tt, but at ss_hot the pump's halves were 3.7 % apart
at 0.9 V and the bench found no control window. With 6 units (3 I_F) ss_hot found a window
(0.700 to 1.423 V) and stopped in the chain run ("coarse charge of the wrong sign"). The clean
figures need 2.9 times the current at ss_hot and 3.9 times at tt to cross 40 MHz. cold_start did
not move with the pump currents: a fitted ss_hot model with both pumps at 0.05 of their current
still read 1.64 us, against 1.34 us.

## 2. Duty detector: up source at a tenth of its width

**Slip.** In `spice/rq_dcd.spice` the up source of pump 3, XMIP3, is written W = 4.435 in place of
44.35 um, a misplaced decimal point (`tests/cases/faults/dcd_source_decimal.patch`). The source
then gives about a tenth of the 15 uA of the other three, and the duty loop drives the taps' mean
duty towards the point where the four pumps balance, about 43.5 % in place of 50 %. The taps'
mean duty settled at 43.1 to 44.1 % in every run but one. At ff_cold, 400 MHz the 55 % input took
vduty down to 0.40 V, where the input buffer's duty adjuster ran out of range with the mean at
46.9 %.

**Row.** duty (at most 2 %), bench `line`, at 400 and 700 MHz at tt, ss_hot and ff_cold. The duty
loop still settles, within 9 to 48 cycles, and the fine loop still locks, so every run gives its
figure.

The row's figures without and with the slip are listed below (duty_error_pct at 400 / 700 MHz).
Both come from the line bench with the line extracted and the other blocks as schematics.

| corner | clean | with the slip |
|---|---|---|
| tt | 0.58 / 0.18 | 6.94 / 8.78 |
| ss_hot | 0.60 / 0.42 | 7.29 / 8.46 |
| ff_cold | 0.55 / 0.40 | 6.87 / 7.42 |

At tt, 700 MHz the taps read 44.6, 43.8, 42.6 and 41.2 % from the 45 % input, and 44.7, 43.9, 42.8
and 41.4 % from the 55 % input.

**Runs.** Clean: the CI run of commit 064e30d. With the slip:
`signoff run signoff/redquad.toml --only =spec --items=duty -j 1` on a copy of the project with the
patch applied by `patch -p1` (circuits of commit 064e30d, rq_line extracted by `make layout`), the
run that signoff's faults check makes on its copy; 1064 s on one core. It ended with duty failed,
"6 values from 6.8687 to 8.7804, 6 outside".

**Slips that were not kept.** The enable inverters of rq_dcd with en and enb swapped hold vduty at
mid-supply while the loop is enabled. At 400 MHz, tt the duty read 5.82 %, but at 700 MHz the 55 %
input's transient started 155 ps from lock and the fine loop had not settled within its 72 cycles,
so the bench stopped with an error.

## 3. Control logic: band search one band late

**Slip.** In `rtl/rq_ctl.sv`, when the band search finds a majority of `late` reads in a band above
band 0, it keeps that band in place of stepping back to the band before it
(`tests/cases/faults/search_one_band_late.patch`). The search then stops on the first band that is
too slow for the input, and the loop acquires there.

**Row.** logic_bench (no failed check), bench `logic`, one run. The bench's search cases compare the
band chosen with the search rule at each input frequency.

**Runs.** Clean: 0 failures of 281 checks (CI run of commit 064e30d). With the slip: 90 failures,
reset test unchanged at 0 unknown outputs (`signoff sim signoff/redquad.toml logic --corner tt` on a
copy of commit a3f0b3e with the patch applied by `patch -p1`, whose RTL is that of commit 064e30d).

## 4. Drawn line: band-1 switch gates on the band0 line

**Slip.** In `layout/rq_line.py` the gate of every stage's band-1 switch is strapped to the band0
line (`tests/cases/faults/band1_switch_on_band0.patch`). The GDS is rebuilt by the fault's `build`
command, `python3 layout/rq_line.py --gds build/gds/rq_line.gds`.

**Check.** lvs of `signoff/rq_line.toml`, whose `[[fault]]` entry names it.

**Runs.** With the slip, `signoff run signoff/rq_line.toml --only lvs` on a copy of commit a3f0b3e
with the patch applied failed with "in the layout, port band0 also has 14 nfet_01v8 gate; in the
layout, port band1 lacks 14 nfet_01v8 gate". Clean, LVS matches 185 devices (CI run of commit
064e30d). `signoff run signoff/rq_line.toml --only faults` on commit 54c6c2f passed the fault in 4 s.
