"""dr_and2_1: the dual-rail domino AND2, drawn as mirror images about the cell's centre line.

The n band holds the foot (left edge), the two output nfets and, between them, the eight pull-down
gates in one diffusion, aF aT bF bF bT bT aT aF from left to right, so that dF and dT, y and nT
sit in mirrored regions. The p band holds the output pfets above their nfets, a row of three
precharge pfets turned on their side under one CLK poly line (y, x, nT), and at the top the
keeper row V PF dF KF V KT dT PT V, whose CLK gates reach down to that line. Gate contacts of the
pull-down sit below it; the keepers are contacted in the channel between the p rows.
"""

import math

import klayout.db as db

from zedrail import template as T
from zedrail.cells.frame import new_cell, pin
from zedrail.cells.wiring import (HALF_CUT, HALF_LI, column, gate_pad, hwire, mcon,
                                  nearest_crossing, pad_extent, vwire)
from zedrail.pcells import place
from zedrail.pcells.draw import box, label
from zedrail.pcells.mos import kind_and_vt, mos_geometry, stack_geometry
from zedrail.tech import rule, snap_up

# Widths from the circuit study (its Sizing section); the keeper's from the template
SIZES = {"dr_and2_1": {"pull": 0.84, "foot": 1.26, "out_n": 0.42, "out_p": 1.5, "pre": 0.42}}
PULL_GATES = ("aF", "aT", "bF", "bF", "bT", "bT", "aT", "aF")
PULL_REGIONS = ("x", "dF", "y", "f", "x", "f", "nT", "dT", "VPWR")

