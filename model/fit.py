#------------------------------------------------------------------------------
# fit.py  corner fit from the block runs
#------------------------------------------------------------------------------
import math

import numpy as np

from model.dll import ESTIMATE_SPREAD, Fit, FitError

# ---- design values, not measured at the corner ----
TAU_PRESET = 11e-9
LATE_DELTA = 45e-12
INWIN_DELTA = 22e-12
HARM_DELAY = 130e-12


# ---------------------------------------------------------------- line

def lock_clocks(first, sparse, points, low_clock, clock_range):
    """Each point's clock at which its delay is one period, from the first pass's delays
    (first[b][i], None where the line lost edges) at the band's low clock, log-linear between
    the measured points and limited to clock_range."""
    freq = {}
    for b in range(len(low_clock)):
        known = [(points[i], first[b][i]) for i in sparse]
        known = [(x, d) for x, d in known if d is not None]
        if len(known) < 2:
            raise FitError(f"band {b}: the line passes every edge at {len(known)} points")
        xs, ds = zip(*known)
        for i, x in enumerate(points):
            if not xs[0] <= x <= xs[-1]:
                freq[(b, i)] = low_clock[b]
                continue
            d = float(np.exp(np.interp(x, xs, np.log(ds))))
            freq[(b, i)] = min(max(1 / d, clock_range[0]), clock_range[1])
    return freq


def clock_points(sparse, need):
    """The first-pass points from which lock_clocks takes the lock clocks of the points need:
    each point on the first pass itself, and the first-pass points either side of any other."""
    out = set()
    for k in need:
        if k in sparse:
            out.add(k)
            continue
        below = [s for s in sparse if s < k]
        above = [s for s in sparse if s > k]
        if not below or not above:
            raise FitError(f"point {k} has no first-pass point on either side")
        out |= {below[-1], above[0]}
    return sorted(out)


def check_clock_points(first, points):
    """A first-pass point that lost edges makes lock_clocks reach for points further out, which
    were not run, so it fails."""
    for b, keep in points.items():
        lost = [i for i in keep if first[b][i] is None]
        if lost:
            raise FitError(f"band {b}: the first pass lost edges at points {lost}, so the lock "
                           "clocks depend on points not run")


def line_table(first, lock, loop, freq, sparse, points, low_clock, loop_clock):
    """The delay table [band][point] at each point's lock clock, the points lost, and each
    point's delay at every clock at which it passed every edge (line_by_clock).

    first, lock and loop are the delays [band][point] at the low clock (sparse points only), at
    the lock clock and at loop_clock, None where the line lost edges."""
    n = len(points)
    table, lost = [], []
    for b in range(len(low_clock)):
        row = []
        for i, x in enumerate(points):
            d = lock[b][i]
            if d is None and i in sparse:
                d = first[b][i]
            if d is None:
                lost.append((b, x))
            row.append(math.nan if d is None else d)
        table.append(row)

    # low clock between the first pass's points from the neighbours' change with the clock
    by_clock = []
    for b in range(len(low_clock)):
        slope = {}
        for i in sparse:
            d0, d1 = first[b][i], lock[b][i]
            if d0 is not None and d1 is not None and abs(freq[(b, i)] - low_clock[b]) > 1e6:
                slope[i] = (d1 - d0) / (freq[(b, i)] - low_clock[b])
        xs = sorted(slope)
        row = []
        for i in range(n):
            pairs = {}
            d_low = first[b][i] if i in sparse else None
            d_lock = lock[b][i]
            if d_low is None and d_lock is not None and xs and \
                    abs(freq[(b, i)] - low_clock[b]) > 1e6:
                d_low = d_lock + float(np.interp(i, xs, [slope[x] for x in xs])) * (
                    low_clock[b] - freq[(b, i)])
            if d_low is not None:
                pairs[low_clock[b]] = d_low
            if loop[b][i] is not None:
                pairs[loop_clock] = loop[b][i]
            if d_lock is not None:
                for f0 in [f0 for f0 in pairs if abs(f0 - freq[(b, i)]) < 1e6]:
                    del pairs[f0]
                pairs[freq[(b, i)]] = d_lock
            row.append([[f0, pairs[f0]] for f0 in sorted(pairs)])
        by_clock.append(row)

    # lost points held at the nearest point that passed every edge, at every clock
    for b, row in enumerate(table):
        good = [i for i, v in enumerate(row) if np.isfinite(v)]
        if len(good) < 3:
            raise FitError(f"band {b}: the line passes every edge at {len(good)} points")
        for i, v in enumerate(row):
            if not np.isfinite(v):
                g = min(good, key=lambda g: abs(g - i))
                row[i] = row[g]
                by_clock[b][i] = [list(x) for x in by_clock[b][g]]
    return table, lost, by_clock


