# Magic DRC, always in both rule sets. drc(fast) is Magic's default and leaves
# out nwell.4, licon.16, LU.2 and LU.3; a zero from it alone proves nothing
# about taps, so every call here runs drc(fast) and drc(full) and reports both.
namespace eval ::iffy::drc {}

# Run Magic on a layout that BUILD (Magic Tcl, using ::iffy::asm) assembles
# into the loaded top cell; return {fast N full M fast_rules .. full_rules ..}.
proc ::iffy::drc::run {job build} {
    set dir [::iffy::kit::rundir $job]
    set res [::iffy::kit::magic $dir "$build\n::iffy::asm::drc_both"]
    return [lindex $res end]
}

# A cell as it is used: between two tap cells (a lone cell has no taps, and
# full DRC rightly reports nwell.4, LU.2 and LU.3 on it).
proc ::iffy::drc::cell {name} {
    ::iffy::catalog::require_built $name
    ::iffy::catalog::require_built [lindex [::iffy::catalog::of_kind tap] 0]
    return [run drc_$name [cell_build $name]]
}

proc ::iffy::drc::line {r} {
    return "fast [dict get $r fast]  full [dict get $r full]"
}

# What the two totals count, and the rules behind them. The totals are
# Magic's `drc count total`: error tiles on its DRC plane, where the areas of
# every rule that fired are merged. Per rule, `drc listall why` lists error
# boxes, which overlap one another and other rules' boxes, so their sum is
# not the total and is printed as what it is.
proc ::iffy::drc::rule_lines {r} {
    set out {}
    foreach style {fast full} {
        set parts {}
        dict for {rule n} [dict get $r ${style}_rules] { lappend parts "$rule $n" }
        if {[llength $parts]} { lappend out "$style rules (error boxes, overlapping): [join $parts {, }]" }
    }
    if {[llength $out]} {
        lappend out "(the totals are Magic's 'drc count total': error tiles with every rule's areas merged, not the sum of the boxes)"
    }
    return $out
}

proc ::iffy::drc::clean {r} {
    return [expr {[dict get $r fast] == 0 && [dict get $r full] == 0}]
}

# Rules (e.g. nwell.4, LU.3) that fired in one style
proc ::iffy::drc::rules {r style} {
    return [dict keys [dict get $r ${style}_rules]]
}

# The abutment array: four rows sharing rails, alternately of the N kind
# (each cell as drawn, N, and, where the template's LEF symmetry lets a
# placer mirror it in x, FN) and of the FS kind (FS, and S where mirrored).
# The rows are built together so that they all break at common x positions,
# the corners. With the n nodes (cell, orientation) of a row's kind in
# catalog order, at corner s = i n + j (0 .. n^2-1) row r has node
# (i + r) mod n on its left and node (j + r) mod n on its right. Over the
# corners every row so holds each ordered pair of nodes side by side, and
# across every shared rail each node stands diagonal to each, both ways
# (lower left with upper right, upper left with lower right), taps
# included, while the cells facing each other across the rail at a corner
# always differ: a cell diagonal to its own kind has other cells beside it,
# never a third of its kind that would merge their shapes. Between two
# corners each row holds its right node of the one and left node of the
# next, padded with fill to the widest row's width plus one site; a pad's
# fill becomes a tap wherever the next cell would pass the derived pitch,
# and every row starts and ends with a tap. SYMMETRY (LEF's X, Y) stands in
# for the template's. Returns {rows {{KIND {{CELL ORIENT} ...}} ...} build
# <Magic Tcl>} (CELL a full name).
proc ::iffy::drc::array_layout {top {symmetry {}}} {
    if {$symmetry eq {}} { set symmetry $::iffy::tpl::lef_symmetry }
    set tap [::iffy::catalog::full [lindex [::iffy::catalog::of_kind tap] 0]]
    set fill [::iffy::catalog::full [lindex [::iffy::catalog::of_kind fill] 0]]
    set kinds {N FS N FS}
    foreach kind [lsort -unique $kinds] {
        set nodes($kind) {}
        foreach c [::iffy::catalog::names] {
            foreach o [orientations $kind $symmetry] { lappend nodes($kind) [list [::iffy::catalog::full $c] $o] }
        }
    }
    set n [llength $nodes(N)]
    set corners [expr {$n * $n}]
    # the cells between corner s-1 and corner s, per row: {right-of-(s-1) left-of-s}
    set segs {}
    for {set s 0} {$s <= $corners} {incr s} {
        set seg {}
        foreach kind $kinds r {0 1 2 3} {
            if {$s == 0} {
                set right [list $tap $kind]
            } else {
                set right [lindex $nodes($kind) [expr {(($s - 1) % $n + $r) % $n}]]
            }
            if {$s == $corners} {
                set left [list $tap $kind]
            } else {
                set left [lindex $nodes($kind) [expr {(($s / $n) + $r) % $n}]]
            }
            lappend seg [list $right $left]
        }
        lappend segs $seg
    }
    set rowseq {{} {} {} {}}
    foreach seg $segs {
        set widest 0
        foreach pair $seg {
            set w 0
            foreach item $pair { incr w [sites [lindex $item 0]] }
            set widest [expr {max($widest, $w)}]
        }
        foreach pair $seg kind $kinds r {0 1 2 3} {
            lassign $pair right left
            set pad [expr {$widest + 1 - [sites [lindex $right 0]] - [sites [lindex $left 0]]}]
            set row [lindex $rowseq $r]
            lappend row $right
            for {set i 0} {$i < $pad / [sites $fill]} {incr i} { lappend row [list $fill $kind pad] }
            lappend row $left
            lset rowseq $r $row
        }
    }
    set rows {}
    foreach kind $kinds seq $rowseq { lappend rows [list $kind [tap_pads $seq [list $tap $kind]]] }
    set build "::iffy::asm::new_top [list $top]\n"
    set y 0
    foreach r $rows {
        append build "::iffy::asm::row [list [lindex $r 1]] $y [lindex $r 0]\n"
        incr y $::iffy::tpl::height
    }
    return [list rows $rows build $build]
}

