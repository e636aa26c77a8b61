# Input files for tests/test_meas_wave.py

`wrdata_sample.txt` is real ngspice output (ngspice-45, `ngspice -b`), made here with

    cd tests/cases && ngspice -b wrdata_sample.cir

from `wrdata_sample.cir`: a 1 k / 100 fF low-pass driven by a 0 to 1.8 V, 1 GHz pulse from `Vdd`,
`tran 50p 2n`, written by `wrdata wrdata_sample.txt v(in) v(out) i(vdd)` after
`set wr_singlescale` and `set wr_vecnames`. 91 rows. Format: a header line of the names as typed
(` time            v(in)           v(out)          i(vdd)         `), then one row per time point,
each field `%.8e` (`numdgt` default), blank-separated with a leading and a trailing blank;
i(vdd) is negative while the source delivers current.

The other files are the sample's first rows, damaged on purpose; each must make `meas.wave.load`
raise WaveError:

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

## cosim_smoke.cir
A small ngspice deck that runs the logic's d_cosim wrapper (Icarus) with uneven configuration
codes, so that a reversed bit order fails; tests/test_rtl.py runs it.

## time_repeated.txt
wrdata_sample.txt with its fifth time point written twice, the second time with v(in) = 0.999, as
ngspice writes a time point twice at an XSPICE breakpoint: the reader keeps the later row.
