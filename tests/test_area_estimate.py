"""tools/area_estimate.py: device footprints, hierarchy, the scale from the drawn block."""
import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))
from tools import area_estimate as ae  # noqa: E402

NET = """
.subckt leaf a b
XM1 a b 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.42 m=3 ; 3 x 2 x 1.0 = 6 um2
XC1 a 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=3
.ends leaf
.subckt top a b
XL1 a b leaf
XL2 a b
+ leaf
XM2 a b 0 0 sky130_fd_pr__pfet_01v8 w=4 l=0.42
.ends top
.subckt other a
XM3 a a 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.42
XR1 a 0 0 sky130_fd_pr__res_high_po w=0.35 l=10
.ends other
"""


def test_footprints_and_hierarchy():
    cells = ae.subckts(NET)
    assert ae.footprint(cells, "leaf") == pytest.approx((6.0, 6.0))
    assert ae.footprint(cells, "top") == pytest.approx((2 * 6.0 + 4.0, 12.0))


def test_scale_from_the_drawn_block():
    cells = ae.subckts(NET)
    # top: MOS 16, passive 12; drawn 16 x 5 + 1.2 x 12 gives a spread of exactly 5
    k, est = ae.estimate(cells, ["other"], "top", 16 * 5 + 1.2 * 12)
    assert k == pytest.approx(5.0)
    assert est["other"] == pytest.approx(5 * 1.0 + 1.2 * 3.5)


def test_bad_input_fails():
    cells = ae.subckts(NET)
    with pytest.raises(ae.AreaError):
        ae.footprint(cells, "missing")
    with pytest.raises(ae.AreaError):
        ae.estimate(cells, ["other"], "top", 10.0)
    with pytest.raises(ae.AreaError):
        ae.footprint(ae.subckts(".subckt x a\nXM a a 0 0 sky130_fd_pr__nfet_01v8 l=1\n.ends x\n"), "x")
