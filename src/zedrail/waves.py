"""Waveforms that ngspice wrote (wrdata, with wr_singlescale and wr_vecnames), for the
characteriser and the benches alike.
"""

from pathlib import Path

import numpy as np


class RunError(RuntimeError):
    """ngspice output that can't be measured; the message names the file and why."""


def read_wave(path: Path, names: list[str], tstop_s: float | None = None) -> dict[str, np.ndarray]:
    """Columns `names` of a wrdata file (with wr_singlescale and wr_vecnames), by header name."""
    if not path.is_file():
        raise RunError(f"{path}: missing (ngspice wrote no output for this run; see the job's log)")
    text = path.read_text().splitlines()
    if not text:
        raise RunError(f"{path}: empty")
    head = text[0].split()
    missing = [n for n in names if n not in head]
    if missing:
        raise RunError(f"{path}: no column {', '.join(missing)} in header {' '.join(head)}")
    rows = [ln.split() for ln in text[1:] if ln.strip()]
    if not rows:
        raise RunError(f"{path}: no data rows")
    for k, r in enumerate(rows, start=2):
        if len(r) != len(head):
            raise RunError(f"{path}: line {k} has {len(r)} values, the header names {len(head)}")
    try:
        data = np.array([[float(x) for x in r] for r in rows])
    except ValueError as e:
        raise RunError(f"{path}: unreadable number ({e})") from None
    if not np.all(np.isfinite(data)):
        raise RunError(f"{path}: a value is not finite")
    cols = {n: data[:, head.index(n)] for n in names}
    if tstop_s is not None:
        t = data[:, 0]
        if data.shape[0] < 3 or np.any(np.diff(t) <= 0):
            raise RunError(f"{path}: time does not increase")
        if t[-1] < tstop_s * (1 - 1e-6):
            raise RunError(f"{path}: run ends at {t[-1]:.4e} s, before its stop {tstop_s:.4e} s")
        cols["time"] = t
    return cols


def crossing(t: np.ndarray, v: np.ndarray, level: float, rising: bool, after: float = 0.0) -> float:
    """First time after `after` at which v crosses `level` going up (rising) or down."""
    s = (v >= level) if rising else (v <= level)
    idx = np.nonzero(s[1:] & ~s[:-1] & (t[1:] > after))[0]
    if idx.size == 0:
        raise RunError(f"no {'rising' if rising else 'falling'} crossing of {level:.4g} V")
    k = idx[0]
    return float(t[k] + (level - v[k]) * (t[k + 1] - t[k]) / (v[k + 1] - v[k]))
