# iffy__conb_1: tie cell, HI = 1 and LO = 0, three sites. Each output is
# driven by a device whose gate sits on a diode-connected one's node:
#   N1 (S VGND, G = D = n1) holds n1 at VGND; P2 (S VPWR, G n1, D HI) drives HI;
#   P1 (S VPWR, G = D = p1) holds p1 at VPWR; N2 (S VGND, G p1, D LO) drives LO.
# No output feeds back to a gate, so the cell has one DC state whatever loads
# its outputs (a cross-coupled pair, one site narrower, woke up with HI low
# and LO high through a 1 us supply ramp with 100 Mohm from each output to
# the other rail, 18 nA at tt). The nfets are W 0.42,
# the narrowest the model set bins at L 0.15; the pfets W 1.12, as inv_2's:
# at 0.42 HI took 30 ns to charge 0.12 pF after an abrupt supply at ss, at
# 1.12 under 10 ns, in the same three sites. L 0.15 throughout.
begin conb_1 3

# Contact columns (x of the cut's left edge) and gates, left to right:
#   drain 205 | gate n1 430-580 | source 635 | gate p1 860-1010 | drain 1065
# Bottom row: N1 (drain n1) and N2 (drain LO) share the VGND source; top
# row: P2 (drain HI) and P1 (drain p1) share the VPWR source. Each gate runs
# the cell's height, so n1 gates N1 and P2, p1 gates P1 and N2.
set diff_x0 165; set diff_x1 1275
set n_y0 290;  set n_y1 710       ;# nfets W 0.42
set p_y0 1975; set p_y1 3095      ;# pfets W 1.12

paint ndiff $diff_x0 $n_y0 $diff_x1 $n_y1
paint pdiff $diff_x0 $p_y0 $diff_x1 $p_y1
foreach gx {430 860} { paint poly $gx 160 [expr {$gx + 150}] 3225 }
foreach cx {205 635 1065} {
    lassign [cut_column ndc $cx [expr {$n_y0 + 60}] [expr {$n_y1 - 60}]] nlo nhi
    lassign [cut_column pdc $cx [expr {$p_y0 + 60}] [expr {$p_y1 - 60}]] plo phi
}
# the shared sources to the rails
li 635 0 805 [expr {$nhi + 80}]
li 635 [expr {$plo - 80}] 805 3330

# The diodes: n1's gate contacted low in the band between the rows, beside
# N1's drain column; p1's higher, beside P1's drain column, its pad still
# below the implant edge (a poly contact across it fires licon.9 and
# psdm.5a). Each pad holds its cut 80 nm inside the poly above and below.
# Each cut stands 265 nm inside the cell's edge, so its NPC (the cut grown
# by 100 nm) keeps 165 nm from the edge: with inv_2's and buf_2's input
# contacts (their NPC 105 nm from the edge) beside it, npc.2's 0.27 um
# holds (the GDS the flow merges places cells as they are; Magic's own
# assemblies bridge NPC across cells and hide this).
set n1_pc_y 925
set p1_pc_y 1450
paint poly 155 [expr {$n1_pc_y - 80}] 580 [expr {$n1_pc_y + 250}]
cut pc 265 $n1_pc_y
li 205 [expr {$nlo - 80}] 435 [expr {$n1_pc_y + 250}]
paint poly 860 [expr {$p1_pc_y - 80}] 1285 [expr {$p1_pc_y + 250}]
cut pc 1005 $p1_pc_y
li 1005 [expr {$p1_pc_y - 80}] 1235 [expr {$phi + 80}]

# The outputs, each 170 nm (li.3) clear of the diode strap in its column:
# HI from P2's drain down, LO from N2's drain up. Each reaches past its cuts
# to hold a whole mcon on a pin-track crossing: HI on x 0.24, LO on x 1.20
# (site centres), both over several met1 tracks.
set hi [list 150 [expr {$n1_pc_y + 250 + 170}] 375 [expr {$phi + 80}]]
set lo [list 1065 [expr {$nlo - 80}] 1290 [expr {$p1_pc_y - 80 - 170}]]
li {*}$hi
li {*}$lo
pin HI locali {*}$hi output signal
pin LO locali {*}$lo output signal
