import math

import klayout.db as db

from zedrail import template as T
from zedrail.cells.frame import new_cell, pin
from zedrail.cells.wiring import (HALF_CUT, HALF_LI, column, gate_pad, hwire, mcon,
                                  nearest_crossing, pad_extent, place_row, vwire,
                                  row_cut as cut, row_gate as gate, row_li as li_of)
from zedrail.pcells import place
from zedrail.pcells.draw import box, label
from zedrail.pcells.mos import kind_and_vt, mos_geometry, row_geometry
from zedrail.tech import GRID, rule

# Widths from the circuit study (its Sizes section); the keeper's from the template
SIZES = {"dr_xor2_1": {"pull": 0.84, "foot": 1.26, "out_n": 0.42, "out_p": 1.5, "pre": 0.42}}
SITES = {"dr_xor2_1": 14}
XF_STUBS = (0.78, 0.0)                   # um past xF's run's left and right ends
XF_RISE = 2.4                            # um, top of xF's dummy li1 above the pull-down



def _snap(v):
    return round(round(v / GRID) * GRID, 3)


def draw_dr_xor2(layout: db.Layout, name: str) -> db.Cell:
    size, sites = SIZES[name], SITES[name]
    l, keeper = T.L_MIN, T.KEEPER_L
    n_kind, n_vt = kind_and_vt(T.DEVICE_ROLES["static_n"])
    p_kind, p_vt = kind_and_vt(T.DEVICE_ROLES["static_p"])
    foot = round(size["foot"] / 2, 3)                  # two fingers about the shared VGND
    (pad_hx, pad_hy), (pad_li_hx, pad_li_hy) = pad_extent()
    bar_li_hy = pad_extent(False)[1][1]
    width = round(sites * T.SITE_WIDTH, 3)
    axis = round(width / 2, 3)

    def mirror(x):
        return round(width - x, 3)

    pin_y = [round(T.PIN_Y0 + k * T.PIN_DY, 3) for k in range(T.TRACKS)]

    # ---- N BAND ----
    # F half from the left edge: yF | dF (ONF) | VGND | CLK (foot) | f | aF xF bF dF bT | xT
    # T half from the right edge, mirrored: yT | dT | VGND | CLK | f | aT xT bF dT bT | xF
    top = T.N_DIFF_Y1
    y_out, y_foot, y_pull = (round(top - w, 3) for w in (size["out_n"], foot, size["pull"]))
    # the VGND region widened so that the output gate's contact fits between the yF column and
    # the foot's CLK poly
    out_cut = rule("licon.5a") + rule("licon.1") / 2
    out_region = rule("licon.5a") + rule("licon.1") + rule("licon.11")
    x_out_pad = out_cut + HALF_LI + rule("li.3") + pad_li_hx
    vgnd = round(x_out_pad + pad_hx + rule("poly.2") - out_region - l, 3)
    h_ls = (l,) * 5
    h_ws = (size["out_n"], foot) + (size["pull"],) * 3
    h_ys = (y_out, y_foot) + (y_pull,) * 3
    h_cuts = ("c", "b1") + ("t1",) * 4
    h_widths = (0, vgnd, 0, 0, 0, 0)
    g_h = row_geometry(h_ls, h_ws, h_ys, h_cuts, h_widths)
    x_f = T.DIFF_SIDE
    x_t = round(width - T.DIFF_SIDE - g_h.regions[-1][1], 3)
    if x_t - (x_f + g_h.regions[-1][1]) < rule("difftap.3") - 1e-9:
        raise ValueError(f"{name}: the two halves do not fit {sites} sites")

    # ---- P BAND ----
    # yF | dF (OPF) | VPWR | CLK (PF) | dF | yF (KF) | V | yT (KT) | dT | CLK (PT) | VPWR | dT (OPT) | yT
    # The VPWR regions as wide as the VGND ones, so that each precharge pfet's gate lies over its
    # foot's; V takes the rest.
    y_op = round(T.P_DIFF_Y1 - size["out_p"], 3)
    y_keep = round(T.HEIGHT - T.POLY_SIDE - rule("poly.8") - T.KEEPER_W, 3)
    p_ls = (l, l, keeper, keeper, l, l)
    p_ws = (size["out_p"], T.KEEPER_W, T.KEEPER_W, T.KEEPER_W, T.KEEPER_W, size["out_p"])
    p_ys = (y_op, y_keep, y_keep, y_keep, y_keep, y_op)
    p_cuts = ("c",) * 7
    half_p = row_geometry(p_ls[:3], p_ws[:3], p_ys[:3], ("c",) * 4,
                          (0, vgnd, 0, 0)).gates[2][2]
    p_widths = (0, vgnd, 0, round(width - 2 * (T.DIFF_SIDE + half_p), 3), 0, vgnd, 0)

    cell = new_cell(layout, name, sites)
    g_f = place_row(cell, n_kind, n_vt, x_f, h_ls, h_ws, h_ys, h_cuts, h_widths)
    g_t = place_row(cell, n_kind, n_vt, x_t, h_ls[::-1], h_ws[::-1], h_ys[::-1], h_cuts[::-1],
               h_widths[::-1])
    g_p = place_row(cell, p_kind, p_vt, x_f, p_ls, p_ws, p_ys, p_cuts, p_widths)

    xf = dict(zip(("yF", "VGND", "f", "xF", "dF", "xT"), (cut(g_f, x_f, i) for i in range(6))))
    xt = dict(zip(("xF", "dT", "xT", "f", "VGND", "yT"), (cut(g_t, x_t, i) for i in range(6))))
    gf = dict(zip(("out", "clk", "aF", "bF", "bT"), (gate(g_f, x_f, i) for i in range(5))))
    gt = dict(zip(("bT", "bF", "aT", "clk", "out"), (gate(g_t, x_t, i) for i in range(5))))
    p_names = ("yF", "VPWR", "dF", "V", "dT", "VPWR_T", "yT")
    xp = dict(zip(p_names, (cut(g_p, x_f, i) for i in range(7))))
    y_cut_top = round(li_of(g_f, x_f, 2)[1], 3)        # bottom of the pull-down cuts' li1
    y_cut_high = round(li_of(g_f, x_f, 2)[3], 3)       # and their top

    # ---- rails ----
    for g, x0, i in ((g_f, x_f, 1), (g_t, x_t, 4)):
        column(cell, cut(g, x0, i), 0, li_of(g, x0, i)[3])
    for key in ("VPWR", "V", "VPWR_T"):
        column(cell, xp[key], li_of(g_p, x_f, p_names.index(key))[1], T.HEIGHT)

    # ---- outputs: one column from the output nfet to the output pfet, widened to a track ----
    for net, x, where in (("yF", xf["yF"], "left"), ("yT", xt["yT"], "right")):
        xc = nearest_crossing(x, where)
        y0, y1 = pin_y[1] - HALF_CUT, li_of(g_p, x_f, 0)[3]
        box(cell, "li1", min(x - HALF_LI, xc - HALF_CUT), y0, max(x + HALF_LI, xc + HALF_CUT), y1)
        pin(cell, net, xc, pin_y[6])

    # ---- output gates: poly from nfet to pfet, contact on the side away from the output ----
    x_pad_out = round(x_f + x_out_pad, 3)
    for x_g, xc in ((gf["out"], x_pad_out), (gt["out"], mirror(x_pad_out))):
        box(cell, "poly", x_g - l / 2, top, x_g + l / 2, y_op)
        gate_pad(cell, xc, T.PC_Y)
        box(cell, "poly", min(x_g, xc), T.PC_Y - pad_hy, max(x_g, xc), T.PC_Y + pad_hy)

    # ---- CLK: each foot's gate up to its precharge pfet, the line between them ----
    # The turned precharge pfets of xT and xF stand on the line over the two middle regions, high
    # enough that bF's contact below them keeps licon.9 + psd.5a.
    pre = size["pre"]
    g_pre = mos_geometry(pre, l, "cc")
    y_bar_b = round(top + rule("poly.8") + rule("poly.2"), 3)      # bF's bar, over bT's gate ends
    y_bf = round(y_bar_b + l / 2, 3)
    y_pre = round(max(T.P_DIFF_Y0, y_bf + rule("licon.1") / 2 + rule("licon.9+psd.5a")), 3)
    y_line = round(y_pre + g_pre.regions[0][1], 3)
    for x_g in (gf["clk"], gt["clk"]):
        box(cell, "poly", x_g - l / 2, top, x_g + l / 2, y_keep)
    box(cell, "poly", gf["clk"], y_line, gt["clk"], y_line + l)
    turned = {"xT": xf["xT"], "xF": xt["xF"]}
    for x in turned.values():
        place(cell, "Mos", {"kind": p_kind, "vt": p_vt, "w": pre, "l": l, "sd": "cc",
                            "implant": False}, round(x + pre / 2, 3), y_pre, 1)
    y_drain = round(y_pre + g_pre.contact_x(0), 3)
    y_source = round(y_pre + g_pre.contact_x(1), 3)
    # CLK pin: a contact on the line at the axis, its li1 down to a second track
    y_clk = round(y_line + l / 2, 3)
    gate_pad(cell, axis, y_clk, upright=False)
    x_clk = nearest_crossing(axis, "right")
    # its li1 from the track below the line to the track above it; f's met1 takes the one between
    k_lo = max(k for k in range(T.TRACKS) if pin_y[k] < y_clk - T.PIN_DY / 2)
    box(cell, "li1", x_clk - HALF_CUT, pin_y[k_lo] - HALF_CUT, x_clk + HALF_CUT,
        pin_y[k_lo + 2] + HALF_CUT)
    box(cell, "li1", min(x_clk, axis) - HALF_CUT, y_clk - bar_li_hy,
        max(x_clk, axis) + HALF_CUT, y_clk + bar_li_hy)
    pin(cell, "CLK", x_clk, pin_y[k_lo])

    # ---- precharge pfets of xT and xF: drains down to their regions, sources up to VPWR ----
    for key, x in turned.items():
        column(cell, x, y_cut_top, y_drain)
        column(cell, x, y_source, T.HEIGHT)

    # ---- dynamic nodes: up to the keeper row, along it to the precharge and keeper drains ----
    keeper_li = li_of(g_p, x_f, 2)
    for x_node, x_drain in ((xf["dF"], xp["dF"]), (xt["dT"], xp["dT"])):
        column(cell, x_node, y_cut_top, keeper_li[3])
        box(cell, "li1", min(x_node, x_drain) - HALF_LI, keeper_li[1],
            max(x_node, x_drain) + HALF_LI, keeper_li[3])
    # and on met1 to the output gates' contacts
    y_dm = pin_y[6]
    for x_node, x_pad in ((xf["dF"], x_pad_out), (xt["dT"], mirror(x_pad_out))):
        mcon(cell, x_node, y_dm)
        mcon(cell, x_pad, T.PC_Y, along="y")
        hwire(cell, x_node, x_pad, y_dm)
        # the run is a track above the contact: met1 as wide as its pad up to it, leaving no notch
        side = HALF_CUT + rule("m1.4")
        box(cell, "met1", x_pad - side, T.PC_Y, x_pad + side, y_dm + rule("m1.1") / 2)

    # ---- keepers' gates: a contact under each keeper, met1 to the output ----
    y_kpad = round(y_keep - rule("licon.9+psd.5a") - rule("licon.1") / 2, 3)
    # each between f's column and dF's
    (hx, _), (li_hx, li_hy) = pad_extent(False)
    x_kf = _snap((xf["f"] + xf["dF"]) / 2)
    if (x_kf - li_hx - HALF_LI - xf["f"] < rule("li.3") - 1e-9
            or xf["dF"] - HALF_LI - x_kf - li_hx < rule("li.3") - 1e-9):
        raise ValueError(f"{name}: no room for the keeper's gate contact between f and dF")
    y_krun = round(T.PIN_Y0 + math.ceil((y_kpad - T.PIN_Y0) / T.PIN_DY) * T.PIN_DY, 3)
    for x_k, x_out, where in ((x_kf, xf["yF"], "left"), (mirror(x_kf), xt["yT"], "right")):
        gate_pad(cell, x_k, y_kpad, upright=False)
        box(cell, "poly", x_k - hx, y_kpad, x_k + hx, y_keep)
        x_land = nearest_crossing(x_out, where)
        mcon(cell, x_k, y_kpad)
        mcon(cell, x_land, y_krun)
        vwire(cell, x_k, y_kpad, y_krun)
        hwire(cell, x_k, x_land, y_krun)
        label(cell, "met1.label", "yF" if where == "left" else "yT", x_k, y_krun)

    # ---- f: up from both feet, across on met1 over the p band ----
    y_fm = pin_y[7]
    for x in (xf["f"], xt["f"]):
        column(cell, x, y_cut_top, y_fm + HALF_CUT)
        mcon(cell, x, y_fm)
    hwire(cell, xf["f"], xt["f"], y_fm)

    # ---- xT and xF across the middle on met1, one over the other ----
    y_xt, y_xf = pin_y[3], pin_y[4]
    for x in (xf["xT"], xt["xT"]):
        column(cell, x, y_xt - HALF_CUT, y_cut_top)
        mcon(cell, x, y_xt)
    hwire(cell, xf["xT"], xt["xT"], y_xt)
    for x in (xf["xF"], xt["xF"]):
        mcon(cell, x, y_xf)
        column(cell, x, y_xt - HALF_CUT, y_cut_top)     # li1 as xT's drops
    # and a dummy li1 up from xF's left region, where xT's left region has its precharge pfet
    column(cell, xf["xF"], y_cut_high, XF_RISE)
    hwire(cell, xf["xF"], xt["xF"], y_xf)
    # xT's run lies below the cuts and drops to them on li1, xF's sits on them: stubs on xF's run
    # past its ends give xF the wiring that the drops give xT
    hwire(cell, round(xf["xF"] - XF_STUBS[0], 3), round(xt["xF"] + XF_STUBS[1], 3), y_xf)

    # ---- bT: the two middle gates joined by poly below the pull-down, its pin on the axis ----
    endcap = round(y_pull - rule("poly.8"), 3)
    y_bt = round(T.RAIL_LI1_WIDTH / 2 + rule("li.3") + pad_li_hy, 3)
    y_bar_t = round(endcap - rule("poly.2") - l, 3)
    for x_g in (gf["bT"], gt["bT"]):
        box(cell, "poly", x_g - l / 2, y_bar_t, x_g + l / 2, endcap)
    # The bar runs on under bF's gate ends as far as poly.2 from aF's and aT's contacts, and the
    # pin's li1 covers the tracks either side of the axis, so that bT carries about the wiring
    # that bF's longer bar above the pull-down gives bF.
    x_bar = round(gf["aF"] + pad_hx + rule("poly.2"), 3)
    box(cell, "poly", x_bar, y_bar_t, mirror(x_bar), y_bar_t + l)
    gate_pad(cell, axis, y_bt)
    box(cell, "poly", axis - pad_hx, y_bar_t, axis + pad_hx, y_bt)
    x_bt = nearest_crossing(axis, "left")
    box(cell, "li1", x_bt - HALF_CUT, y_bt - pad_li_hy, mirror(x_bt) + HALF_CUT,
        pin_y[2] + HALF_CUT)
    pin(cell, "bT", x_bt, pin_y[1])

    # ---- bF: poly over the pull-down between the outer gates, its contact left of the axis ----
    for x_g in (gf["bF"], gt["bF"]):
        box(cell, "poly", x_g - l / 2, top, x_g + l / 2, y_bar_b + l)
    box(cell, "poly", gf["bF"] - l / 2, y_bar_b, gt["bF"] + l / 2, y_bar_b + l)
    x_bf = nearest_crossing(axis - T.PIN_DX / 2, "left")
    gate_pad(cell, x_bf, y_bf, upright=False)
    box(cell, "li1", x_bf - HALF_CUT, pin_y[5] - HALF_CUT, x_bf + HALF_CUT, pin_y[6] + HALF_CUT)
    pin(cell, "bF", x_bf, pin_y[5])
    # one npc over bF's and CLK's contacts, whose own are closer than npc.2
    npc = rule("licon.1") / 2 + rule("licon.15")
    box(cell, "npc", min(x_bf, axis) - npc, y_bf - npc, max(x_bf, axis) + npc, y_clk + npc)

    # ---- aF and aT: a contact below each gate, the pin on the track outside it, clear of the
    # drops of xT and xF ----
    for net, x_g, where in (("aF", gf["aF"], "left"), ("aT", gt["aT"], "right")):
        box(cell, "poly", x_g - l / 2, y_bt, x_g + l / 2, endcap)
        gate_pad(cell, x_g, y_bt)
        xc = nearest_crossing(x_g, where)
        box(cell, "li1", min(xc, x_g) - HALF_CUT, y_bt - pad_li_hy, max(xc, x_g) + HALF_CUT,
            pin_y[2] + HALF_CUT)
        pin(cell, net, xc, pin_y[1])

    # ---- internal nets named as in the schematic ----
    for net, x in (("dF", xf["dF"]), ("dT", xt["dT"]), ("xT", xf["xT"]), ("xF", xt["xF"]),
                   ("f", xf["f"])):
        label(cell, "li1.label", net, x, T.PC_Y)
    return cell
