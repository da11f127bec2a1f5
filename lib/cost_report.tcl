# reports/char_cost.md: what characterization spends, per cell, corner and
# kind of run, from the records the last `char` of each CI corner left
# beside its Liberty in build/lib (::iffy::char::cost_record), and what the
# full core's nine flip-flops would cost at that rate. CI characterizes both
# corners, writes the report again and holds every transient count to the
# committed one; the seconds are the machine's, shown and not compared.
namespace eval ::iffy::report::cost {
    # The mission's flip-flops (its first release and its full core) by the
    # asynchronous pins the kit's names give them: dfrt*/dfrtn reset,
    # dfst*/dfsbp set, dfbb* both, dfxtp none. Every one has D and CLK.
    variable flops {
        dfrtp_1 {RESET_B} dfstp_1 {SET_B} dfbbp_1 {SET_B RESET_B}
        dfxtp_1 {} dfrtn_1 {RESET_B} dfrtp_2 {RESET_B}
        dfstp_2 {SET_B} dfbbn_1 {SET_B RESET_B} dfsbp_1 {SET_B}
    }
    # the flop whose measured runs the projection scales
    variable measured dfrtp_1
}

proc ::iffy::report::cost::path {} { return [file join [::iffy::kit::root] reports char_cost.md] }

# The cost record of CORNER's last characterization (at its own temperature)
proc ::iffy::report::cost::record {corner} {
    set f [::iffy::char::cost_path $corner [::iffy::tpl::corner $corner temp]]
    if {![file exists $f]} {
        error "no characterization cost for $corner ($f): run tclsh iffy.tcl char all -corner $corner first"
    }
    return [::iffy::kit::read_file $f]
}

# The measured flop's cost in record R, kind by kind: {kind {runs .. points
# .. cpu .. wall ..}}
proc ::iffy::report::cost::rates {R} {
    variable measured
    if {![dict exists $R cost $measured]} { error "the record holds no $measured: characterize it with the others" }
    return [dict get $R cost $measured]
}

# The runs a flop with asynchronous pins ASYNC costs, kind by kind, at the
# measured flop's rates RATES: {kind {runs N seconds S}}. Its tables are the
# measured flop's, its constraint searches cost what the measured flop's of
# the same kind cost per point, an asynchronous pin adds its own two arcs
# (the clear or preset at each CLK level), recovery, removal and pulse
# width, and every input its capacitance. The input edges' shapes are the
# session's, paid once.
proc ::iffy::report::cost::flop_runs {async rates} {
    set n [llength $async]
    set out {}
    foreach {kind pattern points} [list \
            clock-to-Q clock-to-Q 81 \
            "asynchronous arcs" clear [expr {81 * $n}] \
            "clock power" "clock power" 9 \
            "setup and hold" {constraint [sh][eo]*} 100 \
            "recovery and removal" {constraint re*} [expr {50 * $n}] \
            "pulse widths" {pulse width *} [expr {5 * (2 + $n)}] \
            leakage leakage [expr {$n == 0 ? 8 : ($n == 1 ? 12 : 20)}] \
            "pin capacitance" "pin capacitance" [expr {2 * (2 + $n)}]] {
        # the measured kinds this one is made of: transients per point and
        # seconds per transient
        set runs 0; set pts 0; set cpu 0.0
        dict for {k c} $rates {
            if {![string match $pattern $k]} continue
            incr runs [dict get $c runs]; incr pts [dict get $c points]; set cpu [expr {$cpu + [dict get $c cpu]}]
        }
        if {!$pts || !$runs} { error "the measured flop has no runs of '$pattern'" }
        set r [expr {double($runs) / $pts * $points}]
        dict set out $kind [dict create runs [expr {round($r)}] seconds [expr {$r * $cpu / $runs}]]
    }
    return $out
}

