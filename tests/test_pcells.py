"""Our PCells against the kit rules they cite, at two sizes each (width, spacing, enclosure)."""

import klayout.db as db
import pytest

from zedrail import template as T
from zedrail.pcells import place
from zedrail.pcells.mos import draw_row, kind_and_vt, row_geometry
from zedrail.pcells.draw import layer
from zedrail.tech import GRID, nm, rule


def draw(pcell, params):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("t")
    place(top, pcell, params)
    top.flatten(True)
    return {name: db.Region(top.begin_shapes_rec(layer(layout, name))).merged()
            for name in ("diff", "tap", "poly", "licon1", "npc", "nsdm", "psdm", "nwell", "hvtp",
                         "li1", "mcon", "met1", "via", "met2")}


def d(name):
    return nm(rule(name))


def boxes(region):
    return [p.bbox() for p in region.each()]


def encloses(outer, inner, rule_name):
    return outer.enclosing_check(inner, d(rule_name)).is_empty() and (inner - outer).is_empty()


def both_sides_one_direction(outer, inner, rule_name):
    """Each inner box has the rule's enclosure on both sides along x or along y."""
    # the box grown, not the outer shape's bounding box, so that a notched diffusion counts
    e = d(rule_name)
    return all((db.Region(b.enlarged(e, 0)) - outer).is_empty() or
               (db.Region(b.enlarged(0, e)) - outer).is_empty() for b in boxes(inner))


MOS = [{"kind": "n", "w": 0.42, "l": 0.15, "sd": "cc"},
       {"kind": "p", "w": 1.0, "l": 0.25, "sd": "cuc"}]


def device_rules(r, kind, w, ls):
    gate = r["poly"] & r["diff"]
    assert r["diff"].width_check(d("difftap.1")).is_empty()
    assert r["poly"].width_check(d("poly.1a")).is_empty()
    assert r["poly"].space_check(d("poly.2")).is_empty()
    assert all(b.width() == d("licon.1") and b.height() == d("licon.1") for b in boxes(r["licon1"]))
    assert r["licon1"].space_check(d("licon.2")).is_empty()
    assert encloses(r["diff"], r["licon1"], "licon.5a")
    assert both_sides_one_direction(r["diff"], r["licon1"], "licon.5c")
    assert r["licon1"].separation_check(gate, d("licon.11")).is_empty()
    assert both_sides_one_direction(r["li1"], r["licon1"], "li.5")
    assert r["li1"].space_check(d("li.3")).is_empty()
    # endcap past the diffusion, diffusion past the outer gates
    pb, db_ = r["poly"].bbox(), r["diff"].bbox()
    assert db_.bottom - pb.bottom >= d("poly.8") and pb.top - db_.top >= d("poly.8")
    gb = gate.bbox()
    assert gb.left - db_.left >= d("poly.7") and db_.right - gb.right >= d("poly.7")
    implant = r["nsdm"] if kind == "n" else r["psdm"]
    assert encloses(implant, r["diff"], "nsd.5a")
    if kind == "p":
        assert encloses(r["nwell"], r["diff"], "difftap.8")
    assert abs(gb.height() - nm(w)) == 0
    assert sorted(g.bbox().width() for g in gate.each()) == sorted(nm(l) for l in ls)


@pytest.mark.parametrize("p", MOS)
def test_mos_rules(p):
    device_rules(draw("Mos", p), p["kind"], p["w"], [p["l"]] * (len(p["sd"]) - 1))


@pytest.mark.parametrize("kind", ["n", "p"])
def test_mos_refuses_less_than_the_model_bins(kind):
    # design review P-8: difftap.2 allows 0.36 in areaid.sc, but the models have no bin below 0.42
    assert T.W_MIN == pytest.approx(0.42)
    with pytest.raises(ValueError, match="least width the models have a bin for"):
        draw("Mos", {"kind": kind, "w": 0.36, "l": 0.15, "sd": "cc"})
    with pytest.raises(ValueError, match="least width"):
        draw("Mos", {"kind": kind, "w": 0.415, "l": 0.15, "sd": "cc"})     # one grid step short
    r = draw("Mos", {"kind": kind, "w": 0.42, "l": 0.15, "sd": "cc"})
    assert (r["poly"] & r["diff"]).bbox().height() == nm(0.42)


