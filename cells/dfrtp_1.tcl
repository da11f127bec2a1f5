# iffy__dfrtp_1: rising-edge D flip-flop with active-low asynchronous reset
# (cells/dfrtp_1.spice, 26 devices), 19 sites. nfets in the lower half, pfets
# in the upper half, one long diffusion strip per half wherever neighbours
# share a node; poly gates are vertical columns, shared by the nfet and pfet
# of a column where both take the same signal.
#
# Floorplan, left to right:
#   clock   CLKN | CLK | supply | CLKN | CLKP       (two inverters, CLK pin)
#   master  D | TG | M | keeper | supply | NAND(RESET_B, M) | MB
#   slave   MB | TG | S | keeper NAND(CLKN, SB, RESET_B) | SP1
#   output  supply | S -> SB inverter | SB    and    supply | S -> Q | Q
# Routing: li1 carries every local node; between the diffusions runs a
# channel with li1 runs at fixed heights. Three nets cross the cell on met1
# on the pin tracks y 1.295 (CLKP), 1.665 (RESET_B) and 2.035 (CLKN): the
# clock phases reach a transmission gate and a keeper in each latch, and
# RESET_B both NANDs, across nodes (D, M, MB, S) whose own li1 columns run
# from the nfet to the pfet and cannot be crossed in li1.
# Each latch's transmission gate and keeper take the two clock phases in
# opposite order (nfet CLKN / pfet CLKP beside nfet CLKP / pfet CLKN); their
# split gates meet through a poly Z (one phase) under a li1 stub of the other.
# Node M reaches the NAND's M gate on a li1 run low in the channel, MB reaches
# the keeper gate and the slave high in the channel, S reaches both inverters
# low in the channel, SB the keeper's SB gate in the middle. Internal nodes
# take one contact (short li1, small diffusion); the output Q takes all.
begin dfrtp_1 19

# --- heights (nm) -----------------------------------------------------------
# Diffusions hang from the rails: nfets from y 0.235 (poly end cap 0.13 leaves
# half the poly spacing to the cell edge), pfets down from y 3.095.
set nb 235
set pt 3095
proc ntop {w} { variable nb; return [expr {$nb + $w}] }
proc pbot {w} { variable pt; return [expr {$pt - $w}] }
# contacts: internal nodes one cut mid-diffusion, supplies one cut near the rail
set n_cut 360;  set p_cut 2800          ;# internal nodes (li1 from 280 / to 3050)
set gnd_cut 300; set pwr_cut 2885       ;# VGND / VPWR (li1 to the rail)
set pwr_cut_end 2865                    ;# VPWR cut at a pfet diffusion end
# li1 levels in the channel (bottom, top)
set lo_m   {785 955}                    ;# M run, master
set lo_s   {845 1015}                   ;# S run, slave (its cut sits at 845)
set t_clkp {1210 1380}                  ;# met1 track 1.295: CLKP
set t_rb   {1580 1750}                  ;# met1 track 1.665: RESET_B
set t_clkn {1950 2120}                  ;# met1 track 2.035: CLKN
set hi_mb  {2050 2220}                  ;# MB run (0.235 below the NAND pfets)
set hi_sp1 {2530 2700}                  ;# SP1 loop, slave keeper pfets

# --- drawing helpers ----------------------------------------------------------
# gate column of poly at x (left edge), y0..y1
proc gate {x y0 y1} { paint poly $x $y0 [expr {$x + 150}] $y1 }
# poly contact with its lower-left at (x, y) and the poly pad round it:
# 0.05 all round, 0.08 more on the two sides of AXIS (v or h)
proc polycon {x y axis} {
    cut pc $x $y
    if {$axis eq "v"} {
        paint poly [expr {$x - 50}] [expr {$y - 80}] [expr {$x + 220}] [expr {$y + 250}]
    } else {
        paint poly [expr {$x - 80}] [expr {$y - 50}] [expr {$x + 250}] [expr {$y + 220}]
    }
}
# mcon centred at (xc, yc) with its met1 pad (0.03 round, 0.06 along x)
proc mcon {xc yc} {
    cut viali [expr {$xc - 85}] [expr {$yc - 85}]
    paint metal1 [expr {$xc - 145}] [expr {$yc - 115}] [expr {$xc + 145}] [expr {$yc + 115}]
}
# met1 wire along a pin track
proc m1run {x0 x1 yc} { paint metal1 $x0 [expr {$yc - 70}] $x1 [expr {$yc + 70}] }
# li1 rectangle between two x and a level {y0 y1}
proc lirun {x0 x1 lvl} { li $x0 [lindex $lvl 0] $x1 [lindex $lvl 1] }
# node column at x: nfet cut and pfet cut joined by li1 (the node crosses
# the channel here)
proc node_column {x {xl {}}} {
    variable n_cut; variable p_cut
    cut ndc $x $n_cut
    cut pdc $x $p_cut
    if {$xl eq {}} { set xl $x }
    li $xl [expr {$n_cut - 80}] [expr {$x + 170}] [expr {$p_cut + 250}]
}
# supply cuts; at a diffusion end the VPWR cut drops to keep 0.06 of
# diffusion above it (licon.5c)
proc vgnd_cut {x} { variable gnd_cut; cut ndc $x $gnd_cut; li $x 0 [expr {$x + 170}] [expr {$gnd_cut + 250}] }
proc vpwr_cut {x {y {}}} {
    variable pwr_cut
    if {$y eq {}} { set y $pwr_cut }
    cut pdc $x $y; li $x [expr {$y - 80}] [expr {$x + 170}] 3330
}

