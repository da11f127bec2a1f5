# iffy__dfrtp_1: rising-edge D flip-flop with active-low asynchronous reset
# (cells/dfrtp_1.spice, 26 devices), 19 sites. nfets in the lower half, pfets
# in the upper half, one diffusion strip per half wherever neighbours share a
# node; poly gates are vertical columns, shared by the nfet and the pfet of a
# column where both take the same signal.
#
# Floorplan, left to right:
#   clock   CLKN | CLK | supply | CLKN | CLKP          two inverters, CLK pin
#   master  D | TG | M | keeper | supply | NAND(RESET_B, M) | MB
#   slave   MB | TG | S | keeper NAND(CLKN, SB, RESET_B) | SP1
#   output  supply | S -> SB | SB    and    supply | S -> Q | Q
# Why: the data path D -> M -> MB -> S -> Q reads left to right, each node
# crossing from its nfets to its pfets in one li1 column beside the next
# stage, so the storage nodes stay short; Q ends the cell.
# Routing: li1 carries every local node in the channel between the
# diffusions, at fixed heights on the pin tracks (M and S on y 1.665, SB on
# 1.295) and two runs above them (MB, the slave's SP1). The clock phases must
# reach both latches across the node columns, which li1 cannot cross, so
# CLKP and CLKN run on met1 (tracks y 1.295 and 2.035) and drop to li1 at
# each gate; nothing else uses met1, and every pin is li1 only. RESET_B,
# needed by both NANDs, passes under the MB and S columns in li1 along the
# bottom of the nfets (those two columns cut their nfets high).
# Each latch's transmission gate and keeper take the clock phases in opposite
# order (nfet CLKN / pfet CLKP beside nfet CLKP / pfet CLKN): their split
# gates meet through a poly Z for one phase, under a li1 stub of the other.
# Internal nodes take one cut each (short li1, small diffusion); the output
# inverter takes every cut that fits.
begin dfrtp_1 19

# --- heights (nm) -----------------------------------------------------------
# Diffusions hang from the rails: nfets up from y 0.235 (the poly end cap 0.13
# below leaves half the poly spacing to the cell edge), pfets down from 3.095.
set nb 235
set pt 3095
proc ntop {w} { variable nb; return [expr {$nb + $w}] }
proc pbot {w} { variable pt; return [expr {$pt - $w}] }
set ptop [expr {$pt + 130}]              ;# poly end caps
set pbot_cap [expr {$nb - 130}]
# cuts: internal nodes one cut mid-diffusion (li1 from 0.28 / to 3.05); the
# columns RESET_B passes under cut high; supplies cut near their rail
set n_cut 360; set n_cut_hi 665; set p_cut 2800
set gnd_cut 300; set pwr_cut 2885
set pwr_cut_end 2865                    ;# at a pfet diffusion end: 0.06 above (licon.5c)
# li1 levels, bottom and top
set rb_run {255 425}                    ;# RESET_B, over the nfets (0.17 above the rail)
set t_clkp {1210 1380}                  ;# track 1.295: CLKP pads under its met1, SB run
set t_mid  {1580 1750}                  ;# track 1.665: CLK pad, M run, S run
set t_clkn {1950 2120}                  ;# track 2.035: CLKN pads under its met1
set mb_run {2050 2220}                  ;# MB, 0.235 below the NAND pfets (licon.9)
set sp1_run {2530 2700}                 ;# SP1 loop, slave keeper pfets
set y_clkp 1295; set y_clkn 2035        ;# the met1 wires

# --- drawing helpers ----------------------------------------------------------
# gate column of poly at x (left edge), y0..y1
proc gate {x y0 y1} { paint poly $x $y0 [expr {$x + 150}] $y1 }
# poly contact with its lower-left at (x, y), and the poly pad round it:
# 0.05 all round and 0.08 above and below (licon.8, 8a)
proc polycon {x y} {
    cut pc $x $y
    paint poly [expr {$x - 50}] [expr {$y - 80}] [expr {$x + 220}] [expr {$y + 250}]
}
# mcon centred at (xc, yc) with its met1 pad (0.03 round, 0.06 along x)
proc mcon {xc yc} {
    cut viali [expr {$xc - 85}] [expr {$yc - 85}]
    paint metal1 [expr {$xc - 145}] [expr {$yc - 115}] [expr {$xc + 145}] [expr {$yc + 115}]
}
proc m1run {x0 x1 yc} { paint metal1 $x0 [expr {$yc - 70}] $x1 [expr {$yc + 70}] }
# li1 between two x on a level {y0 y1}
proc lirun {x0 x1 lvl} { li $x0 [lindex $lvl 0] $x1 [lindex $lvl 1] }
# node column at x: its nfet cut and pfet cut joined by li1 across the
# channel; XL widens it left onto a site centre; HIGH cuts the nfet high,
# with li1 0.08 round it sideways, to leave the bottom for RESET_B
proc node_column {x {xl {}} {high 0}} {
    variable n_cut; variable n_cut_hi; variable p_cut
    if {$xl eq {}} { set xl $x }
    cut pdc $x $p_cut
    if {$high} {
        cut ndc $x $n_cut_hi
        li [expr {$x - 80}] $n_cut_hi [expr {$x + 250}] [expr {$n_cut_hi + 170}]
        li $xl $n_cut_hi [expr {$x + 170}] [expr {$p_cut + 250}]
    } else {
        cut ndc $x $n_cut
        li $xl [expr {$n_cut - 80}] [expr {$x + 170}] [expr {$p_cut + 250}]
    }
}
proc vgnd_cut {x} {
    variable gnd_cut
    cut ndc $x $gnd_cut; li $x 0 [expr {$x + 170}] [expr {$gnd_cut + 250}]
}
proc vpwr_cut {x {y {}}} {
    variable pwr_cut
    if {$y eq {}} { set y $pwr_cut }
    cut pdc $x $y; li $x [expr {$y - 80}] [expr {$x + 170}] 3330
}
# pfet node cut whose li1 runs down to level LVL
proc pcut_down {x lvl} {
    variable p_cut
    cut pdc $x $p_cut; li $x [lindex $lvl 0] [expr {$x + 170}] [expr {$p_cut + 250}]
}