def test_hvt_pfet_carries_hvtp():
    r = draw("Mos", {"kind": "p", "vt": "hvt", "w": 0.42, "l": 0.15, "sd": "cc"})
    gate = r["poly"] & r["diff"]
    assert encloses(r["hvtp"], gate, "hvtp.3")
    assert r["hvtp"].width_check(d("hvtp.1")).is_empty()
    assert draw("Mos", {"kind": "p", "w": 0.42, "l": 0.15, "sd": "cc"})["hvtp"].is_empty()


def test_hvt_nfet_is_an_error():
    with pytest.raises(ValueError, match="vt must be"):
        draw("Mos", {"kind": "n", "vt": "hvt", "w": 0.42, "l": 0.15, "sd": "cc"})


def test_device_roles_name_drawable_models():
    assert kind_and_vt(T.DEVICE_ROLES["static_n"]) == ("n", "std")
    assert kind_and_vt(T.DEVICE_ROLES["static_p"]) == ("p", "hvt")
    assert kind_and_vt(T.DEVICE_ROLES["keeper"]) == ("p", "hvt")
    with pytest.raises(ValueError, match="draws none of"):
        kind_and_vt("sky130_fd_pr__nfet_01v8_lvt")


@pytest.mark.parametrize("n", [1, 3])
def test_gate_contact_rules(n):
    r = draw("ContactRow", {"kind": "poly", "n": n})
    assert len(boxes(r["licon1"])) == n
    assert r["licon1"].space_check(d("licon.2")).is_empty()
    assert encloses(r["poly"], r["licon1"], "licon.8")
    assert both_sides_one_direction(r["poly"], r["licon1"], "licon.8a")
    assert encloses(r["npc"], r["licon1"], "licon.15")
    assert r["npc"].width_check(d("npc.1")).is_empty()
    assert both_sides_one_direction(r["li1"], r["licon1"], "li.5")
    assert r["li1"].area() >= rule("li.6") * 1e6 - 1


@pytest.mark.parametrize("n", [1, 2])
def test_mcon_row_rules(n):
    r = draw("ContactRow", {"kind": "mcon", "n": n})
    assert r["mcon"].space_check(d("ct.2")).is_empty()
    assert (r["mcon"] - r["li1"]).is_empty()
    assert encloses(r["met1"], r["mcon"], "m1.4")
    assert both_sides_one_direction(r["met1"], r["mcon"], "m1.5")
    assert r["met1"].area() >= rule("m1.6") * 1e6 - 1
    assert r["li1"].area() >= rule("li.6") * 1e6 - 1


@pytest.mark.parametrize("n", [1, 2])
def test_via_row_rules(n):
    r = draw("ContactRow", {"kind": "via", "n": n})
    assert r["via"].space_check(d("via.2")).is_empty()
    assert encloses(r["met1"], r["via"], "via.4a")
    assert both_sides_one_direction(r["met1"], r["via"], "via.5a")
    assert encloses(r["met2"], r["via"], "m2.4")
    assert r["met2"].area() >= rule("m2.6") * 1e6 - 1


def test_rail_mcon_pitch_spreads_cuts():
    r = draw("ContactRow", {"kind": "mcon", "n": 3, "pitch": 0.46, "below": False, "above": False})
    xs = sorted(b.center().x for b in boxes(r["mcon"]))
    assert [b - a for a, b in zip(xs, xs[1:])] == [460, 460]
    assert r["li1"].is_empty() and r["met1"].is_empty()


def test_contact_pitch_below_rule_is_an_error():
    with pytest.raises(ValueError):
        draw("ContactRow", {"kind": "mcon", "n": 2, "pitch": 0.3})


TAPS = [{"kind": "ptap", "w": 0.19, "h": 0.41}, {"kind": "ntap", "w": 0.5, "h": 1.0}]


