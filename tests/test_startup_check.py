# ------------------------------------------------------------------------------
# test_startup_check.py  start-up bench code for rq_bias and rq_div8
# ------------------------------------------------------------------------------
import pytest

from benches import rqbench as rb
from runs import startup_check as su

NETLIST = """* banner
.subckt other a b
.ends other
.subckt rq_bias vdd vss ibp_cpf ibp_cpc ; outputs
+ ibp_lck v_hi
+ v_g
XM1 a b c d nfet
.ends rq_bias
"""


def test_ports_follow_continuation_lines():
    assert su.subckt_ports(NETLIST, "rq_bias") == ["vdd", "vss", "ibp_cpf", "ibp_cpc", "ibp_lck",
                                                    "v_hi", "v_g"]
    with pytest.raises(rb.BenchError):
        su.subckt_ports(NETLIST, "rq_nothing")


def test_bias_outputs_split_by_kind():
    ports = su.subckt_ports(NETLIST, "rq_bias")
    assert su.bias_split(ports) == (["cpf", "cpc", "lck"], ["v_hi", "v_g"])
    with pytest.raises(rb.BenchError):
        su.bias_split(["vss", "vdd", "ibp_cpf", "v_hi"])
    with pytest.raises(rb.BenchError):
        su.bias_split(["vdd", "vss", "v_hi"])


def test_bias_deck_loads_every_output():
    deck = su.bias_deck("* hdr", 1.8, 10e-9, su.subckt_ports(NETLIST, "rq_bias"))
    assert "Xbias vdd 0 m_cpf m_cpc m_lck v_hi v_g rq_bias" in deck
    assert deck.count("ib_cpf ib_cpf 0 0") == 1 and "Vm_lck m_lck ib_lck 0" in deck
    assert "PWL(0 0 1e-08 1.8)" in deck
    # start-up is timed to 90 % of the first output's own settled current, not to a fixed level
    assert "let i_90 = 0.9 * i_cpf" in deck and "when i(vm_cpf)=$&i_90 rise=1" in deck


@pytest.mark.parametrize("f", [400e6, 700e6])
def test_div_ratio_and_duty_from_edges(f):
    T = 1 / f
    # clk_ctl rises every 8 T, high for 4 T; rise 2 at 20 ns
    vals = {"t_a": 20e-9, "t_b": 20e-9 + (su.DIV_OUT_CYCLES - 2) * 8 * T, "t_fall": 20e-9 + 4 * T,
            "ctl_reset": 0.05}
    out = su.div_figures(vals, f, 1.8)
    assert out["ratio"] == pytest.approx(8)
    assert out["duty_pct"] == pytest.approx(50)
    assert out["held_in_reset"] == 1
    # a divide by four is caught, and so is an output not held low in reset
    vals4 = dict(vals, t_b=20e-9 + (su.DIV_OUT_CYCLES - 2) * 4 * T, t_fall=20e-9 + 2 * T,
                 ctl_reset=1.7)
    out4 = su.div_figures(vals4, f, 1.8)
    assert out4["ratio"] == pytest.approx(4) and out4["held_in_reset"] == 0


def test_edges_out_of_order_fail():
    vals = {"t_a": 20e-9, "t_b": 40e-9, "t_fall": 19e-9, "ctl_reset": 0.0}
    with pytest.raises(rb.BenchError):
        su.div_figures(vals, 600e6, 1.8)


def test_missing_measure_fails():
    with pytest.raises(rb.BenchError):
        rb.read_meas("t_a = 1e-9\n", ["t_a", "t_b"])