# --- clock: CLKN | CLK | VGND/VPWR | CLKN | CLKP ------------------------------
# nfets 0.52, pfets 0.79. CLKN's column (x 0.175) crosses the cell; CLK's
# contact sits right of it on the pin track 1.665 and pushes the CLKN gate
# 0.115 right of minimum; that gate takes CLKN on a low li1 run from the column.
paint ndiff 135 $nb 1360 [ntop 520]
paint pdiff 135 [pbot 790] 1360 $pt
gate 400 $pbot_cap $ptop                 ;# N1/P1: CLK
gate 945 $pbot_cap $ptop                 ;# N2/P2: CLKN
foreach x {175 1150} {                   ;# CLKN, CLKP: one cut below, two above
    cut ndc $x 410
    cut_column pdc $x 2365 2995
    li $x 330 [expr {$x + 170}] 3015
}
cut ndc 605 $gnd_cut; li 605 0 775 [expr {$gnd_cut + 250}]
cut_column pdc 605 2365 2995; li 605 2345 775 3330
polycon 515 1580                         ;# CLK
li 515 1500 805 1830
polycon 810 945                          ;# CLKN onto its gate
li 810 865 980 1195
li 175 945 980 1115

# --- master latch and NAND ----------------------------------------------------
# nfets: D | N3 CLKN | M | N6 CLKP | MN2 | N7 MB | VGND | N5 RB | MN1 | N4 M | MB ..
# pfets: D | P3 CLKP | M | P6 CLKN | MP1 | P7 MB | VPWR | P5 RB | MB | P4 M | VPWR
# 0.42 up to the supply column at x 3.325; the NAND's 0.64 starts at x 3.35,
# 0.25 before its first gate (poly.7) and 0.08 past the keeper gate (poly.4).
paint ndiff 1630 $nb 3350 [ntop 420]
paint ndiff 3350 $nb 5665 [ntop 640]     ;# NAND, MB, the slave's N8 (0.06 past S's cut)
paint pdiff 1630 [pbot 420] 3350 $pt
paint pdiff 3350 [pbot 640] 4445 $pt

node_column 1670 1595                    ;# D, widened onto the site centre 1.68
node_column 2350                         ;# M
vgnd_cut 3325; vpwr_cut 3325
pcut_down 3805 $mb_run                   ;# MB: P5/P4 drains
vpwr_cut 4235 $pwr_cut_end

# transmission gate N3 CLKN / P3 CLKP at x 2.02, keeper N6 CLKP / P6 CLKN at
# x 2.70: the Z joins P3 and N6 (CLKP) across the M column; N3's CLKN stub
# rises across the Z to the CLKN track
gate 2020 $pbot_cap 1095                 ;# N3
polycon 2010 845
li 2010 765 2180 [lindex $t_clkn 1]
gate 2020 1305 $ptop                     ;# P3 ..
paint poly 2020 1305 2910 1455           ;# .. the Z ..
gate 2700 $pbot_cap 1455                 ;# .. N6
polycon 2690 1130                        ;# CLKP onto the Z, its pad on the track
li 2690 1050 2860 1380
gate 2700 1950 $ptop                     ;# P6
polycon 2690 2030
li 2690 1950 2860 2280

# keeper gate N7/P7 (MB): the contact sits right of the gate, 0.21 clear of
# P6's pad
gate 3120 $pbot_cap $ptop
polycon 3170 [lindex $mb_run 0]
lirun 3090 4925 $mb_run                  ;# MB: keeper gate, NAND pfets, slave column
# NAND gates N5/P5 RESET_B (x 3.60) and N4/P4 M (x 4.03, contact offset
# right to clear RESET_B's pad)
gate 3600 $pbot_cap $ptop
polycon 3590 1065
li 3510 1065 3840 1235                   ;# (li1 0.08 sideways)
li 3665 [lindex $rb_run 0] 3840 1235     ;# down to the RESET_B run, clear of VGND
li 3665 840 4165 1010                    ;# RESET_B pin pad (x 4.08, y 0.925)
gate 4030 $pbot_cap $ptop
polycon 4110 [lindex $t_mid 0]
lirun 2350 4360 $t_mid                   ;# M: column to the NAND gate
lirun 3665 6890 $rb_run                  ;# RESET_B: both NANDs, under MB and S

