"""Figures from the waveforms a job wrote (ngspice wrdata, one file a run), in post-processing.

Definitions of the Liberty figures of zedrail:
- delay: output crossing at output_threshold_pct minus input crossing at input_threshold_pct;
- slew: output time between the lower and upper slew thresholds, over slew_derate_from_library;
- internal energy of an output edge: the energy the supplies at VDD deliver over the run, less the
  static power of the state before the input's threshold crossing and of the state after it, less
  C_load x VDD^2 when the output rises (the supply's charge of the load); pJ;
- input capacitance: the charge the related input's source delivers over the run, over its swing;
- leakage of a state: the power every source delivers at the operating point, nW.
A file that is missing, cut short or unreadable raises RunError; a run whose output has not settled
raises Unsettled, a RunError that the job answers with a longer run.
"""

import numpy as np

from zedrail import template as T
from zedrail.waves import RunError, crossing, read_wave


class Unsettled(RunError):
    """A run whose output ends too far from its rail: its window was too short."""


def window(w: dict, run) -> dict[str, np.ndarray]:
    """The rows of a wave from run.t_record_ns to run.tstop_ns, and the last row before
    t_record_ns: one half of a domino CLK pair's file, or a domino input's run after CLK rose."""
    t = w["time"]
    keep = (t >= run.t_record_ns * 1e-9 * (1 - 1e-9)) & (t <= run.tstop_ns * 1e-9 * (1 + 1e-9))
    first = np.argmax(keep)
    if keep.any() and first > 0:
        keep[first - 1] = True
    if np.count_nonzero(keep) < 3:
        raise RunError(f"{run.file}: fewer than 3 points from {run.t_record_ns:g} to "
                       f"{run.tstop_ns:g} ns")
    return {k: v[keep] for k, v in w.items()}


def integral(t: np.ndarray, y: np.ndarray) -> float:
    return float(np.sum((y[1:] + y[:-1]) * np.diff(t)) / 2)


def mean_power(t: np.ndarray, p: np.ndarray, start: float, stop: float, file: str) -> float:
    """Mean of p over the rows from start to stop, as charge over time. ngspice's trapezoidal
    rule leaves a current that alternates from step to step around its true value once a
    node's time constant is far below the step, so no single row's current is the static power
    (dr_and2_1's settled supply power reads +92 nW and -92 nW on neighbouring rows, 0.06 nW on
    average, at a 6.5 ps step); its integral over steps is."""
    keep = (t >= start * (1 - 1e-6)) & (t <= stop * (1 + 1e-6))     # the deck's 7 digits
    if np.count_nonzero(keep) < 2:
        raise RunError(f"{file}: fewer than 2 points from {start:.4e} to {stop:.4e} s to take the "
                       "static power over")
    ts = t[keep]
    return integral(ts, p[keep]) / (ts[-1] - ts[0])


def measure_arc_run(w: dict, run, vdd: float, th: dict, rel: str, pin: str,
                    power: list[str]) -> dict[str, float]:
    """delay_ns, slew_ns, energy_pj, cap_pf of one run of an arc."""
    t, vin, vout = w["time"], w[f"v({rel})"], w[f"v({pin})"]
    in_rise, out_rise = run.in_edge == "rise", run.out_edge == "rise"

    # the output starts on one rail and settles on the other
    start, end = (0.0, vdd) if out_rise else (vdd, 0.0)
    tol = T.CHAR_SETTLED * vdd
    if abs(vout[0] - start) > tol:
        raise RunError(f"{run.file}: output starts at {vout[0]:.3f} V, not at {start} V")
    if abs(vout[-1] - end) > tol:
        raise Unsettled(f"{run.file}: output ends at {vout[-1]:.3f} V, not settled at {end} V")

    # delay and slew at the library's thresholds
    edge = "rise" if in_rise else "fall"
    t_in = crossing(t, vin, vdd * th[f"input_threshold_pct_{edge}"] / 100, in_rise)
    oe = run.out_edge
    try:
        t_out = crossing(t, vout, vdd * th[f"output_threshold_pct_{oe}"] / 100, out_rise)
        lo = crossing(t, vout, vdd * th[f"slew_lower_threshold_pct_{oe}"] / 100, out_rise)
        hi = crossing(t, vout, vdd * th[f"slew_upper_threshold_pct_{oe}"] / 100, out_rise)
    except RunError as e:
        raise RunError(f"{run.file}: output {e}") from None

    # internal energy and input capacitance
    # the state before rests over the run's flat opening, the state after over its last part
    p = -vdd * sum(w[f"i({s})"] for s in power)          # W, delivered by the supplies
    opening = (run.t_record_ns + T.CHAR_T0_NS) * 1e-9
    before = mean_power(t, p, t[0], opening, run.file)
    after = mean_power(t, p, t[-1] - T.CHAR_STATIC_SHARE * (t[-1] - t[0]), t[-1], run.file)
    e_static = before * (t_in - t[0]) + after * (t[-1] - t_in)
    e = integral(t, p) - e_static - (run.load_pf * 1e-12 * vdd ** 2 if out_rise else 0.0)
    q_in = -integral(t, w[f"i(v_{rel})"])
    swing = vdd if in_rise else -vdd
    return {"delay_ns": (t_out - t_in) * 1e9,
            "slew_ns": abs(hi - lo) * 1e9 / th["slew_derate_from_library"],
            "energy_pj": e * 1e12,
            "cap_pf": q_in / swing * 1e12}


def leakage_nw(w: dict, voltages: dict[str, float]) -> float:
    """Power every source delivers at an operating point, nW; voltages by source name."""
    total = 0.0
    for src, v in voltages.items():
        col = w[f"i({src})"]
        if col.size != 1:
            raise RunError(f"an operating point has {col.size} rows of i({src}), not one")
        total += -v * float(col[0])
    return total * 1e9
