# Drawing helpers for the cell sources (cells/*.tcl); runs inside Magic.
# All coordinates are integers in nm on the 5 nm grid; Magic's internal unit
# is 5 nm (sky130A magicrc: scalegrid 1 2), so we draw with `snap internal`.

namespace eval ::iffy::lay {
    variable cell {}
    variable width 0
    # Text height (nm) of every pin label. GDS carries it as the text's
    # magnification, and a label of size 0 reads back in Magic as "Invalid
    # text magnification 0". li1's minimum width (li.1, 0.17 um): no label is
    # taller than the narrowest pin shape it can name, and it is the size the
    # kit's hs cells give their pins.
    variable label_size 170
}

proc ::iffy::lay::iu {nm} {
    if {$nm % 5} { error "coordinate $nm nm is off the 5 nm grid" }
    return [expr {$nm / 5}]
}

proc ::iffy::lay::box_nm {x0 y0 x1 y1} {
    box values [iu $x0] [iu $y0] [iu $x1] [iu $y1]
}

# paint LAYER X0 Y0 X1 Y1  (nm)
proc ::iffy::lay::paint {layer x0 y0 x1 y1} {
    box_nm $x0 $y0 $x1 $y1
    magic::paint $layer   ;# "::paint" is not dispatched by Magic
}

# A 170 nm square contact cut of TYPE (ndc pdc nsc psc pc viali) with its
# lower-left corner at (x, y). Magic's contact types carry both layers; the
# li1 (or met1 for viali) around it is drawn by the caller.
proc ::iffy::lay::cut {type x y} {
    paint $type $x $y [expr {$x + 170}] [expr {$y + 170}]
}

# A column of contacts of TYPE at x, filling y0..y1 (the cut span) at
# 340 nm pitch, centred. Returns the y of the lowest and highest cut.
proc ::iffy::lay::cut_column {type x y0 y1} {
    set n [expr {($y1 - $y0 + 170) / 340}]
    if {$n < 1} { error "no room for a $type cut between $y0 and $y1" }
    set used [expr {$n * 170 + ($n - 1) * 170}]
    set y [expr {$y0 + (($y1 - $y0 - $used) / 10) * 5}]
    set first $y
    for {set i 0} {$i < $n} {incr i} {
        cut $type $x $y
        set last $y
        incr y 340
    }
    return [list $first [expr {$last + 170}]]
}

# Port label over a rectangle of LAYER. CLASS input|output|inout, USE
# signal|power|ground.
proc ::iffy::lay::pin {name layer x0 y0 x1 y1 class use} {
    variable label_size
    box_nm $x0 $y0 $x1 $y1
    # the size in um, whatever units Magic was left in
    label $name FreeSans [format %.3fum [expr {$label_size / 1000.0}]] 0 0 0 center $layer
    select area label
    port make
    port class $class
    port use $use
    select clear
}

# Start a cell NSITES wide: boundary, LEF properties, supply rails with their
# li1 straps and mcons, wells, implants and areaid.standardc, all from the
# template. KIND is core, welltap or spacer.
proc ::iffy::lay::begin {name nsites {kind core}} {
    variable cell; variable width
    set T ::iffy::tpl
    set cell ${::iffy::tpl::prefix}$name
    set width [expr {$nsites * [set ${T}::site]}]
    set h [set ${T}::height]
    load $cell -force
    units internal
    snap internal
    # erase anything from an earlier load so the source is the only truth
    select top cell
    box values 0 0 0 0
    catch {erase *}
    property FIXED_BBOX 0 0 [iu $width] [iu $h]
    property LEFsite [set ${T}::site_name]
    property LEFsymmetry [join [set ${T}::lef_symmetry]]
    switch -- $kind {
        core    { property LEFclass CORE }
        welltap { property LEFclass "CORE WELLTAP" }
        spacer  { property LEFclass "CORE SPACER" }
        default { error "unknown cell kind $kind" }
    }
    # areaid.standardc (81/4) over the whole cell: allows the 0.36 um nfet
    property MASKHINTS_STDCELL 0 0 [iu $width] [iu $h]
    rails [expr {$kind ne "spacer"}]
    wells $kind
}

# The tap cell's implants: the inverse of a logic cell's (PSDM round its
# P-tap below the implant edge, NSDM round its N-tap above, each stopping
# tap_implant_gap short of that edge), except in a band BAND deep at each
# rail, which carries the logic cells' own (NSDM at VGND, PSDM at VPWR), so
# cells meet across a shared rail on one implant whatever stands diagonal to
# what. BAND is the template's tap_rail_band but for planted faults.
proc ::iffy::lay::tap_implants {band} {
    set T ::iffy::tpl
    set w [expr {[set ${T}::tap_sites] * [set ${T}::site]}]
    set h [set ${T}::height]
    set ie [set ${T}::implant_edge]
    set gap [set ${T}::tap_implant_gap]
    set nsdm [list 0 [iu [expr {$ie + $gap}]] [iu $w] [iu [expr {$h - $band}]]]
    set psdm [list 0 [iu $band] [iu $w] [iu [expr {$ie - $gap}]]]
    if {$band > 0} {
        lappend nsdm 0 0 [iu $w] [iu $band]
        lappend psdm 0 [iu [expr {$h - $band}]] [iu $w] [iu $h]
    }
    property MASKHINTS_NSDM {*}$nsdm
    property MASKHINTS_PSDM {*}$psdm
}

