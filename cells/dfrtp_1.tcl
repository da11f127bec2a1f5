# iffy__dfrtp_1: rising-edge D flip-flop with active-low asynchronous reset
# (cells/dfrtp_1.spice, 28 devices), 20 sites. nfets in the lower half, pfets
# in the upper half, one diffusion strip per half wherever neighbours share a
# node; poly gates are vertical columns, shared by the nfet and the pfet of a
# column where both take the same signal.
#
# Why this circuit: every input is a gate (D an inverter, CLK an inverter,
# RESET_B the master keeper's NAND and the slave's NAND), so each pin is a
# capacitance its Liberty holds for any driver, and no driver feels the
# master's transmission gate kick back as the clock closes it. D's inverter
# also delays D into the master by as much as CLKP lags CLK, so hold of D is
# negative on both edges. The inverter flips the master's polarity, so the
# clear now sets M high through the master's keeper (clocked NAND) and,
# beside it, holds SB high through the slave's NAND: RESET_B reaches Q
# through one pfet and the output inverter.
#
# Floorplan, left to right:
#   clock   CLKN | CLK | supply | CLKN | CLKP          two inverters, CLK pin
#   master  supply | D | DB | TG | M | keeper NAND(MB, RESET_B) -> M
#   slave   supply | M -> MB | TG | S | keeper SB -> S | supply |
#           NAND(RESET_B, S) -> SB    then  supply | SB -> Q | Q
# The data path D -> DB -> M -> MB -> S -> SB -> Q reads left to right.
# Routing: li1 carries every local node in the channel between the
# diffusions: M (track y 1.665) from its column to the inverter gate, S on the
# same track from its column to the NAND, MB (2.05-2.22) back from its column
# to the master keeper's gate, SB (the same level) from the NAND to the slave
# keeper's gate and down its column to the output gate (1.21-1.38). The clock
# phases reach both latches across the node columns, which li1 cannot cross,
# so CLKP and CLKN run on met1 (tracks y 1.295 and 2.035) and drop to li1 at
# each gate, and RESET_B joins its two gates on met1 (track y 0.925); every
# pin is li1 only (RESET_B's met1 is an obstruction in the LEF).
# Each latch's transmission gate and keeper take the clock phases in opposite
# order (nfet CLKN / pfet CLKP beside nfet CLKP / pfet CLKN): their split
# gates meet through a poly Z for one phase, under a li1 stub of the other.
begin dfrtp_1 20

# --- heights (nm) -----------------------------------------------------------
# Diffusions hang from the rails: nfets up from y 0.235 (the poly end cap 0.13
# below leaves half the poly spacing to the cell edge), pfets down from 3.095.
set nb 235
set pt 3095
proc ntop {w} { variable nb; return [expr {$nb + $w}] }
proc pbot {w} { variable pt; return [expr {$pt - $w}] }
set ptop [expr {$pt + 130}]              ;# poly end caps
set pbot_cap [expr {$nb - 130}]
# cuts: internal nodes one cut mid-diffusion (li1 from 0.28 / to 3.05);
# supplies cut near their rail
set n_cut 360; set p_cut 2800
set gnd_cut 300; set pwr_cut 2885
set pwr_cut_end 2865                    ;# at a pfet diffusion end: 0.06 above (licon.5c)
# li1 levels, bottom and top
set t_clkp {1210 1380}                  ;# track 1.295: CLKP pads under its met1, SB to the output gate
set t_mid  {1580 1750}                  ;# track 1.665: D pin, M run, S run
set t_clkn {1950 2120}                  ;# track 2.035: CLKN pads under its met1
set mb_run {2050 2220}                  ;# MB and SB runs
set lp_run {2530 2700}                  ;# the master keeper's pfet loop
set y_clkp 1295; set y_clkn 2035; set y_rb 925   ;# the met1 wires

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
# node column at x: its nfet cut and pfet cut joined by li1 across the channel
proc node_column {x} {
    variable n_cut; variable p_cut
    cut pdc $x $p_cut
    cut ndc $x $n_cut
    li $x [expr {$n_cut - 80}] [expr {$x + 170}] [expr {$p_cut + 250}]
}
proc vgnd_cut {x} {
    variable gnd_cut
    cut ndc $x $gnd_cut; li $x 0 [expr {$x + 170}] [expr {$gnd_cut + 250}]
}
# VPWR: the cut 0.21 below the rail, its li1 0.08 sideways, so li1 runs may
# pass 0.17 below it
proc vpwr_cut {x {y {}}} {
    variable pwr_cut
    if {$y eq {}} { set y $pwr_cut }
    cut pdc $x $y; li [expr {$x - 80}] $y [expr {$x + 250}] 3330
}
# pfet node cut whose li1 runs down to level LVL
proc pcut_down {x lvl} {
    variable p_cut
    cut pdc $x $p_cut; li $x [lindex $lvl 0] [expr {$x + 170}] [expr {$p_cut + 250}]
}
# nfet node cut whose li1 runs up to level LVL
proc ncut_up {x lvl} {
    variable n_cut
    cut ndc $x $n_cut; li $x [expr {$n_cut - 80}] [expr {$x + 170}] [lindex $lvl 1]
}

