"""Measurements for the redquad-dll benches (numpy only).

wave: read ngspice wrdata files. edges: threshold crossings and periods.
loop: the whole-loop figures of the limits (phase error, settling, overshoot, static error,
deterministic jitter, power, coarse pump charge).
"""
from .wave import WaveError, load
from .edges import crossings, period
from .loop import (NotSettled, coarse_charge, dj_pp, overshoot_pct, phase_error, power,
                   settle_cycles, static_error, tie, tie_pp)
