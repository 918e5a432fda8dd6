"""Our PCells against the kit rules they cite, at two sizes each (width, spacing, enclosure)."""

import klayout.db as db
import pytest

from zedrail import template as T
from zedrail.pcells import place
from zedrail.pcells.mos import kind_and_vt
from zedrail.pcells.draw import layer
from zedrail.tech import nm, rule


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
    e = d(rule_name)
    for b in boxes(inner):
        o = outer.interacting(db.Region(b)).bbox()
        if not ((b.left - o.left >= e and o.right - b.right >= e) or
                (b.bottom - o.bottom >= e and o.top - b.top >= e)):
            return False
    return True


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
