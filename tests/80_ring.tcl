# Stage 80: the routed ring oscillator. `tclsh iffy.tcl struct ro -stages 5
# -cell inv_2` places and routes it with OpenROAD on the project's platform
# and signs it off; the cases every structure shares are in
# tests/structure.tcl, the ring's own below.
source [file join [file dirname [info script]] structure.tcl]

namespace eval ::iffy::test::ring {
    variable n 5
    variable cell inv_2
}

proc ::iffy::test::ring::signoff {} {
    variable n; variable cell
    return [::iffy::route::last_signoff ro $n $cell]
}

# The loop's nets in the sign-off netlist
proc ::iffy::test::ring::loop_nets {s} {
    set x [::iffy::struct::read_netlist [dict get $s netlist]]
    return [dict get [::iffy::ring::loop [dict get $x [dict get $s run top] insts] $::iffy::test::ring::cell] nets]
}

::iffy::test::structure::cases ring ro $::iffy::test::ring::n $::iffy::test::ring::cell ::iffy::test::ring::loop_nets

case ring_extraction_closes_the_loop {
    # the extraction of the layout closes the loop the routed netlist holds
    set s [::iffy::test::ring::signoff]
    set x [::iffy::struct::read_netlist [dict get $s netlist]]
    set e [::iffy::ring::loop [dict get $x [dict get $s run top] insts] $::iffy::test::ring::cell]
    assert {[dict get $e stages] == $::iffy::test::ring::n} "extracted loop has [dict get $e stages] stages"
}

case ring_slew_iteration_settled {
    # the predicted period is the loop's steady state: the slews carried
    # round it no longer change the period
    foreach corner $::iffy::tpl::ci_corners {
        set p [dict get [::iffy::test::ring::signoff] figures $corner]
        assert {[dict get $p change] < 1e-3 * [dict get $p predicted]} "$corner: last iteration changed the period by [dict get $p change] s"
    }
}
