# Stage 80: the routed ring oscillator. `tclsh iffy.tcl struct ro -stages 5
# -cell inv_2` places and routes it with OpenROAD on the project's platform
# and signs it off; each check below reads one of its measured figures, then
# the planted faults run on copies of its results.

namespace eval ::iffy::test::ring {
    variable n 5
    variable cell inv_2
}

proc ::iffy::test::ring::signoff {} {
    variable n; variable cell
    return [::iffy::route::last_signoff $n $cell]
}

case ring_route_and_signoff {
    set n $::iffy::test::ring::n; set cell $::iffy::test::ring::cell
    # the run folder is made afresh, so a stale result cannot pass for this one
    file delete -force [::iffy::route::signoff_file $n $cell]
    lassign [::iffy::test::cli struct ro -stages $n -cell $cell] rc out
    foreach line [split $out \n] { puts "    $line" }
    assert {[file exists [::iffy::route::signoff_file $n $cell]]} "struct ro wrote its figures (exit $rc)"
    assert {$rc == 0} "struct ro exits 0 only when every check passes (exit $rc)"
}

case ring_loop_keeps_its_stages {
    set s [::iffy::test::ring::signoff]
    set l [dict get $s loop]
    assert {[dict get $l ok] && [dict get $l stages] == $::iffy::test::ring::n} \
        "routed netlist: [dict get $l stages] stages, [dict get $l why]"
    # and the extraction of the layout closes the same loop
    set x [::iffy::ring::read_netlist [dict get $s netlist]]
    set top [dict get $s run top]
    set e [::iffy::ring::loop [dict get $x $top insts] $::iffy::test::ring::cell]
    assert {[dict get $e stages] == $::iffy::test::ring::n} "extracted loop has [dict get $e stages] stages"
}

case ring_rows_tapped_at_pitch {
    set s [::iffy::test::ring::signoff]
    set r [dict get $s rows]
    assert {[dict get $r rows] >= 2} "the block has [dict get $r rows] rows"
    # each row longer than one pitch holds two taps, so the pitch is checked
    assert {[tcl::mathfunc::min {*}[dict get $r taps_per_row]] >= 2} "taps per row: [dict get $r taps_per_row]"
    assert {[dict get $r violations] eq {}} "row check: [dict get $r violations]"
}

case ring_magic_drc_fast_and_full {
    set r [dict get [::iffy::test::ring::signoff] drc]
    puts "    ring with taps: [::iffy::drc::line $r]"
    assert {[::iffy::drc::clean $r]} "[::iffy::drc::line $r] [dict get $r fast_rules] [dict get $r full_rules]"
}

case ring_klayout_deck {
    set k [dict get [::iffy::test::ring::signoff] klayout]
    assert {[dict get $k pins_copied] > 0} "the router's pins were copied to the drawn layer"
    assert {[dict get $k total] == 0} "KLayout deck: [dict get $k total] [dict get $k rules]"
}

case ring_lvs_unique_match {
    set v [dict get [::iffy::test::ring::signoff] lvs]
    assert {[dict get $v match]} "[dict get $v verdict] (see [dict get $v report])"
}

# --- capacitance per net: the sign-off netlist against a flat extraction -------
# A flat extraction of the routed GDS in a Magic run of its own, made once
proc ::iffy::test::ring::flat {} {
    variable flat
    if {![info exists flat]} {
        set s [signoff]
        set flat [::iffy::ring::extract_flat [dict get $s run top]_flatref [dict get $s run gds] [dict get $s run top]]
    }
    return $flat
}

# The loop's nets in the sign-off netlist
proc ::iffy::test::ring::loop_nets {} {
    variable cell
    set s [signoff]
    set x [::iffy::ring::read_netlist [dict get $s netlist]]
    return [dict get [::iffy::ring::loop [dict get $x [dict get $s run top] insts] $cell] nets]
}

proc ::iffy::test::ring::caps {netlist} {
    set s [signoff]
    return [::iffy::ring::caps_vs_flat $netlist [dict get $s run top] [flat]]
}

case ring_caps_match_flat_extraction {
    set s [::iffy::test::ring::signoff]
    set c [::iffy::test::ring::caps [dict get $s netlist]]
    set raw [::iffy::test::ring::caps [::iffy::ring::hier_netlist [file dirname [dict get $s netlist]] [dict get $s run top]]]
    puts [format "    %-26s %9s %9s %8s   %s" net "sign-off" flat diff "(Magic hierarchical alone)"]
    foreach r [dict get $c nets] {
        lassign $r n h f rel
        set old [lsearch -inline -index 0 [dict get $raw nets] $n]
        puts [format "    %-26s %6.4f fF %6.4f fF %+7.3f%%   %6.4f fF %+6.2f%%" $n [expr {$h * 1e15}] [expr {$f * 1e15}] \
                  [expr {$rel * 100}] [expr {[lindex $old 1] * 1e15}] [expr {[lindex $old 3] * 100}]]
    }
    # the comparison covers the block: every loop net, the output, the supplies
    set nets [lmap r [dict get $c nets] { lindex $r 0 }]
    foreach n [concat [::iffy::test::ring::loop_nets] out VPWR VGND] {
        assert {$n in $nets} "net $n compared ($nets)"
    }
    assert {[dict get $c ok]} "sign-off netlist vs flat extraction: [::iffy::ring::caps_why $c]"
}

