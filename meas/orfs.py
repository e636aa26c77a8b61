# ------------------------------------------------------------------------------
# orfs.py  violations, slack and power from the flow's reports
# ------------------------------------------------------------------------------
import re


class ReportError(ValueError):
    """A report is missing, lacks a section, or holds a line that does not parse."""


_NUM = r"(-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?)"


def _lines(text, key, pattern, name):
    """Values of every line holding key; each such line must match pattern whole."""
    rx = re.compile(pattern)
    found = []
    for line in text.splitlines():
        if key not in line:
            continue
        m = rx.fullmatch(line.strip())
        if not m:
            raise ReportError(f"{name}: unparsed line: {line.strip()!r}")
        found.append(m.groups())
    if not found:
        raise ReportError(f"{name}: no line with {key!r}")
    return found


def read(path):
    try:
        return open(path).read()
    except OSError as exc:
        raise ReportError(f"missing report {path}: {exc.strerror}") from exc


# ---- violations ----
def route_drc(text):
    """Routing DRC count after the detailed router's last pass (route log)."""
    found = _lines(text, "Number of violations",
                   r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", "route log")
    return int(found[-1][0])


def antenna(text):
    """Nets and pins that break the antenna rule at the route log's last check."""
    nets = _lines(text, "net violations", r"\[INFO ANT-0002\] Found (\d+) net violations\.",
                  "route log")
    pins = _lines(text, "pin violations", r"\[INFO ANT-0001\] Found (\d+) pin violations\.",
                  "route log")
    return int(nets[-1][0]), int(pins[-1][0])


_PLACEMENT = {
    "Total Placement Failures": r"Total Placement Failures:\s+(\d+)",
    "cells in wrong regions": r"\[INFO DPL-0313\] Found (\d+) cells in wrong regions\.",
    "row alignment problems": r"\[INFO DPL-0315\] Found (\d+) row alignment problems\.",
    "site alignment problems": r"\[INFO DPL-0314\] Found (\d+) site alignment problems\.",
    "overlaps between adjacent": r"\[INFO DPL-0311\] Found (\d+) overlaps between adjacent cells\.",
    "padding violations": r"\[INFO DPL-0312\] Found (\d+) edge spacing violations and (\d+) "
                          r"padding violations\.",
}


def placement(text):
    """Legalisation failures and placement check faults in the detailed placement log."""
    total = 0
    for key, pattern in _PLACEMENT.items():
        total += sum(int(v) for v in _lines(text, key, pattern, "placement log")[-1])
    return total


# ---- timing ----
def _section(text, title):
    """Body of the report section whose title line is exactly title."""
    parts = re.split(r"^=+\n", text, flags=re.M)
    for part in parts:
        head, _, body = part.partition("\n")
        if head.strip() == title:
            return body
    raise ReportError(f"finish report: no section {title!r}")


def path_slacks(text, title):
    """(corner, slack ns) of every path in one report_checks section."""
    body = _section(text, title)
    corners = [c for (c,) in _lines(body, "Corner:", r"Corner: (\w+)", title)]
    slacks = _lines(body, "slack (", _NUM + r"\s+slack \((MET|VIOLATED)\)", title)
    if len(corners) != len(slacks):
        raise ReportError(f"{title}: {len(corners)} corners against {len(slacks)} slacks")
    out = []
    for corner, (value, state) in zip(corners, slacks):
        slack = float(value)
        if (state == "MET") != (slack >= 0):
            raise ReportError(f"{title}: slack {value} marked {state}")
        out.append((corner, slack))
    return out


def worst_slack(text, kind, corners=("slow", "fast")):
    """Worst slack (ns) over the flow's corners: kind 'setup' reads the max paths, 'hold' the
    min paths, each whole and reg to reg. Every corner named must appear in the report."""
    delay = {"setup": "max", "hold": "min"}[kind]
    paths = []
    for title in (f"finish report_checks -path_delay {delay}",
                  f"finish report_checks -path_delay {delay} reg to reg"):
        paths += path_slacks(text, title)
    unknown = sorted({c for c, _ in paths} - set(corners))
    if unknown:
        raise ReportError(f"{kind}: corner {unknown[0]} is not one of {', '.join(corners)}")
    return min(s for _, s in paths), paths


# ---- power ----
def power_total(text):
    """Total power (W) of the one report_power table in text."""
    rows = _lines(text, "Total ", r"Total\s+" + r"\s+".join([_NUM] * 4) + r"\s+100\.0%",
                  "power report")
    if len(rows) != 1:
        raise ReportError(f"power report: {len(rows)} Total rows, one expected")
    internal, switching, leakage, total = (float(v) for v in rows[0])
    if abs(internal + switching + leakage - total) > 1e-3 * abs(total) + 1e-12:
        raise ReportError("power report: the parts do not add up to the total")
    return total


def annotation(text):
    """(pins from the activity file, pins left unannotated) from report_activity_annotation."""
    vcd = _lines(text, "vcd ", r"vcd\s+(\d+)", "activity report")
    left = _lines(text, "unannotated", r"unannotated\s+(\d+)", "activity report")
    return int(vcd[-1][0]), int(left[-1][0])
