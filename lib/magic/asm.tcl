# Magic-side assembly: place built cells into a test layout, count DRC errors
# in both rule sets, extract. Sourced by every Magic job (::iffy::kit::magic).
# Lengths in nm, as in the template.

namespace eval ::iffy::asm {}

# Cell width (nm) from the boundary the cell source set.
proc ::iffy::asm::width {cell} {
    # a cell copied into the run folder (planted faults) before the build tree
    set f [file join $::iffy_build mag $cell.mag]
    if {[file exists $cell.mag]} { set f $cell.mag }
    set f [open $f]
    set text [read $f]; close $f
    # lambda (10 nm) units unless the file says "magscale 1 2" (5 nm)
    if {![regexp {FIXED_BBOX 0 0 (\d+) (\d+)} $text -> w h]} { error "$cell has no FIXED_BBOX" }
    set num 1; set den 1
    regexp {\nmagscale (\d+) (\d+)} $text -> num den
    return [expr {$w * 10 * $num / $den}]
}

proc ::iffy::asm::new_top {name} {
    load $name -force
    units internal
    snap internal
    select top cell
    catch {delete}
}

# Place CELL with its boundary's lower-left at (x, y) nm. ORIENT follows DEF:
# N as drawn, FS mirrored about the x axis (a flipped row), FN mirrored in x.
proc ::iffy::asm::place {cell x y {orient N}} {
    set h $::iffy::tpl::height
    set w [width $cell]
    box values 0 0 0 0
    switch -- $orient {
        N  { getcell $cell child 0 0 parent [expr {$x / 5}] [expr {$y / 5}] }
        FS { getcell $cell v child 0 0 parent [expr {$x / 5}] [expr {($y + $h) / 5}] }
        FN { getcell $cell h child 0 0 parent [expr {($x + $w) / 5}] [expr {$y / 5}] }
        S  { getcell $cell 180 child 0 0 parent [expr {($x + $w) / 5}] [expr {($y + $h) / 5}] }
        default { error "orientation $orient not handled" }
    }
}

# Place cells (full names) left to right from x=0 in a row at y, abutted,
# each in ORIENT or in its own ({CELL ORIENT}). Returns the row's width in nm.
proc ::iffy::asm::row {cells {y 0} {orient N}} {
    set x 0
    foreach item $cells {
        lassign $item c o
        place $c $x $y [expr {$o eq {} ? $orient : $o}]
        incr x [width $c]
    }
    return $x
}

# Run one DRC style over the whole top cell: drc check, drc catchup, and
# drc count total. Returns {count N rules {rule boxes ...}}.
proc ::iffy::asm::drc_style {style} {
    drc style $style
    select top cell
    drc check
    drc catchup
    drc count total                ;# prints, for the log
    set n [drc listall count total]
    if {[llength $n] > 1} { set n [lindex $n end] }
    set rules {}
    foreach {why boxes} [drc listall why] {
        set tag $why
        regexp {\(([^()]+)\)\s*$} $why -> tag
        dict incr rules $tag [llength $boxes]
    }
    return [list count $n rules $rules]
}

# Both rule sets, always: fast first, then full. Result line for the caller.
proc ::iffy::asm::drc_both {} {
    set fast [drc_style drc(fast)]
    set full [drc_style drc(full)]
    set r [list fast [dict get $fast count] full [dict get $full count] \
               fast_rules [dict get $fast rules] full_rules [dict get $full rules]]
    puts "IFFY-RESULT $r"
    drc style drc(fast)
    return $r
}

# Extract the loaded top cell to OUT (SPICE). With caps (default) the netlist
# carries every coupling capacitance (cthresh 0), which is what both LVS and
# simulation read.
proc ::iffy::asm::extract_netlist {out {caps 1}} {
    select top cell
    extract path [file dirname $out]
    extract all
    ext2spice lvs
    if {$caps} { ext2spice cthresh 0 }
    ext2spice -p [file dirname $out] -o $out
    puts "IFFY-RESULT [list netlist $out]"
}

