# dr_and2_1: the layout

dr_and2_1 is drawn on the 12-track template from the schematic the circuit study chose
(`cells/dr_and2_1/dr_and2_1.cdl`), by `src/zedrail/cells/dr_and2.py` through our PCells. It is
15 sites wide, each output column stands at an edge, and what both rails share is drawn twice,
once beside each output, as mirror images: the foot is split into two fingers of half its width,
each sharing VGND with its rail's output nfet, and the CLK poly of each finger runs up to that
rail's precharge pfet. Every signal pin reaches two met1 tracks on its own li1, and no met1 of the
cell surrounds another pin.

![dr_and2_1 drawn from build/gds/dr_and2_1.gds by KLayout (make layout-doc)](dr_and2_1_layout.png)

## Placement

The n band holds two diffusions, one a rail, each drawn by the Row PCell with the devices' own
widths (the output nfet 0.42, the foot finger 0.63, the pull-down 0.84, aligned at the top of the
band). From the left edge the F rail reads yF, ONF, VGND, foot, f, then its pull-down bT x bF f bF
y aT dF aF x. From the right edge the T rail reads yT, ONT, VGND, foot, f, bT nT aT dT aF and
VPWR, the source of the dummy XDA. The two rails mirror each other up to their first pull-down
gate; the F rail then has the two devices from x to f (bT and bF) that the T rail has no
counterpart for, so dF and y sit two gates further from the F edge than dT and nT from theirs.
Each internal node has one cut at the top of its region, which leaves the lower part of the
pull-down free for the input wiring.

