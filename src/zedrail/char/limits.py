"""max_capacitance and max_transition of an output, from its transition tables.

Definition (the kit's Liberty carries both on every output and max_transition on every input):
- the transition limit is the kit library's default_max_transition (1.5 ns in sky130_fd_sc_hd);
- an input's max_transition is that limit;
- an output's max_capacitance is the load at which its worst transition (over its transition
  tables' rows whose input slew is within the limit) first reaches the limit, by linear
  interpolation between grid loads; the last load of the grid when it never does;
- an output's max_transition is the worst such transition at its max_capacitance.
"""

import numpy as np


def output_limits(transitions: list[np.ndarray], slews, loads, limit: float) -> tuple[float, float]:
    """(max_capacitance, max_transition) of an output from its transition tables (slew x load)."""
    if not transitions:
        raise ValueError("an output with no transition table has no limits")
    rows = [i for i, s in enumerate(slews) if s <= limit * (1 + 1e-9)]
    if not rows:
        raise ValueError(f"no input slew of the grid is within the limit {limit}")
    worst = np.max(np.stack([t[rows, :] for t in transitions]).reshape(-1, len(loads)), axis=0)
    if worst[-1] <= limit:
        return float(loads[-1]), float(worst[-1])
    over = int(np.nonzero(worst > limit)[0][0])
    if over == 0:
        raise ValueError(f"the output transition exceeds {limit} ns even at the least load")
    c0, c1, t0, t1 = loads[over - 1], loads[over], worst[over - 1], worst[over]
    return float(c0 + (limit - t0) * (c1 - c0) / (t1 - t0)), float(limit)