# Port labels VGND/VPWR on the met1 rails of the top cell over x0..x1 (nm),
# so an extracted assembly has its supplies as named ports.
proc ::iffy::asm::label_rails {x0 x1 {y 0}} {
    set hr [expr {$::iffy::tpl::rail_width / 2}]
    set top [expr {$y + $::iffy::tpl::height}]
    # a label attaches to the top cell's own paint: repeat the rail metal there
    ::iffy::lay::paint metal1 $x0 [expr {$y - $hr}] $x1 [expr {$y + $hr}]
    ::iffy::lay::paint metal1 $x0 [expr {$top - $hr}] $x1 [expr {$top + $hr}]
    ::iffy::lay::pin VGND metal1 $x0 [expr {$y - $hr}] $x1 [expr {$y + $hr}] inout ground
    ::iffy::lay::pin VPWR metal1 $x0 [expr {$top - $hr}] $x1 [expr {$top + $hr}] inout power
}

# Write the loaded top cell and everything under it as one GDS.
proc ::iffy::asm::write_gds {file} {
    select top cell
    # no hierarchical interaction processing: Magic would otherwise add
    # shapes in the parent where subcells' generated layers (NPC, implants)
    # meet, mending in this GDS what the flow's merge (each cell's own GDS
    # placed as it is) leaves open; the assembly is checked as the flow
    # builds a block
    cif *hier write disable
    cif *array write disable
    gds write $file
    puts "IFFY-RESULT [list gds $file]"
}

# In the loaded copy of built cell CELL (a full name), the li1 pin labels A
# and B exchange names (a planted fault). The labels' rectangles come from
# the built cell's .mag, in its own units; each label is found by its own
# rectangle, so a renamed one is never renamed again.
proc ::iffy::asm::swap_labels {cell a b} {
    set f [open [file join $::iffy_build mag $cell.mag]]
    set mag [read $f]
    close $f
    foreach p [list $a $b] {
        if {![regexp "\nflabel locali (-?\\d+) (-?\\d+) (-?\\d+) (-?\\d+) \[^\n\]* $p\n" $mag -> x0 y0 x1 y1]} {
            error "no li1 label $p in $cell.mag"
        }
        set rect($p) [list $x0 $y0 $x1 $y1]
    }
    foreach {p to} [list $a $b $b $a] {
        box values {*}$rect($p)
        select clear
        select area label
        setlabel text $to
    }
    select clear
}

# A copy of built cell SRC saved as DST in the current (run) folder, loaded
# for editing; the build tree is never touched.
proc ::iffy::asm::copy_cell {src dst} {
    load $src
    save $dst
    load $dst
    units internal
    snap internal
}

# A copy of SRC named DST with the Magic Tcl in SCRIPT (a file, drawing in nm
# through ::iffy::lay) applied and saved in the run folder.
proc ::iffy::asm::edited_copy {src dst script} {
    copy_cell $src $dst
    namespace eval ::iffy::lay [list source $script]
    select top cell
    save $dst
}

# A tap-pitch test row: a tap at x=0, CELLS abutted after it, and a second
# tap with its left edge at XR (nm, any 5 nm step). A gap left between the
# last cell and that tap is bridged with the row's nwell and met1 rails only,
# so the latch-up rules are the only ones the gap can change.
proc ::iffy::asm::tap_row {top tap cells xr} {
    new_top $top
    place $tap 0 0
    set x [width $tap]
    foreach c $cells { place $c $x 0; incr x [width $c] }
    if {$xr < $x} { error "right tap at $xr overlaps the cells (they end at $x)" }
    if {$xr > $x} {
        set h $::iffy::tpl::height
        set hr [expr {$::iffy::tpl::rail_width / 2}]
        ::iffy::lay::paint nwell $x $::iffy::tpl::nwell_bottom $xr $h
        ::iffy::lay::paint metal1 $x [expr {-$hr}] $xr $hr
        ::iffy::lay::paint metal1 $x [expr {$h - $hr}] $xr [expr {$h + $hr}]
    }
    place $tap $xr 0
}
