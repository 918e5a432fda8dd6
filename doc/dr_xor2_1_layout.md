# dr_xor2_1: the layout

dr_xor2_1 is drawn on the 12-track template from the schematic the circuit study chose
(`cells/dr_xor2_1/dr_xor2_1.cdl`), by `src/zedrail/cells/dr_xor2.py` through our PCells. It is
14 sites wide. The two rails are mirror images about the cell's vertical axis, with each output
column at an edge. What both rails share is drawn on the axis or twice as mirror images: the CLK
line and its contact sit on the axis, the foot is split into two fingers beside the outputs, and
each b rail's two gates are joined across the axis. Every signal pin reaches two met1 tracks on its
own li1.

![dr_xor2_1 drawn from build/gds/dr_xor2_1.gds by KLayout (make layout-doc)](dr_xor2_1_layout.png)

## Placement

The n band holds two diffusions, one a half, each drawn by the Row PCell with the devices' own
widths (the output nfet 0.42, the foot finger 0.63, the pull-down 0.84, aligned at the top of the
band). From the left edge the F half reads yF, ONF, VGND, foot, f, aF, xF, bF, dF, bT and xT. The
T half is its mirror image from the right edge: yT, ONT, VGND, foot, f, aT, xT, bF, dT, bT and xF.
The mirror exchanges aT with aF, xT with xF and dT with dF and leaves the b rails in place, which
maps the crossed network onto itself, so the two halves hold the same devices in the same
regions. Each internal node has one cut at the top of its region.

The p band holds one diffusion across the cell, as in dr_and2_1: yF, OPF, VPWR, PF, dF, the keeper
KF, a shared keeper source on the axis, KT, dT, PT, VPWR, OPT and yT. The VPWR regions are as wide
as the n band's VGND regions, so that each precharge pfet's gate lies over its foot finger's and
one CLK poly column runs from each foot to its precharge pfet. Below the keepers, one CLK poly line
joins the two columns and gates the precharge pfets of xT and xF, turned a quarter over the two
middle regions of the n band.

| device | where | size |
|---|---|---|
| XONF, XFOOT (one finger), XOPF, XPF | F edge: the output column and the left CLK column | 0.42, 0.63, 1.5, 0.42 |
| XNB XNF2 XNF1 | F half's pull-down, from its foot inward | 0.84 each |
| XNT2 XNT1 XNA | T half's pull-down, from the middle outward | 0.84 each |
| XONT, XFOOT (one finger), XOPT, XPT | T edge, mirrored | 0.42, 0.63, 1.5, 0.42 |
| XKF, XKT | top of the p band, sharing their source on the axis | 0.42/1.5 |
| XPXT, XPXF | turned on the CLK line | 0.42 |

The extracted netlist holds 18 devices: the foot is two transistors of 0.63, which LVS merges into
the schematic's 1.26.

