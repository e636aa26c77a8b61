# ------------------------------------------------------------------------------
# test_noise.py  ISF, loop shaping and jitter sums on known answers
# ------------------------------------------------------------------------------
import math
import pathlib

import numpy as np
import pytest

from benches import noise as nb, rqbench as rb
from meas import edges, noise as nz

F0 = 600e6
T = 1 / F0
CASES = pathlib.Path(__file__).resolve().parent / "cases" / "noise"


# ---- integration of phase noise ----
def test_white_phase_noise_gives_known_rms():
    f = np.geomspace(1e6, 300e6, 50)
    l_dbc = np.full_like(f, -120.0)
    want = math.sqrt(2 * 1e-12 * (300e6 - 1e6)) / (2 * math.pi * F0)    # 6.49 fs
    assert nz.rms_from_phase_noise(f, l_dbc, F0, 1e6, 300e6) == pytest.approx(want, rel=1e-3)
    # a quarter of the band, half the rms
    f_lo = 300e6 - (300e6 - 1e6) / 4
    assert nz.rms_from_phase_noise(f, l_dbc, F0, f_lo, 300e6) == pytest.approx(want / 2, rel=1e-3)


def test_phase_noise_and_psd_convert_both_ways():
    psd = np.array([1e-30, 4e-30])
    l_dbc = nz.phase_noise_dbc(psd, F0)
    assert l_dbc[1] - l_dbc[0] == pytest.approx(10 * math.log10(4))
    f = np.array([1e6, 1e8])
    assert nz.rms_from_phase_noise(f, l_dbc, F0, 1e6, 1e8) == pytest.approx(
        nz.integrate_rms(f, psd, 1e6, 1e8), rel=1e-9)


def test_flicker_slope_integrates_to_a_log():
    f = np.geomspace(1e6, 300e6, 30)
    psd = 1e-24 / f                                 # s^2/Hz, so the variance is 1e-24 ln(300)
    assert nz.integrate_rms(f, psd, 1e6, 300e6) == pytest.approx(
        math.sqrt(1e-24 * math.log(300)), rel=1e-3)


@pytest.mark.parametrize("f, psd, band", [
    ([1e6, 1e8], [1e-30], (1e6, 1e8)),              # lengths differ
    ([1e8, 1e6], [1e-30, 1e-30], (1e6, 1e8)),       # falling frequencies
    ([1e6, 1e8], [1e-30, np.nan], (1e6, 1e8)),
    ([1e6, 1e8], [1e-30, -1e-30], (1e6, 1e8)),
    ([1e6, 1e8], [1e-30, 1e-30], (1e6, 3e8)),       # band beyond the data
    ([], [], (1e6, 1e8)),
])
def test_integrate_rms_refuses_bad_input(f, psd, band):
    with pytest.raises(nz.NoiseError):
        nz.integrate_rms(f, psd, *band)


# ---- ISF from kicks ----
def kicked_ramp(c_node, slew, charge, t_kick, vdd=1.8, falling=False):
    t = np.linspace(0, 400e-12, 40001)
    v = np.clip(slew * (t - 100e-12), 0, vdd)
    v = v + np.where(t >= t_kick, charge / c_node, 0.0)
    if falling:
        v = vdd - np.clip(slew * (t - 100e-12), 0, vdd) + np.where(t >= t_kick, charge / c_node, 0)
    return t, v


@pytest.mark.parametrize("falling", [False, True])
def test_kick_on_a_known_capacitor(falling):
    c, slew, q = 50e-15, 1.8 / 100e-12, 1e-15     # 20 mV on a 50 fF node that ramps in 100 ps
    t, v0 = kicked_ramp(c, slew, 0, 120e-12, falling=falling)
    _, v1 = kicked_ramp(c, slew, q, 120e-12, falling=falling)
    rising = not falling
    shift = nz.edge_shifts(edges.crossings(t, v1, 0.9, rising=rising),
                           edges.crossings(t, v0, 0.9, rising=rising))
    got = nz.isf(shift, q)[0]
    want = nz.ramp_isf(c, slew if rising else -slew)
    assert got == pytest.approx(want, rel=1e-3)
    assert want == pytest.approx(-1.111e-12 / 1e-15 * (1 if rising else -1), rel=1e-3)