set ptop [expr {$pt + 130}]              ;# poly end cap above the pfets
set pbot_cap [expr {$nb - 130}]          ;# and below the nfets

# --- clock: CLKN | CLK | VGND/VPWR | CLKN | CLKP ------------------------------
# nfets 0.52, pfets 0.79. CLKN's column (x 0.175) runs up the cell; the CLK
# contact sits right of it in the channel on the pin track y 1.665, which
# pushes the CLKN gate 0.115 right of minimum; that gate takes CLKN through a
# low li1 run from the CLKN column.
paint ndiff 135 $nb 1360 [ntop 520]
paint pdiff 135 [pbot 790] 1360 $pt
gate 400 $pbot_cap $ptop                 ;# N1/P1: CLK
gate 945 $pbot_cap $ptop                 ;# N2/P2: CLKN
foreach x {175 1150} {                   ;# CLKN, CLKP drains: one cut below, two above
    cut ndc $x 410
    cut_column pdc $x 2365 2995
    li $x 330 [expr {$x + 170}] 3015
}
cut ndc 605 $gnd_cut; li 605 0 775 [expr {$gnd_cut + 250}]
cut_column pdc 605 2365 2995; li 605 2345 775 3330
polycon 515 1580 v                       ;# CLK
li 515 1500 805 1830
polycon 810 945 v                        ;# CLKN gate, fed from the CLKN column
li 810 865 980 1195
li 175 945 980 1115

# --- master latch and NAND ----------------------------------------------------
# nfets: D | N3 CLKN | M | N6 CLKP | MN2 | N7 MB | VGND | N5 RB | MN1 | N4 M | MB ...
# pfets: D | P3 CLKP | M | P6 CLKN | MP1 | P7 MB | VPWR | P5 RB | MB | P4 M | VPWR
# 0.42 up to the VGND/VPWR column at x 3.325, 0.64 for the NAND from x 3.35:
# 0.25 before its first gate (poly.7) and 0.08 past the keeper gate (poly.4).
paint ndiff 1630 $nb 3350 [ntop 420]
paint ndiff 3350 $nb 5645 [ntop 640]     ;# NAND, then MB and the slave's N8
paint pdiff 1630 [pbot 420] 3350 $pt
paint pdiff 3350 [pbot 640] 4445 $pt

node_column 1670 1595                    ;# D (widened left onto the site centre 1.68)
node_column 2350                         ;# M
vgnd_cut 3325; vpwr_cut 3325
cut pdc 3805 $p_cut; li 3805 [lindex $hi_mb 0] 3975 [expr {$p_cut + 250}]   ;# MB (P4/P5)
vpwr_cut 4235 $pwr_cut_end

# transmission gate N3 (CLKN) / P3 (CLKP) at x 2.02 and keeper N6 (CLKP) /
# P6 (CLKN) at x 2.70. Poly Z joins P3 and N6 (CLKP) round the M column;
# N3 takes CLKN through a li1 stub up across the Z to the CLKN track.
gate 2020 $pbot_cap 1095                 ;# N3
polycon 2010 845 v
li 2010 765 2180 [lindex $t_clkn 1]
gate 2020 1305 $ptop                     ;# P3 ...
paint poly 2020 1305 2910 1455           ;# ... the Z ...
gate 2700 $pbot_cap 1455                 ;# ... N6
polycon 2690 [lindex $t_clkp 0] v        ;# CLKP onto the Z
li 2690 1130 2860 1460
gate 2700 1870 $ptop                     ;# P6
polycon 2690 [lindex $t_clkn 0] v
li 2690 1870 2860 2200

# keeper gate N7/P7 (MB), contact offset right of the gate to clear P6's pad,
# low enough to keep 0.235 from the NAND pfets (licon.9)
gate 3120 $pbot_cap $ptop
polycon 3170 [lindex $hi_mb 0] v
# NAND gates: N5/P5 RESET_B (x 3.60), N4/P4 M (x 4.03)
gate 3600 $pbot_cap $ptop
polycon 3590 1510 v                      ;# 0.21 below the MB contact's pad
li 3505 1510 3845 [lindex $t_rb 1]       ;# RESET_B pin pad (x 3.60, y 1.665)
gate 4030 $pbot_cap $ptop
polycon 4110 1065 v                      ;# offset right, clear of RESET_B's pad
li 4110 [lindex $lo_m 0] 4280 1315
lirun 2350 4280 $lo_m                    ;# M: column to the NAND gate
lirun 3090 4925 $hi_mb                   ;# MB: keeper gate, NAND pfets, slave column