def search_points(points, sparse, v_hold):
    """The points whose delays set the line's delay at v_hold: the pair around it (as
    Fit.delay takes it) and, for each of them off the first pass, the first pass's points either
    side, whose change with the clock sets its delay at the low clock (line_table)."""
    n = len(points)
    i = int(np.clip(np.searchsorted(points, v_hold) - 1, 0, n - 2))
    need = {i, i + 1}
    for k in (i, i + 1):
        if k not in sparse:
            below = [s for s in sparse if s < k]
            above = [s for s in sparse if s > k]
            if not below or not above:
                raise FitError(f"point {k} has no first-pass point on either side")
            need |= {below[-1], above[0]}
    # line_table holds a band of fewer than three points as failed
    while len(need) < 3:
        need.add(min(set(sparse) - need, key=lambda k: abs(k - i)))
    return sorted(need)


def partial_table(first, lock, loop, freq, sparse, points, low_clock, loop_clock, measured,
                  hold_lost=False):
    """line_table over the points run (measured[b], every point where None). Each point run must
    read exactly as it would in a table of every point, so a point that lost edges at every
    clock run, or one off the first pass whose first-pass neighbours give no change with the
    clock, fails. With hold_lost, a point that lost edges is held at the nearest point that
    passed them, as line_table holds it, where every point as near as that one was run."""
    n = len(points)
    for b, keep in enumerate(measured):
        if keep is None:
            continue
        for i in keep:
            if lock[b][i] is None and (i not in sparse or first[b][i] is None):
                if not hold_lost or not _held_within(b, i, first, lock, sparse, keep, n):
                    raise FitError(f"band {b}: point {points[i]:.2f} V lost edges, so its delay "
                                   "in a table of every point depends on points not run")
                continue
            if i in sparse:
                continue
            # the first-pass points whose change with the clock line_table takes on either
            # side, and every first-pass point passed over on the way, must have been run
            for side in ([x for x in sparse if x < i][::-1], [x for x in sparse if x > i]):
                for s in side:
                    if s not in keep:
                        raise FitError(f"band {b}: point {points[i]:.2f} V takes its low-clock "
                                       "delay from first-pass points not run")
                    if first[b][s] is not None and lock[b][s] is not None and \
                            abs(freq[(b, s)] - low_clock[b]) > 1e6:
                        break
    lock = [row if measured[b] is None else
            [d if i in measured[b] else None for i, d in enumerate(row)]
            for b, row in enumerate(lock)]
    loop = [row if measured[b] is None else
            [d if i in measured[b] else None for i, d in enumerate(row)]
            for b, row in enumerate(loop)]
    first = [row if measured[b] is None else
             [d if i in measured[b] else None for i, d in enumerate(row)]
             for b, row in enumerate(first)]
    table, lost, by_clock = line_table(first, lock, loop, freq, sparse, points, low_clock,
                                       loop_clock)
    lost = [(b, x) for b, x in lost
            if measured[b] is None or points.index(x) in measured[b]]
    return table, lost, by_clock


def _held_within(b, i, first, lock, sparse, keep, n):
    """Whether the nearest point to i that passed every edge is one of keep, with every point
    as near as it in keep, so that no point not run could be nearer."""
    def good(k):
        return lock[b][k] is not None or (k in sparse and first[b][k] is not None)

    for reach in range(1, n):
        near = [k for k in (i - reach, i + reach) if 0 <= k < n]
        if not near:
            return False
        if any(k not in keep for k in near):
            return False
        if any(good(k) for k in near):
            return True
    return False


def estimates(first, sparse, points):
    """Each point's delay estimated from the first pass (first[b][i] at the sparse points, None
    where the line lost edges), log-linear between the points that passed every edge as
    lock_clocks takes it, and the first pass itself at its points; None beyond them."""
    out = []
    for row in first:
        known = [(points[i], row[i]) for i in sparse if row[i] is not None]
        xs = [x for x, _ in known]
        logs = [math.log(d) for _, d in known]
        row_out = []
        for i, x in enumerate(points):
            if i in sparse and row[i] is not None:
                row_out.append(row[i])
            elif len(known) >= 2 and xs[0] <= x <= xs[-1]:
                row_out.append(float(math.exp(np.interp(x, xs, logs))))
            else:
                row_out.append(None)
        out.append(row_out)
    return out