The p band holds one diffusion across the cell: yF, OPF, VPWR, PF (on the left foot's CLK poly),
dF, the keeper KF, a shared keeper source, KT, dT, PT (on the right foot's CLK poly), VPWR, OPT,
yT. The output pfets span the band; the precharge pfets of dF and dT and the keepers (0.42/1.5)
sit at its top, raised until their gates' endcaps keep half of poly.2 from the top edge. Below
them, one CLK poly line joins the two foot columns and gates the precharge pfets of f, y, x and
nT, turned a quarter so that each drain sits over its node's column.

| device | where | size |
|---|---|---|
| XONF, XFOOT (one finger), XOPF, XPF | F edge: the output column and the left CLK poly | 0.42, 0.63, 1.5, 0.42 |
| XNF2 XNF3 XNF5 XNF4 XNF1 | F rail's pull-down, from its foot inward | 0.84 each |
| XDA XNT1 XNT2 | T rail's pull-down, from the middle outward | 0.84 each |
| XONT, XFOOT (one finger), XOPT, XPT | T edge, mirrored | 0.42, 0.63, 1.5, 0.42 |
| XKF, XKT | top of the p band, sharing their source | 0.42/1.5 |
| XPFOOT, XPY, XPX, XPNT | turned on the CLK line | 0.42 |

The extracted netlist holds 22 devices: the foot is two transistors of 0.63, which LVS merges
into the schematic's 1.26.

## Pins and wiring

| pin | li1 crossings | joined by |
|---|---|---|
| aT | (2.99, 3.91, 4.37 and 4.83, 0.85) along its run, (3.91, 1.19) in the gap between the rails | li1 below the pull-down |
| aF | (3.91, 1.87), (3.91, 2.21) | poly above the pull-down |
| bT | (5.75, 0.51), (5.75, 0.85) | met1 below the pull-down, along the VGND rail |
| bF | (2.07, 1.87), (2.07, 2.21) | poly between its adjacent gates |
| CLK | (5.75, 1.87), (5.75, 2.21) | the two foot columns and the CLK line in poly |
| yF, yT | (0.23 and 6.67, every track from 0.51 to 3.57) | li1 columns at the edges |

The inputs' gates are contacted below the pull-down (aT, bT) or above it (aF, bF), wherever the
nodes that rise to the p band leave room for a contact. aT and bT are joined below it: aT on li1 one track above
its contacts, bT on met1 along the bottom track, which runs under aT's li1 but crosses none of
aT's landings. bF's two gates are neighbours and share one poly contact; aF's two gates are
joined by one poly bar above the pull-down, across the gap between the rails. The met1 of a pin
reaches both of its own landings, so the router's pads join it.

Inside the cell, met1 carries x (1.19) and f (1.53) across the pull-down, each dynamic node from
its column to its output gate's contact (2.55), and each output to its keeper's gate (3.10). The
dT runs are longer than they need be by the difference between dF's and dT's distances from
their precharge drains, and yF's run continues over dF's column as yT's crosses dT's, so that the
two dynamic nodes carry the same wiring. `zedrail pinaccess dr_and2_1` prints every pin's
landings; each has two met1 tracks or more, in every orientation.

## Width

The cell is 15 sites, 6.90 um wide and 28.2 um2 (signoff's area figure), against 17 sites and
31.9 um2 as first drawn; the kit's sky130_fd_sc_hd__and2_1 is 6.26 um2 on its 2.72 um row. The
n band sets the width. Its two rows at their least regions would fit 14 sites; three things
widen them to 15:
- each VGND region by 0.07 um, so that the output gate's contact fits between the output column
  and the foot's CLK poly;
- y and nT by 0.05 um, so that the contacts below them (aT and bF on the F side, aT and bT on the
  T side) keep poly.2;
- the gap between the rails, to 0.545 um, so that an li1 track there clears the contacts on both
  sides for aT's and aF's pins.

The 14-site goal is missed by these 0.52 um. A single foot on the centre line, as first asked, is
not drawn: the F rail's pull-down holds two more devices than the T rail's, both between x and
f, and XDA's VPWR ends the T rail, so the two rails cannot sit as mirror images on either side of
one foot; a foot in the middle of the F rail's side costs two sites.

## Wiring balance and margins on the extracted netlist

The tables below come from `make layout-doc`: `zedrail parasitics` on the "rc" netlist that
`signoff extract` writes, then the study's benches on that netlist and on the schematic. The
bound on the wiring of each matched pair is the one the circuit study states (0.25 fF). The
study's "est. sites" column estimates a width from a netlist's devices; the drawn cell is 15 sites.

<!-- BEGIN generated by make; edits below are overwritten -->
Generated by `zedrail parasitics` (make layout-doc at 0b92912).

Wire capacitance and junctions of dr_and2_1 in build/extracted/dr_and2_1.spice.

| net | wire fF | junction area um2 | junction perimeter um |
|---|---|---|---|
| CLK | 1.466 | 0.0000 | 0.000 |
| VGND | 1.974 | 0.4662 | 4.100 |
| VNB | 5.220 | 0.0000 | 0.000 |
| VPB | 3.732 | 0.0000 | 0.000 |
| VPWR | 3.290 | 2.1934 | 18.570 |
| aF | 0.556 | 0.0000 | 0.000 |
| aT | 0.791 | 0.0000 | 0.000 |
| bF | 0.371 | 0.0000 | 0.000 |
| bT | 1.419 | 0.0000 | 0.000 |
| df | 1.666 | 0.3528 | 3.640 |
| dt | 1.632 | 0.3528 | 3.640 |
| f | 1.337 | 0.8652 | 8.280 |
| nt | 0.237 | 0.3885 | 3.710 |
| x | 0.806 | 0.5691 | 5.820 |
| y | 0.249 | 0.3885 | 3.710 |
| yF | 1.515 | 0.5088 | 4.900 |
| yT | 1.413 | 0.5088 | 4.900 |

| pair | wire fF | difference fF | larger | bound fF | within |
|---|---|---|---|---|---|
| dT, dF | 1.632, 1.666 | -0.033 | dF | 0.25 | yes |
| nT, y | 0.237, 0.249 | -0.012 | y | 0.25 | yes |

Generated by `zedrail study` (make layout-doc at 0b92912); each figure from that run's benches.

| candidate | corner | keeper_trip % | cs_droop % | cs_glitch % | hold_leak_x | hold_ms | one-rail violations | CLK->yT ps | CLK->yF ps |
|---|---|---|---|---|---|---|---|---|---|
| extracted | tt_025C_1v80 | 43.5 (43.1) | 1.09 | 1.84 | 7.53e+06 | 20 | 0 | 191 | 210 |
| extracted | ss_100C_1v60 | 46.3 (46.0) | 0.78 | 1.83 | 2.1e+05 | 20 | 0 | 294 | 314 |
| schematic | tt_025C_1v80 | 43.0 (42.9) | 0.00 | 0.47 | 7.73e+06 | 20 | 0 | 135 | 137 |
| schematic | ss_100C_1v60 | 46.0 (45.8) | 0.00 | 0.66 | 2.16e+05 | 20 | 0 | 207 | 211 |

| candidate | corner | devices | est. sites | charge fC (domino) | spread % (domino) | NSD % (domino) | spread % (real drivers) | NSD % (real drivers) | spread % (inputs early) | NSD % (inputs early) |
|---|---|---|---|---|---|---|---|---|---|---|
| extracted | tt_025C_1v80 | 22 | 17 | 53.06 | 1.334 | 0.607 | 2.253 | 1.005 | 2.041 | 0.704 |
| extracted | ss_100C_1v60 | 22 | 17 | 48.33 | 1.313 | 0.602 | 2.203 | 0.985 | 2.016 | 0.689 |
| schematic | tt_025C_1v80 | 21 | 17 | 43.16 | 0.002 | 0.001 | 0.058 | 0.029 | 0.007 | 0.003 |
| schematic | ss_100C_1v60 | 21 | 17 | 39.42 | 0.126 | 0.063 | 0.141 | 0.070 | 0.010 | 0.005 |

Wiring sensitivity of extracted at tt_025C_1v80 (domino inputs): 1 fF added at one node.

| node | spread % | Qmax - Qmin fC | fC per fF |
|---|---|---|---|
| none | 1.334 | 0.713 | |
| df | 3.309 | 1.825 | 1.11 |
| dt | 4.314 | 2.376 | 1.66 |
| f | 1.295 | 0.716 | 0.00 |
| nt | 4.591 | 2.536 | 1.82 |
| x | 1.288 | 0.711 | -0.00 |
| y | 2.297 | 1.254 | 0.54 |
<!-- END generated by make -->

Every margin row holds at both corners on the extracted netlist, with room: keeper_trip 43.5 and
46.3% of VDD (at most 50), cs_droop 1.09 and 0.78% (at most 20), cs_glitch 1.84 and 1.83% (at most
10), hold_leak_x 7.5e6 and 2.1e5 (at least 1000), no one-rail violation (tt, then ss). signoff's
spec check gives the same figures from the same benches. The output stage is slower than the
schematic's, 191 ps from CLK to yT and 210 ps to yF at tt into 5 fF, against 135 and 137 ps: the
drawn gates' poly and li1 add resistance, and the wiring adds about 1.5 fF on each dynamic node
and each output. yF is the slower because its output column also carries the run over dF's
column that matches yT's crossing of dT's.

The wire capacitances of dT and dF, and of nT and y, match within the bound, and their junctions
are equal. The extracted cell spreads its supply charge by 1.33% at tt and 1.31% at ss with
domino inputs, against 2.29% for the drawing at 17 sites, and by 2.0% with early inputs, against
3.9%; the goal of 1% is not met. The charge a cycle splits by the b pair: 53.34 and 53.42 fC
in the cycles where bT rises, 52.71 and 52.77 fC where bF does (tt, domino inputs). bT couples
to the precharged nodes f and x by 0.18 and 0.12 fF, bF by 0.08 and 0.01 fF; when the input
falls back in precharge it pulls those nodes down, and their precharge pfets restore them from
VDD. Netlist edits confirm it: 0.35 fF added between bF and x brings the spread at tt to 0.16%
with domino inputs, 0.72% with real drivers and 1.0% with early inputs, and 0.15 fF to f with
0.2 fF to x does about the same. The couplings come with bT's join: in test extractions of the
drawing, leaving out bT's met1 takes its coupling to f from 0.18 to 0.04 fF, and leaving out the
met1 that joins x's two regions takes bT's to x from 0.12 to 0.02 fF. No run of bF's was found
that adds as much to x without closing a pin's track.

The input rails' pin capacitances do not match within the 2% asked. In the tt Liberty aT has
2.70 fF and aF 2.48 fF (9% apart), bT 4.08 fF and bF 2.97 fF (37% apart), against 3.06 and 3.35,
2.89 and 2.90 fF at 17 sites. bT's two gates lie in different rails, next to each foot, so its
join crosses the cell on met1 beside the VGND rail (0.61 fF to VGND alone), while bF's two gates
are neighbours in the F rail and share one contact. The driver of bT therefore pays about 2 fC a
cycle more than the driver of bF, which raises the spread with real drivers to 2.25% (2.20% at
ss); 1.1 fF added to bF in the netlist brings it to 0.77% at tt. No dummy wire on bF that keeps
every pin's two tracks and no met1 around a pin was found in this drawing.

## Sign-off

dr_and2_1 is in signoff/zedrail.toml's library with parasitics "rc", precharge "!CLK" and legal
"!(aT & aF) & !(bT & bF)". Its drc (KLayout and Magic), lvs, pex, lef, abutment and original items
pass, and its margin and one-rail rows pass on the extracted netlist at tt_025C_1v80 and
ss_100C_1v60. Three faults of the specification are planted in the drawing and caught:

- keeper_cut (tests/cases/faults/keeper_cut.patch) wires the T keeper's gate contact to VPWR
  instead of yT, so the keeper no longer holds dT; the hold row fails at both corners. The keeper
  shares its drain region with dT's precharge pfet in the p row, so no single cut opens the
  keeper alone, and the patch turns it off instead.
- swap_rails_lvs and swap_rails_logic (tests/cases/faults/swap_aT_aF.patch) trade the aT and aF
  pins; lvs and logic fail.

Its logic, Liberty and arcs items pass at both corners, and the routed test block places and
routes six of it (doc/test_block.md): the detailed route takes 4 iterations and ends clean.