# --- clock: CLKN | CLK | VGND/VPWR | CLKN | CLKP ------------------------------
# nfets 0.52, pfets 1.00. CLKN's column (x 0.175) crosses the cell; CLK's
# contact sits right of it on the pin track 1.665 and pushes the CLKN gate
# 0.115 right of minimum; that gate takes CLKN on a low li1 run from the column.
paint ndiff 135 $nb 1360 [ntop 520]
paint pdiff 135 [pbot 1000] 1360 $pt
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

# --- master: supply | D | DB | TG | M | keeper ----------------------------------
# nfets: VGND | N3 D | DB | N4 CLKN | M | N6 CLKP | MN1 | N7 MB | MN2 | N8 RB | VGND
# pfets: VPWR | P3 D | DB | P4 CLKP | M | P6 CLKN | MP1 | P7 MB | VPWR | P8 RB | MP1
# The input inverter is 0.65 / 0.60 (its pfet the weaker, so that D falling
# after the clock reaches M late enough for hold), the transmission gate
# 0.65 / 0.84; the keeper's 0.42 starts 0.25 past the transmission gate
# (poly.7), 0.08 before the keeper's first gate (poly.4), under M's cut. P7 and P8 both join MP1 to
# VPWR: MP1 is cut either side of the VPWR cut and joined by a li1 loop below.
set xa_sup 1670; set g_d 1895; set x_db 2175; set g_tg 2525; set x_m 2855
set g_k1 3205; set x_mp1 3410; set g_mb 3635; set x_vp 3840; set g_rbk 4115
set x_aend 4320
set xb_sup 4840; set g_m 5065; set x_mb 5270; set g_tg2 5620; set x_s 5950
set g_k2 6300; set g_sb 6720; set xb_sup2 6925; set g_rbn 7440; set x_sbp 7645
set g_sn 7870; set x_bend 8225
set a_step [expr {$g_tg + 150 + 250}]
set a_pstep 2200
paint ndiff 1630 $nb $a_step [ntop 650]
paint pdiff 1630 [pbot 600] $a_pstep $pt
paint pdiff $a_pstep [pbot 840] $a_step $pt
paint ndiff $a_step $nb [expr {$x_aend + 210}] [ntop 420]
paint pdiff $a_step [pbot 420] [expr {$x_aend + 210}] $pt

vgnd_cut $xa_sup; vpwr_cut $xa_sup $pwr_cut_end
node_column $x_db                        ;# DB
node_column $x_m                         ;# M
pcut_down $x_mp1 $lp_run                 ;# MP1
vpwr_cut $x_vp
vgnd_cut $x_aend
pcut_down $x_aend $lp_run                ;# MP1 again
lirun $x_mp1 [expr {$x_aend + 170}] $lp_run

# D: its contact left of the gate on the pin track, over no diffusion
gate $g_d $pbot_cap $ptop
polycon 1595 [lindex $t_mid 0]
paint poly 1815 1500 $g_d 1830
li 1595 1500 1765 1830

