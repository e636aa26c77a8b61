# ------------------------------------------------------------------------------
# test_netlist_mult.py  kit devices carry mult beside m
# ------------------------------------------------------------------------------
import pathlib

import pytest

from benches import rqbench as rb

ROOT = pathlib.Path(__file__).resolve().parents[1]

NET = """
.subckt blk a b
XM1 a b 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 mult=18 m=18 ; both
XM2 a b 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 m=4
XM3 a b 0 0 sky130_fd_pr__pfet_01v8 w=2 l=1
+ m=3 mult=2
XM4 a b 0 0 sky130_fd_pr__pfet_01v8 w=2 l=1
XM5 a b 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 mult=5
XI1 a b rq_other m=2
.ends blk
"""


def test_known_faults():
    assert rb.kit_multiplier_faults(NET) == ["XM2: m=4 mult=1", "XM3: m=3 mult=2",
                                             "XM5: m=1 mult=5"]


def test_garbled_value_fails():
    with pytest.raises(rb.BenchError):
        rb.kit_multiplier_faults("XM1 a b 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 mult=x m=4\n")
    with pytest.raises(rb.BenchError):
        rb.kit_multiplier_faults("XM1 a b 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 m= mult=4\n")


@pytest.mark.parametrize("path", sorted((ROOT / "spice").glob("*.spice")), ids=lambda p: p.name)
def test_schematics(path):
    assert rb.kit_multiplier_faults(path.read_text()) == []


def test_bench_decks():
    for path in sorted([*(ROOT / "benches").glob("*.py"), *(ROOT / "runs").glob("*.py")]):
        lines = [l.replace('f"', " ").replace('"', " ") for l in path.read_text().splitlines()
                 if "sky130_fd_pr__" in l and " m=" in l]
        assert rb.kit_multiplier_faults("\n".join(lines)) == [], path.name
