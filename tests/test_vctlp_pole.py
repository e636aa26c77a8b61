#------------------------------------------------------------------------------
# test_vctlp_pole.py  pole, peaking and operating point of the vctlp deck
#------------------------------------------------------------------------------
import math

import numpy as np
import pytest

from benches.rqbench import BenchError
from runs.vctlp_pole import operating_point, peaking, pole


def ac_file(tmp_path, gain, f0, q=None, name="ac.txt"):
    """|H| of a first-order pole at f0, or of a second-order one of quality q."""
    f = np.logspace(6, 10, 161)
    s = 1j * f / f0
    h = gain / (1 + s) if q is None else gain / (1 + s / q + s * s)
    path = tmp_path / name
    np.savetxt(path, np.column_stack([f, np.abs(h)]), header="frequency vm(xln.vctlp)",
               comments="")
    return path


def test_single_pole_known_answer(tmp_path):
    tau = pole(ac_file(tmp_path, 0.8, 100e6))
    assert 1 / (2 * math.pi * tau) == pytest.approx(100e6, rel=0.03)


def test_faster_pole_gives_shorter_time_constant(tmp_path):
    slow = pole(ac_file(tmp_path, 0.8, 100e6, name="slow.txt"))
    fast = pole(ac_file(tmp_path, 0.8, 200e6, name="fast.txt"))
    assert slow / fast == pytest.approx(2, rel=0.05)


def test_no_follow_gives_none(tmp_path):
    assert pole(ac_file(tmp_path, 0.01, 100e6)) is None


def test_clean_pole_has_no_peaking(tmp_path):
    assert peaking(ac_file(tmp_path, 0.8, 100e6)) == pytest.approx(1.0, abs=1e-6)


def test_second_order_peaking(tmp_path):
    q = 2.0
    expected = q / math.sqrt(1 - 1 / (4 * q * q))
    assert peaking(ac_file(tmp_path, 0.5, 300e6, q=q)) == pytest.approx(expected, rel=0.02)


def test_garbled_ac_fails(tmp_path):
    path = ac_file(tmp_path, 0.8, 100e6)
    text = path.read_text().splitlines()
    text[5] = "1e6 nan"
    path.write_text("\n".join(text) + "\n")
    with pytest.raises(BenchError):
        peaking(path)
    with pytest.raises(BenchError):
        pole(path)


def test_short_ac_fails(tmp_path):
    path = tmp_path / "ac.txt"
    path.write_text("frequency vm\n1e6 0.8\n2e6 0.8\n")
    with pytest.raises(BenchError):
        peaking(path)


def test_operating_point_reads_vctlp_and_current(tmp_path):
    path = tmp_path / "op.txt"
    path.write_text(" v(vctl) v(xln.vctlp) i(vdd)\n 0.9 0.712 -4.1e-4\n")
    vctlp, current = operating_point(path)
    assert vctlp == pytest.approx(0.712)
    assert current == pytest.approx(4.1e-4)


def test_operating_point_missing_column_fails(tmp_path):
    path = tmp_path / "op.txt"
    path.write_text(" v(vctl) v(xln.vctlp)\n 0.9 0.712\n")
    with pytest.raises(BenchError):
        operating_point(path)
