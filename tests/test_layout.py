#------------------------------------------------------------------------------
# test_layout.py  drawn delay line: ports, mirrored slices, equal wires
#------------------------------------------------------------------------------
import pathlib
import re
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))
import rq_line as rl  # noqa: E402

DEVICE_LAYERS = {rl.DIFF, rl.POLY, rl.LICON, rl.MCON, rl.LVTN, rl.NPC, rl.CAPM}


@pytest.fixture(scope="module")
def drawn():
    return rl.build()


def schematic_ports():
    text = (ROOT / "spice" / "rq_line.spice").read_text()
    m = re.search(r"^\.subckt\s+rq_line\s+(.*)$", text, re.M)
    return m.group(1).split()


def test_every_port_is_labelled_once_on_metal(drawn):
    lay, _ = drawn
    names = [text for _, text, _, _ in lay.labels]
    assert sorted(names) == sorted(schematic_ports())
    metal_text = {rl.TEXT[m] for m in (rl.MET2, rl.MET3, rl.MET4)}
    assert all(layer in metal_text for layer, _, _, _ in lay.labels)


def slice_devices(lay, k):
    x0, x1 = k * rl.W_STAGE, (k + 1) * rl.W_STAGE
    return {(layer, a, b, c, d) for layer, a, b, c, d in lay.rects
            if layer in DEVICE_LAYERS and a >= x0 - 1e-6 and c <= x1 + 1e-6}


def mirrored(shapes, axis):
    return {(layer, rl.snap(2 * axis - c), b, rl.snap(2 * axis - a), d)
            for layer, a, b, c, d in shapes}


def test_neighbouring_slices_are_mirror_images(drawn):
    lay, _ = drawn
    for k in range(len(rl.STAGES) - 1):
        here, there = slice_devices(lay, k), slice_devices(lay, k + 1)
        assert len(here) > 500
        assert mirrored(here, (k + 1) * rl.W_STAGE) == there, f"slices {k} and {k + 1}"


def test_mirror_check_sees_a_moved_device(drawn):
    lay, _ = drawn
    here, there = slice_devices(lay, 2), set(slice_devices(lay, 3))
    layer, a, b, c, d = next(s for s in there if s[0] == rl.POLY)
    there.remove((layer, a, b, c, d))
    there.add((layer, rl.snap(a + 0.005), b, rl.snap(c + 0.005), d))
    assert mirrored(here, 3 * rl.W_STAGE) != there


def test_stage_to_stage_wires_are_equal(drawn):
    lay, _ = drawn
    ys = {rl.snap(rl.Y_TOP - rl.TRACK[t]) for t in "ab"}
    wires = [(a, c) for layer, a, b, c, d in lay.rects
             if layer == rl.MET4 and rl.snap((b + d) / 2) in ys]
    taps = [c - a for a, c in wires if a > 0]
    assert len(taps) == 5
    assert max(taps) - min(taps) < 1e-6
    assert taps[0] == pytest.approx(2 * rl.W_STAGE - 0.4)