# transmission gate N4 CLKN / P4 CLKP at g_tg, keeper N6 CLKP / P6 CLKN at
# g_k1: the Z joins P4 and N6 (CLKP) across the M column; N4's CLKN stub
# rises across the Z to the CLKN track
set z0 1535; set z1 1685
gate $g_tg $pbot_cap 1325                ;# N4
polycon [expr {$g_tg - 10}] 1075
li [expr {$g_tg - 10}] 995 [expr {$g_tg + 160}] [lindex $t_clkn 1]
gate $g_tg $z0 $ptop                     ;# P4 ..
paint poly $g_tg $z0 [expr {$g_k1 + 150}] $z1   ;# .. the Z ..
gate $g_k1 $pbot_cap $z1                 ;# .. N6
polycon [expr {$g_k1 - 10}] 1130         ;# CLKP onto N6, its pad on the track
paint poly [expr {$g_k1 - 60}] 1050 [expr {$g_k1 + 210}] $z1   ;# (no notch up to the Z)
li [expr {$g_k1 - 10}] 1050 [expr {$g_k1 + 160}] 1380
gate $g_k1 [expr {$z1 + 210}] $ptop      ;# P6
polycon [expr {$g_k1 - 10}] 2030
li [expr {$g_k1 - 10}] 1950 [expr {$g_k1 + 160}] 2280

# keeper gates N7/P7 (MB), contact right of the gate on the MB level, and
# N8/P8 (RESET_B), contact below the M track with the RESET_B met1 drop
gate $g_mb $pbot_cap $ptop
polycon [expr {$g_mb + 50}] [lindex $mb_run 0]
gate $g_rbk $pbot_cap $ptop
polycon [expr {$g_rbk - 20}] 1130
li [expr {$g_rbk - 20}] 720 [expr {$g_rbk + 150}] 1380
lirun $x_m [expr {$g_m + 35}] $t_mid                   ;# M: column to the inverter gate

# --- slave: supply | M -> MB | TG | S | keeper | supply | NAND ------------------
# nfets: VGND | N5 M | MB | N9 CLKP | S | N12 CLKN | SN2 | N13 SB | VGND | N11 RB | SN1 | N10 S | SB
# pfets: VPWR | P5 M | MB | P9 CLKN | S | P12 CLKP | SP1 | P13 SB | VPWR | P11 RB | SB | P10 S | VPWR
# 0.84 / 0.84 up to S's cut, the keeper 0.42, the NAND 0.65 / 0.64, each
# step 0.25 past the wide side's gate and 0.08 before the narrow side's.
set b_step1 [expr {$g_tg2 + 150 + 250}]
set b_step2 [expr {$g_rbn - 250}]
set b_step3 [expr {$x_bend + 170}]
set b_nend [expr {$x_bend + 210}]
paint ndiff 4800 $nb $b_step1 [ntop 840]
paint ndiff $b_step1 $nb $b_step2 [ntop 420]
paint ndiff $b_step2 $nb $b_nend [ntop 650]
paint pdiff 4800 [pbot 840] $b_step1 $pt
paint pdiff $b_step1 [pbot 420] $b_step2 $pt
paint pdiff $b_step2 [pbot 640] $b_step3 $pt

vgnd_cut $xb_sup; vpwr_cut $xb_sup $pwr_cut_end
node_column $x_mb                        ;# MB
node_column $x_s                         ;# S
vgnd_cut $xb_sup2; vpwr_cut $xb_sup2
pcut_down $x_sbp $mb_run                 ;# SB: the NAND's pfets
ncut_up $x_bend $mb_run                  ;# SB: the NAND's nfets
vpwr_cut $x_bend

# forward inverter N5/P5: M's contact left of the gate
gate $g_m $pbot_cap $ptop
polycon [expr {$g_m - 135}] [lindex $t_mid 0]
li [expr {$g_m - 135}] 1500 [expr {$g_m + 35}] 1830
lirun [expr {$g_mb - 30}] [expr {$x_mb + 170}] $mb_run   ;# MB: column to the master keeper

# transmission gate N9 CLKP / P9 CLKN at g_tg2, keeper N12 CLKN / P12 CLKP
# at g_k2: here the Z joins P9 and N12 (CLKN), and P12 takes CLKP from the
# met1 wire, which steps up to it over the S run
set z2 1725; set z3 1875
gate $g_tg2 $pbot_cap 1515               ;# N9
polycon [expr {$g_tg2 - 10}] 1265             ;# 0.19 above N9's diffusion
li [expr {$g_tg2 - 10}] 1185 [expr {$g_tg2 + 160}] 1515
gate $g_tg2 $z2 $ptop                    ;# P9 ..
polycon [expr {$g_tg2 - 10}] 1850            ;# 0.235 below P9's diffusion (licon.9)
li [expr {$g_tg2 - 10}] 1770 [expr {$g_tg2 + 160}] 2120
paint poly $g_tg2 $z2 [expr {$g_k2 + 150}] $z3   ;# .. the Z ..
gate $g_k2 $pbot_cap $z3                 ;# .. N12
gate $g_k2 2085 $ptop                    ;# P12
polycon [expr {$g_k2 - 10}] 2165
li [expr {$g_k2 - 10}] 2085 [expr {$g_k2 + 160}] 2415

