# The cases every routed structure shares (tests/80_ring.tcl, 85_chain.tcl),
# as the sign-off is one (lib/struct.tcl): `tclsh iffy.tcl struct KIND` places,
# routes and signs the structure off; each case below reads one of its
# measured figures, then the planted faults run on copies of its results.
# A structure's own cases (its netlist, its faults) stay in its file.

namespace eval ::iffy::test::structure {
    variable flat   ;# KIND -> a flat extraction of the routed GDS, made once
}

proc ::iffy::test::structure::signoff {kind n cell} {
    return [::iffy::route::last_signoff $kind $n $cell]
}

# A flat extraction of the routed GDS in a Magic run of its own
proc ::iffy::test::structure::flat {kind n cell} {
    variable flat
    if {![info exists flat($kind)]} {
        set s [signoff $kind $n $cell]
        set flat($kind) [::iffy::struct::extract_flat [dict get $s run top]_flatref [dict get $s run gds] [dict get $s run top]]
    }
    return $flat($kind)
}

proc ::iffy::test::structure::caps {kind n cell netlist} {
    set s [signoff $kind $n $cell]
    return [::iffy::struct::caps_vs_flat $netlist [dict get $s run top] [flat $kind $n $cell]]
}

# What is wrong with UNMET.md's TEXT about structure KIND's 2% target, its
# sign-off FIGURES ({CORNER {error R ..}}) at hand: the row present while the
# target is met, absent while missed, or stating errors other than those
# measured (to 0.1%). A list of problems, empty when it agrees.
proc ::iffy::test::structure::unmet_problems {kind figures text} {
    set t [::iffy::struct::target_met $figures]
    set row [::iffy::struct::target_row $kind]
    set line [lsearch -inline -glob [split $text \n] "| $row |*"]
    if {[dict get $t met]} {
        return [expr {$line eq "" ? {} : [list "the target is met ([dict get $t text]) and UNMET.md has its row"]}]
    }
    if {$line eq ""} { return [list "the target is missed ([dict get $t text]) and UNMET.md has no row '$row'"] }
    set out {}
    set measured [lindex [split $line |] 3]
    dict for {c d} $figures {
        if {![regexp "(\[-+\]\[0-9.\]+)% $c" $measured -> pct]} { lappend out "UNMET.md states no $c error: $measured"; continue }
        if {abs($pct - [dict get $d error] * 100) > 0.1} { lappend out "UNMET.md states $pct% at $c, measured [format %+.2f [expr {[dict get $d error] * 100}]]%" }
    }
    return $out
}

