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

# A sequence of NODES (cells, or cells in an orientation) in which every
# ordered pair (a, b), a == b included, stands side by side once: an Euler
# circuit of the complete directed graph with loops (Hierholzer,
# deterministic).
proc ::iffy::drc::all_pairs {cells} {
    set out {}
    foreach a $cells { dict set out $a $cells }
    set stack [list [lindex $cells 0]]
    set path {}
    while {[llength $stack]} {
        set v [lindex $stack end]
        set nexts [dict get $out $v]
        if {[llength $nexts]} {
            dict set out $v [lrange $nexts 1 end]
            lappend stack [lindex $nexts 0]
        } else {
            lappend path $v
            set stack [lrange $stack 0 end-1]
        }
    }
    return [lreverse $path]
}

# The abutment array: four rows sharing rails, alternately of the N kind
# (each cell as drawn, N, and, where the template's LEF symmetry lets a
# placer mirror it in x, FN) and of the FS kind (FS, and S where mirrored),
# mixed as such a placer fills a row (the flow's detail placement runs
# optimize_mirroring). Each row holds every ordered pair of (cell,
# orientation) of its kind side by side, closed by a tap at each end;
# the second row of each kind starts its circuit half way round, so other
# cells meet across the shared rails. SYMMETRY (LEF's X, Y) stands in for
# the template's. Returns {rows {{KIND {{CELL ORIENT} ...}} ...} build
# <Magic Tcl>} (CELL a full name).
proc ::iffy::drc::array_layout {top {symmetry {}}} {
    if {$symmetry eq {}} { set symmetry $::iffy::tpl::lef_symmetry }
    set tap [::iffy::catalog::full [lindex [::iffy::catalog::of_kind tap] 0]]
    set rows {}
    foreach {kind half} {N 0 FS 0 N 1 FS 1} {
        set orients [orientations $kind $symmetry]
        set nodes {}
        foreach c [::iffy::catalog::names] { foreach o $orients { lappend nodes [list [::iffy::catalog::full $c] $o] } }
        # a closed circuit: rotate it to start where this row starts
        set cyc [lrange [all_pairs $nodes] 0 end-1]
        set i [expr {$half * [llength $cyc] / 2}]
        set s [concat [lrange $cyc $i end] [lrange $cyc 0 $i]]
        lappend rows [list $kind [tapped $s [list $tap $kind]]]
    }
    set build "::iffy::asm::new_top [list $top]\n"
    set y 0
    foreach r $rows {
        append build "::iffy::asm::row [list [lindex $r 1]] $y [lindex $r 0]\n"
        incr y $::iffy::tpl::height
    }
    return [list rows $rows build $build]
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

# SEQ ({CELL ORIENT} ..., full names) as a row that holds its wells: TAP
# ({CELL ORIENT}) at each end and wherever the next cell would stand past
# the derived tap pitch; each pair a tap so parts is placed again at the
# row's end, followed by a tap, so every pair of SEQ still abuts.
proc ::iffy::drc::tapped {seq tap} {
    set pitch [::iffy::tpl::max_tap_pitch_sites]
    set site $::iffy::tpl::site
    set w [expr {[::iffy::catalog::width [string range [lindex $tap 0] [string length $::iffy::tpl::prefix] end]] / $site}]
    set out [list $tap]; set run $w; set parted {}
    foreach item $seq {
        set c [string range [lindex $item 0] [string length $::iffy::tpl::prefix] end]
        set cw [expr {[::iffy::catalog::width $c] / $site}]
        if {[lindex $item 0] eq [lindex $tap 0]} {
            set run 0
        } elseif {$run + $cw > $pitch} {
            lappend parted [list [lindex $out end] $item]
            lappend out $tap
            set run $w
        }
        lappend out $item
        incr run $cw
    }
    if {[lindex $out end] ne $tap} { lappend out $tap }
    foreach p $parted { lappend out {*}$p $tap }
    return $out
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
