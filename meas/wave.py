"""Read waveforms that ngspice wrote with `wrdata`.

The benches write with

    set wr_singlescale
    set wr_vecnames
    wrdata FILE v(clk0) v(clk360) i(vdd)

which gives (ngspice-45) one header line of the names as they were typed, the shared time scale
first, then one row of numbers per time point, fields separated by blanks:

     time            v(clk0)         v(clk360)       i(vdd)
     0.00000000e+00  0.00000000e+00  0.00000000e+00  0.00000000e+00
     1.00000000e-13  1.80000000e-02  1.79820180e-05 -1.79820180e-05

Without wr_singlescale every vector gets its own time column; without wr_vecnames there is no
header. Both are refused, as is anything else a measurement should not be made on.
"""
from pathlib import Path

import numpy as np

MIN_ROWS = 10


class WaveError(ValueError):
    """A waveform file that is missing, malformed or not to be trusted."""


def load(path, names):
    """Read the wrdata file `path` and return {'time': array, name: array for name in names}.

    Names are matched without regard to case (ngspice's own rule) and keep the caller's spelling
    as keys. Every column of the file must be finite, time must never decrease, and there must be
    at least MIN_ROWS rows. Raises WaveError otherwise. ngspice writes a time point twice at some
    breakpoints (XSPICE events); of such a pair the later row is kept.
    """
    path = Path(path)
    names = [names] if isinstance(names, str) else list(names)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as exc:
        raise WaveError(f"{path}: cannot read: {exc}") from exc

    rows = [(n, line.split()) for n, line in enumerate(text.splitlines(), 1) if line.strip()]
    if not rows:
        raise WaveError(f"{path}: empty file")
    header = [h.lower() for h in rows[0][1]]
    if _is_number(header[0]):
        raise WaveError(f"{path}: no header line of column names (write with set wr_vecnames)")
    if header[0] != "time":
        raise WaveError(f"{path}: first column is {rows[0][1][0]!r}, not time")
    if header.count("time") > 1:
        raise WaveError(f"{path}: several time columns (write with set wr_singlescale)")
    column = {}
    for k, h in enumerate(header):
        column.setdefault(h, k)
    missing = [n for n in names if n.lower() not in column]
    if missing:
        raise WaveError(f"{path}: no column {', '.join(missing)}; "
                        f"the file has {' '.join(rows[0][1])}")

    body = rows[1:]
    for n, fields in body:
        if len(fields) != len(header):
            raise WaveError(f"{path}:{n}: {len(fields)} fields, the header has {len(header)}")
    if len(body) < MIN_ROWS:
        raise WaveError(f"{path}: {len(body)} rows of data, fewer than {MIN_ROWS}")
    try:
        data = np.array([fields for _, fields in body], dtype=float)
    except ValueError:
        for n, fields in body:
            for f in fields:
                if not _is_number(f):
                    raise WaveError(f"{path}:{n}: {f!r} is not a number") from None
        raise
    bad = ~np.isfinite(data)
    if bad.any():
        r, c = np.argwhere(bad)[0]
        raise WaveError(f"{path}:{body[r][0]}: {rows[0][1][c]} is {data[r, c]}")
    t = data[:, 0]
    step = np.diff(t)
    if (step < 0).any():
        r = int(np.argmax(step < 0)) + 1
        raise WaveError(f"{path}:{body[r][0]}: time {t[r]!r} goes back")
    keep = np.append(step > 0, True)          # of a repeated time point, the later row
    if keep.sum() < MIN_ROWS:
        raise WaveError(f"{path}: only {int(keep.sum())} distinct time points")

    out = {"time": t[keep].copy()}
    for n in names:
        out[n] = data[keep, column[n.lower()]].copy()
    return out


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True