def figure_points(estimate, delays, spread=ESTIMATE_SPREAD):
    """The points {band: [index]} that a figure reading the line at delays (shortest, longest)
    needs run: every point whose estimate lies within spread of them, or that has none, and its
    neighbours, which end the segments that bracket a delay at the range's edges. Any other
    point lies beyond every delay read, whatever its delay within spread of its estimate."""
    lo, hi = delays
    out = {}
    for b, row in enumerate(estimate):
        near = [i for i, d in enumerate(row)
                if d is None or lo / (1 + spread) <= d <= hi / (1 - spread)]
        out[b] = sorted({k for i in near for k in (i - 1, i, i + 1) if 0 <= k < len(row)})
    return out


def with_neighbours(sparse, need):
    """need {band: [index]} and, for each point off the first pass, the first-pass points
    either side, whose change with the clock sets its delay at the low clock (line_table)."""
    return {b: sorted(set(keep) | set(clock_points(sparse, keep))) for b, keep in need.items()}


def estimate_misses(fit, estimate, freqs, lost=(), spread=ESTIMATE_SPREAD):
    """(band, point, clock, share) wherever a point run lies on the other side of a delay read
    (one period at a clock of freqs) from where its estimate puts it, as vctl_for takes a point
    not run, with the share by which it misses, worst first. Points without an estimate and
    those lost ((band, vctl) as line_table lists them), which hold another point's delay, are
    not judged."""
    out = []
    lost = {(b, round(x, 6)) for b, x in lost}
    for b in range(len(estimate)):
        for f in freqs:
            row = fit.curve(b, f)
            for i, d in enumerate(estimate[b]):
                if not fit.is_run(b, i) or d is None or \
                        (b, round(fit.vctl_points[i], 6)) in lost:
                    continue
                share = row[i] * f - 1
                if (d * (1 - spread) * f > 1 and share <= 0) or \
                        (d * (1 + spread) * f < 1 and share >= 0):
                    out.append((b, i, float(f), abs(float(share))))
    return sorted(out, key=lambda x: -x[3])


def run_table(first, lock, loop, freq, sparse, points, low_clock, loop_clock, measured,
              estimate):
    """partial_table with each point not run holding its first pass's estimate at the low clock,
    and the points run as [band][point] true or false, for the fit's line_run."""
    table, lost, by_clock = partial_table(first, lock, loop, freq, sparse, points, low_clock,
                                          loop_clock, measured, hold_lost=True)
    run = [[keep is None or i in keep for i in range(len(points))] for keep in measured]
    for b, row in enumerate(run):
        for i, was_run in enumerate(row):
            if was_run:
                continue
            if estimate[b][i] is None:
                raise FitError(f"band {b}: point {points[i]:.2f} V has no first-pass estimate "
                               "and was not run")
            table[b][i] = estimate[b][i]
            by_clock[b][i] = [[low_clock[b], estimate[b][i]]]
    return table, lost, by_clock, run


def p_share(low, high, pulled, centre):
    """The p side's share of the delay slope from (delay, vctlp) at vctl either side of the
    centre point, with vctlp pulled alone at the centre, and at the centre itself."""
    (d_lo, vp_lo), (d_hi, vp_hi), (d_p, vp_p), (d_0, vp_0) = low, high, pulled, centre
    if None in (d_lo, d_hi, d_p, d_0):
        raise FitError("the vctlp probe runs lost edges")
    share = (d_p - d_0) / (vp_p - vp_0) * (vp_hi - vp_lo) / (d_hi - d_lo)
    if not 0 <= share <= 1:
        raise FitError(f"p-side share {share:.3g} outside 0 .. 1")
    return share


def pole(f, m):
    """vctl -> vctlp time constant (s) from |vctlp / vctl| against frequency, or None where
    vctlp does not follow vctl (the n-side starving device off, the bypass carrying the stage)."""
    if m[0] < 0.05:
        return None
    below = np.flatnonzero(m < m[0] / math.sqrt(2))
    if below.size == 0:
        raise FitError("vctlp shows no pole below 10 GHz")
    k = below[0]
    f3 = float(np.exp(np.interp(m[0] / math.sqrt(2), [m[k], m[k - 1]],
                                [np.log(f[k]), np.log(f[k - 1])])))
    return 1 / (2 * math.pi * f3)


def hold_poles(tau):
    """Points where vctlp does not follow take the nearest point's pole."""
    known = [i for i, x in enumerate(tau) if x is not None]
    if not known:
        raise FitError("vctlp follows vctl at no point")
    return [x if x is not None else tau[min(known, key=lambda j: abs(j - i))]
            for i, x in enumerate(tau)]


# ---------------------------------------------------------------- capacitance on vctl

