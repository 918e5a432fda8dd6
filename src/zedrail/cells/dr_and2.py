import math

import klayout.db as db

from zedrail import template as T
from zedrail.cells.frame import new_cell, pin
from zedrail.cells.wiring import (HALF_CUT, HALF_LI, column, gate_pad, hwire, mcon,
                                  nearest_crossing, pad_extent, place_row, vwire,
                                  row_cut as cut, row_gate as gate, row_li as li_of)
from zedrail.pcells import place
from zedrail.pcells.draw import box, label
from zedrail.pcells.mos import kind_and_vt, row_geometry
from zedrail.tech import GRID, rule

# Widths from the circuit study (its Sizing section); the keeper's from the template
SIZES = {"dr_and2_1": {"pull": 0.84, "foot": 1.26, "out_n": 0.42, "out_p": 1.5, "pre": 0.42}}



def draw_dr_and2(layout: db.Layout, name: str) -> db.Cell:
    size = SIZES[name]
    l, keeper = T.L_MIN, T.KEEPER_L
    n_kind, n_vt = kind_and_vt(T.DEVICE_ROLES["static_n"])
    p_kind, p_vt = kind_and_vt(T.DEVICE_ROLES["static_p"])
    foot = round(size["foot"] / 2, 3)                  # one finger beside each output
    (pad_hx, pad_hy), (pad_li_hx, pad_li_hy) = pad_extent()

    # ---- N BAND ----
    # F half from the left edge: yF | dF (ONF) | VGND | CLK (foot) | f | bT x bF f2 bF y aT dF aF | x
    # T half from the right edge, mirrored: yT | dT | VGND | CLK | f | bT nT aT dT aF | VPWR
    top = T.N_DIFF_Y1
    y_out, y_foot, y_pull = (round(top - w, 3) for w in (size["out_n"], foot, size["pull"]))
    # the VGND region widened so that the output gate's contact fits between the yF column and
    # the foot's CLK poly
    out_cut = rule("licon.5a") + rule("licon.1") / 2            # yF's cut from the row's end
    out_region = rule("licon.5a") + rule("licon.1") + rule("licon.11")
    x_out_pad = out_cut + HALF_LI + rule("li.3") + pad_li_hx   # from the row's end
    vgnd = round(x_out_pad + pad_hx + rule("poly.2") - out_region - l, 3)
    f_ls = (l,) * 7
    f_ws = (size["out_n"], foot) + (size["pull"],) * 5
    f_ys = (y_out, y_foot) + (y_pull,) * 5
    f_cuts = ("c", "b1") + ("t1",) * 6
    # y as wide as its mirror nT (below), so that their junctions match
    f_widths = (0, vgnd, 0, 0, 0, round(2 * pad_hx + rule("poly.2") - l, 3), 0, 0)
    t_ls = (l,) * 5
    t_ws = (size["pull"],) * 3 + (foot, size["out_n"])
    t_ys = (y_pull,) * 3 + (y_foot, y_out)
    # nT widened so that the contacts of aT and bT below it keep poly.2 apart; f a grid step
    # wider and its cut lower, so that the CLK contact fits between bT's poly and the dT contact
    # and its li1 clears the CLK contact's
    y_f_cut = round(T.PC_Y - pad_li_hy - rule("li.3") - pad_li_hy, 3)
    t_cuts = ("t1",) * 3 + (f"y{y_f_cut:g}", "b1", "c")
    t_widths = (0, 0, round(2 * pad_hx + rule("poly.2") - l, 3),
                round(rule("poly.7") + rule("poly.4") + GRID, 3), vgnd, 0)
    g_f = row_geometry(f_ls, f_ws, f_ys, f_cuts, f_widths)
    g_t = row_geometry(t_ls, t_ws, t_ys, t_cuts, t_widths)
    width_t = g_t.regions[-1][1]

    # ---- P BAND ----
    # yF | dF (OPF) | VPWR | CLK (PF) | dF | yF (KF) | V | yT (KT) | dT | CLK (PT) | VPWR | dT (OPT) | yT
    y_op = round(T.P_DIFF_Y1 - size["out_p"], 3)
    y_keep = round(T.HEIGHT - T.POLY_SIDE - rule("poly.8") - T.KEEPER_W, 3)
    p_ls = (l, l, keeper, keeper, l, l)
    p_ws = (size["out_p"], T.KEEPER_W, T.KEEPER_W, T.KEEPER_W, T.KEEPER_W, size["out_p"])
    p_ys = (y_op, y_keep, y_keep, y_keep, y_keep, y_op)

    # ---- width: the halves, the break between them for the middle pins, the p row ----
    # the two halves as close as difftap.3 allows, then wider until the break holds an li1 track
    # clear of the contacts on either side (the middle pins rise through it)
    x_f = T.DIFF_SIDE
    sites = math.ceil((2 * T.DIFF_SIDE + g_f.regions[-1][1] + rule("difftap.3") + width_t)
                      / T.SITE_WIDTH - 1e-9)
    while True:
        width = round(sites * T.SITE_WIDTH, 3)
        x_t = round(width - T.DIFF_SIDE - width_t, 3)
        lo = x_f + g_f.contact_x(len(g_f.regions) - 1) + HALF_LI + rule("li.3") + HALF_LI
        hi = x_t + g_t.contact_x(0) - HALF_LI - rule("li.3") - HALF_LI
        x_mid = nearest_crossing(lo, "right")
        if x_mid <= hi + 1e-9:
            break
        sites += 1
    half_p = row_geometry(p_ls[:3], p_ws[:3], p_ys[:3], ("c",) * 4, (0, vgnd, 0, 0)).gates[2][2]
    p_widths = (0, vgnd, 0, round(width - 2 * (T.DIFF_SIDE + half_p), 3), 0, vgnd, 0)
    p_cuts = ("c", "c", "c", "c", "c", "c", "c")

    cell = new_cell(layout, name, sites)
    g_f = place_row(cell, n_kind, n_vt, x_f, f_ls, f_ws, f_ys, f_cuts, f_widths)
    g_t = place_row(cell, n_kind, n_vt, x_t, t_ls, t_ws, t_ys, t_cuts, t_widths)
    g_p = place_row(cell, p_kind, p_vt, x_f, p_ls, p_ws, p_ys, p_cuts, p_widths)

    # node x of every region, by name
    xf = dict(zip(("yF", "VGND", "f", "x", "f2", "y", "dF", "x2"),
                  (cut(g_f, x_f, i) for i in range(8))))
    xt = dict(zip(("VPWR", "dT", "nT", "f", "VGND", "yT"), (cut(g_t, x_t, i) for i in range(6))))
    gf = dict(zip(("out", "clk", "bT", "bF1", "bF2", "aT", "aF"),
                  (gate(g_f, x_f, i) for i in range(7))))
    gt = dict(zip(("aF", "aT", "bT", "clk", "out"), (gate(g_t, x_t, i) for i in range(5))))
    xp = dict(zip(("yF", "VPWR", "dF", "V", "dT", "VPWR_T", "yT"),
                  (cut(g_p, x_f, i) for i in range(7))))
    pin_y = [round(T.PIN_Y0 + k * T.PIN_DY, 3) for k in range(T.TRACKS)]
    y_pd = y_pull                                     # bottom of the pull-down
    y_cut_top = round(li_of(g_f, x_f, 2)[1], 3)       # bottom of the pull-down cuts' li1
    y_wire = pin_y[2]                                 # li1 run below the pull-down cuts
    y_pad = round(y_wire - HALF_LI - rule("li.3") - pad_li_hy, 3)      # contacts below that
    if (y_pad - pad_li_hy < T.RAIL_LI1_WIDTH / 2 + rule("li.3") - 1e-9
            or y_pad > y_pd - rule("licon.14") - rule("licon.1") / 2 + 1e-9):
        raise ValueError("no room for the pull-down gate contacts below the pull-down")
    y_m_low, y_m_high = pin_y[3], pin_y[4]            # met1 straps across the pull-down

    # ---- rails ----
    for x in (xf["VGND"], xt["VGND"]):
        column(cell, x, 0, li_of(g_f, x_f, 1)[3])
    for x in (xp["VPWR"], xp["VPWR_T"], xp["V"]):
        column(cell, x, li_of(g_p, x_f, 1)[1] if x != xp["V"] else li_of(g_p, x_f, 3)[1],
               T.HEIGHT)

    # ---- outputs: one column from the output nfet to the output pfet, widened to a track ----
    for net, x, side in (("yF", xf["yF"], "left"), ("yT", xt["yT"], "right")):
        xc = nearest_crossing(x, side)
        y0, y1 = pin_y[1] - HALF_CUT, li_of(g_p, x_f, 0)[3]
        box(cell, "li1", min(x - HALF_LI, xc - HALF_CUT), y0, max(x + HALF_LI, xc + HALF_CUT), y1)
        pin(cell, net, xc, pin_y[6])

    # ---- output gates: poly from nfet to pfet, contact on the side away from the output ----
    x_pad_out = round(x_f + x_out_pad, 3)
    for x_g, xc in ((gf["out"], x_pad_out), (gt["out"], round(width - x_pad_out, 3))):
        box(cell, "poly", x_g - l / 2, top, x_g + l / 2, y_op)
        gate_pad(cell, xc, T.PC_Y)
        box(cell, "poly", min(x_g, xc), T.PC_Y - pad_hy, max(x_g, xc), T.PC_Y + pad_hy)

    # ---- CLK: each foot's gate up to its precharge pfet, the turned precharge pfets between ----
    for x_g in (gf["clk"], gt["clk"]):
        box(cell, "poly", x_g - l / 2, top, x_g + l / 2, y_keep)
    pre = size["pre"]
    y_pre = T.P_DIFF_Y0
    from zedrail.pcells.mos import mos_geometry
    g_pre = mos_geometry(pre, l, "cc")
    y_line = round(y_pre + g_pre.regions[0][1], 3)
    box(cell, "poly", gf["clk"], y_line, gt["clk"], y_line + l)
    x_foot_pre = round(gf["clk"] + l / 2 + rule("poly.4") + pre / 2, 3)
    turned = {"f": x_foot_pre, "y": xf["y"], "x": xf["x2"], "nT": xt["nT"]}
    for x in turned.values():
        place(cell, "Mos", {"kind": p_kind, "vt": p_vt, "w": pre, "l": l, "sd": "cc",
                            "implant": False}, round(x + pre / 2, 3), y_pre, 1)
    y_pre_src = round(y_pre + g_pre.contact_x(1), 3)
    src_li = (round(y_pre_src - HALF_LI, 3), round(y_pre_src + HALF_LI, 3))
    # CLK pin: a contact on the right foot's gate in the gate contact row
    x_clk = round(width - x_pad_out - 2 * pad_hx - rule("poly.2"), 3)
    gate_pad(cell, x_clk, T.PC_Y)
    x_clk_pin = nearest_crossing(x_clk, "left")
    box(cell, "li1", x_clk_pin - HALF_CUT, T.PC_Y - HALF_CUT, x_clk_pin + HALF_CUT,
        pin_y[6] + HALF_CUT)
    pin(cell, "CLK", x_clk_pin, T.PC_Y)

    # ---- precharge pfets' sources: f's and y's to the left VPWR column, nT's to the right one,
    # x's up to the keepers' source ----
    box(cell, "li1", xp["VPWR"], src_li[0], turned["y"], src_li[1])
    box(cell, "li1", turned["nT"], src_li[0], xp["VPWR_T"], src_li[1])
    column(cell, turned["x"], src_li[0], li_of(g_p, x_f, 3)[1] + HALF_LI)
    box(cell, "li1", min(turned["x"], xp["V"]) - HALF_LI, li_of(g_p, x_f, 3)[1],
        max(turned["x"], xp["V"]) + HALF_LI, li_of(g_p, x_f, 3)[3])
    # the dummy's VPWR source over to x's precharge pfet's source
    column(cell, xt["VPWR"], y_cut_top, src_li[1])
    box(cell, "li1", turned["x"], src_li[0], xt["VPWR"], src_li[1])

    # ---- pull-down nodes up to their precharge pfets' drains ----
    y_drain = round(y_pre + g_pre.contact_x(0), 3)
    for net in ("y", "x2"):
        column(cell, xf[net], y_cut_top, y_drain)
    column(cell, xt["nT"], y_cut_top, y_drain)
    # f: the left foot's drain up to the f precharge pfet, jogging clear of x's cut
    column(cell, xf["f"], y_wire - HALF_LI, T.PC_Y - pad_li_hy)
    box(cell, "li1", xf["f"] - HALF_LI, T.PC_Y - pad_li_hy, turned["f"] + HALF_LI, y_drain)

    # ---- dynamic nodes: up to the keeper row, along it to the precharge and keeper drains ----
    # dT sits nearer its output than dF does, so its runs carry stubs of the difference
    keeper_li = li_of(g_p, x_f, 2)
    x_pad_t = round(width - x_pad_out, 3)
    stub = round((xf["dF"] - xp["dF"]) - (xp["dT"] - xt["dT"]), 3)
    for x_node, x_drain, x_end in ((xf["dF"], xp["dF"], xf["dF"]),
                                   (xt["dT"], xp["dT"], round(xt["dT"] - stub, 3))):
        column(cell, x_node, y_cut_top, keeper_li[3])
        box(cell, "li1", min(x_end, x_drain) - HALF_LI, keeper_li[1],
            max(x_end, x_drain) + HALF_LI, keeper_li[3])
    # and on met1 to the output gates' contacts
    y_dm = pin_y[7]
    for x_node, x_pad, x_end in ((xf["dF"], x_pad_out, xf["dF"]),
                                 (xt["dT"], x_pad_t, round(xt["dT"] - stub, 3))):
        mcon(cell, x_node, y_dm)
        mcon(cell, x_pad, T.PC_Y, along="y")
        hwire(cell, x_end, x_pad, y_dm)
        vwire(cell, x_pad, T.PC_Y, y_dm)

    # ---- keepers' gates: contacts between the turned pfets, met1 to the outputs ----
    y_kpad = round(y_keep - rule("licon.9+psd.5a") - rule("licon.1") / 2, 3)
    # each under its keeper's gate, clear of the source region beside it
    hx = pad_extent(False)[0][0]
    x_kf = round(round((turned["f"] + turned["y"]) / 2 / GRID) * GRID, 3)
    x_kt = round(x_f + g_p.gates[3][0] + hx, 3)
    # The run to the output lies on a track and lands on one of the output pin's own crossings,
    # where the router's mcon, if it drops one there, is the same square.
    y_krun = round(T.PIN_Y0 + math.ceil((y_kpad - T.PIN_Y0) / T.PIN_DY)
                                        * T.PIN_DY, 3)
    for x_k, x_out, side in ((x_kf, xf["yF"], "left"), (x_kt, xt["yT"], "right")):
        gate_pad(cell, x_k, y_kpad, upright=False)
        box(cell, "poly", x_k - pad_extent(False)[0][0], y_kpad, x_k + pad_extent(False)[0][0],
            y_keep)
        x_land = nearest_crossing(x_out, side)
        mcon(cell, x_k, y_kpad)
        mcon(cell, x_land, y_krun)
        vwire(cell, x_k, y_kpad, y_krun)
        hwire(cell, x_k, x_land, y_krun)
        label(cell, "met1.label", "yF" if side == "left" else "yT", x_k, y_krun)
    # yT's run crosses dT's column on its way out; yF's runs on over dF's column to match
    hwire(cell, x_kf, round(xf["dF"] + xt["dT"] - x_kt, 3), y_krun)

    # ---- f and x across the pull-down on met1; f2 to f below x's cut ----
    box(cell, "li1", xf["f"] - HALF_LI, y_wire - HALF_LI, xf["f2"] + HALF_LI, y_wire + HALF_LI)
    column(cell, xf["f2"], y_wire - HALF_LI, y_cut_top)
    for x in (xf["x"], xf["x2"]):
        column(cell, x, y_m_low - HALF_CUT, y_cut_top)
        mcon(cell, x, y_m_low)
    hwire(cell, xf["x"], xf["x2"], y_m_low)
    y_f_mcon = round(y_f_cut - HALF_LI + HALF_CUT, 3)
    mcon(cell, xf["f"], y_m_high)
    mcon(cell, xt["f"], y_f_mcon)
    hwire(cell, xf["f"], xt["f"], y_m_high)
    vwire(cell, xt["f"], y_f_mcon, y_m_high)

    # ---- inputs below the pull-down: aT on li1, bT on met1 under it ----
    endcap = round(y_pd - rule("poly.8"), 3)
    for x_g in (gf["bT"], gf["aT"], gt["aT"], gt["bT"]):
        box(cell, "poly", x_g - l / 2, y_pad, x_g + l / 2, endcap)
        gate_pad(cell, x_g, y_pad)
    npc = rule("licon.1") / 2 + rule("licon.15")
    box(cell, "npc", gf["bT"] - npc, y_pad - npc, gt["bT"] + npc, y_pad + npc)
    for x_g in (gf["aT"], gt["aT"]):
        column(cell, x_g, y_pad, y_wire + HALF_LI)
    box(cell, "li1", gf["aT"] - HALF_LI, y_wire - HALF_LI, gt["aT"] + HALF_LI, y_wire + HALF_LI)
    column(cell, x_mid, y_wire - HALF_LI, y_m_low + HALF_CUT)
    pin(cell, "aT", x_mid, y_m_low)
    # bT's met1 reaches its li1 by an mcon ct.2 clear of the two crossings of its pin, and covers
    # both of them, so that the router's pads join it
    x_bt = nearest_crossing(gt["bT"], "right")
    x_bt_cut = round(x_bt - 2 * HALF_CUT - rule("ct.2"), 3)
    box(cell, "li1", min(gt["bT"] - HALF_LI, x_bt_cut - HALF_CUT), y_pad - pad_li_hy,
        x_bt + HALF_CUT, y_pad + pad_li_hy)
    box(cell, "li1", x_bt - HALF_CUT, y_pad, x_bt + HALF_CUT, y_wire + HALF_CUT)
    for x in (gf["bT"], x_bt_cut):
        mcon(cell, x, pin_y[1])
    hwire(cell, gf["bT"], x_bt, pin_y[1])
    vwire(cell, x_bt, pin_y[1], pin_y[2])
    label(cell, "met1.label", "bT", x_bt_cut, pin_y[1])
    pin(cell, "bT", x_bt, pin_y[1])

    # ---- inputs above the pull-down: bF's gate pair and aF's on poly, each with its contact ----
    pc_hy = pad_extent(False)[0][1]
    for net, x0, x1, x_c, upright in (("bF", gf["bF1"], gf["bF2"], xf["f2"], False),
                                       ("aF", gf["aF"], gt["aF"], x_mid, True)):
        for x_g in (x0, x1):
            box(cell, "poly", x_g - l / 2, top, x_g + l / 2, T.PC_Y + pc_hy)
        box(cell, "poly", x0 - l / 2, T.PC_Y - pc_hy, x1 + l / 2, T.PC_Y + pc_hy)
        gate_pad(cell, x_c, T.PC_Y, upright=upright)
        xc = nearest_crossing(x_c, "left")
        box(cell, "li1", xc - HALF_CUT, T.PC_Y - HALF_CUT, max(xc, x_c) + HALF_CUT,
            pin_y[6] + HALF_CUT)
        pin(cell, net, xc, T.PC_Y)

    # ---- internal nets named as in the schematic ----
    for net, x, y in (("dF", xf["dF"], T.PC_Y), ("dT", xt["dT"], T.PC_Y), ("y", xf["y"], T.PC_Y),
                      ("nT", xt["nT"], T.PC_Y), ("x", xf["x2"], T.PC_Y),
                      ("f", xf["f2"], y_cut_top + HALF_LI)):
        label(cell, "li1.label", net, x, y)
    return cell
