# ------------------------------------------------------------------------------
# wave.py  reader of ngspice wrdata files
# ------------------------------------------------------------------------------
from pathlib import Path

import numpy as np

MIN_ROWS = 10


class WaveError(ValueError):
    """A waveform file that is missing, malformed or not to be trusted."""


def load(path, names):
    """Return {'time': array, name: array for name in names} from the wrdata file `path`.

    The file must be written with wr_singlescale and wr_vecnames. Names match without regard to
    case and keep the caller's spelling. Raises WaveError unless every value is finite, time never
    decreases and there are at least MIN_ROWS rows.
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
    # ngspice repeats a time point at XSPICE breakpoints: keep the later row
    keep = np.append(step > 0, True)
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