# STRAP: also the li1 strap with its mcons. Fill leaves it out: it has no
# device to feed, and the met1 rail alone keeps the row's supply continuous.
proc ::iffy::lay::rails {strap} {
    variable width
    set T ::iffy::tpl
    set h [set ${T}::height]
    set hr [expr {[set ${T}::rail_width] / 2}]
    set hl [expr {[set ${T}::li_rail_width] / 2}]
    foreach {net y} [list VGND 0 VPWR $h] {
        paint metal1 0 [expr {$y - $hr}] $width [expr {$y + $hr}]
        if {$strap} {
            paint locali 0 [expr {$y - $hl}] $width [expr {$y + $hl}]
            foreach xc [::iffy::tpl::pin_tracks_x [expr {$width / [set ${T}::site]}]] {
                cut viali [expr {$xc - 85}] [expr {$y - 85}]
            }
        }
        set use [expr {$net eq "VGND" ? "ground" : "power"}]
        pin $net metal1 0 [expr {$y - $hr}] $width [expr {$y + $hr}] inout $use
    }
}

# nwell over the pfet half, implants split at the template edge; a tap
# cell's (kind welltap) are its own (tap_implants).
proc ::iffy::lay::wells {kind} {
    variable width
    set T ::iffy::tpl
    set h  [set ${T}::height]
    set ov [set ${T}::nwell_overhang]
    set nb [set ${T}::nwell_bottom]
    set ie [set ${T}::implant_edge]
    paint nwell [expr {-$ov}] $nb [expr {$width + $ov}] $h
    if {$kind eq "welltap"} {
        tap_implants [set ${T}::tap_rail_band]
    } else {
        property MASKHINTS_NSDM 0 0 [iu $width] [iu $ie]
        property MASKHINTS_PSDM 0 [iu $ie] [iu $width] [iu $h]
    }
    if {$kind eq "core"} {
        # bulk pins: VPB on the nwell, VNB on the p-substrate (pwell) under the nfets
        pin VPB nwell 0 $nb $width $h inout power
        paint pwell 0 0 $width [expr {$nb - 340}]
        pin VNB pwell 0 0 $width [expr {$nb - 340}] inout ground
    }
}

# A vertical li1 strap X0..X0+W from Y0 to Y1
proc ::iffy::lay::li {x0 y0 x1 y1} { paint locali $x0 $y0 $x1 $y1 }

# Finish: write .mag, GDS and LEF into the build tree.
proc ::iffy::lay::finish {builddir} {
    variable cell
    select top cell
    foreach d {mag gds lef} { file mkdir $builddir/$d }
    # save from inside mag/ so the cell keeps its bare name in every view
    set here [pwd]
    cd $builddir/mag
    save $cell
    gds write ../gds/$cell.gds
    lef write ../lef/$cell.lef
    cd $here
    signal_pins_on_pin_layer $builddir/lef/$cell.lef
}

# Magic writes a port with every shape of its net; a signal pin is the
# template's pin layer alone (li1), so the rest of its net inside the cell
# (dfrtp_1's RESET_B joins its two gates on met1) goes to the obstructions,
# where a router must keep clear of it as of any other wire.
proc ::iffy::lay::signal_pins_on_pin_layer {file} {
    set f [open $file]; set lines [split [read $f] \n]; close $f
    set out {}; set moved {}
    set pin ""; set signal 0; set keep 1; set layer ""; set buf {}
    foreach line $lines {
        if {[regexp {^\s*PIN\s+(\S+)} $line -> pin]} { set signal 0; set buf [list $line]; continue }
        if {$pin ne ""} {
            if {[regexp {^\s*USE\s+SIGNAL} $line]} { set signal 1 }
            if {[regexp {^\s*LAYER\s+(\S+)\s*;} $line -> layer]} {
                set keep [expr {!$signal || $layer eq $::iffy::tpl::pin_layer}]
                if {$keep} { lappend buf $line }
                continue
            }
            if {[regexp {^\s*RECT\s} $line] && !$keep} { dict lappend moved $layer $line; continue }
            if {[regexp {^\s*END\s+(\S+)} $line -> name] && $name eq $pin} {
                lappend buf $line; lappend out {*}$buf; set pin ""; set keep 1; continue
            }
            lappend buf $line
            continue
        }
        if {[regexp {^\s*OBS\s*$} $line]} {
            lappend out $line
            dict for {l rects} $moved { lappend out "      LAYER $l ;" {*}$rects }
            set moved {}
            continue
        }
        if {[dict size $moved] && [regexp {^END\s} $line]} {
            lappend out "  OBS"
            dict for {l rects} $moved { lappend out "      LAYER $l ;" {*}$rects }
            lappend out "  END"
            set moved {}
        }
        lappend out $line
    }
    set f [open $file w]; puts -nonewline $f [join $out \n]; close $f
}

# erase LAYER X0 Y0 X1 Y1 (nm); used by the planted-fault cases
proc ::iffy::lay::erase {layer x0 y0 x1 y1} {
    box_nm $x0 $y0 $x1 $y1
    magic::erase $layer
}