@pytest.mark.parametrize("p", TAPS)
def test_tap_rules(p):
    r = draw("TapBlock", p)
    assert r["tap"].area() >= rule("nsd.10b") * 1e6 - 1
    assert (r["licon1"] - r["tap"]).is_empty()
    assert all(o.top - b.top >= d("licon.7") and b.bottom - o.bottom >= d("licon.7")
               for b in boxes(r["licon1"]) for o in [r["tap"].bbox()])
    assert both_sides_one_direction(r["li1"], r["licon1"], "li.5")
    implant = r["psdm"] if p["kind"] == "ptap" else r["nsdm"]
    assert encloses(implant, r["tap"], "nsd.5a")
    if p["kind"] == "ntap":
        assert encloses(r["nwell"], r["tap"], "difftap.10")
    else:
        assert r["nwell"].is_empty()


def test_tap_below_min_area_is_an_error():
    with pytest.raises(ValueError):
        draw("TapBlock", {"kind": "ptap", "w": 0.17, "h": 0.41})


@pytest.mark.parametrize("w,h", [(0.84, 0.84), (2.0, 1.5)])
def test_well_block(w, h):
    r = draw("WellBlock", {"w": w, "h": h})
    assert r["nwell"].width_check(d("nwell.1")).is_empty()
    assert r["nwell"].bbox().width() == nm(w)


def test_well_below_min_width_is_an_error():
    with pytest.raises(ValueError):
        draw("WellBlock", {"w": 0.8, "h": 1.0})


# ---- series stacks and keepers ----
STACKS = [{"kind": "n", "w": 0.84, "ls": "0.15,0.15", "sd": "cuc"},
          {"kind": "n", "w": 0.84, "ls": "0.15,0.15,0.15", "sd": "cccc", "inner": 0.33},
          {"kind": "p", "vt": "hvt", "w": 0.42, "ls": "1.5,0.15", "sd": "ccc"}]


@pytest.mark.parametrize("p", STACKS)
def test_stack_rules(p):
    ls = [float(v) for v in p["ls"].split(",")]
    device_rules(draw("Stack", p), p["kind"], p["w"], ls)


def test_stack_shared_regions_are_bare_and_tight():
    r = draw("Stack", {"kind": "n", "w": 0.84, "ls": "0.15,0.15,0.15", "sd": "cuuc"})
    gates = sorted((g.bbox() for g in (r["poly"] & r["diff"]).each()), key=lambda b: b.left)
    for a, b in zip(gates, gates[1:]):
        between = db.Region(db.Box(a.right, a.bottom, b.left, a.top))
        assert (r["licon1"] & between).is_empty() and (r["li1"] & between).is_empty()
        assert b.left - a.right == d("poly.2")
    # two contacted ends, one column of licons each
    assert len({b.center().x for b in boxes(r["licon1"])}) == 2


def test_stack_inner_region_sets_the_gate_pitch():
    r = draw("Stack", {"kind": "n", "w": 0.84, "ls": "0.15,0.15,0.15", "sd": "cccc", "inner": 0.33})
    lefts = sorted(g.bbox().left for g in (r["poly"] & r["diff"]).each())
    assert [b - a for a, b in zip(lefts, lefts[1:])] == [nm(0.48), nm(0.48)]


def test_stack_inner_region_one_grid_step_short_is_refused():
    least = 2 * rule("licon.11") + rule("licon.1")
    with pytest.raises(ValueError, match="inner contacted region"):
        draw("Stack", {"kind": "n", "w": 0.84, "ls": "0.15,0.15", "sd": "ccc",
                       "inner": round(least - 0.005, 3)})
    r = draw("Stack", {"kind": "n", "w": 0.84, "ls": "0.15,0.15", "sd": "ccc", "inner": least})
    assert r["licon1"].separation_check(r["poly"] & r["diff"], d("licon.11")).is_empty()


