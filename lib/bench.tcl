# The bench: an independent check of every Liberty entry against ngspice.
# Nothing here comes from characterization (lib/char.tcl): the deck text,
# the model route, the input drive, the measurements, the function evaluator
# and the table interpolation are the bench's own. What it shares with the
# library is what any user shares with it: the sign-off extraction
# (::iffy::lvs::extract, Magic with parasitic caps), the catalog (which cells
# exist, their pins and functions) and the corners of the template.
#
# Per corner, one deck (SPICE text, `.meas` statements, one `.tran`) holds
#   - for every arc of every logic cell, POINTS copies of the cell, each with
#     its own supply source (its energy is the DUT's alone), its output
#     loaded by a capacitor of known value, its input driven by a real gate:
#     a PWL source into a chain of our own extracted inv_2 whose last stage
#     drives the pin, with extra capacitance on that net to make slow edges
#     (the driver strengths). Side inputs of a multi-input cell sit at
#     values that sensitize the arc, found by the bench's own evaluation of
#     the catalog function;
#   - for every input state of every logic cell, a static copy with its own
#     supply: its leakage and its output level. A tie cell (no inputs, no
#     arc) has its one state's static copy and nothing else.
# Each switching copy sees one rising and one falling input edge. The slew
# that actually arrives at the pin (20-80%) is measured in the deck, and each
# Liberty figure is looked up at that slew and the known load from the
# COMMITTED Liberty file by the bench's own bilinear interpolation. The pins'
# capacitances come from a second deck per corner, of their own definition
# (cap_deck).
namespace eval ::iffy::bench {
    # Driver chain: stages of DRIVER from the PWL source to the DUT pin,
    # every stage's output net loaded by one of DRIVE_CAPS (pF), the last on
    # top of the pin itself. Five strengths: no extra load (the fastest edge
    # an inv_2 makes), a few fanouts, a heavy net, and two slow nets that
    # carry the pin's slew into the tables' outer rows (to about 1.07 ns
    # rising and 0.72 falling at tt, 1.36 and 1.06 at ss, under the last
    # index, 1.5 ns, at both corners). A net that slow is a weaker gate's
    # (inv_2 reaches 0.45 ns at its max_capacitance), and such a gate is fed
    # by a slow edge too: the first stage's load makes the last stage's input
    # as slow as its output, so the edge has a chain's shape. A gate
    # overloaded from a fast input makes another shape, one no chain makes:
    # at 0.33 pF on the last stage alone the bench read inv_2's fall at
    # (1.22 ns, 0.0013 pF) 10.6% under the table; with both stages loaded
    # the worst of these points is 6.4% (1.5 ps, under the 2 ps floor) at
    # (1.07 ns, 0.0013 pF).
    variable driver inv_2
    variable driver_stages 2
    variable drive_caps {0 0.03 0.1 0.2 0.28}
    # Output loads (pF): capacitors, off the table's grid points, spread over
    # it to its last interval (0.064..0.12 pF, the largest a pin may carry:
    # max_capacitance).
    variable loads {0.0013 0.011 0.05 0.1}
    # Pin capacitance depends on the edge (the Miller charge that arrives
    # before the pin's 50% point grows with its slew: inv_2's A took 4.6 fF
    # at 0.03 ns and 5.4 fF at 0.75 ns), so the Liberty scalar means one
    # condition. This library's: slew 0.15 ns at the pin, 0.008 pF on the
    # output (README, "Characterization"); the capacitance deck below
    # (cap_deck) measures it there. CAP_DRIVES put four more points of each
    # arc around that slew at that load, for the tables.
    variable cap_condition {slew 0.15 load 0.008}
    variable cap_drives {0.02 0.04 0.07 0.1}
    # The source edge into the chain, the edge times and each edge's window
    # (ns). Every window must see the DUT output settle at a rail: checked.
    variable source_ramp 0.05
    variable t_edge 0.3
    variable window 5.0
    # Time step. The extracted cells switch in ~10 ps, and ngspice's default
    # charge tolerance (chgtol 1e-14 C) is about the whole charge of such a
    # node, so its step control never refines an edge: the step is just the
    # maximum step, and with a 5 ps cap the fastest 20-80% transitions came
    # out 7% long against a fixed 1 ps run (10 ps: 26%). With chgtol 1e-18 the
    # truncation-error control places the steps on the edges: against a fixed
    # 1 ps step (itself within 0.8% of 2 ps) this deck's slews, delays,
    # transitions and supply charges agree within 0.3%, 0.14%, 2.5% (0.55 ps
    # on a 22 ps edge) and 0.4%, at an eighth of the cost.
    variable tstep 5p
    variable tmax 50p
    variable options {reltol=3e-4 chgtol=1e-18}
    variable settle_frac 0.02
    # Cells per deck: one deck per corner today (the model load, ~6 s, is
    # most of a deck's cost); more cells split into decks of this many.
    variable cells_per_deck 8

    # THE tolerances, one per kind of Liberty entry (kind_of below maps the
    # entries): a Liberty figure LIB passes against the simulated SIM when
    # |LIB - SIM| <= max(rel x |SIM|, abs), in the unit given (the Liberty's
    # own); kinds marked exact must be equal. The worst errors quoted are the
    # committed tt and ss files against this bench.
    variable tolerance {
        delay {rel 0.05 abs 0.002 unit ns
            why "the mission's figure for re-simulated delays: within 5% or 2 ps of the table, whichever is larger (worst measured: 4.3% tt and 3.9% ss, 0.86 and 0.79 of it, the table reading fast where the slew sits mid-way between its indices and the edge is a heavily loaded gate's; 6.4% where the floor binds, 1.5 ps on inv_2's fall from a 1.07 ns input into the lightest load)"}
        transition {rel 0.07 abs 0.002 unit ns
            why "worst measured 4.5% tt and 5.5% ss (inv_2's fall from a 0.51 ns input into 0.1 pF), for the same reasons as the delays (slew interpolation about 2%, the rest the edge's shape); 7% keeps 1.27x margin and still lies far inside a factor of 2 and the rise/fall gap. The 2 ps floor is the delay's: at the fastest edges (16-20 ps) the bench's own time step is good to 0.55 ps"}
        energy {rel 0.04 abs 0.0005 unit pJ
            why "worst measured 3.2% where |E| > 5 fJ and 0.34 fJ absolute near zero (fall_power crosses zero, where only a floor can compare); the windows over which bench and characterization integrate the supply differ, and leakage over a 5 ns window is up to 0.09 fJ at ss. 4% and 0.5 fJ are 1.3 and 1.5 times the worst, and far inside a factor of 2 and the rise/fall gap"}
        capacitance {rel 0.01 abs 0 unit pF
            why "pin capacitance by delay matching on the bench's own deck (cap_deck): worst measured 0.51% (dfrtp_1's RESET_B falling at ss; the logic cells 0.22%), each search good to about 0.1%. 1% is twice the worst and under the rise/fall gap of every pin (1.9% and up) but dfrtp_1's RESET_B at tt (0.14%), so a swap is caught wherever one can be seen. No floor: a pin's capacitance is never near zero"}
        leakage {rel 0.01 abs 1e-6 unit nW
            why "every input state is a DC state of the same netlist and models, each tool at the template's leakage gmin (its figure unmoved at a thousandth of it): measured within 0.03% on the logic cells, 0.38% on dfrtp_1's held states. 1% leaves room for solver settings; the 1 fW floor is 5.7 times the round-off the bench reads on the tie (0.18 fW at tt, where nothing holds a voltage; 0 in the file) and 0.17% of the smallest real state (inv_2 with A low at tt, 0.59 pW), so 1% binds on every state of every other cell"}
        sense {exact 1
            why "a direction: the output either rose or fell when the input rose, at every point"}
        function {exact 1
            why "a logic level: every output settles within 10% of a rail (checked), read against VDD/2"}
        type {exact 1
            why "a flip-flop's timing type (rising_edge, clear, setup_rising ...): the clock edge that moved Q and the level the asynchronous input forced, as the flip-flop bench saw them"}
    }
    # Simulated results per corner, kept for the session (the checks of
    # planted Liberty copies reuse them).
    variable measured {}
    variable failure {}
}

