#------------------------------------------------------------------------------
# dll.py  sampled z-domain model of the loop
#------------------------------------------------------------------------------
"""One update per reference cycle, on one error e (clk360 against the clk0 edge it is paired
with, the same for the report and for the pumps):

    e[k+1] = e[k] - G(b, vctl) * (a q[k] + (1 - a) q[k-1]) + offsets
    q = q_F(e) + q_C(e)
    q_F(e) = I_F(b) * dz(e)                         fine pump, PFD dead zone dz
    q_C(e) = I_C(b) * gate(|e| - Td(thr)) * sign(e)  coarse pump through the lock control
    gate(x) = max(x, 0)
    a q = (1 - s) q - m / D                          the part of q that the next edges see

These are the ideal laws. A fitted corner holds the charge that the PFDs, the lock control and
the pumps deliver a cycle against the error, and its mean time after clk0, measured in one band;
the model then takes q_F and q_C and their first moments m from those curves, scaled to the band
by the pumps' currents. s is S0's share of the line (clk0 leaves S0, a stage on vctl, so a charge
moves the next clk0 edge by s of the line's change) and D the line's delay (the next clk360 edge
enters the line at clk0's edge and misses the part of the change that lands while it is in
flight). a is a block figure: about 1 - 0.25 - 580 / 1850 for the coarse charge at tt.

G is the delay change per unit of pump charge with the line on vctl, G = -Kdl(b, vctl) / C(vctl),
where C counts the loop capacitor, the line's gates and the pumps, and Kdl is the slope of the
line's delay at the reference clock. The state is carried as vctl, so that G follows the measured
curve point by point; the p-side half of every stage follows vctlp, which lags vctl through the
replica's pole, as a second state. Outside the control window the delay, its slope and the pumps'
currents are held at their edge values. Units are SI. A positive error is a line longer than one
period, which makes UP charge, raises vctl and shortens the line.
"""
import json
import math
from dataclasses import asdict, dataclass, fields

import numpy as np

BANDS = 4
CODES = 4
# a point not run holds the first pass's estimate of its delay, and vctl_for passes over it only
# where the estimate lies more than 25 % beyond the delay sought
ESTIMATE_SPREAD = 0.25


def line_interp(x, xs, ys):
    """Linear between points and along the end segments beyond them."""
    i = int(np.clip(np.searchsorted(xs, x) - 1, 0, len(xs) - 2))
    return float(ys[i] + (ys[i + 1] - ys[i]) * (x - xs[i]) / (xs[i + 1] - xs[i]))


class FitError(ValueError):
    """A fit file that is missing, garbled or out of range."""


class UnrunPoint(FitError):
    """A read of a line point at which the fit's second pass did not run."""

    def __init__(self, band, points):
        self.band, self.points = band, sorted(points)
        super().__init__(f"line point not run: band {band}, points {self.points}")


