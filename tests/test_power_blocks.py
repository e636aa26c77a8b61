# ------------------------------------------------------------------------------
# test_power_blocks.py  rq_core split onto one rail a block
# ------------------------------------------------------------------------------
import numpy as np
import pytest

from benches import rqbench as rb
from runs import power_blocks as pb


def test_every_instance_on_its_block_rail():
    text = pb.core_by_block(rb.CORE.read_text())
    lines = text.splitlines()
    assert lines[0].split()[-1] == "inwin"
    assert "Vp_rq_line vdd vdd_rq_line 0" in lines
    xline = next(x for x in lines if x.startswith("Xline "))
    assert xline.split()[1:3] == ["vdd_rq_line", "vss"]
    xdd = next(x for x in lines if x.startswith("XDd_p "))
    assert xdd.split()[3:5] == ["vdd_rq_dcd", "vdd_rq_dcd"]
    body = text[:text.index(".ends rq_core")]
    assert not any(x.split()[1] == "vdd" for x in body.splitlines()[1:] if x[0] in "xX")
    assert "Cw_clk360 clk360 vss 60f" in lines


def test_instance_in_no_block_fails():
    text = rb.CORE.read_text().replace("Xlf  vdd", "Xlf2 vdd")
    with pytest.raises(ValueError, match="Xlf2"):
        pb.core_by_block(text)


def test_no_core_fails():
    with pytest.raises(ValueError):
        pb.core_by_block("* nothing here\n")


def test_block_power_signs_and_total():
    t = np.linspace(0, 1e-9, 101)
    w = {"time": t, "i(vdd)": np.full_like(t, -3e-3)}
    groups = list(dict.fromkeys(pb.GROUPS.values()))
    for g in groups:
        w[pb.probe(g)] = np.zeros_like(t)
    w[pb.probe("rq_line")] = np.full_like(t, 2e-3)
    w[pb.probe("rq_bias")] = np.full_like(t, 1e-3)
    blocks, total = pb.block_power(w, 1.8, 0.1e-9, 0.9e-9)
    assert blocks["rq_line"] == pytest.approx(3.6)
    assert blocks["rq_bias"] == pytest.approx(1.8)
    assert total == pytest.approx(5.4)