The shared foot f is the one node that every evaluation discharges; its two regions are joined by
met1 over the p band. The circuit study's chosen network carries no precharge pfet on f, because
the foot holds it low in every evaluation (the study's precharged_foot candidate has one). A
single foot on the axis is not drawn: the two halves meet at the axis in xT and xF, which the
mirror exchanges, and a foot there would need f's two regions and the CLK contact in the same
place.

## Pins and wiring

| pin | li1 crossings | joined by |
|---|---|---|
| aF | (1.15, 0.51), (1.15, 0.85) | one gate, contacted below the pull-down |
| aT | (5.29, 0.51), (5.29, 0.85) | one gate, contacted below the pull-down |
| bT | (2.99 and 3.45, 0.51 and 0.85), either side of the axis | poly below the pull-down between its two middle gates |
| bF | (2.99, 1.87), (2.99, 2.21) | poly above the pull-down between its two outer gates |
| CLK | (3.45, 2.21), (3.45, 2.55), (3.45, 2.89) | the two foot columns and the CLK line in poly, contacted on the axis |
| yF, yT | (0.23 and 6.21, every track from 0.51 to 3.57) | li1 columns at the edges |

Each b rail gates one device in each half, so its wire crosses the axis: bT's two middle gates are
joined by a poly bar under the pull-down, contacted on the axis, and bF's two outer gates by a poly
bar above it, raised over bT's gate ends. bF's bar is the longer, so bT's runs on under bF's gate
ends as far as poly.2 from the a contacts, and bT's pin covers both tracks beside the axis: the two
rails then carry 0.83 and 0.81 fF of wiring (0.63 and 0.79 fF before). The axis of a 14-site cell
falls between two tracks, so CLK's pin takes the track right of it and bF's the one left of it.
aT and aF each drive one gate, contacted below the pull-down, with the pin on the track outside
the gate so that it clears the drops of xT and xF. No met1 of the cell surrounds or crosses a
pin's landing.

Inside the cell, met1 carries xT (1.19) and xF (1.53) across the middle, one over the other,
since the mirror puts each node's two regions on either side of the axis; f over the p band
(2.55); each dynamic node from its column to its output gate's contact (2.21); and each output to
its keeper's gate (3.23).

The two x nodes are the one place where the mirror does not hold, and they set the balance: a pair
with a = 1 discharges xT, one with a = 0 discharges xF. As first drawn, xT's run lay below the cuts
and dropped to them on li1 while xF's sat on them, and the pairs with a = 1 drew 0.2 fC more a
cycle (spread 0.90% with domino inputs, 1.50% with early inputs at tt). Netlist edits showed that
about 0.1 fF more on xF would balance them, so xF carries dummy wiring: li1 drops as xT's, a stub on
its met1 run past its left end, and a dummy li1 column up from its left region, where xT's left
region has its precharge pfet. Its wire capacitance is then larger than xT's (the table below), and
the charge a cycle no longer depends on a. `zedrail pinaccess dr_xor2_1` prints every pin's landings; each has two
met1 tracks or more, in every orientation.

## Width

The cell is 14 sites, 6.44 um wide and 26.3 um2 (signoff's area figure), against dr_and2_1's 15
sites; the kit's sky130_fd_sc_hd__xor2_1 is 8.76 um2 on its 2.72 um row. The two halves of the n
band hold 2.56 um each, and the gap of 1.05 um between them holds the CLK contact, bF's contact
and the two turned precharge pfets, which stand high enough over bF's bar that its contact keeps
licon.9 + psd.5a from them. The p band needs 6.03 um at its least regions; its shared keeper
source on the axis takes the rest.

## Wiring balance and margins on the extracted netlist

The tables below come from `make layout-doc`: `zedrail parasitics` on the "rc" netlist that
`signoff extract` writes, then the study's benches on that netlist and on the schematic. The
bound on the wiring of each matched pair is the template's (0.25 fF). dT and dF differ by 0.06 fF.
xF carries 0.24 fF more wire than xT on purpose, since that is what makes the charge a cycle the
same for both values of a; the spread, not the wire table, is the measure of the balance. Every
spread is under the 1% goal at both corners. The extracted cs_droop (1.8% at tt) is larger than the
schematic's, mostly from xF's dummy wiring, and far inside its limit of 20%.

<!-- BEGIN generated by make; edits below are overwritten -->
Generated by `zedrail parasitics` (make layout-doc at 0b92912).

Wire capacitance and junctions of dr_xor2_1 in build/extracted/dr_xor2_1.spice.

| net | wire fF | junction area um2 | junction perimeter um |
|---|---|---|---|
| CLK | 1.561 | 0.0000 | 0.000 |
| VGND | 1.726 | 0.4662 | 4.100 |
| VNB | 5.101 | 0.0000 | 0.000 |
| VPB | 3.599 | 0.0000 | 0.000 |
| VPWR | 2.345 | 1.5550 | 12.700 |
| aF | 0.342 | 0.0000 | 0.000 |
| aT | 0.335 | 0.0000 | 0.000 |
| bF | 0.810 | 0.0000 | 0.000 |
| bT | 0.834 | 0.0000 | 0.000 |
| df | 1.346 | 0.3528 | 3.640 |
| dt | 1.285 | 0.3528 | 3.640 |
| f | 1.191 | 0.5145 | 4.660 |
| xf | 1.016 | 0.5691 | 5.820 |
| xt | 0.773 | 0.5691 | 5.820 |
| yF | 1.245 | 0.5088 | 4.900 |
| yT | 1.243 | 0.5088 | 4.900 |

| pair | wire fF | difference fF | larger | bound fF | within |
|---|---|---|---|---|---|
| dT, dF | 1.285, 1.346 | -0.060 | dF | 0.25 | yes |
| xT, xF | 0.773, 1.016 | -0.243 | xF | 0.25 | yes |

Generated by `zedrail study` (make layout-doc at 0b92912); each figure from that run's benches.

| candidate | corner | keeper_trip % | cs_droop % | cs_glitch % | hold_leak_x | hold_ms | one-rail violations | CLK->yT ps | CLK->yF ps |
|---|---|---|---|---|---|---|---|---|---|
| extracted | tt_025C_1v80 | 43.3 (43.1) | 1.82 | 1.51 | 5.99e+06 | 20 | 0 | 182 | 182 |
| extracted | ss_100C_1v60 | 46.2 (46.0) | 1.20 | 1.85 | 1.55e+05 | 20 | 0 | 273 | 274 |
| schematic | tt_025C_1v80 | 43.0 (42.9) | 0.00 | 0.47 | 6.14e+06 | 20 | 0 | 127 | 127 |
| schematic | ss_100C_1v60 | 46.0 (45.8) | 0.00 | 0.66 | 1.57e+05 | 20 | 0 | 195 | 195 |

| candidate | corner | devices | est. sites | charge fC (domino) | spread % (domino) | NSD % (domino) | spread % (real drivers) | NSD % (real drivers) | spread % (inputs early) | NSD % (inputs early) |
|---|---|---|---|---|---|---|---|---|---|---|
| extracted | tt_025C_1v80 | 18 | 15 | 42.59 | 0.238 | 0.079 | 0.333 | 0.125 | 0.800 | 0.272 |
| extracted | ss_100C_1v60 | 18 | 15 | 38.25 | 0.220 | 0.067 | 0.369 | 0.127 | 0.793 | 0.271 |
| schematic | tt_025C_1v80 | 17 | 15 | 35.18 | 1.9e-04 | 9.6e-05 | 1.2e-04 | 6.0e-05 | 0.005 | 0.002 |
| schematic | ss_100C_1v60 | 17 | 15 | 31.73 | 6.4e-05 | 3.2e-05 | 1.2e-04 | 6.2e-05 | 0.006 | 0.003 |

Wiring sensitivity of extracted at tt_025C_1v80 (domino inputs): 1 fF added at one node.

| node | spread % | Qmax - Qmin fC | fC per fF |
|---|---|---|---|
| none | 0.238 | 0.101 | |
| df | 3.910 | 1.733 | 1.63 |
| dt | 4.140 | 1.837 | 1.74 |
| f | 0.222 | 0.097 | -0.00 |
| xf | 4.055 | 1.800 | 1.70 |
| xt | 4.217 | 1.873 | 1.77 |
<!-- END generated by make -->