# keeper gate N13/P13 (SB), contact right of the gate on the SB level
gate $g_sb $pbot_cap $ptop
polycon [expr {$g_sb + 50}] [lindex $mb_run 0]
lirun [expr {$g_sb - 30}] [expr {$x_bend + 170}] $mb_run  ;# SB: keeper gate, NAND pfets and nfets
# NAND gates N11/P11 RESET_B (its contact the RESET_B pin, on the met1 drop)
# and N10/P10 S (contact on the S run, clear of RESET_B's pad)
gate $g_rbn $pbot_cap $ptop
polycon [expr {$g_rbn - 70}] 1130
li [expr {$g_rbn - 85}] 840 [expr {$g_rbn + 100}] 1380
gate $g_sn $pbot_cap $ptop
polycon [expr {$g_sn + 15}] [lindex $t_mid 0]
lirun $x_s [expr {$g_sn + 185}] $t_mid   ;# S: column to the NAND gate
li [expr {$g_sn + 15}] 1500 [expr {$g_sn + 185}] 1830

# --- output: VGND | N14 SB | Q, its pfet beside the NAND's VPWR ------------------
# nfet 0.65, pfet 1.00, every cut on VGND, VPWR and Q; the pfet diffusion runs
# on from the NAND's VPWR cut.
set x_csup 8805; set g_q 9030; set x_q 9235
paint ndiff [expr {$x_csup - 40}] $nb [expr {$x_q + 230}] [ntop 650]   ;# 0.06 past the Q cuts (licon.5c)
paint pdiff $b_step3 [pbot 1000] [expr {$x_q + 230}] $pt
gate $g_q $pbot_cap $ptop                ;# N14/P14: SB
polycon [expr {$g_q - 135}] [lindex $t_clkp 0]
lirun [expr {$x_bend + 170}] [expr {$g_q + 35}] $t_clkp   ;# SB: down its column to the output gate
li [expr {$g_q - 135}] 1130 [expr {$g_q + 35}] 1460
li $x_bend [lindex $t_clkp 0] [expr {$x_bend + 170}] [lindex $mb_run 1]
cut_column ndc $x_csup 300 810; li $x_csup 0 [expr {$x_csup + 170}] 890
cut_column pdc $x_csup 2135 3055; li $x_csup 2090 [expr {$x_csup + 170}] 3330
cut_column ndc $x_q 335 845
cut_column pdc $x_q 2145 2995
li $x_q 255 9445 3075                    ;# Q, widened onto the site centre 9.36

# --- met1: the clock phases and RESET_B ----------------------------------------
m1run 1090 [expr {$g_k2 + 145}] $y_clkp
paint metal1 [expr {$g_k2 + 5}] $y_clkp [expr {$g_k2 + 145}] 2195   ;# CLKP steps up to P12
foreach {xc yc} [list 1235 $y_clkp [expr {$g_k1 + 75}] $y_clkp [expr {$g_tg2 + 75}] $y_clkp [expr {$g_k2 + 75}] 2195] { mcon $xc $yc }
m1run 115 [expr {$g_tg2 + 220}] $y_clkn
foreach xc [list 260 [expr {$g_tg + 75}] [expr {$g_k1 + 75}] [expr {$g_tg2 + 75}]] { mcon $xc $y_clkn }
m1run [expr {$g_rbk + 65 - 145}] [expr {$g_rbn + 145}] $y_rb
mcon [expr {$g_rbk + 65}] $y_rb
mcon [expr {$g_rbn}] $y_rb

# --- pins: each holds an mcon on a pin-track crossing ----------------------------
pin CLK locali 515 1500 805 1830 input signal
pin D locali 1595 1500 1765 1830 input signal
pin RESET_B locali [expr {$g_rbn - 85}] 840 [expr {$g_rbn + 100}] 1380 input signal
pin Q locali $x_q 255 9445 3075 output signal