def plateaus(t0, steps, period, plateau, width):
    """(start, end, mid-injection time) of each level of the charge-step run: the first level
    before any step, then one after each step."""
    out = []
    for k in range(steps + 1):
        a = t0 + k * plateau * period + (width if k else 0) + 2 * period
        z = t0 + (k + 1) * plateau * period - 0.2 * period
        out.append((a, z, t0 + (k + 1) * plateau * period + width / 2))
    return out


def capacitance(t, v, levels, delays, charge):
    """C(vctl) between each pair of levels from the step in vctl that a known charge makes,
    and G as the change in the line's delay (delays, one a level) over the charge."""
    fits = []
    for a, z, _ in levels:
        sel = (t >= a) & (t <= z)
        if sel.sum() < 10:
            raise FitError("capacitance run: plateau too short")
        fits.append(np.polyfit(t[sel], v[sel], 1))
    points, caps, gains = [], [], []
    for k in range(len(levels) - 1):
        tm = levels[k][2]
        dv = np.polyval(fits[k + 1], tm) - np.polyval(fits[k], tm)
        if dv <= 0:
            raise FitError("capacitance run: vctl did not rise with the injected charge")
        points.append(float(np.polyval(fits[k], tm) + dv / 2))
        caps.append(float(charge / dv))
        gains.append(-(delays[k + 1] - delays[k]) / charge)
    return points, caps, gains


# ---------------------------------------------------------------- pumps

def _run_around(ok, i):
    i = int(np.clip(i, 0, ok.size - 1))
    if not ok[i]:
        return None
    a = i
    while a > 0 and ok[a - 1]:
        a -= 1
    z = i
    while z < ok.size - 1 and ok[z + 1]:
        z += 1
    return a, z


def pump_window(fine, coarse, v_hi, band):
    """Control window, currents mid-window and at its edges, and mismatch, from DC sweeps of
    vctl: fine and coarse map (band, "up" or "dn") to (vctl, |current|)."""
    # both fine currents within 90 % of their value mid-window and within 2 % of each other,
    # up to v_hi from rq_bias
    x, up = fine[(band, "up")]
    _, dn = fine[(band, "dn")]
    mid = (0.55 + v_hi) / 2
    for _ in range(6):
        ref_up, ref_dn = np.interp(mid, x, up), np.interp(mid, x, dn)
        mismatch = np.abs(up - dn) / ((up + dn) / 2)
        ok = (up >= 0.9 * ref_up) & (dn >= 0.9 * ref_dn) & (mismatch <= 0.02) & (x <= v_hi)
        run = _run_around(ok, np.searchsorted(x, mid))
        if run is None:
            raise FitError("no control window: the fine pump keeps 90 % nowhere")
        v_lo = float(x[run[0]])
        new_mid = (v_lo + v_hi) / 2
        if abs(new_mid - mid) < 1e-3:
            break
        mid = new_mid
    bands = sorted({b for b, _ in fine})
    i_f, i_c, mm_f, mm_c, f_edge, c_edge = [], [], [], [], [], []
    for b in bands:
        uf, df = (float(np.interp(mid, *fine[(b, s)])) for s in ("up", "dn"))
        uc, dc = (float(np.interp(mid, *coarse[(b, s)])) for s in ("up", "dn"))
        i_f.append((uf + df) / 2)
        i_c.append((uc + dc) / 2)
        mm_f.append((uf - df) / ((uf + df) / 2))
        mm_c.append((uc - dc) / ((uc + dc) / 2))
        # the model holds both currents at the window's edges beyond it
        f_edge.append([float(np.mean([np.interp(x, *fine[(b, s)]) for s in ("up", "dn")]))
                       for x in (v_lo, v_hi)])
        c_edge.append([float(np.mean([np.interp(x, *coarse[(b, s)]) for s in ("up", "dn")]))
                       for x in (v_lo, v_hi)])
    return {"v_lo": v_lo, "v_hi": v_hi, "i_f": i_f, "i_c": i_c, "mismatch_f": mm_f,
            "mismatch_c": mm_c, "i_f_edge": f_edge, "i_c_edge": c_edge}


# ---------------------------------------------------------------- PFDs, lock control, pumps