@pytest.mark.parametrize("params,why", [
    ({"w": 0.415}, "least width"),
    ({"ls": "0.15"}, "gate lengths"),
    ({"ls": "0.145,0.15"}, "poly.1a"),
    ({"ls": "0.15,0.152"}, "manufacturing grid"),
    ({"ls": "0.15;0.15"}, "numbers separated by commas"),
])
def test_stack_refuses(params, why):
    p = {"kind": "n", "w": 0.84, "ls": "0.15,0.15", "sd": "cuc", **params}
    with pytest.raises(ValueError, match=why):
        draw("Stack", p)


def test_keeper_is_one_long_hvt_gate():
    r = draw("Keeper", {})
    gate = r["poly"] & r["diff"]
    assert len(list(gate.each())) == 1
    assert gate.bbox().width() == nm(T.KEEPER_L) and gate.bbox().height() == nm(T.KEEPER_W)
    assert kind_and_vt(T.DEVICE_ROLES["keeper"]) == ("p", "hvt")
    assert encloses(r["hvtp"], gate, "hvtp.3")
    device_rules(r, "p", T.KEEPER_W, [T.KEEPER_L])


def test_keeper_one_grid_step_narrow_is_refused():
    with pytest.raises(ValueError, match="least width"):
        draw("Keeper", {"w": round(T.KEEPER_W - 0.005, 3)})


# ---- rows of gates of their own widths ----
def numbers(text):
    return [float(v) for v in text.split(",")] if text else []


def row(ls, ws, ys, contacts, widths=(), kind="n"):
    def text(values):
        return ",".join(f"{v:g}" for v in values)
    return {"kind": kind, "ls": text(ls), "ws": text(ws), "ys": text(ys),
            "contacts": ",".join(contacts), "widths": text(widths)}


def channels(r):
    return sorted(boxes(r["poly"] & r["diff"]), key=lambda b: b.left)


ROWS = [
    # a stack's even row, its middle node bare
    row((0.15, 0.15), (0.84, 0.84), (0, 0), ("c", "u", "c")),
    # output nfet, foot finger and pull-down with their tops aligned, the output's source widened
    row((0.15,) * 3, (0.42, 0.63, 0.84), (0.42, 0.21, 0), ("c", "b1", "t1", "t1"), (0, 0.395, 0, 0)),
    # output pfets either side of a precharge pfet and a long keeper, both raised
    {**row((0.15, 0.15, 1.5, 0.15), (1.5, 0.42, 0.42, 1.5), (0, 1.12, 1.12, 0), ("c",) * 5,
           (0, 0.395, 0, 0.395, 0), kind="p"), "vt": "hvt"},
    # a short gate between two taller ones, a bottom cut and a centred one
    row((0.15,) * 3, (0.84, 0.42, 0.84), (0, 0.21, 0), ("c", "b1", "y0.42", "c"), (0, 0.4, 0.4, 0)),
]


@pytest.mark.parametrize("p", ROWS)
def test_row_rules(p):
    r = draw("Row", p)
    diff, poly, licon = r["diff"], r["poly"], r["licon1"]
    assert diff.width_check(d("difftap.1")).is_empty()
    assert diff.space_check(d("difftap.3")).is_empty()
    assert poly.width_check(d("poly.1a")).is_empty()
    assert poly.space_check(d("poly.2")).is_empty()
    assert all(b.width() == d("licon.1") and b.height() == d("licon.1") for b in boxes(licon))
    assert licon.space_check(d("licon.2")).is_empty()
    assert encloses(diff, licon, "licon.5a")
    assert both_sides_one_direction(diff, licon, "licon.5c")
    assert licon.separation_check(poly & diff, d("licon.11")).is_empty()
    assert both_sides_one_direction(r["li1"], licon, "li.5")
    assert r["li1"].space_check(d("li.3")).is_empty()
    implant = r["nsdm"] if p["kind"] == "n" else r["psdm"]
    assert encloses(implant, diff, "nsd.5a")
    if p["kind"] == "p":
        assert encloses(r["nwell"], diff, "difftap.8")
    if p.get("vt") == "hvt":
        assert encloses(r["hvtp"], diff, "hvtp.3")

    # each gate as asked, and the rules about it over its own height
    gates = channels(r)
    assert [(g.width(), g.height(), g.bottom) for g in gates] == \
        [(nm(l), nm(w), nm(y)) for l, w, y in zip(numbers(p["ls"]), numbers(p["ws"]), numbers(p["ys"]))]
    for g in gates:
        line = poly.interacting(db.Region(g)).bbox()
        assert g.bottom - line.bottom >= d("poly.8") and line.top - g.top >= d("poly.8")
        beside = (db.Box(g.left - d("poly.7"), g.bottom, g.left, g.top),
                  db.Box(g.right, g.bottom, g.right + d("poly.7"), g.top))
        assert all((db.Region(b) - diff).is_empty() for b in beside)
        # no diffusion within poly.4 of the endcaps on field
        for y0, y1 in ((line.bottom, g.bottom), (g.top, line.top)):
            near = db.Box(line.left - d("poly.4"), y0, line.right + d("poly.4"), y1)
            assert (diff & db.Region(near)).is_empty()