def draw_dr_and2(layout: db.Layout, name: str) -> db.Cell:
    size = SIZES[name]
    l = T.L_MIN
    gap = rule("difftap.3")
    n_kind, n_vt = kind_and_vt(T.DEVICE_ROLES["static_n"])
    p_kind, p_vt = kind_and_vt(T.DEVICE_ROLES["static_p"])

    # ---- device geometry ----
    g_foot = mos_geometry(size["foot"], l, "cc")
    g_out = mos_geometry(size["out_n"], l, "cc")          # the output pfet has the same regions
    g_pre = mos_geometry(size["pre"], l, "cc")
    g_row = stack_geometry(T.KEEPER_W, (l, T.KEEPER_L, T.KEEPER_L, l), "ccccc")
    (pad_hx, pad_hy), (pad_li_hx, pad_li_hy) = pad_extent()
    # pull-down gates one pad plus poly.2 apart, so every gate has its own contact below
    inner = round(2 * pad_hx + rule("poly.2") - l, 3)
    g_pull = stack_geometry(size["pull"], (l,) * len(PULL_GATES), "c" * len(PULL_REGIONS), inner)

    # ---- floorplan in x: foot, F output, keeper row, T output ----
    x_foot = T.DIFF_SIDE
    x_fout = round(x_foot + g_foot.width + gap, 3)
    x_row = round(x_fout + g_out.width + gap, 3)
    x_tout = round(x_row + g_row.width + gap, 3)
    sites = math.ceil((x_tout + g_out.width + T.DIFF_SIDE) / T.SITE_WIDTH - 1e-9)
    axis = round((x_fout + x_tout + g_out.width) / 2, 3)
    x_pull = round(axis - g_pull.width / 2, 3)

    def mirror(x):
        return round(2 * axis - x, 3)

    # ---- floorplan in y ----
    y_n = T.N_DIFF_Y0
    y_pull = round(T.N_DIFF_Y1 - size["pull"], 3)
    y_out_p = round(T.P_DIFF_Y1 - size["out_p"], 3)
    y_pre = T.P_DIFF_Y0
    # keeper row as high as its gates' endcaps allow (POLY_SIDE from the top edge), for room to
    # contact the keepers between the p rows
    y_row = round(T.HEIGHT - T.POLY_SIDE - rule("poly.8") - T.KEEPER_W, 3)
    y_bottom_pad = round(y_pull - rule("licon.14") - rule("licon.1") / 2, 3)
    y_keeper_pad = round(y_row - rule("licon.9+psd.5a") - rule("licon.1") / 2, 3)
    if y_bottom_pad - pad_li_hy < T.RAIL_LI1_WIDTH / 2 + rule("li.3") - 1e-9:
        raise ValueError("pull-down gate contacts too near the VGND rail's li1")

    cell = new_cell(layout, name, sites)
    width = round(sites * T.SITE_WIDTH, 3)

    # ---- devices ----
    def mos(kind, vt, w, x, y, sd="cc", turns=0):
        place(cell, "Mos", {"kind": kind, "vt": vt, "w": w, "l": l, "sd": sd, "implant": False},
              x, y, turns)

    mos(n_kind, n_vt, size["foot"], x_foot, y_n)
    mos(p_kind, p_vt, size["pre"], x_foot, y_pre)
    for x in (x_fout, x_tout):
        mos(n_kind, n_vt, size["out_n"], x, y_n)
        mos(p_kind, p_vt, size["out_p"], x, y_out_p)
    place(cell, "Stack", {"kind": n_kind, "vt": n_vt, "w": size["pull"], "sd": g_pull.sd,
                          "ls": ",".join(str(v) for v in g_pull.ls), "inner": inner,
                          "implant": False}, x_pull, y_pull)
    place(cell, "Stack", {"kind": p_kind, "vt": p_vt, "w": T.KEEPER_W, "sd": g_row.sd,
                          "ls": ",".join(str(v) for v in g_row.ls), "implant": False}, x_row, y_row)
    xr = [round(x_pull + g_pull.contact_x(i), 3) for i in range(len(PULL_REGIONS))]
    xg = [round(x_pull + g + l / 2, 3) for g in g_pull.gates]
    # precharge pfets of y, x and nT turned a quarter, drain below and source above their CLK gate,
    # each over its pull-down region
    pre_x = {"y": xr[2], "x": xr[4], "nT": xr[6]}
    for x in pre_x.values():
        mos(p_kind, p_vt, size["pre"], round(x + size["pre"] / 2, 3), y_pre, turns=1)
    y_pre_drain = round(y_pre + g_pre.contact_x(0), 3)
    y_pre_source = round(y_pre + g_pre.contact_x(1), 3)

    # ---- rails: sources to VGND and VPWR ----
    g_out_p = mos_geometry(size["out_p"], l, "cc")

    def cx(g, x0, i):
        return round(x0 + g.contact_x(i), 3)

    def li(g, y0):
        return round(y0 + g.li_span()[0], 3), round(y0 + g.li_span()[1], 3)

    x_foot_gnd, x_foot_f = cx(g_foot, x_foot, 0), cx(g_foot, x_foot, 1)
    x_yf, x_fgnd = cx(g_out, x_fout, 0), cx(g_out, x_fout, 1)
    x_tgnd, x_yt = cx(g_out, x_tout, 0), cx(g_out, x_tout, 1)
    for x, g in ((x_foot_gnd, g_foot), (x_fgnd, g_out), (x_tgnd, g_out)):
        column(cell, x, 0, li(g, y_n)[1])
    for x, g, y in ((x_foot_gnd, g_pre, y_pre), (x_fgnd, g_out_p, y_out_p),
                    (x_tgnd, g_out_p, y_out_p)):
        column(cell, x, li(g, y)[0], T.HEIGHT)
    row_x = [cx(g_row, x_row, i) for i in range(len(g_row.sd))]
    row_li = li(g_row, y_row)
    for i in (0, 2, 4):
        column(cell, row_x[i], row_li[0], T.HEIGHT)
    pull_li = li(g_pull, y_pull)
    # DA's source reaches VPWR through the T output pfet's source, on met1 under the dT hop
    y_x = round(T.PC_Y - rule("li.1") / 2 - rule("li.3") - HALF_CUT, 3)
    column(cell, xr[8], pull_li[0], round(y_x + HALF_CUT, 3))
    y_vpwr = round(li(g_out_p, y_out_p)[0] + HALF_CUT, 3)
    mcon(cell, xr[8], y_x)
    hwire(cell, xr[8], x_tgnd, y_x)
    vwire(cell, x_tgnd, y_x, y_vpwr)
    mcon(cell, x_tgnd, y_vpwr, along="y")

    # ---- foot, its precharge pfet and the CLK pin ----
    gate_foot = round(x_foot + g_foot.gates[0], 3)
    box(cell, "poly", gate_foot, y_n + size["foot"], gate_foot + l, y_pre)
    (row_pad_hx, row_pad_hy), (row_li_hx, _) = pad_extent(upright=False)
    x_clk_pin = max(round(T.POLY_SIDE + row_pad_hx, 3), T.PIN_X0)
    gate_pad(cell, x_clk_pin, T.PC_Y, upright=False)
    box(cell, "poly", x_clk_pin, T.PC_Y - row_pad_hy, gate_foot + l, T.PC_Y + row_pad_hy)
    column(cell, x_foot_f, li(g_foot, y_n)[0], li(g_pre, y_pre)[1])
    pin(cell, "CLK", T.PIN_X0, T.PC_Y)

    # ---- output inverters: gate columns, pads, output columns ----
    y_out_li0, y_out_li1 = li(g_out, y_n)[0], li(g_out_p, y_out_p)[1]
    out_pad = {}
    for side, x0, x_out in (("F", x_fout, x_yf), ("T", x_tout, x_yt)):
        gx = round(x0 + g_out.gates[0], 3)
        box(cell, "poly", gx, y_n + size["out_n"], gx + l, y_out_p)
        # pad beside the gate, on the side away from the output column
        step = HALF_LI + rule("li.3") + row_li_hx
        xp = round(x_out + step if side == "F" else x_out - step, 3)
        gate_pad(cell, xp, T.PC_Y, upright=False)
        box(cell, "poly", min(gx, xp), T.PC_Y - row_pad_hy, max(gx + l, xp), T.PC_Y + row_pad_hy)
        out_pad[side] = xp
        # output column, widened outwards over the nearest li1 track for the pin
        xc = nearest_crossing(x_out, "left" if side == "F" else "right")
        x0_li, x1_li = min(x_out - HALF_LI, xc - HALF_CUT), max(x_out + HALF_LI, xc + HALF_CUT)
        box(cell, "li1", x0_li, y_out_li0, x1_li, y_out_li1)
        pin(cell, "y" + side, xc, T.PIN_Y0 + 3 * T.PIN_DY)

    # ---- pull-down: contacts below, b pairs joined in poly, a rails joined on met1 ----
    for j in (0, 1, 6, 7):
        gate_pad(cell, xg[j], y_bottom_pad)
    for j, i in ((2, 3), (4, 5)):
        x0 = round(x_pull + g_pull.gates[j], 3)
        x1 = round(x_pull + g_pull.gates[j + 1] + l, 3)
        box(cell, "poly", x0, y_bottom_pad - pad_hy, x1, y_bottom_pad + pad_hy)
        gate_pad(cell, xr[i], y_bottom_pad)
    npc_half = rule("licon.1") / 2 + rule("licon.15")
    box(cell, "npc", xg[0] - npc_half, y_bottom_pad - npc_half, xg[7] + npc_half,
        y_bottom_pad + npc_half)
    # pins: each pad's li1 widened over its nearest free track
    y_pins = round(T.PIN_Y0 + T.PIN_DY, 3)
    pins = (("aT", xg[1], "right"), ("bF", xr[3], "right"), ("bT", xr[5], "left"),
            ("aF", xg[7], "right"))
    for net, x, side in pins:
        xc = nearest_crossing(x, side)
        box(cell, "li1", min(x - HALF_LI, xc - HALF_CUT), y_bottom_pad - pad_li_hy,
            max(x + HALF_LI, xc + HALF_CUT), y_bottom_pad + pad_li_hy)
        pin(cell, net, xc, y_pins)
    # aT and aF on met1, each from its two pads up to its own track
    y_at = round(y_pins + rule("via.1a") / 2 + rule("via.4a") + rule("m1.2") + rule("m1.1") / 2, 3)
    y_af = round(y_at + rule("m1.1") + rule("m1.2"), 3)
    for net, j0, j1, y in (("aT", 1, 6, y_at), ("aF", 0, 7, y_af)):
        for j in (j0, j1):
            mcon(cell, xg[j], y_pins)
            vwire(cell, xg[j], y_pins, y)
        hwire(cell, xg[j0], xg[j1], y)
        label(cell, "met1.label", net, axis, y)

    # ---- x: both pull-down regions joined on met1, up to its precharge pfet ----
    column(cell, xr[0], pull_li[0], round(y_x + HALF_CUT, 3))
    column(cell, xr[4], pull_li[0], round(y_pre_drain + HALF_LI, 3))
    for x in (xr[0], xr[4]):
        mcon(cell, x, y_x)
    hwire(cell, xr[0], xr[4], y_x)
    label(cell, "li1.label", "x", xr[4], T.PC_Y)

    # ---- y and nT: straight up to their precharge pfets ----
    for net, i in (("y", 2), ("nT", 6)):
        column(cell, xr[i], pull_li[0], round(y_pre_drain + HALF_LI, 3))
        label(cell, "li1.label", net, xr[i], T.PC_Y)
    # their sources to VPWR, over the keeper row (x's meets the row's middle source)
    for x in pre_x.values():
        column(cell, x, round(y_pre_source - HALF_LI, 3), T.HEIGHT)

    # ---- f: the foot's drain and both pull-down regions on met1 at the gate contact row ----
    for i in (3, 5):
        column(cell, xr[i], pull_li[0], round(T.PC_Y + HALF_CUT, 3))
        mcon(cell, xr[i], T.PC_Y)
    mcon(cell, x_foot_f, T.PC_Y)
    hwire(cell, x_foot_f, xr[5], T.PC_Y)
    label(cell, "li1.label", "f", xr[3], y_pull + size["pull"] / 2)

    # ---- dynamic nodes: hop to the output gate at the contact row, column up to the keeper row ----
    hop = (round(T.PC_Y - HALF_LI, 3), round(T.PC_Y + HALF_LI, 3))
    x_dnode = round(row_x[0] + rule("li.1") + rule("li.3"), 3)
    for net, i, x_col, x_pad in (("dF", 1, x_dnode, out_pad["F"]),
                                 ("dT", 7, mirror(x_dnode), out_pad["T"])):
        column(cell, xr[i], pull_li[0], hop[1])
        box(cell, "li1", min(xr[i], x_pad) - HALF_LI, hop[0], max(xr[i], x_pad) + HALF_LI, hop[1])
        column(cell, x_col, hop[0], row_li[1])
        label(cell, "li1.label", net, x_col, round((y_pre + y_row) / 2, 3))

    # ---- CLK line: the turned precharge gates, joined to PF and PT ----
    y_line = round(y_pre + g_pre.regions[0][1], 3)
    x_line0 = round(x_row + g_row.gates[0], 3)
    x_line1 = round(x_row + g_row.gates[3] + l, 3)
    box(cell, "poly", x_line0, y_line, x_line1, y_line + l)
    for k in (0, 3):
        gx = round(x_row + g_row.gates[k], 3)
        box(cell, "poly", gx, y_line, gx + l, y_row - rule("poly.8"))
    # its contact between PF's column and the y precharge pfet, then met1 to the CLK pin
    x_pad = snap_up(x_dnode + HALF_LI + rule("li.3") + pad_li_hx)
    y_clk = round(y_line + l / 2, 3)
    gate_pad(cell, x_pad, y_clk)
    mcon(cell, x_pad, y_clk)
    hwire(cell, x_clk_pin, x_pad, y_clk)
    vwire(cell, x_clk_pin, T.PC_Y, y_clk)
    mcon(cell, x_clk_pin, T.PC_Y, along="y")
    label(cell, "met1.label", "CLK", x_clk_pin, round((T.PC_Y + y_clk) / 2, 3))

    # ---- keepers: contacts between the p rows, met1 to their outputs ----
    for x_k, x_out in ((x_pad, x_yf), (mirror(x_pad), x_yt)):
        gate_pad(cell, x_k, y_keeper_pad)
        gy = round(y_row - rule("poly.8"), 3)
        box(cell, "poly", x_k - pad_hx, y_keeper_pad, x_k + pad_hx, gy)
        mcon(cell, x_k, y_keeper_pad)
        mcon(cell, x_out, y_keeper_pad)
        hwire(cell, min(x_k, x_out), max(x_k, x_out), y_keeper_pad)
    npc_x = (x_pad - npc_half, x_pad + npc_half)
    box(cell, "npc", npc_x[0], y_clk - npc_half, npc_x[1], y_keeper_pad + npc_half)
    return cell