def chain_fit(errs, codes, fine, e, q_f, q_c, when, i_c, moves, band):
    """Td per code, dead zone, offset and the measured charge laws from the chain run.

    errs and codes are the set errors and threshold codes a cycle, fine the cycles of the fine
    errors at code 0 (the coarse errors follow them); e, q_f, q_c are the measured error and
    the fine and coarse charge into vctl a cycle (UP positive), when the mean time of each
    cycle's charge after clk0 ("fine", "coarse"). Coarse charge above i_c * moves counts as
    moving."""
    zero = [k for k in fine if errs[k] == 0]
    q_off = float(np.mean(q_f[zero]))
    dz = []
    for sign in (1, -1):
        ks = [k for k in fine if sign * errs[k] >= 10e-12]
        x = np.abs(e[ks])
        y = np.abs(q_f[ks] - q_off)
        slope, icpt = np.polyfit(x, y, 1)
        dz.append(-icpt / slope)
    dead_zone = max(0.0, float(np.mean(dz)))

    # fine law over every error run, coarse law per code
    warm = fine[0]
    first = fine[-1] + 1
    values = sorted({round(x * 1e12) for x in errs})
    runs = [[k for k in range(warm, len(errs)) if round(errs[k] * 1e12) == x] for x in values]
    fine_q = [float(np.median(q_f[ks])) for ks in runs]
    fine_e = [float(np.median(e[ks])) for ks in runs]
    fine_t = [float(np.median(when["fine"][ks])) for ks in runs]
    least_coarse = min(abs(round(errs[k] * 1e12)) for k in range(first, len(errs)) if errs[k])
    coarse_values = sorted({x for x in values if abs(x) >= least_coarse} | {0})
    coarse_q, coarse_t, td, least, slopes = [], [], [], [], {1: [], -1: []}
    for code in sorted(set(codes[first:])):
        ks = {round(errs[k] * 1e12): k for k in range(first, len(errs))
              if codes[k] == code and errs[k]}
        coarse_q.append([float(q_c[ks[x]]) if x else 0.0 for x in coarse_values])
        coarse_t.append([float(when["coarse"][ks[x]]) if x and abs(q_c[ks[x]]) > i_c * moves
                         else 0.0 for x in coarse_values])
        per_side = []
        for sign in (1, -1):
            side = sorted((k for x, k in ks.items() if sign * x > 0), key=lambda k: abs(errs[k]))
            if any(-sign * q_c[k] > i_c * moves for k in side):
                raise FitError(f"code {code}: coarse charge of the wrong sign")
            moved = [k for k in side if sign * q_c[k] > i_c * moves]
            if len(moved) < 2:
                raise FitError(f"code {code}: the coarse pump moved on {len(moved)} errors")
            j = side.index(moved[0])
            # the least error that moves coarse charge, between the last run that did not and
            # the first that did
            if j:
                a, z = side[j - 1], side[j]
                qa, qz = sign * q_c[a], sign * q_c[z]
                per_side.append(float(abs(e[a]) + (i_c * moves - qa) * (abs(e[z]) - abs(e[a]))
                                      / (qz - qa)))
            else:
                per_side.append(float(abs(e[side[0]])))
            slope, _ = np.polyfit(np.abs(e[moved]), np.abs(q_c[moved]), 1)
            slopes[sign].append(slope)
        least += per_side
        td.append(float(np.mean(per_side)))
    return {"q_offset": q_off, "dead_zone": dead_zone, "td": td, "td_sides": least,
            "i_c_up": float(np.mean(slopes[1])), "i_c_dn": float(np.mean(slopes[-1])),
            "fine_charge": {"band": band, "err": fine_e, "charge": fine_q, "time": fine_t},
            "coarse_charge": {"band": band, "err": [x * 1e-12 for x in coarse_values],
                              "charge": coarse_q, "time": coarse_t}}


# ---------------------------------------------------------------- fit

def corner_fit(corner, source, vdd, points, pump, line, cap, chain):
    """The Fit of one corner from the pump, line, capacitance and chain fits above."""
    cap_points, caps = cap
    return Fit(corner=corner, source=source, vdd=vdd, vctl_points=list(points),
               line_delay=line["table"], c_vctl=list(np.interp(points, cap_points, caps)),
               v_lo=pump["v_lo"], v_hi=pump["v_hi"], v_g=pump["v_g"], i_f=pump["i_f"],
               i_c=pump["i_c"], mismatch_f=pump["mismatch_f"], mismatch_c=pump["mismatch_c"],
               td=chain["td"], dead_zone=chain["dead_zone"], q_offset=chain["q_offset"],
               tau_p=line["tau"], p_share=line["p_share"], i_leak=pump["i_leak"],
               tau_preset=TAU_PRESET, late_delta=LATE_DELTA, inwin_delta=INWIN_DELTA,
               harm_delay=HARM_DELAY, fine_charge=chain["fine_charge"],
               coarse_charge=chain["coarse_charge"], line_by_clock=line["by_clock"],
               i_f_edge=pump["i_f_edge"], i_c_edge=pump["i_c_edge"], line_run=line.get("run"))
