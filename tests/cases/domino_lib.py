"""Test input: a tt Liberty holding one dr_and2_1 with made-up tables (not characterised).

The arcs are those the characteriser writes for a domino cell: CLK to each rail with rise and fall
tables, and each input rail to the rails whose function holds it, rise only. Every table entry
[i][j] is the arc's base plus i/100 plus j/1000, so a value read back names its arc and entry.
`liberty()` gives the text; its keywords drop one table or bend one grid for the refusal tests.
"""

YT = "CLK & aT & bT"
YF = "CLK & ((aF & bF) | (aF & bT) | (aT & bF))"
SLEWS = [0.01 * 2 ** k for k in range(7)]
LOADS = [0.001 * 2 ** k for k in range(7)]

# base of each delay table: (output, related pin, table)
BASES = {
    ("yT", "CLK", "cell_rise"): 0.1, ("yT", "CLK", "cell_fall"): 0.2,
    ("yT", "aT", "cell_rise"): 0.3, ("yT", "bT", "cell_rise"): 0.4,
    ("yF", "CLK", "cell_rise"): 0.5, ("yF", "CLK", "cell_fall"): 0.6,
    ("yF", "aF", "cell_rise"): 0.7, ("yF", "aT", "cell_rise"): 0.8,
    ("yF", "bF", "cell_rise"): 0.9, ("yF", "bT", "cell_rise"): 1.0,
}
TRANSITION = {"cell_rise": ("rise_transition", 0.05), "cell_fall": ("fall_transition", 0.04)}


def entry(base: float, i: int, j: int) -> float:
    return base + i / 100 + j / 1000


def axis(values) -> str:
    return '"' + ", ".join(f"{v:.7f}" for v in values) + '"'


def table(kind: str, base: float, slews) -> list[str]:
    rows = [axis(entry(base, i, j) for j in range(len(LOADS))) for i in range(len(slews))]
    return [f'        {kind} ("del_1_7_7") {{',
            f"          index_1 ({axis(slews)});",
            f"          index_2 ({axis(LOADS)});",
            "          values ( \\",
            *[f"            {r}, \\" for r in rows[:-1]],
            f"            {rows[-1]} \\",
            "          );",
            "        }"]


def timing(out: str, related: str, drop: tuple, bent: tuple) -> list[str]:
    lines = ["      timing () {", f'        related_pin : "{related}";',
             "        timing_sense : positive_unate;", "        timing_type : combinational;"]
    for (o, r, kind), base in BASES.items():
        if (o, r) != (out, related):
            continue
        slews = SLEWS[::-1] if (o, r, kind) == bent else SLEWS
        for name, b in ((kind, base), TRANSITION[kind]):
            if (o, r, name) != drop:
                lines += table(name, b, slews)
    return lines + ["      }"]


def output(name: str, function: str, drop: tuple, bent: tuple) -> list[str]:
    related = dict.fromkeys(r for o, r, _ in BASES if o == name)
    lines = [f'    pin ("{name}") {{', "      direction : output;",
             f'      function : "{function}";']
    for r in related:
        lines += timing(name, r, drop, bent)
    return lines + ["    }"]


def liberty(drop: tuple = (), bent: tuple = ()) -> str:
    """The library text; `drop` is an (output, related, table) left out, `bent` an arc table whose
    slew axis is reversed."""
    head = ['library ("synthetic__tt_025C_1v80") {',
            '  time_unit : "1ns";',
            "  capacitive_load_unit (1.0, \"pf\");",
            '  lu_table_template ("del_1_7_7") {',
            "    variable_1 : input_net_transition;",
            "    variable_2 : total_output_net_capacitance;",
            f"    index_1 ({axis(range(1, 8))});",
            f"    index_2 ({axis(range(1, 8))});",
            "  }",
            '  cell ("dr_and2_1") {']
    inputs = []
    for p in ("CLK", "aF", "aT", "bF", "bT"):
        inputs += [f'    pin ("{p}") {{', "      direction : input;", "      capacitance : 0.002;",
                   "    }"]
    body = output("yF", YF, drop, bent) + output("yT", YT, drop, bent)
    return "\n".join(head + inputs + body + ["  }", "}", ""])


if __name__ == "__main__":
    print(liberty(), end="")