@pytest.mark.parametrize("ws,ys,token", [((0.42, 0.84), (0.42, 0), "t1"),
                                          ((0.84, 0.42), (0, 0), "b1")])
def test_row_notch_is_set_back_poly4_from_the_shorter_gate(ws, ys, token):
    r = draw("Row", row((0.15, 0.15), ws, ys, ("c", token, "c")))
    left, right = channels(r)
    short, tall = sorted((left, right), key=lambda g: g.height())
    region = db.Region(db.Box(left.right, tall.bottom, right.left, tall.top))
    notch = (r["diff"] & region) - db.Region(db.Box(left.right, short.bottom, right.left, short.top))
    part = notch.bbox()
    assert right.left - left.right == d("poly.7") + d("poly.4")
    assert part.width() == d("poly.7")
    assert (part.left - short.right if short is left else short.left - part.right) == d("poly.4")

    # the region's width is a floor, so a grid step less keeps the rule's
    least = round(rule("poly.7") + rule("poly.4"), 3)
    asked = row_geometry((0.15, 0.15), ws, ys, ("c", token, "c"), (0, round(least - GRID, 3), 0))
    assert asked == row_geometry((0.15, 0.15), ws, ys, ("c", token, "c"))


def middle_cuts(token, w=0.84):
    r = draw("Row", row((0.15, 0.15), (w, w), (0, 0), ("c", token, "c")))
    left, right = channels(r)
    return sorted((c for c in boxes(r["licon1"]) if left.right < c.left and c.right < right.left),
                  key=lambda c: c.bottom)


def test_row_cuts_from_the_top_or_bottom():
    (top,) = middle_cuts("t1")
    assert top.top == nm(0.84) - d("licon.5c")
    bottom = middle_cuts("b2")
    assert [c.bottom for c in bottom] == [d("licon.5c"), d("licon.5c") + d("licon.1") + d("licon.2")]
    with pytest.raises(ValueError, match="3 cuts asked, 2 fit"):
        middle_cuts("t3")
    assert middle_cuts("u") == []


@pytest.mark.parametrize("w", [0.42, 0.84, 1.5])
def test_row_contacted_region_holds_as_many_cuts_as_fit(w):
    fit = int((w - 2 * rule("licon.5c") + rule("licon.2")) / (rule("licon.1") + rule("licon.2")) + 1e-9)
    assert len(middle_cuts("c", w)) == fit


def test_row_cut_at_a_centre():
    (cut,) = middle_cuts("y0.42")
    assert cut.center().y == nm(0.42)
    least = round(rule("licon.5c") + rule("licon.1") / 2, 3)
    for centre in (least, round(0.84 - least, 3)):
        assert middle_cuts(f"y{centre:g}")[0].center().y == nm(centre)
    for centre in (round(least - GRID, 3), round(0.84 - least + GRID, 3)):
        with pytest.raises(ValueError, match="not licon.5c inside"):
            middle_cuts(f"y{centre:g}")
    with pytest.raises(ValueError, match="manufacturing grid"):
        middle_cuts("y0.422")


