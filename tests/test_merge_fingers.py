#------------------------------------------------------------------------------
# test_merge_fingers.py  parallel fingers of an extraction
#------------------------------------------------------------------------------
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))
import merge_fingers as mf  # noqa: E402

CASE = (ROOT / "tests" / "cases" / "fingers.spice").read_text()


def devices(text):
    return {line.split()[0]: mf.Device(line) for line in mf.logical(text)
            if line[:1] in "xX"}


def test_fingers_merge_with_their_count_as_mult_and_m():
    text, n_in, n_out = mf.merge(CASE)
    assert (n_in, n_out) == (7, 4)
    merged = devices(text)
    assert set(merged) == {"X0", "X3", "X4", "X5"}
    assert merged["X0"].count == 3 and merged["X0"].params["w"] == 2
    assert "mult=3 m=3" in [l for l in text.splitlines() if l.startswith("X0 ")][0]
    assert merged["X3"].count == 1 and "mult" not in text.splitlines()[4]
    assert merged["X4"].params["l"] == 0.3 and merged["X4"].count == 1
    assert merged["X5"].count == 2 and merged["X5"].params["w"] == 3


def test_junctions_keep_their_sums_in_either_terminal_order():
    merged = devices(mf.merge(CASE)[0])["X0"]
    drain, source = merged.nodes[0], merged.nodes[2]
    assert (drain, source) == ("vss", "y")
    # y side: 0.6 + 0.6 + 0.3 over three fingers; vss side: 0.3 + 0.3 + 0.3
    assert merged.params["as"] * 3 == pytest.approx(1.5)
    assert merged.params["ad"] * 3 == pytest.approx(0.9)
    assert merged.params["ps"] * 3 == pytest.approx(11.5)
    assert merged.params["pd"] * 3 == pytest.approx(6.9)


def test_wiring_capacitors_and_ports_are_kept():
    text = mf.merge(CASE)[0]
    assert "Cw0 y vss 1.5e-15" in text and "Cw1 a vss 2e-16" in text
    assert ".subckt cell vdd vss a y" in text and text.rstrip().endswith(".ends cell")
    assert text.splitlines()[0] == "* cell, extracted by Magic"


@pytest.mark.parametrize("line", [
    "X9 y a vss vss sky130_fd_pr__nfet_01v8 ad=0.3 w= l=0.15",
    "X9 y a vss vss sky130_fd_pr__nfet_01v8 ad=0.3 w=2u2 l=0.15",
    "X9 y a vss sky130_fd_pr__nfet_01v8 w=2 l=0.15",
    "X9 y a vss vss some_cell w=2 l=0.15",
    "X9 y a vss vss sky130_fd_pr__nfet_01v8 l=0.15",
    "X9 y a vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 m=2 mult=3",
    "R9 y a 100",
])
def test_a_garbled_device_line_fails(line):
    with pytest.raises(mf.MergeError):
        mf.merge(CASE.replace(".ends cell", line + "\n.ends cell"))


def test_the_command_fails_on_a_missing_netlist(tmp_path, capsys):
    assert mf.main([str(tmp_path / "none.spice"), str(tmp_path / "out.spice")]) == 1
    assert not (tmp_path / "out.spice").exists()