# Declare the shared cases of the N-stage structure KIND of CELL, each named
# PREFIX_...; NETS is a command prefix that, given the sign-off, names the
# structure's own nets in its netlist (the ring's loop, the chain's Qs).
proc ::iffy::test::structure::cases {prefix kind n cell nets} {
    set args [list $kind $n $cell]

    case ${prefix}_route_and_signoff [list apply {{kind n cell} {
        # the run folder is made afresh, so a stale result cannot pass for this one
        file delete -force [::iffy::route::signoff_file $kind $n $cell]
        lassign [::iffy::test::cli struct $kind -stages $n -cell $cell] rc out
        foreach line [split $out \n] { puts "    $line" }
        assert {[file exists [::iffy::route::signoff_file $kind $n $cell]]} "struct $kind wrote its figures (exit $rc)"
        assert {$rc == 0} "struct $kind exits 0 only when every check passes (exit $rc)"
    }} {*}$args]

    case ${prefix}_netlist_keeps_its_stages [list apply {{kind n cell} {
        set l [dict get [::iffy::test::structure::signoff $kind $n $cell] topology]
        assert {[dict get $l ok] && [dict get $l stages] == $n} "routed netlist: [dict get $l stages] stages, [dict get $l why]"
    }} {*}$args]

    case ${prefix}_rows_tapped_at_pitch [list apply {{kind n cell} {
        set r [dict get [::iffy::test::structure::signoff $kind $n $cell] rows]
        assert {[dict get $r rows] >= 2} "the block has [dict get $r rows] rows"
        # each row longer than one pitch holds two taps, so the pitch is checked
        assert {[tcl::mathfunc::min {*}[dict get $r taps_per_row]] >= 2} "taps per row: [dict get $r taps_per_row]"
        assert {[dict get $r violations] eq {}} "row check: [dict get $r violations]"
    }} {*}$args]

    case ${prefix}_magic_drc_fast_and_full [list apply {{kind n cell} {
        set r [dict get [::iffy::test::structure::signoff $kind $n $cell] drc]
        puts "    with taps: [::iffy::drc::line $r]"
        assert {[::iffy::drc::clean $r]} "[::iffy::drc::line $r] [dict get $r fast_rules] [dict get $r full_rules]"
    }} {*}$args]

    case ${prefix}_klayout_deck [list apply {{kind n cell} {
        set k [dict get [::iffy::test::structure::signoff $kind $n $cell] klayout]
        assert {[dict get $k pins_copied] > 0} "the router's pins were copied to the drawn layer"
        assert {[dict get $k total] == 0} "KLayout deck: [dict get $k total] [dict get $k rules]"
    }} {*}$args]

    case ${prefix}_lvs_unique_match [list apply {{kind n cell} {
        set v [dict get [::iffy::test::structure::signoff $kind $n $cell] lvs]
        assert {[dict get $v match]} "[dict get $v verdict] (see [dict get $v report])"
    }} {*}$args]

    # --- capacitance per net: the sign-off netlist against a flat extraction ---
    case ${prefix}_caps_match_flat_extraction [list apply {{kind n cell nets} {
        set s [::iffy::test::structure::signoff $kind $n $cell]
        set top [dict get $s run top]
        set c [::iffy::test::structure::caps $kind $n $cell [dict get $s netlist]]
        set raw [::iffy::test::structure::caps $kind $n $cell [::iffy::struct::hier_netlist [file dirname [dict get $s netlist]] $top]]
        set rows [lmap r [lsort -real -decreasing -index 0 [lmap r [dict get $c nets] {
            list [expr {[string is double -strict [lindex $r 3]] ? abs([lindex $r 3]) : 1e9}] $r
        }]] { lindex $r 1 }]
        puts [format "    %d nets; the ten furthest from the flat extraction:" [llength $rows]]
        puts [format "    %-26s %9s %9s %8s   %s" net "sign-off" flat diff "(Magic hierarchical alone)"]
        foreach r [lrange $rows 0 9] {
            lassign $r net h f rel
            set old [lsearch -inline -index 0 [dict get $raw nets] $net]
            puts [format "    %-26s %6.4f fF %6.4f fF %+7.3f%%   %6.4f fF %+6.2f%%" $net [expr {$h * 1e15}] [expr {$f * 1e15}] \
                      [expr {$rel * 100}] [expr {[lindex $old 1] * 1e15}] [expr {[lindex $old 3] * 100}]]
        }
        # the comparison covers the block: every net of the structure, the output, the supplies
        set compared [lmap r [dict get $c nets] { lindex $r 0 }]
        foreach net [concat [{*}$nets $s] out VPWR VGND] {
            assert {$net in $compared} "net $net compared"
        }
        assert {[dict get $c ok]} "sign-off netlist vs flat extraction: [::iffy::struct::caps_why $c]"
    }} {*}$args $nets]

    case ${prefix}_caps_cells_as_characterized [list apply {{kind n cell} {
        # each cell's subcircuit in the sign-off netlist is the cell as
        # characterization extracts it, so the prediction's Liberty tables hold
        # exactly the capacitance the top level leaves out
        set s [::iffy::test::structure::signoff $kind $n $cell]
        set r [::iffy::struct::cells_as_characterized [dict get $s run top]_cells [dict get $s netlist] [dict get $s run top]]
        assert {[dict size $r] >= 2} "the block's cells: [dict keys $r]"
        dict for {c v} $r {
            puts "    $c: [expr {[dict get $v same] ? {same devices and capacitors as alone} : [dict get $v why]}]"
            assert {[dict get $v same]} "$c in the sign-off netlist vs alone: [dict get $v why]"
        }
    }} {*}$args]

    case ${prefix}_caps_fault_hierarchical_netlist [list apply {{kind n cell} {
        # Magic's hierarchical netlist as ext2spice writes it: the via and tap
        # cells' capacitance is missing
        set s [::iffy::test::structure::signoff $kind $n $cell]
        set c [::iffy::test::structure::caps $kind $n $cell [::iffy::struct::hier_netlist [file dirname [dict get $s netlist]] [dict get $s run top]]]
        puts [format "    hierarchical netlist alone: worst net %.1f%% off" [expr {[dict get $c worst] * 100}]]
        assert {![dict get $c ok]} "the comparison catches the hierarchical netlist's missing capacitance"
    }} {*}$args]

    case ${prefix}_caps_fault_one_net_short [list apply {{kind n cell nets} {
        # one of the structure's nets changed in a copy: cut by 2% and by
        # 1.1%, or raised by 1.1% (just past the 1% limit on either side),
        # the comparison fails; cut or raised by 0.9% it passes
        set s [::iffy::test::structure::signoff $kind $n $cell]
        set top [dict get $s run top]
        set net [lindex [{*}$nets $s] 0]
        set dir [::iffy::kit::rundir ${top}_capfault]
        foreach {frac want} {0.02 0 0.011 0 0.009 1 -0.011 0 -0.009 1} {
            set copy [file join $dir [format "%s_short_%.4f.spice" $top $frac]]
            ::iffy::struct::cap_dropped [dict get $s netlist] $top $net $frac VGND $copy
            set c [::iffy::test::structure::caps $kind $n $cell $copy]
            set row [lsearch -inline -index 0 [dict get $c nets] $net]
            puts [format "    %s changed by %+.2f%%: %+.3f%% vs flat -> %s" $net [expr {-$frac * 100}] \
                      [expr {[lindex $row 3] * 100}] [expr {[dict get $c ok] ? "pass" : "fail"}]]
            assert {[dict get $c ok] == $want} "$net changed by [expr {-$frac * 100}]%: ok [dict get $c ok], expected $want"
        }
    }} {*}$args $nets]

    # --- the figure: Liberty against ngspice on the extraction -----------------
    foreach corner $::iffy::tpl::ci_corners {
        case ${prefix}_figure_$corner [list apply {{kind n cell corner} {
            set p [dict get [::iffy::test::structure::signoff $kind $n $cell] figures $corner]
            set pred [dict get $p predicted]; set sim [dict get $p simulated]
            puts [format "    %s %s: Liberty %.1f ps, ngspice %.1f ps (%+.2f%%)" [dict get $p figure] $corner \
                      [expr {$pred * 1e12}] [expr {$sim * 1e12}] [expr {[dict get $p error] * 100}]]
            assert {[::iffy::struct::figure_ok $pred $sim]} \
                "predicted vs simulated [dict get $p figure] at $corner within [expr {$::iffy::struct::tolerance * 100}]%"
        }} {*}$args $corner]
    }

    case ${prefix}_figure_gate [list apply {{kind n cell} {
        # the gate itself, on planted predictions around the real simulated
        # figures: just past the mission's 5% either way fails, just inside passes
        set s [::iffy::test::structure::signoff $kind $n $cell]
        foreach corner $::iffy::tpl::ci_corners {
            set sim [dict get $s figures $corner simulated]
            foreach {k want} {1.051 0 0.949 0 1.049 1 0.951 1} {
                set got [::iffy::struct::figure_ok [expr {$sim * $k}] $sim]
                puts [format "    %s: predicted = simulated %.1f ps x %.3f -> %s" $corner [expr {$sim * 1e12}] $k \
                          [expr {$got ? "pass" : "fail"}]]
                assert {$got == $want} "$corner x $k: figure_ok $got, expected $want"
            }
        }
    }} {*}$args]

    case ${prefix}_figure_target [list apply {{kind n cell} {
        # the spec's 2% target: UNMET.md holds the structure's row exactly
        # while the sign-off finds it missed, the errors it states those
        # measured (to 0.1%); planted copies of UNMET.md that disagree fail;
        # on planted predictions around the real figures just past 2%
        # either way misses, just inside meets
        set s [::iffy::test::structure::signoff $kind $n $cell]
        set figs [dict get $s figures]
        set t [::iffy::struct::target_met $figs]
        set row [::iffy::struct::target_row $kind]
        set unmet [::iffy::kit::read_file [file join [::iffy::kit::root] UNMET.md]]
        set p [::iffy::test::structure::unmet_problems $kind $figs $unmet]
        puts "    within [expr {$::iffy::struct::target * 100}]%: [expr {[dict get $t met] ? "met" : "missed"}] ([dict get $t text])"
        assert {$p eq {}} [join $p "; "]
        set lines [split $unmet \n]
        set at [lsearch -glob $lines "| $row |*"]
        if {$at >= 0} {
            set planted [list "the row taken out" [join [lreplace $lines $at $at] \n]]
            foreach {c d} $figs {
                set e [format %+.1f [expr {[dict get $d error] * 100 + ([dict get $d error] < 0 ? -0.2 : 0.2)}]]
                set l [regsub "\[-+\]\[0-9.\]+% $c" [lindex $lines $at] "$e% $c"]
                lappend planted "its $c error stated as $e%" [join [lreplace $lines $at $at $l] \n]
            }
        } else {
            set planted [list "a row for a target met" "$unmet| $row | planted | +0.0% tt |\n"]
        }
        foreach {why text} $planted {
            set q [::iffy::test::structure::unmet_problems $kind $figs $text]
            puts "    UNMET.md with $why: [join $q {; }]"
            assert {$q ne {}} "UNMET.md with $why is caught"
        }
        foreach corner $::iffy::tpl::ci_corners {
            set sim [dict get $figs $corner simulated]
            foreach {k want} {1.021 0 0.979 0 1.019 1 0.981 1} {
                assert {[::iffy::struct::figure_ok [expr {$sim * $k}] $sim $::iffy::struct::target] == $want} "$corner x $k: within the target [expr {$want ? "" : "not "}]"
            }
        }
    }} {*}$args]

    # --- planted faults ---------------------------------------------------------
    case ${prefix}_fault_taps_removed [list apply {{kind n cell} {
        set s [::iffy::test::structure::signoff $kind $n $cell]
        set f [::iffy::struct::fault_no_taps [dict get $s run]]
        set with [dict get $s drc]; set without [dict get $f drc]
        puts "    with taps:    [::iffy::drc::line $with]"
        puts "    without taps: [::iffy::drc::line $without]  [dict get $without full_rules]"
        set ntaps 0
        foreach t [dict get $s rows taps_per_row] { incr ntaps $t }
        assert {[dict get $f swapped] == $ntaps} "all $ntaps taps taken out ([dict get $f swapped])"
        assert {[dict get $without fast] == 0} "fast DRC stays 0 without taps: [dict get $without fast_rules]"
        set rules [::iffy::drc::rules $without full]
        assert {"nwell.4" in $rules && ("LU.2" in $rules || "LU.3" in $rules)} "full DRC reports nwell.4 and LU.2/LU.3: $rules"
        set net [::iffy::kit::read_file [dict get $f netlist]]
        assert {[regexp {VSUBS|\mw_[-0-9n_]+#|/VPB\M|/VNB\M} $net]} "the extraction invents bulk nodes"
        assert {![dict get $f lvs match]} "netgen fails without taps: [dict get $f lvs verdict]"
    }} {*}$args]

    case ${prefix}_fault_tap_past_pitch [list apply {{kind n cell} {
        set s [::iffy::test::structure::signoff $kind $n $cell]
        set f [::iffy::struct::fault_tap_moved [dict get $s run]]
        puts "    moved [dict get $f inst] by [dict get $f moved] site(s): [dict get $f violations]"
        assert {[llength [dict get $f violations]] == 1} "one violation reported: [dict get $f violations]"
        assert {[string match "*[expr {[::iffy::tpl::max_tap_pitch_sites] + 1}].0 sites apart*" [dict get $f violations]]} \
            "as taps one site past the pitch: [dict get $f violations]"
    }} {*}$args]
}
