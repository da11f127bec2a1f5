# The cells of the library: what each one is, in the words Liberty and
# Verilog need. Geometry lives in cells/<name>.tcl, the circuit in
# cells/<name>.spice; this file says only what the cell computes.
#   kind logic : function per output (Liberty syntax); characterized, LVS'd
#   kind seq   : a flip-flop: function per output over its ff group's state
#                variables, the ff group (Liberty's ff: state variables,
#                clocked_on, next_state, clear), and which input is the clock
#   kind tie   : constant outputs (function 1 or 0 per output), no inputs:
#                transistors and signal pins (LVS'd, its leakage in Liberty)
#                but no timing arc
#   kind tap   : well tap;   kind fill : filler
namespace eval ::iffy::catalog {
    variable cells {
        inv_2         {kind logic inputs A outputs Y function {Y {!A}}}
        buf_2         {kind logic inputs A outputs X function {X {A}}}
        conb_1        {kind tie inputs {} outputs {HI LO} function {HI 1 LO 0}}
        dfrtp_1       {kind seq inputs {CLK D RESET_B} outputs Q function {Q IQ}
                       ff {state {IQ IQ_N} clocked_on CLK next_state D clear !RESET_B}}
        tapvpwrvgnd_1 {kind tap}
        fill_1        {kind fill}
    }
}

proc ::iffy::catalog::names {} { variable cells; return [dict keys $cells] }

proc ::iffy::catalog::logic {} {
    variable cells
    set out {}
    dict for {n d} $cells { if {[dict get $d kind] eq "logic"} { lappend out $n } }
    return $out
}

# The kinds with transistors and signal pins (combinational, sequential,
# tie): every device, pin and LVS check takes these
namespace eval ::iffy::catalog { variable active_kinds {logic seq tie} }
proc ::iffy::catalog::active {} {
    variable cells; variable active_kinds
    set out {}
    dict for {n d} $cells { if {[dict get $d kind] in $active_kinds} { lappend out $n } }
    return $out
}
proc ::iffy::catalog::is_active {name} {
    variable active_kinds
    return [expr {[get $name kind] in $active_kinds}]
}

# The first tie output whose function is VALUE (1 or 0), as the flow names
# a tie: "<full cell name> <pin>"
proc ::iffy::catalog::tie_port {value} {
    foreach c [of_kind tie] {
        dict for {o fn} [get $c function] { if {$fn eq $value} { return "[full $c] $o" } }
    }
    error "the catalog has no tie output of $value"
}

proc ::iffy::catalog::of_kind {kind} {
    variable cells
    set out {}
    dict for {n d} $cells { if {[dict get $d kind] eq $kind} { lappend out $n } }
    return $out
}

proc ::iffy::catalog::get {name {key {}}} {
    variable cells
    if {![dict exists $cells $name]} {
        error "unknown cell '$name' (known: [join [names] {, }])" {} IFFY_USAGE
    }
    if {$key eq {}} { return [dict get $cells $name] }
    return [dict get $cells $name $key]
}

# The library's port order for cell NAME, which every netlist view holds
# (the schematic's .subckt line; the Verilog module its signals alone; the
# layout its signals, after the rails Magic numbers first): the inputs
# and outputs as listed here, then the supplies, the kit's VGND VNB VPB VPWR
# (a tap or fill cell: its rails VGND VPWR). A tool that wires a subcircuit
# by position reads this order.
proc ::iffy::catalog::ports {name} {
    if {![is_active $name]} { return {VGND VPWR} }
    return [concat [signals $name] {VGND VNB VPB VPWR}]
}
proc ::iffy::catalog::signals {name} {
    if {![is_active $name]} { return {} }
    return [concat [get $name inputs] [get $name outputs]]
}

# full view name of a short cell name
proc ::iffy::catalog::full {name} { return ${::iffy::tpl::prefix}$name }

# Drawn width (nm) of a built cell, from the boundary in its .mag
proc ::iffy::catalog::width {name} {
    set f [file join [::iffy::kit::build] mag [full $name].mag]
    if {![file exists $f]} { error "cell $name is not built (make cells)" }
    return [mag_width [::iffy::kit::read_file $f]]
}

# Why the built cell NAME cannot be signed off, or "" when it can. A cell
# drawn without the kit (Magic's "minimum" tech) is an empty box whose DRC
# counts 0: every sign-off step asks this first, so an empty or foreign
# build fails instead of passing. Each kind must hold what makes it that
# kind: a logic cell its n and p transistors, a tap both tap contacts, every
# cell its met1 rails.
namespace eval ::iffy::catalog {
    variable must_hold {
        logic {metal1 nmos pmos}
        seq   {metal1 nmos pmos}
        tie   {metal1 nmos pmos}
        tap   {metal1 nsubdiffcont psubdiffcont}
        fill  {metal1}
    }
}
proc ::iffy::catalog::built_problem {name} {
    variable must_hold
    set kind [get $name kind]
    set f [file join [::iffy::kit::build] mag [full $name].mag]
    if {![file exists $f]} { return "$name is not built (make cells)" }
    set text [::iffy::kit::read_file $f]
    if {![regexp {\ntech (\S+)} $text -> tech] || $tech ne $::iffy::tpl::kit} {
        return "$name was built in tech '[expr {[info exists tech] ? $tech : {?}}]', not $::iffy::tpl::kit (built without the kit? run make cells)"
    }
    set layers [regexp -all -inline {<< (\S+) >>} $text]
    set missing {}
    foreach l [dict get $must_hold $kind] {
        if {"<< $l >>" ni $layers} { lappend missing $l }
    }
    if {[llength $missing]} { return "$name ($kind) holds no [join $missing {, }]: not a $kind cell" }
    return ""
}

# Raise (as a failed check, IFFY_CHECK) when NAME's build cannot be signed off
proc ::iffy::catalog::require_built {name} {
    set p [built_problem $name]
    if {$p ne ""} { return -code error -errorcode IFFY_CHECK $p }
}

# Magic writes a .mag in lambda (10 nm) unless the cell needs finer, when
# it says "magscale 1 2" (5 nm units). nm per unit of a .mag's text:
proc ::iffy::catalog::mag_unit {text} {
    set num 1; set den 1
    regexp {\nmagscale (\d+) (\d+)} $text -> num den
    return [expr {10.0 * $num / $den}]
}

proc ::iffy::catalog::mag_width {text} {
    if {![regexp {FIXED_BBOX 0 0 (\d+) (\d+)} $text -> w h]} { error "no FIXED_BBOX" }
    return [expr {round($w * [mag_unit $text])}]
}
