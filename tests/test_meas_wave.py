# ------------------------------------------------------------------------------
# test_meas_wave.py  wrdata reader on real and damaged files
# ------------------------------------------------------------------------------
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from meas.wave import WaveError, load  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
SAMPLE = CASES / "wrdata_sample.txt"


def test_sample_columns_and_values():
    w = load(SAMPLE, ["v(in)", "v(out)", "i(vdd)"])
    assert set(w) == {"time", "v(in)", "v(out)", "i(vdd)"}
    assert all(a.shape == (91,) for a in w.values())
    assert w["time"][0] == 0 and w["time"][-1] == pytest.approx(2e-9, rel=1e-12)
    # the third row, read by eye from the file
    assert w["time"][2] == 2.0e-13
    assert w["v(in)"][2] == 3.6e-02
    assert w["v(out)"][2] == 5.39280899e-05
    assert w["i(vdd)"][2] == -3.59460719e-05


def test_sample_columns_not_swapped():
    # i(vdd) = -(v(in) - v(out)) / 1k to the file's 9 digits
    w = load(SAMPLE, ["i(vdd)", "v(out)", "v(in)"])
    np.testing.assert_allclose(w["i(vdd)"], -(w["v(in)"] - w["v(out)"]) / 1e3, rtol=0, atol=2e-11)
    assert w["v(in)"].max() == 1.8 and w["v(out)"].max() < 1.8


def test_names_match_without_case_and_keep_callers_spelling():
    w = load(SAMPLE, ["I(VDD)"])
    assert set(w) == {"time", "I(VDD)"}
    assert w["I(VDD)"][2] == -3.59460719e-05


def test_single_name_as_string():
    assert set(load(SAMPLE, "v(out)")) == {"time", "v(out)"}


def test_absent_column_raises():
    with pytest.raises(WaveError, match=r"no column v\(clk0\)"):
        load(SAMPLE, ["v(in)", "v(clk0)"])


def test_missing_file_raises_value_error():
    with pytest.raises(WaveError, match="cannot read"):
        load(CASES / "no_such_file.txt", ["v(in)"])
    assert issubclass(WaveError, ValueError)


def test_binary_file_raises(tmp_path):
    f = tmp_path / "binary.raw"
    f.write_bytes(bytes(range(256)) * 4)
    with pytest.raises(WaveError):
        load(f, ["v(in)"])


@pytest.mark.parametrize("name, message", [
    ("empty.txt", "empty file"),
    ("no_header.txt", "no header"),
    ("header_not_time.txt", "not time"),
    ("no_singlescale.txt", "several time columns"),
    ("short_row.txt", r":13: 2 fields, the header has 4"),
    ("not_number.txt", r":7: '3.6000000.0e-02' is not a number"),
    ("nan.txt", r":8: v\(out\) is nan"),
    ("inf.txt", r":9: i\(vdd\) is -inf"),
    ("time_backwards.txt", r":10: time .* goes back"),
    ("too_short.txt", "9 rows of data, fewer than 10"),
])
def test_garbled_files_raise(name, message):
    with pytest.raises(WaveError, match=message):
        load(CASES / name, ["v(in)"])


def test_blank_lines_only_is_empty(tmp_path):
    f = tmp_path / "blank.txt"
    f.write_text("\n   \n\n")
    with pytest.raises(WaveError, match="empty file"):
        load(f, ["v(in)"])


def test_a_repeated_time_point_keeps_the_later_row():
    # as ngspice writes at XSPICE breakpoints
    w = load(CASES / "time_repeated.txt", ["v(in)"])
    assert (np.diff(w["time"]) > 0).all()
    k = int(np.argmin(np.abs(w["time"] - w["time"][4])))
    assert w["v(in)"][k] == pytest.approx(0.999)