def test_linearity_passes_twice_and_fails_otherwise():
    assert nz.linearity(-2.9e-12, -5.8e-12) == pytest.approx(2)
    with pytest.raises(nz.NoiseError):
        nz.linearity(-2.9e-12, -2.9e-12)
    with pytest.raises(nz.NoiseError):
        nz.linearity(-2.9e-12, 5.8e-12)            # the doubled kick moved the other way
    with pytest.raises(nz.NoiseError):
        nz.linearity(0.0, 1e-12)


@pytest.mark.parametrize("shift, charge", [([np.nan], 1e-15), ([1e-12], 0.0), ([], 1e-15),
                                           ([1e-12], np.inf)])
def test_isf_refuses_bad_input(shift, charge):
    with pytest.raises(nz.NoiseError):
        nz.isf(shift, charge)


def test_edge_shifts_needs_equal_edges():
    with pytest.raises(nz.NoiseError):
        nz.edge_shifts([1e-9, 2e-9], [1e-9])


# ---- device noise to jitter ----
def test_white_current_noise_gives_the_simulated_variance():
    rng = np.random.default_rng(7)
    s, gamma, width, dt = 1e-22, 3e9, T / 4, T / 4 / 50       # A^2/Hz, s/C
    i = rng.normal(0, math.sqrt(s / (2 * dt)), (20000, 50))   # one-sided s, sampled at dt
    shifts = gamma * i.sum(axis=1) * dt
    f = np.geomspace(1e3, F0 / 2, 200)
    psd = nz.white_psd(s, width, np.full(f.size, gamma), T)
    got = nz.integrate_rms(f, psd, 1e3, F0 / 2) ** 2
    assert got == pytest.approx(np.var(shifts), rel=0.05)
    assert got == pytest.approx(s / 2 * width * gamma ** 2, rel=1e-3)


def test_flicker_phases_add_coherently():
    a = np.array([1e-20])
    h = np.array([2e9])
    one = nz.flicker_psd([a], [h])
    assert nz.flicker_psd([a, a], [h, h]) == pytest.approx(4 * one)
    assert nz.flicker_psd([a, a], [h, -h]) == pytest.approx(0 * one, abs=1e-60)


def test_white_psd_refuses_negative_density():
    with pytest.raises(nz.NoiseError):
        nz.white_psd(-1e-22, T, [1e9], T)


# ---- the fine loop's shaping ----
def loop_sequence(beta, share, n, tap_kick, err_kick, vctl_kick, k_err=1.0):
    """Time steps of x[k+1] = x[k] - beta e[k] + k_err q[k], tap = n90 + share x, e = x + en."""
    x, tap = 0.0, []
    for k in range(n):
        en = err_kick if k == 0 else 0.0
        q = vctl_kick if k == 0 else 0.0
        tap.append((tap_kick if k == 0 else 0.0) + share * x)
        x = x - beta * (x + en) + k_err * q
    return np.array(tap)


def test_loop_error_path_matches_the_time_steps():
    beta, share, n = 0.1, 0.56, 4096
    seq = loop_sequence(beta, share, n, 1.0, 1.0, 0.0)
    f = np.fft.rfftfreq(n, T)[1:200]
    got = np.fft.rfft(seq)[1:200]
    want = nz.fir([1.0], f, T) - nz.loop_error_path(beta, share, f, T) * nz.fir([1.0], f, T)
    assert np.allclose(got, want, rtol=1e-6, atol=1e-9)
    # low offsets: the loop removes share of the error from the tap
    assert abs(want[0]) == pytest.approx(1 - share, rel=0.01)


def test_loop_vctl_path_matches_the_time_steps():
    beta, share, k_err, n = 0.1, 0.56, -0.7e3, 4096
    seq = loop_sequence(beta, share, n, 0.0, 0.0, 1.0, k_err=k_err)
    f = np.fft.rfftfreq(n, T)[1:200]
    got = np.fft.rfft(seq)[1:200]
    want = nz.loop_vctl_path(beta, share * k_err, f, T)
    assert np.allclose(got, want, rtol=1e-6, atol=1e-12)