@dataclass
class Fit:
    corner: str
    source: str                # the run that made the fit
    vdd: float
    vctl_points: list          # V, increasing
    line_delay: list           # s, [band][point], t0 -> t360 with the line on a held vctl
    c_vctl: list               # F, [point], whole capacitance on vctl (line, pumps, C_LOOP)
    v_lo: float                # control window, V
    v_hi: float
    v_g: float                 # preset and search voltage, V
    i_f: list                  # A, [band], fine pump
    i_c: list                  # A, [band], coarse pump
    mismatch_f: list           # [band], (I_up - I_dn) / mean, fine pump
    mismatch_c: list           # [band], the same for the coarse pump
    td: list                   # s, [code], least error that moves coarse charge (linear law)
    dead_zone: float           # s, fine PFD and pump
    q_offset: float            # C, net fine charge a cycle at zero error (UP positive)
    tau_p: list                # s, [point], vctl -> vctlp pole
    p_share: float             # share of the line's delay set by the p-side devices
    i_leak: float              # A, net current into vctl with both pumps idle
    tau_preset: float          # s, preset's pull of vctl toward v_g
    late_delta: float          # s, `late` reads 1 for T - delta < delay < 2 (T - delta)
    inwin_delta: float         # s, `inwin` reads 1 for |t360 - t0| < delta_w
    harm_delay: float          # s, harmonic samplers' delay after clk0
    ref_share: float = 0.25    # clk0's own delay on vctl (S0) as a share of the line's
    fine_charge: dict = None   # measured q_F: {"band", "err": [s], "charge": [C]}
    coarse_charge: dict = None # measured q_C: {"band", "err": [s], "charge": [code][C]}
    line_by_clock: list = None # [band][point]: [[clock (Hz), delay (s)], ...], clocks increasing
    i_f_edge: list = None      # A, [band][v_lo, v_hi], fine current at the window's edges
    i_c_edge: list = None      # A, [band][v_lo, v_hi], the same for the coarse pump
    line_run: list = None      # [band][point]: false where the line was not run (an estimate)

    def __post_init__(self):
        self._check()

    # ---- file ----
    @classmethod
    def from_json(cls, path):
        try:
            with open(path) as fh:
                data = json.load(fh)
        except (OSError, ValueError) as exc:
            raise FitError(f"{path}: cannot read a fit: {exc}") from exc
        if not isinstance(data, dict):
            raise FitError(f"{path}: not a JSON object")
        names = {f.name for f in fields(cls)}
        missing = sorted(names - set(data))
        extra = sorted(set(data) - names)
        if missing or extra:
            raise FitError(f"{path}: missing {missing}, unknown {extra}")
        try:
            return cls(**data)
        except (TypeError, ValueError) as exc:
            raise FitError(f"{path}: {exc}") from exc

    def to_json(self, path):
        with open(path, "w") as fh:
            json.dump(asdict(self), fh, indent=1)
            fh.write("\n")

    @classmethod
    def nominal(cls):
        """Hand-typed tt schematic figures, for tests only: the line curve of rq_line.spice's
        notes (band 1 measured, the other bands scaled from their quoted ranges), C_LOOP with the
        line's 0.79 pF of gate, the pumps' nominal currents and the Td codes of `make r1`."""
        ps = 1e-12
        band1 = [2222, 2150, 1990, 1760, 1540, 1390, 1300, 1250, 1210]
        table = [[1482, 1427, 1313, 1155, 1006, 903, 840, 803, 773], band1,
                 [3226, 3100, 2850, 2503, 2174, 1949, 1810, 1728, 1660],
                 [4184, 4011, 3678, 3222, 2792, 2496, 2311, 2201, 2109]]
        return cls(corner="tt", source="nominal: hand-typed tt schematic figures", vdd=1.8,
                   vctl_points=[0.55, 0.65, 0.75, 0.85, 0.95, 1.05, 1.15, 1.25, 1.35],
                   line_delay=[[d * ps for d in row] for row in table],
                   c_vctl=[2.31e-12] * 9, v_lo=0.55, v_hi=1.35, v_g=1.05,
                   i_f=[120e-6, 89e-6, 71e-6, 59e-6], i_c=[480e-6, 356e-6, 282e-6, 234e-6],
                   mismatch_f=[0.01] * 4, mismatch_c=[0.02] * 4,
                   td=[68 * ps, 78 * ps, 84 * ps, 89 * ps], dead_zone=2 * ps, q_offset=0.0,
                   tau_p=[2.0e-9] * 9, p_share=0.5, i_leak=0.0, tau_preset=11e-9,
                   late_delta=40 * ps, inwin_delta=22 * ps, harm_delay=120 * ps)

    def _check(self):
        def real(name, lo=-math.inf, hi=math.inf):
            x = getattr(self, name)
            if isinstance(x, bool) or not isinstance(x, (int, float)) or not math.isfinite(x):
                raise FitError(f"{name} is not a finite number: {x!r}")
            if not lo <= x <= hi:
                raise FitError(f"{name} = {x!r} lies outside {lo} .. {hi}")

        def row(name, n, lo=-math.inf, hi=math.inf, values=None):
            x = getattr(self, name) if values is None else values
            if not isinstance(x, list) or len(x) != n:
                raise FitError(f"{name} must be a list of {n} numbers")
            for v in x:
                if isinstance(v, bool) or not isinstance(v, (int, float)) or not math.isfinite(v):
                    raise FitError(f"{name} holds {v!r}, not a finite number")
                if not lo <= v <= hi:
                    raise FitError(f"{name} holds {v!r}, outside {lo} .. {hi}")

        if not isinstance(self.corner, str) or not isinstance(self.source, str):
            raise FitError("corner and source must be text")
        real("vdd", 1.0, 2.5)
        n = len(self.vctl_points) if isinstance(self.vctl_points, list) else 0
        if n < 3:
            raise FitError("vctl_points needs at least three points")
        row("vctl_points", n, 0.0, self.vdd)
        if any(b <= a for a, b in zip(self.vctl_points, self.vctl_points[1:])):
            raise FitError("vctl_points must increase")
        if not isinstance(self.line_delay, list) or len(self.line_delay) != BANDS:
            raise FitError(f"line_delay must hold {BANDS} bands")
        for b, r in enumerate(self.line_delay):
            row(f"line_delay[{b}]", n, 1e-12, 1e-7, values=r)
        row("c_vctl", n, 1e-14, 1e-10)
        real("v_lo", 0.0, self.vdd)
        real("v_hi", 0.0, self.vdd)
        real("v_g", 0.0, self.vdd)
        if not self.v_lo < self.v_g <= self.v_hi:
            raise FitError(f"v_g = {self.v_g} must lie in the window {self.v_lo} .. {self.v_hi}")
        row("i_f", BANDS, 1e-7, 1e-2)
        row("i_c", BANDS, 1e-7, 1e-2)
        row("mismatch_f", BANDS, -1.9, 1.9)
        row("mismatch_c", BANDS, -1.9, 1.9)
        row("td", CODES, 0.0, 1e-9)
        real("dead_zone", 0.0, 1e-9)
        real("q_offset", -1e-12, 1e-12)
        row("tau_p", n, 1e-12, 1e-6)
        real("p_share", 0.0, 1.0)
        real("i_leak", -1e-4, 1e-4)
        real("tau_preset", 1e-12, 1e-5)
        real("late_delta", 0.0, 1e-9)
        real("inwin_delta", 0.0, 1e-9)
        real("harm_delay", 0.0, 1e-9)
        real("ref_share", 0.0, 1.0)
        self._check_law("fine_charge", 1)
        self._check_law("coarse_charge", CODES)
        self._check_clocks()
        self._check_run()
        for name in ("i_f_edge", "i_c_edge"):
            edge = getattr(self, name)
            if edge is None:
                continue
            if not isinstance(edge, list) or len(edge) != BANDS:
                raise FitError(f"{name} must hold {BANDS} bands")
            for b, r in enumerate(edge):
                row(f"{name}[{b}]", 2, 1e-9, 1e-2, values=r)

    def _check_clocks(self):
        table = self.line_by_clock
        if table is None:
            return
        n = len(self.vctl_points)
        if not isinstance(table, list) or len(table) != BANDS or any(
                not isinstance(r, list) or len(r) != n for r in table):
            raise FitError(f"line_by_clock must hold {BANDS} bands of {n} points")
        for b, r in enumerate(table):
            for i, pairs in enumerate(r):
                ok = isinstance(pairs, list) and len(pairs) >= 1 and all(
                    isinstance(x, list) and len(x) == 2 and all(
                        isinstance(v, (int, float)) and not isinstance(v, bool)
                        and math.isfinite(v) for v in x) for x in pairs)
                if not ok:
                    raise FitError(f"line_by_clock[{b}][{i}] must be [clock, delay] pairs")
                clocks = [x[0] for x in pairs]
                if any(not 1e6 <= x[0] <= 1e11 or not 1e-12 <= x[1] <= 1e-7 for x in pairs) \
                        or any(z <= a for a, z in zip(clocks, clocks[1:])):
                    raise FitError(f"line_by_clock[{b}][{i}]: clocks must increase within "
                                   "1 MHz .. 100 GHz, delays within 1 ps .. 100 ns")

    def _check_run(self):
        run = self.line_run
        if run is None:
            return
        n = len(self.vctl_points)
        if not isinstance(run, list) or len(run) != BANDS or any(
                not isinstance(r, list) or len(r) != n or
                not all(isinstance(x, bool) for x in r) for r in run):
            raise FitError(f"line_run must hold {BANDS} bands of {n} true or false")

    def _check_law(self, name, rows):
        law = getattr(self, name)
        if law is None:
            return
        if not isinstance(law, dict) or not {"band", "err", "charge"} <= set(law) \
                or not set(law) <= {"band", "err", "charge", "time"}:
            raise FitError(f"{name} must hold band, err, charge and optionally time")
        if law["band"] not in range(BANDS):
            raise FitError(f"{name}: band {law['band']!r} out of range")
        err = law["err"]
        charge = [law["charge"]] if rows == 1 else law["charge"]
        if not isinstance(err, list) or len(err) < 3 or not isinstance(charge, list) \
                or len(charge) != rows:
            raise FitError(f"{name}: err needs three points or more, charge {rows} rows")
        times = []
        if "time" in law:
            times = [law["time"]] if rows == 1 else law["time"]
            if not isinstance(times, list) or len(times) != rows:
                raise FitError(f"{name}: time needs {rows} rows")
        for x in [err] + charge + times:
            if not isinstance(x, list) or len(x) != len(err) or not all(
                    isinstance(v, (int, float)) and not isinstance(v, bool) and math.isfinite(v)
                    for v in x):
                raise FitError(f"{name}: rows must be finite numbers, one per error")
        if any(b <= a for a, b in zip(err, err[1:])):
            raise FitError(f"{name}: errors must increase")

    # ---- the control window ----
    def held(self, vctl):
        """vctl held inside the control window and the measured curve: the line's delay and
        slope are those of the window's edge beyond it, never an extrapolation."""
        lo = max(self.v_lo, self.vctl_points[0])
        hi = min(self.v_hi, self.vctl_points[-1])
        return min(max(vctl, lo), hi)

    def current_scale(self, pump, band, vctl):
        """The pump's current at vctl over its mid-window value (i_f, i_c), linear from the
        window's middle to the measured values at its edges and held at them beyond; 1 where
        the fit holds no edge currents."""
        edge = self.i_f_edge if pump == "f" else self.i_c_edge
        if edge is None:
            return 1.0
        mid = self.i_f[band] if pump == "f" else self.i_c[band]
        lo, hi = edge[band]
        return float(np.interp(vctl, [self.v_lo, (self.v_lo + self.v_hi) / 2, self.v_hi],
                               [lo / mid, 1.0, hi / mid]))

    # ---- the line and the gain ----
    def curve(self, band, f=None):
        """The line's delay (s) at each point: as measured, each at the clock at which it is one
        period, or with a clock f the delay at that clock, linear in the clock between the
        clocks at which the point was measured and along the end segments beyond them."""
        row = np.asarray(self.line_delay[band], dtype=float)
        if f is None or self.line_by_clock is None:
            return row
        out = []
        for pairs in self.line_by_clock[band]:
            if len(pairs) == 1:
                out.append(pairs[0][1])
                continue
            fs, ds = zip(*pairs)
            out.append(line_interp(f, fs, ds))
        return np.asarray(out)

    def delay(self, band, vctl, f=None):
        """Line delay t0 -> t360 (s) at a held vctl, linear between points and past the ends;
        at the clock f where given (section `curve`)."""
        x, y = np.asarray(self.vctl_points), self.curve(band, f)
        i = int(np.clip(np.searchsorted(x, vctl) - 1, 0, x.size - 2))
        self.read(band, [i, i + 1])
        return float(y[i] + (y[i + 1] - y[i]) * (vctl - x[i]) / (x[i + 1] - x[i]))

    def kdl(self, band, vctl, f=None):
        """d(delay)/d(vctl) (s/V), the segments' slopes interpolated at their midpoints; at the
        clock f where given, as the loop sees it at a clock it does not change."""
        x, y = np.asarray(self.vctl_points), self.curve(band, f)
        mid = (x[1:] + x[:-1]) / 2
        if vctl <= mid[0]:
            segments = [0]
        elif vctl >= mid[-1]:
            segments = [mid.size - 1]
        else:
            j = int(np.searchsorted(mid, vctl, side="right")) - 1
            segments = [j, j + 1]
        self.read(band, [k for j in segments for k in (j, j + 1)])
        return float(np.interp(vctl, mid, np.diff(y) / np.diff(x)))

    def c(self, vctl):
        return float(np.interp(vctl, self.vctl_points, self.c_vctl))

    def gain(self, band, vctl, f=None):
        """G (s/C): the line's delay change per unit of UP charge on vctl (at the clock f)."""
        return -self.kdl(band, vctl, f) / self.c(vctl)

    def i_f_lock(self, band):
        """The fine pump's charge per unit of error near lock (A): I_F for the ideal law, the
        measured law's slope over +-10 ps otherwise."""
        law = self.fine_charge
        if law is None:
            return self.i_f[band]
        step = 10e-12
        q = np.interp([-step, step], law["err"], law["charge"])
        return float((q[1] - q[0]) / (2 * step)) * self.i_f[band] / self.i_f[law["band"]]

    def beta_f(self, band, vctl, f=None):
        return self.gain(band, vctl, f) * self.i_f_lock(band)

    def beta_c(self, band, vctl, f=None):
        return self.gain(band, vctl, f) * self.i_c[band]

    def vctl_for(self, band, delay, f=None):
        """The vctl (V) at which the line's delay is `delay` (at the clock f), or None outside
        the table."""
        x, y = np.asarray(self.vctl_points), self.curve(band, f)
        for i in range(x.size - 1):
            a, b = y[i], y[i + 1]
            if not self.is_run(band, i) or not self.is_run(band, i + 1):
                if self._passes(band, i, delay, y):
                    continue
                self.read(band, [i, i + 1])
            if min(a, b) <= delay <= max(a, b) and a != b:
                return float(x[i] + (delay - a) * (x[i + 1] - x[i]) / (b - a))
        return None

    # ---- points run ----
    def is_run(self, band, i):
        return self.line_run is None or self.line_run[band][i]

    def read(self, band, points):
        """Fails on a read of a point that was not run, since it holds an estimate."""
        missing = {i for i in points if not self.is_run(band, i)}
        if missing:
            raise UnrunPoint(band, missing)

    def _passes(self, band, i, delay, y):
        """Whether segment i cannot bracket delay: both ends lie on the same side of it, an
        end not run only where its estimate lies more than ESTIMATE_SPREAD beyond it."""
        sides = set()
        for k in (i, i + 1):
            d = y[k]
            if self.is_run(band, k):
                sides.add(0 if d == delay else (1 if d > delay else -1))
            elif d * (1 - ESTIMATE_SPREAD) > delay:
                sides.add(1)
            elif d * (1 + ESTIMATE_SPREAD) < delay:
                sides.add(-1)
            else:
                sides.add(0)
        return len(sides) == 1 and 0 not in sides


