"""Figures of the domino benches, computed from waveforms (time and node voltages as arrays).

Nothing here asks ngspice to measure: a node that never crosses its threshold gives the bench's
bound (the window, or the end of a ramp), never a void run.
"""

import numpy as np

from zedrail import template as T
from zedrail.study import StudyError

# wrdata writes time to 8 digits, so a run's last sample may fall this share short of its stop
WRITTEN_TIME_REL = 1e-6


def worst(cases: dict, larger_is_worse: bool) -> tuple:
    """(case, value) of the worst of a figure's cases: the largest or the least value."""
    if not cases:
        raise StudyError("no case to take the worst of")
    pick = max if larger_is_worse else min
    key = pick(cases, key=cases.get)
    return key, cases[key]


def window(t: np.ndarray, t0: float, t1: float) -> np.ndarray:
    """Indices of the samples in [t0, t1]; a window with fewer than two is refused."""
    if t1 <= t0:
        raise StudyError(f"window [{t0:.4e}, {t1:.4e}] s is empty")
    idx = np.nonzero((t >= t0) & (t <= t1))[0]
    if idx.size < 2:
        raise StudyError(f"window [{t0:.4e}, {t1:.4e}] s holds {idx.size} samples")
    return idx


def first_below(t: np.ndarray, v: np.ndarray, level: float, t0: float) -> float | None:
    """First time at or after t0 at which v falls below level (interpolated), or None."""
    idx = np.nonzero(t >= t0)[0]
    if idx.size == 0:
        raise StudyError(f"no sample after {t0:.4e} s")
    tt, vv = t[idx], v[idx]
    if vv[0] < level:
        return float(tt[0])
    below = np.nonzero(vv < level)[0]
    if below.size == 0:
        return None
    k = below[0]
    return float(tt[k - 1] + (level - vv[k - 1]) * (tt[k] - tt[k - 1]) / (vv[k] - vv[k - 1]))


def trip_level_pct(t: np.ndarray, v_in: np.ndarray, v_node: np.ndarray, vdd: float,
                   t0: float, t1: float) -> float:
    """Input level, % of VDD, at which the node first crosses KEEPER_TRIP_LEVEL x VDD going down
    in [t0, t1]. A node that never crosses gives the input's highest level in the window: the ramp
    ended before the pull-down won."""
    idx = window(t, t0, t1)
    tc = first_below(t[idx], v_node[idx], T.KEEPER_TRIP_LEVEL * vdd, t[idx][0])
    if tc is None:
        return float(100 * np.max(v_in[idx]) / vdd)
    return float(100 * np.interp(tc, t[idx], v_in[idx]) / vdd)


def droop_pct(t: np.ndarray, v: np.ndarray, vdd: float, t0: float, t1: float) -> float:
    """Largest drop of a node below VDD in [t0, t1], % of VDD (never negative)."""
    idx = window(t, t0, t1)
    return float(max(0.0, 100 * (vdd - np.min(v[idx])) / vdd))


def rise_pct(t: np.ndarray, v: np.ndarray, vdd: float, t0: float, t1: float) -> float:
    """Largest rise of a node above 0 V in [t0, t1], % of VDD (never negative)."""
    idx = window(t, t0, t1)
    return float(max(0.0, 100 * np.max(v[idx]) / vdd))


def held_for(t: np.ndarray, v: np.ndarray, vdd: float, t0: float, length: float) -> float:
    """Time from t0 that v stays above HOLD_LEVEL x VDD, at most `length` (a node that holds gives
    the window). The waveform must reach t0 + length."""
    if t[-1] < t0 + length * (1 - 1e-9):
        raise StudyError(f"waveform ends at {t[-1]:.4e} s, before the hold window's end "
                         f"{t0 + length:.4e} s")
    tc = first_below(t, v, T.HOLD_LEVEL * vdd, t0)
    return length if tc is None or tc >= t0 + length else tc - t0


def evaluation_faults(t: np.ndarray, true_rail: np.ndarray, false_rail: np.ndarray, vdd: float,
                      expected: int, t_rise: float, t_fall: float, t_next: float) -> list[str]:
    """What is wrong with one evaluation [t_rise, t_fall] and the precharge after it, up to t_next.

    The rail of the expected value must rise above RAIL_HIGH, the other stay below RAIL_LOW, and
    both be below RAIL_LOW at the end of the precharge.
    """
    faults = []
    rise, stay = (true_rail, false_rail) if expected else (false_rail, true_rail)
    idx = window(t, t_rise, t_fall)
    if np.max(rise[idx]) < T.RAIL_HIGH * vdd:
        faults.append(f"the {'T' if expected else 'F'} rail stayed below {T.RAIL_HIGH:.0%}")
    if np.max(stay[idx]) > T.RAIL_LOW * vdd:
        faults.append(f"the {'F' if expected else 'T'} rail rose above {T.RAIL_LOW:.0%}")
    end = [np.interp(t_next, t, r) for r in (true_rail, false_rail)]
    for name, v in zip("TF", end):
        if v > T.RAIL_LOW * vdd:
            faults.append(f"the {name} rail was still up at the end of the precharge")
    return faults


def supply_charge(t: np.ndarray, i_supply: np.ndarray, t0: float, t1: float) -> float:
    """Charge a supply delivers over [t0, t1], C, from ngspice's source current (negative while it
    delivers), by the trapezoid rule on the samples with the ends interpolated."""
    if t0 < t[0] or t1 > t[-1] * (1 + WRITTEN_TIME_REL) or t1 <= t0:
        raise StudyError(f"charge window [{t0:.4e}, {t1:.4e}] s is not inside the run")
    t1 = min(t1, t[-1])
    inner = (t > t0) & (t < t1)
    tt = np.concatenate([[t0], t[inner], [t1]])
    ii = np.concatenate([[np.interp(t0, t, i_supply)], i_supply[inner],
                         [np.interp(t1, t, i_supply)]])
    return float(-np.sum((ii[1:] + ii[:-1]) * np.diff(tt)) / 2)


def spread(charges: dict) -> dict[str, float]:
    """charge_spread_pct (max - min over max), charge_nsd_pct (sigma over mean, population) and
    the mean, of the charges of every case."""
    if len(charges) < 2:
        raise StudyError(f"a spread needs two or more charges, not {len(charges)}")
    q = np.array(list(charges.values()), dtype=float)
    if np.any(q <= 0):
        raise StudyError("a cycle's supply charge is not positive")
    return {"charge_spread_pct": float(100 * (q.max() - q.min()) / q.max()),
            "charge_nsd_pct": float(100 * q.std() / q.mean()),
            "charge_mean_fc": float(q.mean() * 1e15)}
