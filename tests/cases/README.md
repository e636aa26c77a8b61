# Test inputs

## 1. wrdata sample

`wrdata_sample.txt` is real ngspice-45 output, made in this folder by `ngspice -b wrdata_sample.cir`.
The deck drives a 1 k / 100 fF low-pass from `Vdd`, a 0 to 1.8 V pulse at 1 GHz, runs `tran 50p 2n`
and writes v(in), v(out) and i(vdd) with `wrdata` after `set wr_singlescale` and `set wr_vecnames`.

The file has a header line of the names as typed, then 91 rows, one per time point. Each field is
written as `%.8e` (the `numdgt` default) with blanks between the fields and at both ends of a line.
i(vdd) is negative while the source delivers current.

## 2. Damaged copies

The other text files are the sample's first rows, damaged so that `meas.wave.load` must raise
WaveError. Their damage is listed in the table below.

| file | damage |
|---|---|
| empty.txt | no bytes |
| no_header.txt | rows without the header line (written without `set wr_vecnames`) |
| header_not_time.txt | first column is not `time` |
| no_singlescale.txt | a time column per vector (written without `set wr_singlescale`) |
| short_row.txt | last row cut off after two fields, as a killed run leaves it |
| not_number.txt | `3.6000000.0e-02` in row 6 |
| nan.txt | `nan` in row 7 |
| inf.txt | `-inf` in row 8 |
| time_backwards.txt | row 9's time is earlier than row 8's |
| too_short.txt | 9 rows |

`time_repeated.txt` is the sample with its fifth time point written twice, the second time with
v(in) = 0.999. ngspice writes a time point twice at an XSPICE breakpoint, and the reader must keep
the later row.

## 3. Co-simulation smoke deck

`cosim_smoke.cir` runs the logic's d_cosim wrapper (Icarus) in ngspice with uneven configuration
codes, so that a reversed bit order fails. tests/test_rtl.py runs it.

## 4. Planted logic slips

Each patch below is a deliberate test bug, applied by tests/test_logic_bench.py to a copy of the
logic and never to the project. The table gives the slip and the check that must catch it.

| file | slip | caught by |
|---|---|---|
| unreset_thr.patch | thr_q loses its reset value | the reset test, which must count an unknown output |
| lol_ignores_harmonics.patch | loss of lock no longer reads the harmonic samplers | the bench's 2T case |
| lol_waits_four_windows.patch | coarse activity in lock loses lock only after four bad windows | the bench's clock-change cases on the fitted corners |
| step_reads_catchers.patch | a band step reads the catchers between windows | the bench's pinned case at band 0 |

## 5. Planted circuit slips

Each patch in `faults/` is a deliberate test bug in one schematic block, named by a `[[fault]]` entry
of `signoff/redquad.toml`. signoff applies it to a copy of the project and reruns the row that must
catch it, at every corner of that row. The table gives the slip and that row.

| file | slip | caught by |
|---|---|---|
| faults/cpf_diode_on_band_node.patch | the fine pump's base mirror diode has its drain on the band0 switch's node | fine_bandwidth (model bench) |
| faults/dcd_source_decimal.patch | the duty detector's pump 3 up source is written W = 4.435 for 44.35 um | duty (line bench) |

## Model fits and the recorded steps

`fit_tt.json`, `fit_ss_hot.json` and `fit_ff_cold.json` are fits written by the model's bench
(`signoff sim signoff/redquad.toml agree --corner tt`, and `... model --corner ss_hot,ff_cold`);
each names its run and commit in its `source` field. They carry no line delays by clock and no
pump currents at the window's edges (those fields are null), so the model takes the line as
measured at each point's lock clock and the mid-window currents. The logic's bench reads them.

`agree/fit_CORNER.json` and `agree/step_CORNER.json` are the fit and the step record of one agree
run at each of tt, ss_hot and ff_cold (`signoff sim signoff/redquad.toml agree --corner CORNER`,
commit 4a33209, schematic): the step record holds the transistor error and the model's error,
cycle by cycle, with the command and commit in `generated_by`. tests/test_model_step.py reads
them.

Every fit here has a null `line_run`, since each was made with every line point run.

## Flow reports

The files in `flow/` are the stock flow's own output from a run of `flow/rq_ctl` here (ORFS on
sky130hd, the configuration of commit 233d0f3), cut down to the lines that `meas/orfs.py` reads.
tests/test_flow.py reads them and damages copies of them.

| file | from | cut |
|---|---|---|
| route.log | 5_2_route.log | the last two router passes, the post-processing and the antenna checks |
| place_dp.log | 3_5_place_dp.log | legalisation and detailed placement |
| finish.rpt | 6_finish.rpt | worst slack and the four report_checks sections, each path cut to its header and slack |
| power_tt.rpt | the commands of flow/rq_ctl/power.tcl | none: report_power at typical with the activity of the run in lock |
| activity.rpt | the same run | none: report_activity_annotation |

`finish_two_corners.rpt` is written here after finish.rpt's layout: one path at each of two
corners in the whole min and max sections, where the test puts the corner names and slacks, so
that the worst is picked with either corner worse and in either order.