class Loop:
    """The loop around one fitted corner, stepped one reference cycle at a time.

    One error: the error that a cycle reports and the error its PFDs and pumps act on are the
    same pair of edges, clk360 of one input edge against clk0 of the next. A cycle's charge
    lands over two cycles. clk0 leaves S0, a stage on vctl, so the charge moves the next clk0
    edge by S0's share s of the line's change; and the next clk360 edge enters the line at
    clk0's edge while the charge arrives a mean time t_q after it, so the edge sees only the
    share (1 - t_q / D) of the change. Of a charge q the first cycle sees q1 = (1 - s) q - m / D,
    with m the charge's first moment in time after clk0 (q t_q, from the chain run), and the
    cycle after it the rest:

        e[k+1] = e[k] - G (a q[k] + (1 - a) q[k-1]),   a q = q1

    (a = 1 - s for a law without times). vctl is a state, and vctlp a second state with its own
    pole, so that the delay follows the measured curve at both.

    The PFDs pair each clk360 edge with a clk0 edge when they are released. Released by the
    retime flop `release_s` after clk0's edge (the default), they see first whichever edge
    comes next, so a delay a little below T is seen as feedback leading and one more than
    release_s above T as well; `release_after_fb` releases them just after clk360's edge, as
    the agree bench does, so that clk0 comes first. The pairing holds while the error stays
    within one period. `offset_s` is a lasting phase offset that the loop cancels, so the
    line settles offset_s long of T.

    Outside the control window the delay, the line's slope and the pumps' currents are held
    at their values at the window's edge (and at the measured curve's ends): vctl may run on
    to a rail there, but the loop cannot lock outside the window.
    """

    def __init__(self, fit, f_ref, vctl=None):
        self.fit = fit
        self.set_fref(f_ref)
        self.vctl = fit.v_g if vctl is None else float(vctl)
        self.vp = self.vctl
        self.offset_s = 0.0
        self.release_after_fb = False
        self.release_s = 100e-12
        self.pairing = None
        # the last cycle's charge: the delay before it and the share of it that the next
        # cycle's edges see (None: no charge in flight)
        self._landing = None

    def set_fref(self, f):
        if not f > 0:
            raise ValueError(f"reference frequency must be positive, not {f!r}")
        self.f_ref = float(f)
        self.T = 1.0 / self.f_ref
        # the line's delay follows its clock: a charge still landing was measured at the old one
        self._landing = None

    # ---- line ----
    def delay_s(self, band):
        """The line's delay t0 -> t360 at the present vctl and vctlp, held at the window's
        edges."""
        f = self.fit
        return ((1 - f.p_share) * f.delay(band, f.held(self.vctl), self.f_ref)
                + f.p_share * f.delay(band, f.held(self.vp), self.f_ref))

    def seen_s(self, band):
        """The line's delay as the next pair of edges sees it: S0 moves clk0 by its share of
        the last cycle's change, and the next clk360 edge misses the part of the last charge
        that arrived after it entered the line."""
        d = self.delay_s(band)
        if self._landing is None:
            return d
        before, missed = self._landing
        return d - self.fit.ref_share * (d - before) - missed

    def _clamp(self):
        self.vctl = min(max(self.vctl, 0.0), self.fit.vdd)

    def _follow(self, seconds):
        tau = float(np.interp(self.vctl, self.fit.vctl_points, self.fit.tau_p))
        self.vp = self.vctl + (self.vp - self.vctl) * math.exp(-seconds / tau)

    # ---- pumps ----
    @staticmethod
    def _law(err, charge, e):
        """Charge at error e, linear between points and along the end segments beyond them."""
        i = int(np.clip(np.searchsorted(err, e) - 1, 0, len(err) - 2))
        return charge[i] + (charge[i + 1] - charge[i]) * (e - err[i]) / (err[i + 1] - err[i])

    @classmethod
    def _moment(cls, law, row, e):
        """First moment of the law's charge in time after clk0's edge (C s) at error e, linear
        between the measured points; 0 where the law has no times."""
        if law is None or "time" not in law:
            return 0.0
        charge = law["charge"] if row is None else law["charge"][row]
        times = law["time"] if row is None else law["time"][row]
        return cls._law(law["err"], [q * t for q, t in zip(charge, times)], e)

    def _fine_charge(self, e, band):
        """Fine charge and its moment after clk0, at the pump's current held at the window."""
        f = self.fit
        held = f.current_scale("f", band, self.vctl)
        if f.fine_charge is not None:
            law = f.fine_charge
            scale = held * f.i_f[band] / f.i_f[law["band"]]
            return (scale * self._law(law["err"], law["charge"], e),
                    scale * self._moment(law, None, e))
        width = max(abs(e) - f.dead_zone, 0.0)
        side = 1 if e > 0 else -1
        current = held * f.i_f[band] * (1 + side * f.mismatch_f[band] / 2)
        return side * current * width + held * f.q_offset, 0.0

    def _coarse(self, e, band, thr):
        f = self.fit
        held = f.current_scale("c", band, self.vctl)
        if f.coarse_charge is not None:
            law = f.coarse_charge
            scale = held * f.i_c[band] / f.i_c[law["band"]]
            q = scale * self._law(law["err"], law["charge"][thr], e)
            return q, scale * self._moment(law, thr, e), abs(e) > f.td[thr]
        width = max(abs(e) - f.td[thr], 0.0)
        side = 1 if e > 0 else -1
        current = held * f.i_c[band] * (1 + side * f.mismatch_c[band] / 2)
        return side * current * width, 0.0, width > 0

    # ---- one reference cycle ----
    def cycle(self, preset, pfd_en, coarse_en, band, thr):
        """Advance one reference cycle; return the cycle's error (err_s, clk360 against clk0
        plus one period), the error its pumps act on (e_pfd_s, against the paired clk0 edge,
        less offset_s: the same pair of edges), delay and vctl (at its edges, before the pumps
        act) and whether the lock control passed an UP or DN pulse to the coarse pump (as the
        cact catchers see it, coarse_en or not)."""
        if band not in range(BANDS) or thr not in range(CODES):
            raise ValueError(f"band {band!r} or threshold code {thr!r} out of range")
        f, T = self.fit, self.T
        seen = self.seen_s(band)
        out = {"err_s": seen - T, "e_pfd_s": None, "delay_s": seen, "vctl": self.vctl,
               "upc": False, "dnc": False}
        before = self.delay_s(band)
        late_v = 0.0              # vctl step of the charge that the next edges miss

        if preset:
            self.pairing = None
            self.vctl = f.v_g + (self.vctl - f.v_g) * math.exp(-T / f.tau_preset)
        elif not pfd_en:
            self.pairing = None
            self.vctl += f.i_leak * T / f.c(self.vctl)
        else:
            if self.pairing is None:
                fb_first = not self.release_after_fb and seen % T > self.release_s
                self.pairing = math.floor(seen / T) + (1 if fb_first else 0)
            e = seen - self.pairing * T - self.offset_s
            while e > T:
                self.pairing += 1
                e -= T
            while e < -T:
                self.pairing -= 1
                e += T
            out["e_pfd_s"] = e
            q_f, m_f = self._fine_charge(e, band)
            q_c, m_c, passed = self._coarse(e, band, thr)
            out["upc"], out["dnc"] = passed and e > 0, passed and e < 0
            if not coarse_en:
                q_c = m_c = 0.0
            q = q_f + q_c + f.i_leak * T
            c = f.c(self.vctl)
            late_v = (m_f + m_c) / seen / c
            self.vctl += q / c
        self._clamp()
        self._follow(T)
        after = self.delay_s(band)
        missed = 0.0
        if late_v:
            vctl, self.vctl = self.vctl, self.vctl - late_v
            missed = after - self.delay_s(band)
            self.vctl = vctl
        self._landing = (before, missed)
        return out

    def pause(self, seconds):
        """No clock for `seconds`: vctl drifts on the idle pumps' leakage."""
        if seconds < 0:
            raise ValueError("a pause cannot be negative")
        self.vctl += self.fit.i_leak * seconds / self.fit.c(self.vctl)
        self._clamp()
        self._follow(seconds)
        self._landing = None

    # ---- retime readings ----
    def retime(self, band):
        """late, harm0, harm1 and inwin as rq_retime reads them at the present delay, for a
        50 % duty at every tap."""
        f, T = self.fit, self.T
        d = self.delay_s(band)
        late = T - f.late_delta < d < 2 * (T - f.late_delta)

        def high(tap_delay, at):
            return ((at - tap_delay) % T) < T / 2

        harm0 = high(d / 4, f.harm_delay)
        harm1 = high(3 * d / 4, f.harm_delay)
        wrapped = (d + T / 2) % T - T / 2
        inwin = abs(wrapped) < f.inwin_delta
        return {"late": int(late), "harm0": int(harm0), "harm1": int(harm1), "inwin": int(inwin)}


def step_response(fit, f_ref, band, vctl0, cycles, thr=0, coarse_en=True,
                  release_after_fb=False):
    """Errors (s) of the loop released at vctl0 with both pumps on, one a cycle."""
    loop = Loop(fit, f_ref, vctl=vctl0)
    loop.release_after_fb = release_after_fb
    return np.array([loop.cycle(False, True, coarse_en, band, thr)["err_s"]
                     for _ in range(cycles)])