proc ::iffy::report::cost::text {} {
    variable flops; variable measured
    set corners $::iffy::tpl::ci_corners
    set s "# Characterization cost\n\n"
    append s "What one ngspice session per corner spends on each kind of run, written by `tclsh iffy.tcl report cost`\n"
    append s "from the cost the last `char` of each CI corner left beside its Liberty (build/lib). CI characterizes both\n"
    append s "corners, writes this again and holds every transient and point count to this file; the seconds are the\n"
    append s "machine's (ngspice's own CPU seconds and the wall clock), shown and not compared.\n"
    set R {}
    foreach c $corners { dict set R $c [record $c] }
    foreach c $corners {
        set r [dict get $R $c]
        append s "\n## $c ([dict get $r temp] C): [format %.1f [dict get $r seconds]] s wall, [format %.1f [dict get $r cpu]] s ngspice, one session on one thread\n\n"
        append s "| cell | kind | transients | points | transients per point | ngspice s | wall s |\n|---|---|---|---|---|---|---|\n"
        dict for {cell kinds} [dict get $r cost] {
            dict for {kind k} $kinds {
                append s [format "| %s | %s | %d | %d | %.2f | %.1f | %.1f |\n" $cell $kind [dict get $k runs] [dict get $k points] \
                    [expr {double([dict get $k runs]) / max(1, [dict get $k points])}] [dict get $k cpu] [dict get $k wall]]
            }
        }
    }
    # the projection
    append s "\n## The full core's nine flip-flops, projected\n\n"
    append s "Each flop's runs, kind by kind, at what $measured's cost per point and per transient in the sessions above:\n"
    append s "its asynchronous pins add their arcs, recovery, removal, pulse width, leakage states and capacitance\n"
    append s "(`lib/cost_report.tcl`). The two corners run side by side, one core each.\n\n"
    append s "| flip-flop | asynchronous pins | transients |[join [lmap c $corners {string cat " $c s |"}] ""]\n|---|---|---|[join [lmap c $corners {string cat "---|"}] ""]\n"
    set tot {}
    set runs_all 0
    dict for {f async} $flops {
        set row ""
        set runs 0
        foreach c $corners {
            set fr [flop_runs $async [rates [dict get $R $c]]]
            set sec 0.0; set runs 0
            dict for {k v} $fr { set sec [expr {$sec + [dict get $v seconds]}]; incr runs [dict get $v runs] }
            dict set tot $c [expr {([dict exists $tot $c] ? [dict get $tot $c] : 0.0) + $sec}]
            append row [format " %.0f |" $sec]
        }
        incr runs_all $runs
        append s "| $f | [expr {[llength $async] ? [join $async {, }] : {none}}] | $runs |$row\n"
    }
    # plus what the session spends beyond the flops' own runs (the logic
    # cells, the input edges), as measured
    set extra {}
    foreach c $corners {
        set r [dict get $R $c]
        set own 0.0
        dict for {k v} [rates $r] { if {$k ne "input edges"} { set own [expr {$own + [dict get $v cpu]}] } }
        dict set extra $c [expr {[dict get $r seconds] - $own}]
    }
    append s "| all nine | | $runs_all |[join [lmap c $corners {format " %.0f |" [dict get $tot $c]}] ""]\n\n"
    set wall [tcl::mathfunc::max {*}[lmap c $corners {expr {[dict get $tot $c] + [dict get $extra $c]}}]]
    append s [format "With the rest of each session (logic cells, input edges: %s), the two corners side by side on 2 cores take about %.0f s (%.1f min).\n" \
        [join [lmap c $corners {format "%s %.0f s" $c [dict get $extra $c]}] ", "] $wall [expr {$wall / 60.0}]]
    return $s
}

# The counts of a report TEXT: {cell|kind|corner {runs R points P}} and the
# projection's transients per flop, for comparing a regenerated report
proc ::iffy::report::cost::counts {text} {
    set out {}
    foreach {heading f} [::iffy::kit::md_rows $text] {
        if {![string is integer -strict [lindex $f 2]]} continue
        if {[string match "The full core*" $heading]} {
            dict set out "projection|[lindex $f 0]" [lindex $f 2]
        } elseif {[regexp {^(\S+) \(} $heading -> corner] && [llength $f] == 7} {
            dict set out "[lindex $f 0]|[lindex $f 1]|$corner" [list runs [lindex $f 2] points [lindex $f 3]]
        }
    }
    return $out
}

proc ::iffy::report::cost::write {out} {
    ::iffy::kit::write_file $out [text]
}