# --- slave latch --------------------------------------------------------------
# nfets: MB | N8 CLKP | S | N10 CLKN | SN1 | N11 SB | SN2 | N12 RB | VGND ...
# pfets: MB | P8 CLKN | S | P10 CLKP | SP1 | P11 SB | VPWR | P12 RB | SP1
# (P11 and P12 both join SP1 to VPWR: SP1 is cut on both sides of the VPWR
# column and joined by a li1 loop below it)
paint ndiff 5645 $nb 8010 [ntop 420]
# P8 keeps its 0.64 only 0.25 past its gate, away from P10's poly contact
paint pdiff 4715 [pbot 640] 5505 $pt
paint pdiff 5505 [pbot 420] 7060 $pt

node_column 4755                         ;# MB
node_column 5435                         ;# S
cut pdc 5990 $p_cut; li 5990 [lindex $hi_sp1 0] 6160 [expr {$p_cut + 250}]   ;# SP1
cut pdc 6420 $pwr_cut; li 6340 $pwr_cut 6670 3330                            ;# VPWR
cut pdc 6850 $p_cut; li 6850 [lindex $hi_sp1 0] 7020 [expr {$p_cut + 250}]   ;# SP1
lirun 5990 7020 $hi_sp1

# transmission gate N8 (CLKP) / P8 (CLKN) at x 5.105 and keeper N10 (CLKN) /
# P10 (CLKP) at x 5.785: here the Z joins P8 and N10 (CLKN) and P10 takes
# CLKP through a li1 stub down across it.
gate 5105 $pbot_cap 1460                 ;# N8
polycon 5095 [lindex $t_clkp 0] v
li 5095 1130 5265 1460
gate 5105 1670 $ptop                     ;# P8 ...
polycon 5095 [lindex $t_clkn 0] v
paint poly 5105 1820 5315 1870           ;# pad onto the Z, no notch
li 5095 1870 5265 2200
paint poly 5105 1670 5935 1820           ;# ... the Z ...
gate 5785 $pbot_cap 1820                 ;# ... N10
gate 5785 2030 $ptop                     ;# P10
polycon 5775 2110 v
li 5775 [lindex $t_clkp 0] 5945 2360

gate 6215 $pbot_cap $ptop                ;# N11/P11: SB
polycon 6205 [lindex $t_clkp 0] v
gate 6645 $pbot_cap $ptop                ;# N12/P12: RESET_B
polycon 6720 [lindex $t_rb 0] v          ;# offset right, clear of the SB pad
li 6640 [lindex $t_rb 0] 6970 [lindex $t_rb 1]

# --- output: VGND | N9 S | SB  and  VGND | N13 S | Q ----------------------------
paint pdiff 7330 [pbot 420] 8010 $pt
vgnd_cut 7370; vpwr_cut 7370 $pwr_cut_end
node_column 7800                         ;# SB
gate 7595 $pbot_cap $ptop                ;# N9/P9: S
polycon 7380 [lindex $lo_s 0] v          ;# S contact left of the gate, clear of SB
paint poly 7550 765 7650 1095            ;# its pad onto the gate
lirun 5435 7630 $lo_s                    ;# S: column to the inverters
lirun 6125 7970 $t_clkp                  ;# SB: column to the keeper gate (no met1 here)
# output inverter: nfet 0.65, pfet 1.00, every cut on VGND, VPWR and Q
paint ndiff 8280 $nb 8980 [ntop 650]     ;# 0.06 past the Q cuts (licon.5c)
paint pdiff 8280 [pbot 1000] 8980 $pt
gate 8545 $pbot_cap $ptop                ;# N13/P13: S
paint poly 7595 1480 8695 1630           ;# S strap from the inverter gate, under SB
cut_column ndc 8320 300 810; li 8320 0 8490 890
cut_column pdc 8320 2135 3055; li 8320 2090 8490 3330
cut_column ndc 8750 335 845
cut_column pdc 8750 2145 2995
li 8750 255 8965 3075                    ;# Q, widened onto the site centre 8.88

# --- met1: the clock phases and RESET_B ----------------------------------------
set y_clkp 1295; set y_rb 1665; set y_clkn 2035
m1run 1090 6005 $y_clkp
foreach xc {1235 2775 5180 5860} { mcon $xc $y_clkp }
m1run 115 5325 $y_clkn
foreach xc {260 2095 2775 5180} { mcon $xc $y_clkn }
m1run 3455 6950 $y_rb
foreach xc {3600 6805} { mcon $xc $y_rb }

# --- pins: each holds an mcon on a pin-track crossing ----------------------------
pin CLK locali 515 1500 805 1830 input signal
pin D locali 1595 [expr {$n_cut - 80}] 1840 [expr {$p_cut + 250}] input signal
pin RESET_B locali 3505 1510 3845 [lindex $t_rb 1] input signal
pin Q locali 8750 255 8965 3075 output signal
