# Stage 85: the routed 64-stage dfrtp_1 chain for clock-to-Q. `tclsh iffy.tcl
# struct chain -stages 64 -cell dfrtp_1` places and routes it with OpenROAD on
# the project's platform and signs it off; the cases every structure shares
# are in tests/structure.tcl, the chain's own below.
source [file join [file dirname [info script]] structure.tcl]

namespace eval ::iffy::test::chain {
    variable n 64
    variable cell dfrtp_1
}

proc ::iffy::test::chain::signoff {} {
    variable n; variable cell
    return [::iffy::route::last_signoff chain $n $cell]
}

# The chain's Q nets in the sign-off netlist
proc ::iffy::test::chain::q_nets {s} {
    set x [::iffy::struct::read_netlist [dict get $s netlist]]
    return [dict get [::iffy::chain::trace [dict get $x [dict get $s run top] insts] $::iffy::test::chain::cell] qnets]
}

::iffy::test::structure::cases chain chain $::iffy::test::chain::n $::iffy::test::chain::cell ::iffy::test::chain::q_nets

case chain_extraction_holds_the_chain {
    # the extraction of the layout holds the chain the routed netlist holds:
    # every stage, each D on a tie, every RESET_B on reset_b, buffered out
    set s [::iffy::test::chain::signoff]
    set x [::iffy::struct::read_netlist [dict get $s netlist]]
    set t [::iffy::chain::trace [dict get $x [dict get $s run top] insts] $::iffy::test::chain::cell]
    assert {[dict get $t stages] == $::iffy::test::chain::n} "extracted chain has [dict get $t stages] stages"
    assert {[dict get $t why] eq {}} "extracted chain: [join [dict get $t why] {; }]"
}

case chain_reset_to_last_q {
    # the RESET_B-to-last-Q delay, predicted from the clear arc (clock high)
    # and simulated: printed beside the chain delay, both measured
    foreach corner $::iffy::tpl::ci_corners {
        set r [dict get [::iffy::test::chain::signoff] figures $corner reset]
        puts [format "    %s: Liberty %.1f ps, ngspice %.1f ps" $corner [expr {[dict get $r predicted] * 1e12}] \
                  [expr {[dict get $r simulated] * 1e12}]]
        foreach k {predicted simulated} {
            assert {[string is double -strict [dict get $r $k]] && [dict get $r $k] > 0} "$corner reset_b to last Q $k: [dict get $r $k]"
        }
    }
}

case chain_fault_d_reset_swapped {
    # one stage's D and RESET_B swapped in a copy of the routed netlist: LVS
    # of the same extraction against it fails, and so does the chain's trace
    set s [::iffy::test::chain::signoff]
    set stage stage_[expr {$::iffy::test::chain::n / 2}]
    set f [::iffy::struct::fault_pins_swapped [dict get $s run] chain [dict get $s netlist] \
                $::iffy::test::chain::n $::iffy::test::chain::cell $stage D RESET_B]
    puts "    $stage D <-> RESET_B: lvs [expr {[dict get $f lvs match] ? {match} : {mismatch}}] ([dict get $f lvs verdict]); trace: [dict get $f topology why]"
    assert {[dict get $f swapped] == 2} "both the CDL and the Verilog copy swapped ([dict get $f swapped])"
    assert {![dict get $f lvs match]} "netgen fails on the swapped netlist: [dict get $f lvs verdict]"
    assert {![dict get $f topology ok]} "the chain's trace fails on the swapped netlist"
}

# --- a routed block of every cell ---------------------------------------------------
# The blocks CI routes, each's cells read from its final netlist and DEF
proc ::iffy::test::chain::blocks {} {
    set out {}
    foreach {kind n cell} [list ro $::iffy::test::ring::n $::iffy::test::ring::cell chain $::iffy::test::chain::n $::iffy::test::chain::cell] {
        set run [dict get [::iffy::route::last_signoff $kind $n $cell] run]
        dict set out [::iffy::route::design_name $kind $n $cell] [list v [dict get $run v] def [dict get $run def]]
    }
    return $out
}

case every_cell_block {
    # The mission asks for one routed block that uses every cell: while none
    # does, UNMET.md holds its row naming what each block lacks, exactly.
    # Planted: the ring's final netlist with its buf_2 instance taken out,
    # and its DEF with its taps taken out (each then lacks that cell too);
    # a block holding every cell, with the row still there.
    set unmet [::iffy::kit::read_file [file join [::iffy::kit::root] UNMET.md]]
    set files [::iffy::test::chain::blocks]
    set blocks {}
    dict for {name f} $files {
        set used [::iffy::struct::cells_used [dict get $f v] [dict get $f def]]
        puts "    $name: [::iffy::struct::cells_line $used]"
        dict set blocks $name $used
    }
    set p [::iffy::struct::every_cell_problems $blocks $unmet]
    assert {![llength $p]} [join $p "; "]
    set dir [::iffy::kit::rundir every_cell_planted]
    set ring [lindex [dict keys $files] 0]
    set buf [::iffy::catalog::full buf_2]
    set tap [::iffy::catalog::full [lindex [::iffy::catalog::of_kind tap] 0]]
    set v [file join $dir no_buf.v]
    ::iffy::kit::write_file $v [regsub -all "\n\\s*$buf\\s+\\S+\\s*\\(\[^;\]*\\);" [::iffy::kit::read_file [dict get $files $ring v]] ""]
    set def [file join $dir no_tap.def]
    ::iffy::kit::write_file $def [regsub -all -line "^\\s*-\\s+\\S+\\s+$tap\\s.*;\$" [::iffy::kit::read_file [dict get $files $ring def]] ""]
    foreach {what vf df gone} [list "buf_2 out of the netlist" $v [dict get $files $ring def] buf_2 \
                                   "the taps out of the DEF" [dict get $files $ring v] $def [lindex [::iffy::catalog::of_kind tap] 0]] {
        set used [::iffy::struct::cells_used $vf $df]
        assert {![dict exists $used $gone]} "$what: the block no longer holds $gone: [::iffy::struct::cells_line $used]"
        set p [::iffy::struct::every_cell_problems [dict replace $blocks $ring $used] $unmet]
        puts "    $what: $p"
        assert {[llength $p] == 1 && [string match "*states*the blocks hold*$gone*" [lindex $p 0]]} "$what: the row no longer agrees: $p"
    }
    set all {}
    foreach c [::iffy::catalog::names] { dict set all $c {netlist 1 def 1} }
    set p [::iffy::struct::every_cell_problems [dict replace $blocks every $all] $unmet]
    assert {[llength $p] == 1 && [string match "every uses every cell, yet UNMET.md has the row*" [lindex $p 0]]} "a block of every cell drops the row: $p"
    assert {![llength [::iffy::struct::every_cell_problems [dict create every $all] [string map [list "| $::iffy::struct::every_cell_row |" "| gone |"] $unmet]]]} "and without the row it passes"
}
