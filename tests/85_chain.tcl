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