# --- slave latch --------------------------------------------------------------
# nfets: MB | N8 CLKP | S | N10 CLKN | SN1 | N11 SB | SN2 | N12 RB | VGND ..
# pfets: MB | P8 CLKN | S | P10 CLKP | SP1 | P11 SB | VPWR | P12 RB | SP1
# P11 and P12 both join SP1 to VPWR: SP1 is cut either side of the VPWR
# column and joined by a li1 loop below it.
paint ndiff 5665 $nb 8010 [ntop 420]
# P8 keeps its 0.64 only 0.25 past its gate, away from P10's poly contact
paint pdiff 4715 [pbot 640] 5505 $pt
paint pdiff 5505 [pbot 420] 7060 $pt

node_column 4755 {} 1                    ;# MB
node_column 5435 {} 1                    ;# S
pcut_down 5990 $sp1_run                  ;# SP1
cut pdc 6420 $pwr_cut; li 6340 $pwr_cut 6670 3330    ;# VPWR, li1 0.08 sideways
pcut_down 6850 $sp1_run                  ;# SP1
lirun 5990 7020 $sp1_run

# transmission gate N8 CLKP / P8 CLKN at x 5.105, keeper N10 CLKN / P10 CLKP
# at x 5.785: here the Z joins P8 and N10 (CLKN), and P10 takes CLKP from the
# met1 wire, which steps up to it over the S run
gate 5105 $pbot_cap 1460                 ;# N8
polycon 5095 [lindex $t_clkp 0]
li 5095 1130 5265 1460
gate 5105 1670 $ptop                     ;# P8 ..
polycon 5095 [lindex $t_clkn 0]
paint poly 5105 1820 5315 1870           ;# (pad onto the Z, no notch)
li 5095 1870 5265 2200
paint poly 5105 1670 5935 1820           ;# .. the Z ..
gate 5785 $pbot_cap 1820                 ;# .. N10
gate 5785 2030 $ptop                     ;# P10
polycon 5775 2110
li 5775 2030 5945 2360

gate 6215 $pbot_cap $ptop                ;# N11/P11: SB
polycon 6205 [lindex $t_clkp 0]
gate 6645 $pbot_cap $ptop                ;# N12/P12: RESET_B, contact offset
polycon 6720 845                         ;# right, clear of SB's pad
li 6640 845 6970 1015                    ;# (li1 0.08 sideways, clear of SB's run)
li 6720 [lindex $rb_run 0] 6890 1015

# --- output: VGND | N9 S | SB  and  VGND | N13 S | Q ----------------------------
paint pdiff 7330 [pbot 420] 8010 $pt
vgnd_cut 7370; vpwr_cut 7370 $pwr_cut_end
node_column 7800                         ;# SB
gate 7595 $pbot_cap $ptop                ;# N9/P9: S, contact left of the gate
polycon 7380 [lindex $t_mid 0]           ;# to clear SB
paint poly 7550 1500 7650 1830
lirun 5435 7630 $t_mid                   ;# S: column to the inverters
lirun 6125 7970 $t_clkp                  ;# SB: column to the keeper gate
# output inverter: nfet 0.65, pfet 1.00, every cut on VGND, VPWR and Q
paint ndiff 8280 $nb 8980 [ntop 650]     ;# 0.06 past the Q cuts (licon.5c)
paint pdiff 8280 [pbot 1000] 8980 $pt
gate 8545 $pbot_cap $ptop                ;# N13/P13: S
paint poly 7595 1330 8695 1480           ;# S strap from the inverter gate, under SB
cut_column ndc 8320 300 810; li 8320 0 8490 890
cut_column pdc 8320 2135 3055; li 8320 2090 8490 3330
cut_column ndc 8750 335 845
cut_column pdc 8750 2145 2995
li 8750 255 8965 3075                    ;# Q, widened onto the site centre 8.88

# --- met1: the clock phases ---------------------------------------------------
m1run 1090 5930 $y_clkp
paint metal1 5790 $y_clkp 5930 2195      ;# CLKP steps up to P10
foreach {xc yc} [list 1235 $y_clkp 2775 $y_clkp 5180 $y_clkp 5860 2195] { mcon $xc $yc }
m1run 115 5325 $y_clkn
foreach xc {260 2095 2775 5180} { mcon $xc $y_clkn }

# --- pins: each holds an mcon on a pin-track crossing ----------------------------
pin CLK locali 515 1500 805 1830 input signal
pin D locali 1595 [expr {$n_cut - 80}] 1840 [expr {$p_cut + 250}] input signal
pin RESET_B locali 3665 840 4165 1010 input signal
pin Q locali 8750 255 8965 3075 output signal