# The cells the bench holds: every logic cell and every tie
proc ::iffy::bench::cells {} {
    return [concat [::iffy::catalog::logic] [::iffy::catalog::of_kind tie]]
}

# --- Liberty boolean functions: the bench's own evaluator -----------------------
# Grammar (Liberty's precedence, lowest first):
#   or   := and  (('|' | '+') and)*
#   and  := xor  (('&' | '*' | juxtaposition) xor)*
#   xor  := unary ('^' unary)*
#   unary:= '!' unary | primary "'"*
#   primary := NAME | '0' | '1' | '(' or ')'
proc ::iffy::bench::tokens {fn} {
    set toks {}
    foreach t [regexp -all -inline {[A-Za-z_][A-Za-z0-9_\[\]\.]*|[01]|[!'&*|+^()]|\S} $fn] {
        lappend toks $t
    }
    return $toks
}

proc ::iffy::bench::evaluate {fn values} {
    set toks [tokens $fn]
    set pos 0
    set v [ev_or $toks pos $values]
    if {$pos != [llength $toks]} { error "function '$fn': unexpected '[lindex $toks $pos]'" }
    return $v
}

proc ::iffy::bench::ev_or {toks posv values} {
    upvar 1 $posv pos
    set v [ev_and $toks pos $values]
    while {[lindex $toks $pos] in {| +}} {
        incr pos
        set v [expr {[ev_and $toks pos $values] | $v}]
    }
    return $v
}

proc ::iffy::bench::ev_and {toks posv values} {
    upvar 1 $posv pos
    set v [ev_xor $toks pos $values]
    while {1} {
        set t [lindex $toks $pos]
        if {$t in {& *}} {
            incr pos
        } elseif {$t eq "" || $t in {| + ) ^ '}} {
            break
        }
        # an operand straight after another: juxtaposition is AND
        set v [expr {[ev_xor $toks pos $values] & $v}]
    }
    return $v
}

proc ::iffy::bench::ev_xor {toks posv values} {
    upvar 1 $posv pos
    set v [ev_unary $toks pos $values]
    while {[lindex $toks $pos] eq "^"} {
        incr pos
        set v [expr {[ev_unary $toks pos $values] ^ $v}]
    }
    return $v
}

proc ::iffy::bench::ev_unary {toks posv values} {
    upvar 1 $posv pos
    set t [lindex $toks $pos]
    if {$t eq "!"} {
        incr pos
        return [expr {1 - [ev_unary $toks pos $values]}]
    }
    if {$t eq "("} {
        incr pos
        set v [ev_or $toks pos $values]
        if {[lindex $toks $pos] ne ")"} { error "missing ) in function" }
        incr pos
    } elseif {$t in {0 1}} {
        incr pos
        set v $t
    } elseif {[regexp {^[A-Za-z_]} $t]} {
        if {![dict exists $values $t]} { error "function names '$t', not an input ([dict keys $values])" }
        incr pos
        set v [expr {[dict get $values $t] ? 1 : 0}]
    } else {
        error "unexpected '$t' in function"
    }
    while {[lindex $toks $pos] eq "'"} { incr pos; set v [expr {1 - $v}] }
    return $v
}

# Every input state of CELL as a dict {PIN 0|1 ...}, first input the lowest bit.
proc ::iffy::bench::states {cell} {
    set inputs [::iffy::catalog::get $cell inputs]
    set out {}
    for {set k 0} {$k < (1 << [llength $inputs])} {incr k} {
        set s {}
        set i 0
        foreach p $inputs { dict set s $p [expr {($k >> $i) & 1}]; incr i }
        lappend out $s
    }
    return $out
}

# Liberty `when` text of a state: !A&B
proc ::iffy::bench::state_name {state} {
    set t {}
    dict for {p v} $state { lappend t [expr {$v ? $p : "!$p"}] }
    return [join $t &]
}

# Side-input values under which OUT follows PIN, from the catalog function
# evaluated here: the first assignment of the other inputs (in state order)
# for which the output differs between PIN low and PIN high. {} if none.
proc ::iffy::bench::sensitize {cell pin out} {
    set fn [dict get [::iffy::catalog::get $cell function] $out]
    foreach s [states $cell] {
        if {[dict get $s $pin] != 0} continue
        set hi $s; dict set hi $pin 1
        if {[evaluate $fn $s] != [evaluate $fn $hi]} {
            return [list [dict remove $s $pin]]
        }
    }
    return {}
}

# --- the deck ---------------------------------------------------------------------
proc ::iffy::bench::ns {x} { return [format %.6gn $x] }

# A subcircuit instance line: NAME, the cell's pin order from its extracted
# netlist, the supply node for VPWR/VPB (VGND/VNB on ground) and a dict
# mapping signal pins to nodes.
proc ::iffy::bench::instance {name netlist cell supply nodes} {
    set full [::iffy::catalog::full $cell]
    set conn {}
    foreach p [::iffy::lvs::subckt_pins $netlist $full] {
        switch -- $p {
            VPWR - VPB { lappend conn $supply }
            VGND - VNB { lappend conn 0 }
            default {
                if {![dict exists $nodes $p]} { error "$full: pin $p has no node in the bench" }
                lappend conn [dict get $nodes $p]
            }
        }
    }
    return "$name $conn $full"
}

# The points of CELLS: every arc (input -> output with a sensitizing state)
# at every grid drive and load, and at every capacitance drive at the
# capacitance condition's load (role cap: table points near the nominal
# one). Each point is a DUT of its own with a driver chain of its own.
# Returns a list of dicts
#   {id pN cell C pin P out O role grid|cap sides {..} drive D load L}
proc ::iffy::bench::points {cells} {
    variable drive_caps; variable loads; variable cap_drives; variable cap_condition
    set out {}
    set n 0
    foreach c $cells {
        foreach pin [::iffy::catalog::get $c inputs] {
            foreach o [::iffy::catalog::get $c outputs] {
                set sens [sensitize $c $pin $o]
                if {![llength $sens]} continue
                set plan {}
                foreach d $drive_caps { foreach l $loads { lappend plan grid $d $l } }
                foreach d $cap_drives { lappend plan cap $d [dict get $cap_condition load] }
                foreach {role d l} $plan {
                    lappend out [dict create id p$n cell $c pin $pin out $o role $role \
                                     sides [lindex $sens 0] drive $d load $l]
                    incr n
                }
            }
        }
    }
    return $out
}

# Edge times (ns): input rising edge at the chain's source at t_edge, falling
# one window later; the run ends at the second window's end.
proc ::iffy::bench::edges {} {
    variable t_edge; variable window
    return [list r $t_edge f [expr {$t_edge + $window}]]
}

# Write the deck of CELLS at CORNER into DIR; NETS: cell -> extracted netlist.
# It runs at ngspice's junction conductance GMIN (S), the template's
# leakage gmin unless given; ARCS 0 leaves the arcs out (the static copies
# alone, for their leakage at another gmin). Returns {deck PATH points
# {...} statics {...} gmin G}; statics are
#   {id sN cell C state {..}}
proc ::iffy::bench::deck {dir name cells corner nets {gmin {}} {arcs 1}} {
    variable driver; variable driver_stages; variable source_ramp; variable window
    variable tstep; variable tmax; variable options
    set vdd [::iffy::tpl::corner $corner vdd]
    set temp [::iffy::tpl::corner $corner temp]
    set section [::iffy::tpl::corner $corner section]
    set models [::iffy::kit::path $::iffy::tpl::model_file]
    set half [format %.6g [expr {$vdd / 2.0}]]
    set lo [format %.6g [expr {0.2 * $vdd}]]; set hi [format %.6g [expr {0.8 * $vdd}]]
    # the driver: one input, one output, inverting or not (its own function)
    set din [::iffy::catalog::get $driver inputs]; set dout [::iffy::catalog::get $driver outputs]
    if {[llength $din] != 1 || [llength $dout] != 1} { error "bench driver $driver must have one input and one output" }
    set dfn [dict get [::iffy::catalog::get $driver function] $dout]
    set dinv [expr {[evaluate $dfn [list $din 1]] == 0}]
    # the source's polarity such that the pin rises on the first edge
    set flip [expr {$dinv && ($driver_stages % 2)}]
    set v0 [expr {$flip ? $vdd : 0}]; set v1 [expr {$flip ? 0 : $vdd}]
    set e [edges]
    set tr [dict get $e r]; set tf [dict get $e f]
    set tend [expr {$tf + $window + 0.1}]

    set s "* iffy-taps bench: [join $cells {, }] at $corner ($vdd V, $temp C)\n"
    append s "* written by lib/bench.tcl; models by the kit's own route\n"
    append s ".lib $models $section\n"
    foreach c [lsort -unique [concat $cells $driver]] { append s ".include [dict get $nets $c]\n" }
    append s ".temp $temp\n"
    append s "vdrv vdrv 0 $vdd\nvhigh high 0 $vdd\n"
    append s "vsrc src 0 pwl(0 $v0 [ns $tr] $v0 [ns [expr {$tr + $source_ramp}]] $v1 [ns $tf] $v1 [ns [expr {$tf + $source_ramp}]] $v0)\n"
    if {$gmin eq ""} { set gmin $::iffy::tpl::leak_gmin }
    set points [expr {$arcs ? [points $cells] : {}}]
    set meas {}
    foreach p $points {
        dict with p {
            # the driver chain, and the drive's extra load on its last net
            set prev src
            for {set k 1} {$k <= $driver_stages} {incr k} {
                set node [expr {$k == $driver_stages ? "${id}_in" : "${id}_c$k"}]
                append s [instance x${id}_d$k [dict get $nets $driver] $driver vdrv [dict create $din $prev $dout $node]]\n
                if {$drive > 0} { append s "c${id}_drv$k $node 0 [format %.6gp $drive]\n" }
                set prev $node
            }
            # the DUT on its own supply
            append s "vdd_$id ${id}_vdd 0 $vdd\n"
            set nodes [dict create $pin ${id}_in]
            dict for {sp sv} $sides { dict set nodes $sp [expr {$sv ? "high" : 0}] }
            foreach o [::iffy::catalog::get $cell outputs] {
                dict set nodes $o ${id}_[string tolower $o]
                append s "cl_${id}_[string tolower $o] ${id}_[string tolower $o] 0 [format %.6gp $load]\n"
            }
            append s [instance x${id}_dut [dict get $nets $cell] $cell ${id}_vdd $nodes]\n
            set y ${id}_[string tolower $out]
            foreach {ed t0} [list r $tr f $tf] {
                set td [ns $t0]; set t1 [ns [expr {$t0 + $window}]]
                set m ${id}_$ed
                lappend meas \
                    "${m}_slew trig v(${id}_in) val=$lo cross=1 td=$td targ v(${id}_in) val=$hi cross=1 td=$td" \
                    "${m}_delay trig v(${id}_in) val=$half cross=1 td=$td targ v($y) val=$half cross=1 td=$td" \
                    "${m}_trans trig v($y) val=$lo cross=1 td=$td targ v($y) val=$hi cross=1 td=$td" \
                    "${m}_in0 find v(${id}_in) at=$td" "${m}_in1 find v(${id}_in) at=$t1" \
                    "${m}_out0 find v($y) at=$td" "${m}_out1 find v($y) at=$t1" \
                    "${m}_supply integ i(vdd_$id) from=$td to=$t1"
            }
        }
    }
    # static copies: every input state of every cell
    set statics {}
    set n 0
    foreach c $cells {
        foreach st [states $c] {
            set id s$n; incr n
            lappend statics [dict create id $id cell $c state $st]
            append s "vdd_$id ${id}_vdd 0 $vdd\n"
            set nodes {}
            dict for {p v} $st { dict set nodes $p [expr {$v ? "high" : 0}] }
            foreach o [::iffy::catalog::get $c outputs] { dict set nodes $o ${id}_[string tolower $o] }
            append s [instance x${id}_dut [dict get $nets $c] $c ${id}_vdd $nodes]\n
            lappend meas "${id}_supply avg i(vdd_$id) from=0 to=[ns $tend]"
            foreach o [::iffy::catalog::get $c outputs] {
                lappend meas "${id}_[string tolower $o] find v(${id}_[string tolower $o]) at=[ns $tend]"
            }
        }
    }
    append s ".options $options gmin=$gmin\n"
    append s ".tran $tstep [ns $tend] 0 $tmax\n"
    foreach m $meas { append s ".meas tran $m\n" }
    append s ".end\n"
    set path [file join $dir $name.sp]
    ::iffy::kit::write_file $path $s
    return [dict create deck $path points $points statics $statics vdd $vdd gmin $gmin]
}

# The measure results in an ngspice log: {name value ...}; names lower case.
# A measure that failed ("... failed!") is absent.
proc ::iffy::bench::read_meas {log} {
    set out {}
    foreach line [split [::iffy::kit::read_file $log] \n] {
        if {[regexp {^(\w+)\s+=\s+(\S+)} $line -> k v] && [string is double -strict $v]} {
            dict set out [string tolower $k] $v
        }
    }
    return $out
}

proc ::iffy::bench::m {meas name what} {
    set name [string tolower $name]
    if {![dict exists $meas $name]} { error "bench: ngspice measured no $name ($what): the measurement failed" }
    return [dict get $meas $name]
}

# --- simulation ------------------------------------------------------------------
# Simulate CORNERS: extraction once, the decks (two per corner and group of
# cells: the arcs and static copies, and the static copies again at the
# smaller leakage gmin; one per corner for the pins' capacitances) side by side through
# ::iffy::kit::parallel. Returns and keeps
#   corner -> {vdd V seconds S points {..results..} statics {..}
#              caps {CELL {PIN {rise {cap C ..} fall {..}}}}}
proc ::iffy::bench::simulate {corners} {
    variable measured; variable driver; variable cells_per_deck
    set cells [cells]
    set xdir [::iffy::kit::rundir bench_extract]
    set nets {}
    foreach c [lsort -unique [concat $cells $driver]] {
        set full [::iffy::catalog::full $c]
        dict set nets $c [::iffy::lvs::canonical [::iffy::lvs::extract $xdir [list load $full] $full]]
    }
    set jobs {}; set decks {}
    foreach corner $corners {
        for {set i 0} {$i < [llength $cells]} {incr i $cells_per_deck} {
            set group [lrange $cells $i [expr {$i + $cells_per_deck - 1}]]
            set name bench_${corner}_[expr {$i / $cells_per_deck}]
            set dir [::iffy::kit::rundir $name]
            ::iffy::kit::spiceinit $dir
            # the group's deck at the leakage gmin, and its static copies
            # again at the smaller gmin that must not move their leakage
            lassign [::iffy::tpl::leak_gmins] gmin gfine
            foreach {tail g arcs} [list "" $gmin 1 _fine $gfine 0] {
                set d [deck $dir $name$tail $group $corner $nets $g $arcs]
                dict set d corner $corner
                dict set d fine [expr {!$arcs}]
                dict set d log [file join $dir $name$tail.log]
                lappend decks $d
                lappend jobs [list $dir [dict get $d log] ngspice -b [dict get $d deck]]
            }
        }
        # the pins' capacitances: a deck of their own, every logic cell's pins
        set name bench_cap_$corner
        set dir [::iffy::kit::rundir $name]
        ::iffy::kit::spiceinit $dir
        set d [cap_deck $dir $name $corner $nets [cap_probes [::iffy::catalog::logic] $nets]]
        dict set d corner $corner
        dict set d log [file join $dir $name.log]
        dict set d caps 1
        lappend decks $d
        lappend jobs [list $dir [dict get $d log] ngspice -b [dict get $d deck]]
    }
    set t0 [clock milliseconds]
    set codes [::iffy::kit::parallel $jobs]
    set seconds [expr {([clock milliseconds] - $t0) / 1000.0}]
    set out {}
    foreach corner $corners { dict set out $corner [dict create points {} statics {} fine {} caps {} seconds $seconds processes 0] }
    foreach d $decks rc $codes {
        set corner [dict get $d corner]
        dict set out $corner processes [expr {[dict get $out $corner processes] + 1}]
        if {$rc != 0} { error "bench: ngspice exited $rc on [dict get $d deck], see [dict get $d log]" }
        if {[dict exists $d caps]} {
            set r [cap_results $d [dict get $d log]]
            foreach p [dict get $d probes] {
                dict set out $corner caps [dict get $p cell] [dict get $p pin] [dict get $p edge] [dict get $r [dict get $p id]]
            }
            continue
        }
        set meas [read_meas [dict get $d log]]
        set r [results $d $meas]
        dict set out $corner vdd [dict get $d vdd]
        dict set out $corner points [concat [dict get $out $corner points] [dict get $r points]]
        set key [expr {[dict get $d fine] ? "fine" : "statics"}]
        dict set out $corner $key [concat [dict get $out $corner $key] [dict get $r statics]]
    }
    dict for {corner r} $out {
        dict set out $corner statics [leak_unmoved [dict get $r statics] [dict get $r fine]]
        dict unset out $corner fine
    }
    dict for {corner r} $out { dict set measured $corner $r }
    return $out
}

# The static copies STATICS (at the leakage gmin), each given its leakage
# at the smaller gmin from FINE (the same copies there) as leakage_fine,
# once that has not moved it (unmoved).
proc ::iffy::bench::leak_unmoved {statics fine} {
    set at {}
    foreach f $fine { dict set at [list [dict get $f cell] [dict get $f state]] [dict get $f leakage] }
    if {[dict size $at] != [llength $statics]} { error "bench: [llength $statics] static copies at the leakage gmin, [dict size $at] at the smaller one" }
    set out {}
    foreach s $statics {
        set k [list [dict get $s cell] [dict get $s state]]
        set where "[dict get $s cell] [state_name [dict get $s state]]"
        if {![dict exists $at $k]} { error "bench: no leakage of $where at the smaller gmin" }
        dict set s leakage_fine [unmoved $where [dict get $s leakage] [dict get $at $k]]
        lappend out $s
    }
    return $out
}

# A leakage figure P (nW, at the leakage gmin) of WHERE against PF, the same
# state at the smaller gmin: PF once it has not moved (::iffy::tpl::gmin_unmoved,
# to the bench's leakage floor, under which lies the solver's round-off); a
# figure that moves holds ngspice's junction gmin, not the circuit's
# leakage, and is an error.
proc ::iffy::bench::unmoved {where p pf} {
    variable tolerance
    if {![::iffy::tpl::gmin_unmoved $p $pf [dict get $tolerance leakage abs]]} {
        error "bench: leakage of $where is $p nW, and $pf nW at 1/$::iffy::tpl::leak_gmin_step of its gmin: it holds ngspice's junction gmin, not the circuit's leakage"
    }
    return $pf
}

# Results of one deck from its measures: per point and edge the figures in
# Liberty units (ns, pF, pJ), and the direction the output moved.
proc ::iffy::bench::results {d meas} {
    variable settle_frac
    set vdd [dict get $d vdd]
    set points {}
    foreach p [dict get $d points] {
        set id [dict get $p id]
        set load [dict get $p load]
        set where "[dict get $p cell] [dict get $p pin]->[dict get $p out] $id"
        foreach ed {r f} {
            set x ${id}_$ed
            foreach k {slew delay trans in0 in1 out0 out1 supply} {
                set $k [m $meas ${x}_$k "$where edge $ed"]
            }
            # the input must have swung rail to rail, the output must start
            # and end the window settled at a rail
            set from [expr {$ed eq "r" ? 0 : $vdd}]; set to [expr {$ed eq "r" ? $vdd : 0}]
            if {abs($in0 - $from) > $settle_frac * $vdd || abs($in1 - $to) > $settle_frac * $vdd} {
                error "bench: $where: the input went from $in0 to $in1 V on edge $ed"
            }
            foreach v [list $out0 $out1] {
                if {min(abs($v), abs($vdd - $v)) > $settle_frac * $vdd} {
                    error "bench: $where: output at $v V at a window's edge ($ed): not settled, lengthen the window"
                }
            }
            set dir [expr {$out1 > $out0 ? "rise" : "fall"}]
            set e [dict create dir $dir slew [expr {abs($slew) * 1e9}] \
                       delay [expr {$delay * 1e9}] trans [expr {abs($trans) * 1e9}] \
                       energy [expr {-$supply * $vdd * 1e12 - 0.5 * $load * $vdd * $vdd}]]
            dict set p $ed $e
        }
        lappend points $p
    }
    set statics {}
    foreach s [dict get $d statics] {
        set id [dict get $s id]
        set where "[dict get $s cell] [state_name [dict get $s state]]"
        dict set s leakage [expr {-[m $meas ${id}_supply "leakage of $where"] * $vdd * 1e9}]
        set lv {}
        foreach o [::iffy::catalog::get [dict get $s cell] outputs] {
            set v [m $meas ${id}_[string tolower $o] "level of $where"]
            if {min($v, $vdd - $v) > 0.1 * $vdd} { error "bench: $where: output $o at $v V is no logic level" }
            dict set lv $o [list [expr {$v > $vdd / 2.0 ? 1 : 0}] $v]
        }
        dict set s levels $lv
        lappend statics $s
    }
    return [dict create points $points statics $statics]
}

# --- pin capacitance: delay matching on a deck of the bench's own ------------------
# The library defines an input's capacitance by delay matching (README): the
# pin driven by a real gate whose net is loaded to the library's slew at the
# pin (cap_condition), the gate's delay read (its input 50% to the pin's
# 50%), and the capacitance is the lumped capacitor that, in the pin's
# place on the same gate and load, gives the same delay. The bench does the
# same with its own driver (the chain above) and its own search, in one
# ngspice process per deck. Per pin and edge, a probe: a copy of the cell
# driven through a chain, extra capacitance ca on the pin net, the cell's
# other pins holding the pin's state; and in a second circuit the same
# chain alone, its last net loaded by cb and the lumped cc. Every probe of
# a deck is in its circuits, so a run is one transient for all of them. A
# control block runs the cells' circuit cap_slew_runs times for ca, the
# first two at cap_start, each next one the secant estimate of the slew's
# capacitance; the delay and ca at the slew exactly by the secant through
# the last two; then the lumped circuit cap_match_runs times with cb at that
# ca for cc, the first with none, the second along the delay's growth with
# ca, the rest by secant; cc is the secant estimate through the last two. A
# search that has not closed by then (the last slew run within
# cap_slew_close of the slew, the last step of cc within cap_close of it)
# is an error, never a figure.
namespace eval ::iffy::bench {
    # pF: the extra capacitance of the first two slew runs, either side of
    # every pin's (0.026 to 0.078 pF at tt and ss)
    variable cap_start {0.02 0.08}
    # the runs of each search, a count: the fourth slew run lay within
    # 0.03 ps of the library's slew and the third lumped run within 0.06%
    # of the capacitor (inv_2, buf_2, dfrtp_1 at tt and ss)
    variable cap_slew_runs 4
    variable cap_match_runs 3
    # closed: the last slew run within cap_slew_close (ns) of the library's
    # slew, the lumped capacitor's last step within cap_close of it
    variable cap_slew_close 0.002
    variable cap_close 0.001
    # each probe's pin moves at these source times (ns), the run ending
    # cap_tail after the second: past the slowest edge a drive of the
    # search gives and the cell's settling
    variable cap_edges {0.3 2.8}
    variable cap_tail 2.5
    # the deck's maximum steps, the cells' runs and the lumped ones, and its
    # truncation-error options: a capacitance is a delay difference over
    # the driver's delay per pF (1.4 to 3 ps/fF), so it asks ten times the
    # delays' precision. With the other decks' reltol (3e-4) a pin's figure
    # moved 0.35% against a 1 ps run at reltol 1e-4; at 1e-4 and 5 ps it
    # stays within 0.13% of it. The lumped circuit, inverters alone, takes
    # steps no switching cell forces on it: at 5 ps dfrtp_1's CLK rise came
    # out 0.4% low and the search did not close; at 1 ps (the chains' cost
    # alone) within 0.1%.
    variable cap_tmax {5p 1p}
    variable cap_options {reltol=1e-4 chgtol=1e-18}
}

# The nodes of probe ID's chain on SIDE (a: the cell's copy, b: the
# lumped one), {in out} per stage: from its source ID_SIDE_s through
# ID_SIDE_cK to its last net ID_SIDE_in.
proc ::iffy::bench::chain_nodes {id side} {
    variable driver_stages
    set prev ${id}_${side}_s
    set nodes {}
    for {set k 1} {$k <= $driver_stages} {incr k} {
        set node [expr {$k == $driver_stages ? "${id}_${side}_in" : "${id}_${side}_c$k"}]
        lappend nodes $prev $node
        set prev $node
    }
    return $nodes
}

# The capacitance deck of PROBES at CORNER into DIR as NAME.sp. A probe:
# {id ID cell C pin P edge rise|fall init 0|1 dut TEXT ?at {T1 T2}?}: the
# pin starts at level INIT and moves at both source times AT (cap_edges
# unless given); EDGE is the one measured; TEXT the cell's copy and
# whatever holds its other pins, with its pin on node ID_a_in
# (::iffy::bench::instance). NETS: cell -> extracted netlist, the driver's
# among them. Returns {deck PATH probes .. vdd V}.
proc ::iffy::bench::cap_deck {dir name corner nets probes} {
    variable driver; variable source_ramp; variable cap_condition; variable cap_start; variable cap_slew_runs
    variable cap_match_runs; variable cap_edges; variable cap_tail; variable cap_tmax; variable tstep; variable cap_options
    set vdd [::iffy::tpl::corner $corner vdd]
    set half [format %.6g [expr {$vdd / 2.0}]]
    set lo [format %.6g [expr {0.2 * $vdd}]]; set hi [format %.6g [expr {0.8 * $vdd}]]
    set din [::iffy::catalog::get $driver inputs]; set dout [::iffy::catalog::get $driver outputs]
    set dinv [expr {[evaluate [dict get [::iffy::catalog::get $driver function] $dout] [list $din 1]] == 0}]
    set stages $::iffy::bench::driver_stages
    set tend 0.0
    foreach p $probes { set tend [expr {max($tend, [lindex [expr {[dict exists $p at] ? [dict get $p at] : $cap_edges}] 1] + $cap_tail)}] }
    # the two circuits' heads: the models by the kit's own route, the netlists
    set cells [lsort -unique [lmap p $probes {dict get $p cell}]]
    set head "* written by lib/bench.tcl; models by the kit's own route\n"
    append head ".lib [::iffy::kit::path $::iffy::tpl::model_file] [::iffy::tpl::corner $corner section]\n"
    append head ".include [dict get $nets $driver]\n"
    set a "* iffy-taps bench, pin capacitance by delay matching: [join $cells {, }] at $corner, driven\n$head"
    foreach c $cells { if {$c ne $driver} { append a ".include [dict get $nets $c]\n" } }
    set b "* iffy-taps bench, pin capacitance by delay matching: the lumped equivalents at $corner\n$head"
    foreach x {a b} { append $x ".temp [::iffy::tpl::corner $corner temp]\nvdrv vdrv 0 $vdd\nvhigh high 0 $vdd\n" }
    set meas {}
    foreach p $probes {
        set id [dict get $p id]
        lassign [expr {[dict exists $p at] ? [dict get $p at] : $cap_edges}] t1 t2
        # the source's levels for the pin's: the chain inverts or not
        set flip [expr {$dinv && ($stages % 2)}]
        set v0 [expr {([dict get $p init] ^ $flip) * $vdd}]; set v1 [expr {$vdd - $v0}]
        foreach side {a b} {
            append $side "vs_${id}_$side ${id}_${side}_s 0 pwl(0 $v0 [ns $t1] $v0 [ns [expr {$t1 + $source_ramp}]] $v1 [ns $t2] $v1 [ns [expr {$t2 + $source_ramp}]] $v0)\n"
            set k 0
            foreach {from to} [chain_nodes $id $side] {
                append $side [instance x${id}_$side[incr k] [dict get $nets $driver] $driver vdrv [dict create $din $from $dout $to]]\n
            }
        }
        append a "ca_$id ${id}_a_in 0 1e-15\n[dict get $p dut]"
        append b "cb_$id ${id}_b_in 0 1e-15\ncc_$id ${id}_b_in 0 1e-18\n"
        # the measured edge: which of the two, its direction at the pin and
        # at the last stage's input
        set edge [dict get $p edge]
        set first [expr {[dict get $p init] ? "fall" : "rise"}]
        set td [ns [expr {$edge eq $first ? $t1 : $t2}]]
        set idir [expr {$dinv == ($edge eq "rise") ? "fall" : "rise"}]
        set elo [expr {$edge eq "rise" ? $lo : $hi}]; set ehi [expr {$edge eq "rise" ? $hi : $lo}]
        set din_a [lindex [chain_nodes $id a] end-1]; set din_b [lindex [chain_nodes $id b] end-1]
        dict set meas $id [list \
            a "meas tran ms_$id trig v(${id}_a_in) val=$elo $edge=1 td=$td targ v(${id}_a_in) val=$ehi $edge=1 td=$td" \
            a "meas tran md_$id trig v($din_a) val=$half $idir=1 td=$td targ v(${id}_a_in) val=$half $edge=1 td=$td" \
            b "meas tran mg_$id trig v($din_b) val=$half $idir=1 td=$td targ v(${id}_b_in) val=$half $edge=1 td=$td"]
    }
    set lump [file join $dir ${name}_lump.cir]
    ::iffy::kit::write_file $lump "$b.end\n"
    set ids [lmap p $probes {dict get $p id}]
    set S [format %.9e [expr {[dict get $cap_condition slew] * 1e-9}]]
    # a run: the transient, the measures of SIDE, their values kept past
    # `destroy all` (through strings: 6 digits)
    set run [list apply {{ids meas side tran} {
        set s [list $tran]
        foreach id $ids { foreach {sd m} [dict get $meas $id] { if {$sd eq $side} { lappend s $m } } }
        set names [concat {*}[lmap id $ids {expr {$side eq "a" ? [list ms_$id md_$id] : [list mg_$id]}}]]
        foreach n $names { lappend s "set kv_$n = \"\$&$n\"" }
        lappend s "destroy all"
        foreach n $names { lappend s "let $n = \$kv_$n" }
        return $s
    }}]
    lassign $cap_tmax tmax_a tmax_b
    # the slew runs, on the cells' circuit
    set c [list "option $cap_options"]
    foreach id $ids { lappend c "let qa_$id = [format %.6g [expr {[lindex $cap_start 0] * 1e-12}]]" }
    for {set n 1} {$n <= $cap_slew_runs} {incr n} {
        foreach id $ids { lappend c "alter ca_$id = \$&qa_$id" }
        lappend c {*}[{*}$run $ids $meas a "tran $tstep [ns $tend] 0 $tmax_a"]
        foreach id $ids {
            lappend c "let c${n}_$id = qa_$id" "let s${n}_$id = ms_$id" "let d${n}_$id = md_$id" \
                      "echo \"IFBC slew $n $id \$&c${n}_$id \$&s${n}_$id \$&d${n}_$id\""
            if {$n == 1} {
                lappend c "let qa_$id = [format %.6g [expr {[lindex $cap_start 1] * 1e-12}]]"
            } else {
                set m [expr {$n - 1}]
                lappend c "let qa_$id = c${n}_$id + ($S - s${n}_$id) * (c${n}_$id - c${m}_$id) / (s${n}_$id - s${m}_$id)"
            }
        }
    }
    # the delay and ca at the slew: the secant through the last two slew
    # runs; the delay's growth with ca through the two before (the last two
    # lie too close together for a slope)
    set n $cap_slew_runs; set m [expr {$n - 1}]; set l [expr {$n - 2}]
    foreach id $ids {
        lappend c "let w_$id = ($S - s${m}_$id) / (s${n}_$id - s${m}_$id)" \
                  "let cx_$id = c${m}_$id + w_$id * (c${n}_$id - c${m}_$id)" \
                  "let dx_$id = d${m}_$id + w_$id * (d${n}_$id - d${m}_$id)" \
                  "let kx_$id = (d${m}_$id - d${l}_$id) / (c${m}_$id - c${l}_$id)" \
                  "let qc_$id = 1e-18" \
                  "echo \"IFBC target $id \$&cx_$id \$&dx_$id \$&kx_$id\""
    }
    # the lumped runs, on the lumped circuit
    lappend c "source $lump" "option $cap_options"
    for {set n 1} {$n <= $cap_match_runs} {incr n} {
        foreach id $ids { lappend c "alter cb_$id = \$&cx_$id" "alter cc_$id = \$&qc_$id" }
        lappend c {*}[{*}$run $ids $meas b "tran $tstep [ns $tend] 0 $tmax_b"]
        foreach id $ids {
            lappend c "let l${n}_$id = qc_$id" "let g${n}_$id = mg_$id" "echo \"IFBC lump $n $id \$&l${n}_$id \$&g${n}_$id\""
            if {$n == 1} {
                lappend c "let qc_$id = l1_$id + (dx_$id - g1_$id) / kx_$id"
            } else {
                set m [expr {$n - 1}]
                lappend c "let qc_$id = l${n}_$id + (dx_$id - g${n}_$id) * (l${n}_$id - l${m}_$id) / (g${n}_$id - g${m}_$id)"
            }
        }
    }
    foreach id $ids { lappend c "echo \"IFBC cap $id \$&qc_$id\"" }
    set path [file join $dir $name.sp]
    ::iffy::kit::write_file $path "$a.control\n[join $c \n]\n.endc\n.end\n"
    return [dict create deck $path probes $probes vdd $vdd]
}

# The figures of a capacitance deck D from its LOG: {ID {cap C slew S runs
# {..}} ..} (pF, ns), each search checked to have closed
proc ::iffy::bench::cap_results {d log} {
    variable cap_condition; variable cap_slew_close; variable cap_close; variable cap_slew_runs; variable cap_match_runs
    set got {}
    foreach line [split [::iffy::kit::read_file $log] \n] {
        if {![string match "IFBC *" $line]} continue
        set w [lrange $line 1 end]
        switch -- [lindex $w 0] {
            slew   { lassign $w - n id c s dl; dict set got $id slew $n [list $c $s $dl] }
            target { lassign $w - id c dl k; dict set got $id target [list $c $dl $k] }
            lump   { lassign $w - n id c g; dict set got $id lump $n [list $c $g] }
            cap    { lassign $w - id c; dict set got $id cap $c }
        }
    }
    set sn [expr {[dict get $cap_condition slew] * 1e-9}]
    set out {}
    foreach p [dict get $d probes] {
        set id [dict get $p id]
        set where "bench: [dict get $p cell] [dict get $p pin] [dict get $p edge] capacitance ($id)"
        foreach k {slew target lump cap} { if {![dict exists $got $id $k]} { error "$where: no $k result in $log" } }
        foreach v [concat {*}[dict values [dict get $got $id slew]] [dict get $got $id target] {*}[dict values [dict get $got $id lump]] [dict get $got $id cap]] {
            if {![string is double -strict $v]} { error "$where: a run measured nothing ('$v'), see $log" }
        }
        if {[dict size [dict get $got $id slew]] != $cap_slew_runs || [dict size [dict get $got $id lump]] != $cap_match_runs} { error "$where: runs missing in $log" }
        lassign [dict get $got $id slew $cap_slew_runs] - s
        if {abs($s - $sn) > $cap_slew_close * 1e-9} { error "$where: the slew search ended at [expr {$s * 1e9}] ns, not within [expr {$cap_slew_close * 1e3}] ps of [dict get $cap_condition slew] ns" }
        set c [dict get $got $id cap]
        lassign [dict get $got $id lump $cap_match_runs] cl
        if {$c <= 0 || abs($c - $cl) > $cap_close * $c} { error "$where: the lumped capacitor moved from $cl to $c F in its last step" }
        dict set out $id [dict create cap [expr {$c * 1e12}] slew [expr {$s * 1e9}] cd [expr {[lindex [dict get $got $id target] 0] * 1e12}]]
    }
    return $out
}

# The probes of CELLS' inputs (logic cells) in a capacitance deck: per
# input and edge, the cell with its other inputs at values that sensitize
# the input (the bench's own evaluator), every output at the capacitance
# condition's load, on the drivers' supply
proc ::iffy::bench::cap_probes {cells nets} {
    variable cap_condition
    set out {}
    set n 0
    foreach c $cells {
        foreach pin [::iffy::catalog::get $c inputs] {
            set sens {}
            foreach o [::iffy::catalog::get $c outputs] {
                set sens [sensitize $c $pin $o]
                if {[llength $sens]} break
            }
            if {![llength $sens]} { error "bench: $c $pin moves no output" }
            set sides [lindex $sens 0]
            foreach edge {rise fall} {
                set id k$n
                incr n
                set nodes [dict create $pin ${id}_a_in]
                dict for {sp sv} $sides { dict set nodes $sp [expr {$sv ? "high" : 0}] }
                set t ""
                foreach o [::iffy::catalog::get $c outputs] {
                    set on ${id}_[string tolower $o]
                    dict set nodes $o $on
                    append t "cl_$on $on 0 [format %.6gp [dict get $cap_condition load]]\n"
                }
                append t [instance x${id}_dut [dict get $nets $c] $c vdrv $nodes]\n
                lappend out [dict create id $id cell $c pin $pin edge $edge init 0 dut $t]
            }
        }
    }
    return $out
}

# --- the Liberty file under test --------------------------------------------------
# Figures of FILE (a Liberty file) the bench checks, read with the project's
# parser (::iffy::liberty::read) into
#   {header {..} cells {FULL {inputs {PIN {rise_capacitance .. fall_capacitance .. capacitance ..}}
#     outputs {OUT {function F arcs {PIN {timing_sense S tables {cell_rise T ...}}}}}
#     leakage {{when W value V} ...} cell_leakage_power V}}}
# with each table T = {index_1 {..} index_2 {..} values {{row} ..}} (rows per slew).

proc ::iffy::bench::liberty_figures {file} {
    set lib [::iffy::liberty::read $file]
    set h {}
    foreach k {time_unit voltage_unit leakage_power_unit nom_voltage nom_temperature
               input_threshold_pct_rise input_threshold_pct_fall output_threshold_pct_rise output_threshold_pct_fall
               slew_lower_threshold_pct_rise slew_lower_threshold_pct_fall slew_upper_threshold_pct_rise slew_upper_threshold_pct_fall} {
        dict set h $k [::iffy::liberty::attr $lib $k]
    }
    dict set h capacitive_load_unit [::iffy::liberty::cattr $lib capacitive_load_unit {}]
    set cells {}
    foreach cg [::iffy::liberty::children $lib cell] {
        set full [lindex $cg 1 0]
        set c [dict create inputs {} outputs {} leakage {}]
        foreach lp [::iffy::liberty::children $cg leakage_power] {
            dict lappend c leakage [dict create when [::iffy::liberty::attr $lp when ""] value [::iffy::liberty::attr $lp value]]
        }
        if {![catch {::iffy::liberty::attr $cg cell_leakage_power} v]} { dict set c cell_leakage_power $v }
        foreach pg [::iffy::liberty::children $cg pin] {
            set pin [lindex $pg 1 0]
            switch -- [::iffy::liberty::attr $pg direction] {
                input {
                    set caps {}
                    foreach k {capacitance rise_capacitance fall_capacitance} {
                        if {![catch {::iffy::liberty::attr $pg $k} v]} { dict set caps $k $v }
                    }
                    dict set c inputs $pin $caps
                }
                output {
                    set o [dict create function [::iffy::liberty::attr $pg function ""] arcs {}]
                    foreach t [::iffy::liberty::children $pg timing] {
                        set rel [::iffy::liberty::attr $t related_pin]
                        dict set o arcs $rel timing_sense [::iffy::liberty::attr $t timing_sense missing]
                        foreach k {cell_rise cell_fall rise_transition fall_transition} {
                            if {[llength [::iffy::liberty::children $t $k]]} { dict set o arcs $rel tables $k [::iffy::liberty::table_of $t $k $lib] }
                        }
                    }
                    foreach ip [::iffy::liberty::children $pg internal_power] {
                        set rel [::iffy::liberty::attr $ip related_pin]
                        foreach k {rise_power fall_power} {
                            if {[llength [::iffy::liberty::children $ip $k]]} { dict set o arcs $rel tables $k [::iffy::liberty::table_of $ip $k $lib] }
                        }
                    }
                    dict set c outputs $pin $o
                }
            }
        }
        dict set cells $full $c
    }
    return [dict create header $h cells $cells]
}

# The bench's own bilinear interpolation of table T at (slew, load). The
# bench's points lie inside every table (it raises otherwise): a figure
# read off an extrapolated table would not test the table.
proc ::iffy::bench::interpolate {t slew load} {
    set xs [dict get $t index_1]; set ys [dict get $t index_2]
    set i [bracket $xs $slew slew]; set j [bracket $ys $load load]
    set x0 [lindex $xs $i]; set x1 [lindex $xs $i+1]
    set y0 [lindex $ys $j]; set y1 [lindex $ys $j+1]
    set u [expr {($slew - $x0) / double($x1 - $x0)}]
    set w [expr {($load - $y0) / double($y1 - $y0)}]
    set v [dict get $t values]
    set a [lindex $v $i $j];      set b [lindex $v $i [expr {$j + 1}]]
    set c [lindex $v [expr {$i + 1}] $j]; set d [lindex $v [expr {$i + 1}] [expr {$j + 1}]]
    # along the load first, at both bracketing slews, then along the slew
    set lo [expr {$a + $w * ($b - $a)}]
    set hi [expr {$c + $w * ($d - $c)}]
    return [expr {$lo + $u * ($hi - $lo)}]
}

# Index k of the segment [xs(k), xs(k+1)] holding x.
proc ::iffy::bench::bracket {xs x what} {
    set n [llength $xs]
    if {$n < 2} { error "a table needs two $what indices" }
    if {$x < [lindex $xs 0] || $x > [lindex $xs end]} {
        error "bench $what $x lies outside the table ([lindex $xs 0]..[lindex $xs end]): move the bench's points"
    }
    for {set k 0} {$k < $n - 2} {incr k} {
        if {$x <= [lindex $xs $k+1]} { return $k }
    }
    return [expr {$n - 2}]
}

# --- verdicts -------------------------------------------------------------------------
# Which tolerance each Liberty entry the bench checks is held to.
namespace eval ::iffy::bench {
    variable kind_of {
        cell_rise delay            cell_fall delay
        rise_transition transition fall_transition transition
        rise_power energy          fall_power energy
        rise_capacitance capacitance fall_capacitance capacitance capacitance capacitance
        leakage_power leakage      cell_leakage_power leakage
        timing_sense sense         function function
        rise_constraint delay      fall_constraint delay
        timing_type type
    }
}

# Allowed |lib - sim| for a figure SIM of KIND.
proc ::iffy::bench::allowed {sim kind} {
    variable tolerance
    set t [dict get $tolerance $kind]
    return [expr {max([dict get $t abs], [dict get $t rel] * abs($sim))}]
}

# How far LIB lies from SIM as a multiple of the allowed error (1 = on the
# edge); "" for an exact kind or a figure that is not a number.
proc ::iffy::bench::excess {sim lib kind} {
    variable tolerance
    if {[dict exists $tolerance $kind exact]} { return "" }
    if {![string is double -strict $sim] || ![string is double -strict $lib]} { return "" }
    return [expr {abs($lib - $sim) / [allowed $sim $kind]}]
}

# THE verdict: does the Liberty figure LIB agree with the simulated SIM?
# Numbers within max(rel x |sim|, abs) of the kind's tolerance; timing
# sense and function levels must be equal.
proc ::iffy::bench::ok {sim lib kind} {
    variable tolerance
    if {![dict exists $tolerance $kind]} { error "no bench tolerance for '$kind'" }
    if {[dict exists $tolerance $kind exact]} { return [expr {"$sim" eq "$lib"}] }
    if {![string is double -strict $sim] || ![string is double -strict $lib]} { return 0 }
    return [expr {abs($lib - $sim) <= [allowed $sim $kind]}]
}

# One row of the check: where, the figures, the verdict.
proc ::iffy::bench::row {cell entry what slew load sim lib} {
    variable kind_of
    set kind [dict get $kind_of $entry]
    return [dict create cell $cell entry $entry what $what slew $slew load $load \
                sim $sim lib $lib kind $kind ok [ok $sim $lib $kind]]
}

# The simulated results of CORNER (simulated now, with every other CI
# corner, if this session has none yet).
# A simulation that failed is not tried again in the session: its error is
# raised to every later caller.
proc ::iffy::bench::measured {corner} {
    variable measured; variable failure
    if {![dict exists $measured $corner]} {
        if {[dict exists $failure $corner]} { error "bench simulation failed earlier: [dict get $failure $corner]" }
        set corners [lsort -unique [concat $::iffy::tpl::ci_corners $corner]]
        if {[catch {simulate $corners} msg]} {
            foreach c $corners { dict set failure $c $msg }
            error $msg $::errorInfo
        }
    }
    return [dict get $measured $corner]
}

# The header of Liberty FILE must be in the units and thresholds the bench
# measures in, at CORNER's supply and temperature; raises otherwise.
proc ::iffy::bench::check_header {file corner} {
    set h [dict get [liberty_figures $file] header]
    set vdd [::iffy::tpl::corner $corner vdd]; set temp [::iffy::tpl::corner $corner temp]
    set want [list time_unit 1ns voltage_unit 1V leakage_power_unit 1nW capacitive_load_unit {1 pf}]
    foreach k {input_threshold_pct_rise input_threshold_pct_fall output_threshold_pct_rise output_threshold_pct_fall} { lappend want $k 50 }
    foreach k {slew_lower_threshold_pct_rise slew_lower_threshold_pct_fall} { lappend want $k 20 }
    foreach k {slew_upper_threshold_pct_rise slew_upper_threshold_pct_fall} { lappend want $k 80 }
    dict for {k v} $want {
        set got [dict get $h $k]
        if {[string is double -strict $v] ? !([string is double -strict $got] && $got == $v) : [string tolower $got] ne [string tolower $v]} {
            error "$file: $k is '$got', the bench measures in '$v'"
        }
    }
    if {abs([dict get $h nom_voltage] - $vdd) > 1e-9 || abs([dict get $h nom_temperature] - $temp) > 1e-9} {
        error "$file is not at corner $corner ($vdd V, $temp C)"
    }
}

# Check the Liberty FILE of CORNER against the bench's simulation. Returns
# the rows (see row); a header the bench cannot read its figures with (units,
# thresholds, operating point) raises.
proc ::iffy::bench::check {file corner} {
    check_header $file $corner
    set L [liberty_figures $file]
    set sim [measured $corner]
    set rows {}
    foreach c [cells] {
        set full [::iffy::catalog::full $c]
        if {![dict exists $L cells $full]} {
            lappend rows [dict create cell $c entry cell what "in the file" sim present lib missing kind function ok 0 slew {} load {}]
            continue
        }
        set lc [dict get $L cells $full]
        # arcs: the points of this cell, by pin and output
        set arcs {}
        foreach p [dict get $sim points] {
            if {[dict get $p cell] eq $c} { dict lappend arcs "[dict get $p pin] [dict get $p out]" $p }
        }
        dict for {arc pts} $arcs {
            lassign $arc pin out
            set a "$pin->$out"
            if {![dict exists $lc outputs $out arcs $pin]} {
                lappend rows [dict create cell $c entry timing_sense what $a sim arc lib missing kind sense ok 0 slew {} load {}]
                continue
            }
            set la [dict get $lc outputs $out arcs $pin]
            # timing sense: which way the output moved when the input rose
            set senses {}
            foreach p $pts {
                set r [dict get $p r dir]; set f [dict get $p f dir]
                lappend senses [expr {$r eq $f ? "non_unate" : ($r eq "rise" ? "positive_unate" : "negative_unate")}]
            }
            set senses [lsort -unique $senses]
            set s [expr {[llength $senses] == 1 ? [lindex $senses 0] : "non_unate"}]
            lappend rows [row $c timing_sense $a {} {} $s [dict get $la timing_sense]]
            # tables, at every point and both edges
            foreach p $pts {
                foreach ed {r f} {
                    set e [dict get $p $ed]
                    set dir [dict get $e dir]
                    set slew [dict get $e slew]; set load [dict get $p load]
                    set what "$a in-[expr {$ed eq "r" ? "rise" : "fall"}] [dict get $p role] drive [dict get $p drive]"
                    foreach {entry fig} [list cell_$dir delay ${dir}_transition trans ${dir}_power energy] {
                        if {![dict exists $la tables $entry]} {
                            lappend rows [row $c $entry $what $slew $load [dict get $e $fig] missing]
                            continue
                        }
                        lappend rows [row $c $entry $what $slew $load [dict get $e $fig] \
                                          [interpolate [dict get $la tables $entry] $slew $load]]
                    }
                }
            }
        }
        # pin capacitance at the library's condition: the capacitance deck's
        if {[llength [::iffy::catalog::get $c inputs]]} {
            lappend rows {*}[cap_rows $c [dict get $lc inputs] [dict get $sim caps $c]]
        }
        # leakage and function: the static copies
        set statics {}
        foreach s [dict get $sim statics] { if {[dict get $s cell] eq $c} { lappend statics $s } }
        set covered {}
        foreach lk [dict get $lc leakage] {
            set w [dict get $lk when]
            set hit {}
            foreach s $statics {
                # a leakage_power without `when` holds in every state
                if {$w eq ""} { set v 1 } elseif {[catch {evaluate $w [dict get $s state]} v]} { set v 0 }
                if {$v} { lappend hit $s }
            }
            if {[llength $hit] != 1} {
                lappend rows [dict create cell $c entry leakage_power what "when $w" sim "[llength $hit] states" lib [dict get $lk value] kind leakage ok 0 slew {} load {}]
                continue
            }
            set s [lindex $hit 0]
            lappend covered [state_name [dict get $s state]]
            lappend rows [row $c leakage_power "when $w" {} {} [dict get $s leakage] [dict get $lk value]]
        }
        set sum 0.0
        foreach s $statics {
            set sum [expr {$sum + [dict get $s leakage]}]
            set n [state_name [dict get $s state]]
            if {$n ni $covered} {
                lappend rows [dict create cell $c entry leakage_power what "when $n" sim [dict get $s leakage] lib missing kind leakage ok 0 slew {} load {}]
            }
        }
        set lv [expr {[dict exists $lc cell_leakage_power] ? [dict get $lc cell_leakage_power] : "missing"}]
        lappend rows [row $c cell_leakage_power "mean of [llength $statics] states" {} {} [expr {$sum / [llength $statics]}] $lv]
        foreach out [::iffy::catalog::get $c outputs] {
            set fn [expr {[dict exists $lc outputs $out function] ? [dict get $lc outputs $out function] : ""}]
            foreach s $statics {
                set level [lindex [dict get $s levels $out] 0]
                if {$fn eq "" || [catch {evaluate $fn [dict get $s state]} lib]} { set lib "unreadable '$fn'" }
                lappend rows [row $c function "$out at [state_name [dict get $s state]]" {} {} $level $lib]
            }
        }
    }
    return $rows
}

# The rows of CELL's pin capacitances: SIM {PIN {rise {cap C slew S cd D}
# fall {..}}} (a capacitance deck's) against the Liberty's LIB {PIN
# {rise_capacitance C ..}}, each edge and their mean
proc ::iffy::bench::cap_rows {cell lib sim} {
    variable cap_condition
    set rows {}
    dict for {pin edges} $sim {
        set both {}
        foreach e {rise fall} {
            set f [dict get $edges $e]
            lappend both [dict get $f cap]
            set lv [expr {[dict exists $lib $pin ${e}_capacitance] ? [dict get $lib $pin ${e}_capacitance] : "missing"}]
            lappend rows [row $cell ${e}_capacitance [format "%s, driver loaded %.4f pF" $pin [dict get $f cd]] \
                              [dict get $f slew] [dict get $cap_condition load] [dict get $f cap] $lv]
        }
        set lv [expr {[dict exists $lib $pin capacitance] ? [dict get $lib $pin capacitance] : "missing"}]
        lappend rows [row $cell capacitance $pin [dict get $cap_condition slew] [dict get $cap_condition load] \
                          [expr {([lindex $both 0] + [lindex $both 1]) / 2.0}] $lv]
    }
    return $rows
}

# Capacitance at slew X from XS = {{slew cap} ...} (sorted by slew): linear
# between the two measured strengths that bracket X. Returns {cap s0 s1}.
proc ::iffy::bench::cap_at {xs x what} {
    for {set k 0} {$k < [llength $xs] - 1} {incr k} {
        lassign [lindex $xs $k] s0 c0
        lassign [lindex $xs $k+1] s1 c1
        if {$s0 <= $x && $x <= $s1} {
            return [list [expr {$c0 + ($x - $s0) / ($s1 - $s0) * ($c1 - $c0)}] $s0 $s1]
        }
    }
    error "bench: $what: the capacitance drives' slews ([join [lmap p $xs {format %.3f [lindex $p 0]}] {, }] ns) do not bracket $x ns: widen cap_drives"
}

# The rows as lines a reader can follow: per point what was measured, the
# Liberty figure at that point, the error and its share of the tolerance.
proc ::iffy::bench::format_row {corner r} {
    dict with r {
        set at ""
        if {$slew ne ""} { set at [format "slew %.4f ns load %.4f pF" $slew $load] }
        return [format "%s %-4s %-6s %-18s %-34s %-30s %s" [expr {$ok ? "ok  " : "FAIL"}] $corner $cell $entry $what $at \
                    [figure_text $sim $lib $kind]]
    }
}

# A figure beside its Liberty value: the error and its share of KIND's
# tolerance (both benches' rows)
proc ::iffy::bench::figure_text {sim lib kind} {
    variable tolerance
    set x [excess $sim $lib $kind]
    if {$x eq ""} { return "sim $sim Liberty $lib" }
    set unit [dict get $tolerance $kind unit]
    set err [expr {$lib - $sim}]
    set pct [expr {$sim != 0 ? [format %+.2f%% [expr {100.0 * $err / abs($sim)}]] : "-"}]
    return [format "sim %.6g %s Liberty %.6g: %+.3g %s (%s, %.2f of tolerance)" $sim $unit $lib $err $unit $pct $x]
}
