# ------------------------------------------------------------------------------
# __init__.py  measurements for the benches, numpy only
# ------------------------------------------------------------------------------
from .wave import WaveError, load
from .edges import crossings, period
from .loop import (NotSettled, coarse_charge, dj_pp, overshoot_pct, phase_error, power,
                   settle_cycles, static_error, tie, tie_pp)