# Width of a full-named cell in sites
proc ::iffy::drc::sites {full} {
    set c [string range $full [string length $::iffy::tpl::prefix] end]
    return [expr {[::iffy::catalog::width $c] / $::iffy::tpl::site}]
}

# SEQ ({CELL ORIENT ?pad?} ..., full names) as a row that holds its wells:
# walking from its first tap, wherever the next cell would stand past the
# derived tap pitch, the last pad fill since the last tap becomes TAP
# ({CELL ORIENT}); the pad marks are dropped.
proc ::iffy::drc::tap_pads {seq tap} {
    set pitch [::iffy::tpl::max_tap_pitch_sites]
    set tapc [lindex $tap 0]
    set run 0; set lastpad -1
    for {set i 0} {$i < [llength $seq]} {incr i} {
        lassign [lindex $seq $i] c o role
        set cw [sites $c]
        if {$c eq $tapc} {
            set run 0; set lastpad -1
        } elseif {$run + $cw > $pitch} {
            if {$lastpad < 0} { error "no pad between taps to hold one before $c" }
            set padc [lindex $seq $lastpad 0]
            if {[sites $padc] != [sites $tapc]} { error "$tapc does not fit a pad of $padc" }
            lset seq $lastpad [list $tapc $o]
            set run 0
            foreach item [lrange $seq $lastpad [expr {$i - 1}]] { incr run [sites [lindex $item 0]] }
            set lastpad -1
            if {$run + $cw > $pitch} { error "$c stands past the tap pitch even after the last pad" }
        }
        if {$role eq "pad"} { set lastpad $i }
        incr run $cw
    }
    return [lmap item $seq { lrange $item 0 1 }]
}

# The orientations a placer may give a cell in a row of KIND (N or FS)
# under LEF SYMMETRY (the template's by default): the row's own, and its
# mirror in x where the cells allow it (Y).
proc ::iffy::drc::orientations {kind {symmetry {}}} {
    if {$symmetry eq {}} { set symmetry $::iffy::tpl::lef_symmetry }
    set o [list $kind]
    if {"Y" in $symmetry} { lappend o [dict get {N FN FS S} $kind] }
    return $o
}

proc ::iffy::drc::array {} {
    set a [array_layout abutment_array]
    return [run drc_array [dict get $a build]]
}

# GDS of an assembly (for the kit's KLayout deck): BUILD as for run.
proc ::iffy::drc::assembly_gds {job build} {
    set dir [::iffy::kit::rundir $job]
    set gds [file join $dir $job.gds]
    ::iffy::kit::magic $dir "$build\n::iffy::asm::write_gds [list $gds]"
    return $gds
}

# Magic Tcl that assembles CELL (a full name) between two tap cells (TAP, a
# full name, defaults to the library's tap).
proc ::iffy::drc::between_taps {top cell {tap {}}} {
    if {$tap eq {}} { set tap [::iffy::catalog::full [lindex [::iffy::catalog::of_kind tap] 0]] }
    return "::iffy::asm::new_top $top\n::iffy::asm::row [list [list $tap $cell $tap]]"
}

proc ::iffy::drc::cell_build {name} {
    return [between_taps drc_$name [::iffy::catalog::full $name]]
}
