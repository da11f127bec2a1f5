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

# A sequence of the catalog's cells in which every ordered pair (a, b),
# a == b included, stands side by side once: an Euler circuit of the complete
# directed graph with loops (Hierholzer, deterministic).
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

# The abutment array: four rows sharing rails (N, FS, FN, S from the bottom),
# each holding every ordered pair of cells side by side, closed by a tap at
# each end. Returns {rows {{orient cells} ...} build <Magic Tcl>} so the
# caller can also check the rows' tap pitch.
proc ::iffy::drc::array_layout {top} {
    set cells [::iffy::catalog::names]
    set tap [lindex [::iffy::catalog::of_kind tap] 0]
    set seq [all_pairs $cells]
    set rows {}
    set i 0
    foreach orient {N FS FN S} {
        # start the closed circuit at a different cell in each row, so other
        # cells meet across the shared rails (still every pair in every row)
        set cyc [lrange $seq 0 end-1]
        set s [concat [lrange $cyc $i end] [lrange $cyc 0 $i]]
        set full {}
        foreach c [concat $tap $s $tap] { lappend full [::iffy::catalog::full $c] }
        lappend rows [list $orient $full]
        incr i
    }
    set build "::iffy::asm::new_top [list $top]\n"
    set y 0
    foreach r $rows {
        append build "::iffy::asm::row [list [lindex $r 1]] $y [lindex $r 0]\n"
        incr y $::iffy::tpl::height
    }
    return [list rows $rows build $build]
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