case ring_caps_cells_as_characterized {
    # each cell's subcircuit in the sign-off netlist is the cell as
    # characterization extracts it, so the prediction's Liberty tables hold
    # exactly the capacitance the top level leaves out
    set s [::iffy::test::ring::signoff]
    set r [::iffy::ring::cells_as_characterized [dict get $s run top]_cells [dict get $s netlist] [dict get $s run top]]
    assert {[dict size $r] >= 2} "the ring's cells: [dict keys $r]"
    dict for {cell v} $r {
        puts "    $cell: [expr {[dict get $v same] ? {same devices and capacitors as alone} : [dict get $v why]}]"
        assert {[dict get $v same]} "$cell in the sign-off netlist vs alone: [dict get $v why]"
    }
}

case ring_caps_fault_hierarchical_netlist {
    # Magic's hierarchical netlist as ext2spice writes it (what signed off
    # before): the via and tap cells' capacitance is missing
    set s [::iffy::test::ring::signoff]
    set c [::iffy::test::ring::caps [::iffy::ring::hier_netlist [file dirname [dict get $s netlist]] [dict get $s run top]]]
    puts [format "    hierarchical netlist alone: worst net %.1f%% off" [expr {[dict get $c worst] * 100}]]
    assert {![dict get $c ok]} "the comparison catches the hierarchical netlist's missing capacitance"
}

case ring_caps_fault_one_net_short {
    # one loop net's capacitance changed in a copy: cut by 2% and by 1.1%,
    # or raised by 1.1% (just past the 1% limit on either side), the
    # comparison fails; cut or raised by 0.9% it passes
    set s [::iffy::test::ring::signoff]
    set top [dict get $s run top]
    set net [lindex [::iffy::test::ring::loop_nets] 0]
    set dir [::iffy::kit::rundir ${top}_capfault]
    foreach {frac want} {0.02 0 0.011 0 0.009 1 -0.011 0 -0.009 1} {
        set copy [file join $dir [format "%s_short_%.4f.spice" $top $frac]]
        ::iffy::ring::cap_dropped [dict get $s netlist] $top $net $frac VGND $copy
        set c [::iffy::test::ring::caps $copy]
        set row [lsearch -inline -index 0 [dict get $c nets] $net]
        puts [format "    %s changed by %+.2f%%: %+.3f%% vs flat -> %s" $net [expr {-$frac * 100}] \
                  [expr {[lindex $row 3] * 100}] [expr {[dict get $c ok] ? "pass" : "fail"}]]
        assert {[dict get $c ok] == $want} "$net changed by [expr {-$frac * 100}]%: ok [dict get $c ok], expected $want"
    }
}

foreach corner $::iffy::tpl::ci_corners {
    case ring_period_$corner [list apply {{corner} {
        set p [dict get [::iffy::test::ring::signoff] periods $corner]
        set pred [dict get $p predicted]; set sim [dict get $p simulated]
        puts [format "    %s: Liberty %.1f ps, ngspice %.1f ps (%+.2f%%)" $corner \
                  [expr {$pred * 1e12}] [expr {$sim * 1e12}] [expr {[dict get $p error] * 100}]]
        assert {[dict get $p change] < 1e-3 * $pred} "slew iteration settled"
        assert {[::iffy::ring::period_ok $pred $sim]} \
            "predicted vs simulated period at $corner within [expr {$::iffy::ring::tolerance * 100}]%"
    }} $corner]
}

case ring_period_gate {
    # the gate itself, on planted predictions around the real simulated
    # periods: just past the mission's 5% either way fails, just inside passes
    set s [::iffy::test::ring::signoff]
    foreach corner $::iffy::tpl::ci_corners {
        set sim [dict get $s periods $corner simulated]
        foreach {k want} {1.051 0 0.949 0 1.049 1 0.951 1} {
            set got [::iffy::ring::period_ok [expr {$sim * $k}] $sim]
            puts [format "    %s: predicted = simulated %.1f ps x %.3f -> %s" $corner [expr {$sim * 1e12}] $k \
                      [expr {$got ? "pass" : "fail"}]]
            assert {$got == $want} "$corner x $k: period_ok $got, expected $want"
        }
    }
}

case ring_fault_taps_removed {
    set s [::iffy::test::ring::signoff]
    set f [::iffy::ring::fault_no_taps [dict get $s run]]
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
}

case ring_fault_tap_past_pitch {
    set s [::iffy::test::ring::signoff]
    set f [::iffy::ring::fault_tap_moved [dict get $s run]]
    puts "    moved [dict get $f inst] by [dict get $f moved] site(s): [dict get $f violations]"
    assert {[llength [dict get $f violations]] == 1} "one violation reported: [dict get $f violations]"
    assert {[string match "*[expr {[::iffy::tpl::max_tap_pitch_sites] + 1}].0 sites apart*" [dict get $f violations]]} \
        "as taps one site past the pitch: [dict get $f violations]"
}