@pytest.mark.parametrize("token", ["x1", "t0", "y", "", "b", "yz", "ynan"])
def test_row_garbled_contact_is_refused(token):
    with pytest.raises(ValueError, match="region contacts are"):
        middle_cuts(token)


@pytest.mark.parametrize("params,why", [
    ({"ws": "0.84"}, "one length, width and bottom"),
    ({"ys": "0,0,0"}, "one length, width and bottom"),
    ({"contacts": "c,c"}, "2 gates need 3 regions"),
    ({"widths": "0,0"}, "2 gates need 3 region widths"),
    ({"ws": "0.415,0.84"}, "least width"),
    ({"ls": "0.15,0.145"}, "poly.1a"),
    ({"ls": "0.152,0.15"}, "manufacturing grid"),
    ({"ws": "0.84,0.842"}, "manufacturing grid"),
    ({"ys": "0,0.002"}, "manufacturing grid"),
    ({"widths": "0,0.283,0"}, "manufacturing grid"),
    ({"ls": "0.15;0.15"}, "numbers separated by commas"),
    ({"ws": "0.42,0.42", "ys": "0,0.5", "contacts": "c,c,c"}, "share no diffusion height"),
    ({"ws": "0.42,0.84", "ys": "0,0"}, "bare region 1"),
])
def test_row_refuses(params, why):
    with pytest.raises(ValueError, match=why):
        draw("Row", {**row((0.15, 0.15), (0.84, 0.84), (0, 0), ("c", "u", "c")), **params})


@pytest.mark.parametrize("ws,ys", [((0.84, 0.7), (0, 0)), ((0.7, 0.84), (0, 0)),
                                   ((0.84, 0.7), (0, 0.14))])
def test_row_cut_keeps_licon5a_from_a_gate_edge_just_past_it(ws, ys):
    # the shorter gate ends less than licon.5a beyond the middle column's nearer cut, and the
    # diffusion past that edge is set back from it
    contacts = ("c", "c", "c")
    with pytest.raises(ValueError, match="no room for a licon"):
        draw("Row", row((0.15, 0.15), ws, ys, contacts))
    r = draw("Row", row((0.15, 0.15), ws, ys, contacts, (0, 0.4, 0)))
    assert encloses(r["diff"], r["licon1"], "licon.5a")


def test_row_cut_snaps_to_the_grid():
    ws, ys, contacts = (0.42, 0.84), (0.42, 0), ("c", "t1", "c")
    x0, x1 = row_geometry((0.15, 0.15), ws, ys, contacts).regions[1]
    assert (nm(x0) + nm(x1)) % (2 * nm(GRID)) == nm(GRID)      # the region's centre is off the grid
    r = draw("Row", row((0.15, 0.15), ws, ys, contacts))
    cuts = boxes(r["licon1"])
    assert all(v % nm(GRID) == 0 for c in cuts for v in (c.left, c.right, c.bottom, c.top))
    (middle,) = [c for c in cuts if nm(x0) < c.left and c.right < nm(x1)]
    assert abs(2 * middle.center().x - nm(x0) - nm(x1)) == nm(GRID)
    assert r["licon1"].separation_check(r["poly"] & r["diff"], d("licon.11")).is_empty()


@pytest.mark.parametrize("p", ROWS[1:3])
def test_row_placed_as_drawn(p):
    placed = draw("Row", p)
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("t")
    draw_row(cell, p["kind"], numbers(p["ls"]), numbers(p["ws"]), numbers(p["ys"]),
             p["contacts"].split(","), numbers(p["widths"]), vt=p.get("vt", "std"))
    for name, shapes in placed.items():
        drawn = db.Region(cell.begin_shapes_rec(layer(layout, name))).merged()
        assert (shapes ^ drawn).is_empty(), name
    assert all(not placed[name].is_empty() for name in ("diff", "poly", "licon1", "li1"))
