"""Clock and input waveforms of the domino benches, as ngspice PWL sources.

Cycle k starts with its precharge half at k x 2 x STUDY_HALF_NS; CLK rises halfway through the
cycle. A dual-rail input is a pair of rails: valid 1 raises T, valid 0 raises F, the spacer holds
both low.
"""

from dataclasses import dataclass, field

from zedrail import template as T

NS = 1e-9
ORDERS = ("together", "a_first", "b_first")


def clk_rise(k: int) -> float:
    return (2 * k + 1) * T.STUDY_HALF_NS * NS


def clk_fall(k: int) -> float:
    return (2 * k + 2) * T.STUDY_HALF_NS * NS


@dataclass
class Wave:
    """A piecewise-linear signal that starts at `start` x VDD; edges take STUDY_EDGE_PS."""
    start: float = 0.0
    points: list = field(default_factory=list)       # (time s, level as share of VDD)

    def level(self) -> float:
        return self.points[-1][1] if self.points else self.start

    def go(self, t: float, level: float, duration: float | None = None) -> None:
        if level == self.level():
            return
        dur = T.STUDY_EDGE_PS * 1e-12 if duration is None else duration
        if self.points and t < self.points[-1][0]:
            raise ValueError(f"edge at {t:.4e} s before the last one at {self.points[-1][0]:.4e} s")
        self.points += [(t, self.level()), (t + dur, level)]

    def pwl(self) -> str:
        pts = [(0.0, self.start)] + self.points
        return "pwl(" + " ".join(f"{t:.6e} {{vdd*{v:g}}}" for t, v in pts) + ")"


def rails(pair: str, value) -> dict[str, float]:
    """Levels of a pair's rails for a valid value (0 or 1) or the spacer (None)."""
    return {f"{pair}T": float(value == 1), f"{pair}F": float(value == 0)}


def domino_cycles(pairs: list[tuple], cell_pairs: tuple, orders: list[str] | None = None,
                  before_fall: bool = False) -> tuple[Wave, dict[str, Wave]]:
    """CLK and every input rail for one cycle per entry of `pairs` (a tuple of values, one a pair).

    The valid rails rise STUDY_INPUT_DELAY_NS after CLK rises (the second of a skewed order
    STUDY_SKEW_NS later) and fall as long after CLK falls, or as long before it with before_fall.
    """
    clk = Wave()
    ins = {f"{p}{r}": Wave() for p in cell_pairs for r in "TF"}
    delay, skew = T.STUDY_INPUT_DELAY_NS * NS, T.STUDY_SKEW_NS * NS
    for k, values in enumerate(pairs):
        order = orders[k] if orders else "together"
        if order not in ORDERS:
            raise ValueError(f"order {order!r} is none of {', '.join(ORDERS)}")
        clk.go(clk_rise(k), 1.0)
        arrivals = []
        for i, (p, v) in enumerate(zip(cell_pairs, values)):
            late = (order == "a_first" and i > 0) or (order == "b_first" and i == 0)
            arrivals.append((clk_rise(k) + delay + (skew if late else 0.0), p, v))
        for t, p, v in sorted(arrivals):
            for rail, level in rails(p, v).items():
                if level:
                    ins[rail].go(t, level)
        back = clk_fall(k) - delay if before_fall else clk_fall(k) + delay
        for p in cell_pairs:
            for rail in rails(p, None):
                ins[rail].go(back, 0.0)
        clk.go(clk_fall(k), 0.0)
    return clk, ins