def test_bandwidth_of_a_small_beta():
    assert nz.bandwidth(0.1, F0) == pytest.approx(0.1 * F0 / (2 * math.pi), rel=0.06)
    f = np.array([nz.bandwidth(0.1, F0)])
    assert abs(nz.loop_error_path(0.1, 1.0, f, T)[0]) == pytest.approx(1 / math.sqrt(2), rel=1e-6)
    for beta in (0.0, -0.05, 1.0):
        with pytest.raises(nz.NoiseError):
            nz.bandwidth(beta, F0)


def test_shares_sum_to_one_and_refuse_no_noise():
    s = nz.shares({"a": 3.0, "b": 1.0})
    assert s == {"a": 0.75, "b": 0.25}
    with pytest.raises(nz.NoiseError):
        nz.shares({"a": 0.0})


# ---- the bench's readers ----
def test_read_raw_and_device_noise():
    f, devs = nb.device_noise(nb.read_raw(CASES / "small.raw"))
    assert list(f) == [1e6, 1e7, 1e8]
    fet = devs["m.xline.x5.msky130_fd_pr__nfet_01v8"]
    res = devs["r.xbias.xr1.rbody"]
    assert fet[0] == pytest.approx(9e-24)                       # the 3 pA floor
    assert fet[1] == pytest.approx([16e-24, 4e-24, 0], abs=1e-30)
    assert res[0] == pytest.approx(4e-24) and np.allclose(res[1], 0, atol=1e-30)
    assert set(devs) == {"m.xline.x5.msky130_fd_pr__nfet_01v8", "r.xbias.xr1.rbody"}


@pytest.mark.parametrize("name", ["cut.raw", "count.raw", "nodev.raw"])
def test_damaged_raw_fails(name):
    with pytest.raises(rb.BenchError):
        nb.device_noise(nb.read_raw(CASES / name))


def test_missing_raw_fails():
    with pytest.raises(OSError):
        nb.read_raw(CASES / "absent.raw")


def test_spice_nodes_of_both_line_views():
    flat = ".subckt rq_line vdd vss pre vctl band0 band1 clk0 clk90 clk180 clk270 clk360\n" \
           "X1 xs1_mid t0 xs1_sn1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15\n.ends\n"
    drawn = nb.spice_nodes(flat)
    assert drawn["s1_mid"] == "xline.xs1_mid" and drawn["t1_mid"] == "xline.xt1_mid"
    assert drawn["t90"] == "xline.t90" and drawn["clk90"] == "clk90"
    schem = ".subckt rq_line vdd vss pre vctl band0 band1 clk0 clk90 clk180 clk270 clk360\n" \
            "XS1 vdd vss vctl vctlp band0 band1 t0 t90 rq_line_stg\n.ends\n"
    s = nb.spice_nodes(schem)
    assert s["s1_mid"] == "xline.xs1.mid" and s["t4_mid"] == "xline.xt4.mid"
    assert s["vctlp"] == "xline.vctlp"
    with pytest.raises(rb.BenchError):
        nb.spice_nodes(".subckt rq_line a b\nR1 a b 1k\n.ends\n")


def test_shifts_around_removes_a_drift():
    e = 1e-9 + np.arange(10) * 0.1e-12               # a slow drift
    e[5] += 2e-12
    assert nb.shifts_around(e, 5, 1, 1, 1) == pytest.approx([2e-12], abs=1e-16)
    e[6] = np.nan
    with pytest.raises(rb.BenchError):
        nb.shifts_around(e, 5, 1, 1, 1)


def test_noise_bench_checks_the_cells_it_simulates():
    # the noise bench's configuration holds no rq_retime: checking for it fails every run
    import tomllib
    from benches import noise as nb
    conf = tomllib.loads((nb.rb.ROOT / "signoff" / "redquad.toml").read_text())
    cells = next(b["cell"] for b in conf["bench"] if b["name"] == "noise")
    assert set(nb.CELLS) <= set(cells) and "rq_retime" not in nb.CELLS
