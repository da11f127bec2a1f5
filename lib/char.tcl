# Characterization: every logic cell's Magic-extracted netlist (with its
# coupling caps) simulated in ONE ngspice session per corner (one thread),
# over a slew x load grid. The kit's conventions: delay from input 50% to
# output 50%, transition 20-80%, internal energy = supply energy - 1/2 C V^2
# of the load. The input edge is not a linear ramp but the shape of a real
# gate's output edge (see "The input edge" below), scaled in time so that its
# 20-80% time equals the table's slew. A tie cell (no inputs, no arcs) has
# its leakage taken in the same session, nothing else.
namespace eval ::iffy::char {
    # The grid. Slews (ns, 20-80%) span a strong driver to the slowest slew a
    # pin accepts (the pin's max_transition); loads (pF) span a lone short
    # wire to about twenty inverter inputs. Steps are ~2x: STA reads the tables
    # by bilinear interpolation, and with 4x steps (5 x 5 over the same span)
    # inv_2's delay mid-way between points missed its simulation by 8%; at ~2x
    # every mid-cell point of both cells stays within 3% at tt (the bench,
    # tests/65_bench.tcl, holds the tables against simulation off the grid).
    variable slews {0.01 0.02 0.04 0.08 0.15 0.3 0.55 0.9 1.5}
    variable loads {0.0005 0.001 0.002 0.004 0.008 0.016 0.032 0.064 0.12}
    # The nominal point (indices into slews and loads: 0.15 ns, 0.008 pF, about
    # two inverter inputs and a short wire): Verilog specify delays and the
    # logic vector simulations use it.
    variable nominal {4 4}
    # Transient step: caps ngspice's internal step (TOOLS.md: 10p moved delays
    # by < 0.3 ps against 1p); 5p keeps the smallest slew's edge resolved.
    variable tstep 5p
    # Each edge's window lasts long enough for the output to settle: the input
    # edge's whole span, plus a floor, plus a time per pF of load. Every window's end
    # is checked to have settled (within settle_frac of the rail), so a window
    # too short fails loudly instead of measuring a half-swung output.
    variable window_floor 0.5      ;# ns
    variable window_per_pf 60.0    ;# ns/pF
    variable settle_frac 0.02
    variable t0 0.1                ;# ns: first edge, after the DC start

    # The input edge. STA hands a table a 20-80% transition measured on a
    # gate-driven net, and such an edge is not linear: it starts slowly and
    # ends in a long tail. Against a linear ramp of the same 20-80% time a
    # real edge spends longer near the switching threshold, so linear-ramp
    # tables came out optimistic (the routed ring at ss: -5.4%). As production
    # characterizers do (a normalized driver waveform), each session first
    # simulates a chain of our own DRIVER cell, each stage loaded by the next
    # stage's real input (fanout one, the library's most common net: the
    # ring's stages, a buffer chain), and takes the output edge of stage
    # EDGE_STAGE (driven and loaded by real gates, so both its input and its
    # load are gate-like), rise and fall separately. Each edge is kept as the
    # times of EDGE_LEVELS (fractions of VDD, monotonic by construction),
    # extended linearly to 0 and 1, and normalized: time 0 at 50%, one unit =
    # its own 20-80% time. Every input of every transient (and of the
    # re-simulation) is that shape stretched by the table's slew, so its
    # 20-80% time is the slew exactly and its 50% point is where the delay is
    # measured from. The shape is taken at each corner's own supply and
    # temperature, in the same session, from the same extracted netlist.
    variable driver inv_2
    variable driver_stages 5
    variable edge_stage 3
    variable edge_levels {0.01 0.02 0.05 0.1 0.15 0.2 0.3 0.4 0.5 0.6 0.7 0.8 0.85 0.9 0.95 0.98 0.99}
    variable edge_tstep 1p
    # Bounds of the normalized edge (units of its 20-80% time): its start lies
    # no earlier than -lead, its end no later than +trail. Windows are planned
    # from them before the session runs, so a captured shape outside them
    # fails loudly rather than spilling out of its window. The measured
    # inv_2 edge spans -0.71..2.88 (rise) and -0.94..2.47 (fall) at tt,
    # -0.73..3.15 and -0.92..3.74 at ss: these bounds hold each with 15%
    # to spare and no more, since every run (the flops' long sequences most)
    # lasts as long as the bounds say.
    variable edge_span {1.1 4.3}
}

# The nominal slew (ns) and load (pF): the grid values at NOMINAL
proc ::iffy::char::nominal_point {} {
    variable nominal; variable slews; variable loads
    lassign $nominal ni nj
    return [list [lindex $slews $ni] [lindex $loads $nj]]
}

# The model set, the corner's section flattened (its own .include lines
# inlined: TOOLS.md measured 0.25 s against 4-6 s for `.lib FILE SECTION`,
# with identical results). Written once per run folder.
proc ::iffy::char::models {dir corner} {
    set lib [::iffy::kit::path $::iffy::tpl::model_file]
    set section [::iffy::tpl::corner $corner section]
    set base [file dirname $lib]
    set out "* $::iffy::tpl::model_file section $section, includes inlined\n"
    set inside 0; set found 0
    foreach line [split [::iffy::kit::read_file $lib] \n] {
        set w [string tolower [lindex [split [string trim $line]] 0]]
        if {!$inside} {
            if {$w eq ".lib" && [lindex $line 1] eq $section} { set inside 1; set found 1 }
            continue
        }
        if {$w eq ".endl"} break
        if {$w eq ".include" || $w eq ".inc"} {
            set f [string trim [lindex $line 1] {"'}]
            if {[file pathtype $f] ne "absolute"} { set f [file join $base $f] }
            if {![file exists $f]} { error "model include $f is missing" }
            append out ".include $f\n"
        } else {
            append out $line\n
        }
    }
    if {!$found} { error "no section '$section' in $lib" }
    set path [file join $dir models_$section.spice]
    ::iffy::kit::write_file $path $out
    return $path
}

# --- the cell's function ----------------------------------------------------
# Evaluate a Liberty boolean (! & * | + ^ and parentheses) for pin values.
proc ::iffy::char::eval_fn {fn values} {
    set e [string map {& " && " * " && " | " || " + " || " ^ " ^ "} $fn]
    set e [regsub -all {([A-Za-z_][A-Za-z0-9_]*)} $e {$v(\1)}]
    array set v $values
    return [expr "(($e) ? 1 : 0)"]
}

# For a switching input: values of the other inputs under which the output
# follows the input, and the output's direction when the input rises.
# Returns {sides {PIN VAL ...} sense positive_unate|negative_unate} or "".
proc ::iffy::char::sensitize {cell pin out} {
    set inputs [::iffy::catalog::get $cell inputs]
    set fn [dict get [::iffy::catalog::get $cell function] $out]
    set others [lsearch -all -inline -exact -not $inputs $pin]
    set n [llength $others]
    for {set k 0} {$k < (1 << $n)} {incr k} {
        set sides {}
        set i 0
        foreach o $others { lappend sides $o [expr {($k >> $i) & 1}]; incr i }
        set lo [eval_fn $fn [concat $sides [list $pin 0]]]
        set hi [eval_fn $fn [concat $sides [list $pin 1]]]
        if {$lo != $hi} {
            return [list sides $sides sense [expr {$hi ? "positive_unate" : "negative_unate"}]]
        }
    }
    return ""
}

# --- the simulated circuit ---------------------------------------------------
# The nodes a cell's subcircuit PINS connect to in a simulated circuit:
# VPWR and VPB on vpwr, VGND and VNB on ground, every other pin on the node
# of its own name, lower case (or what MAP, {PIN node ...}, says)
proc ::iffy::char::connect {pins {map {}}} {
    set conn {}
    foreach p $pins {
        if {[dict exists $map $p]} { lappend conn [dict get $map $p]; continue }
        switch -- $p {
            VPWR - VPB { lappend conn vpwr }
            VGND - VNB { lappend conn 0 }
            default    { lappend conn [string tolower $p] }
        }
    }
    return $conn
}
# One cell's circuit file: models, the extracted netlist, supplies (VPWR and
# VPB on source vdd, VGND and VNB on ground), one PWL source per input
# (vin_PIN), one load per output (cl_PIN). `source`d into the session.
proc ::iffy::char::circuit {dir cell netlist models vdd temp} {
    set full [::iffy::catalog::full $cell]
    set pins [::iffy::lvs::subckt_pins $netlist $full]
    set conn [connect $pins]
    set s "* $full at $vdd V, $temp C\n.include $models\n.include $netlist\n"
    append s ".temp $temp\n.options nomod\n"
    append s "vdd vpwr 0 $vdd\n"
    foreach p [::iffy::catalog::get $cell inputs] {
        if {[lsearch -exact $pins $p] < 0} { error "$full extraction has no pin $p: $pins" }
        append s "vin_[string tolower $p] [string tolower $p] 0 pwl(0 0 1 0 2 0 3 0 4 0 5 0)\n"
    }
    return [circuit_file $dir $cell $pins $conn $s]
}

# A circuit's end: a load per output (cl_PIN), the cell, written to
# DIR/CELL.cir (the text S so far before it). Returns the file.
proc ::iffy::char::circuit_file {dir cell pins conn s} {
    set full [::iffy::catalog::full $cell]
    foreach p [::iffy::catalog::get $cell outputs] {
        if {[lsearch -exact $pins $p] < 0} { error "$full extraction has no pin $p: $pins" }
        append s "cl_[string tolower $p] [string tolower $p] 0 1f\n"
    }
    append s "xdut $conn $full\n.end\n"
    set path [file join $dir $cell.cir]
    ::iffy::kit::write_file $path $s
    return $path
}

proc ::iffy::char::si {ns} { return [format %.6gn $ns] }
# ns -> seconds as a plain number, for control-language expressions
proc ::iffy::char::sec {ns} { return [format %.9e [expr {$ns * 1e-9}]] }

# --- the input edge ------------------------------------------------------------
# Every level the edge is kept at: 0, EDGE_LEVELS, 1.
proc ::iffy::char::edge_points {} {
    variable edge_levels
    foreach l {0.2 0.5 0.8} {
        if {[lsearch -exact $edge_levels $l] < 0} { error "edge_levels must hold $l" }
    }
    return [concat 0 $edge_levels 1]
}

# The chain circuit the edge is taken from: DRIVER_STAGES copies of DRIVER,
# each driving the next; stage 1 takes a linear pulse of the nominal slew
# (the stages after it make the edge their own). LOAD (pF), if any, is a
# capacitor on the stage the edge is taken from; NAME the file's; HIGH
# (ns) how long the input pulse stays up (long enough for the slowest edge
# the chain is asked for).
proc ::iffy::char::edge_circuit {dir netlist models vdd temp {load 0} {name edge_chain} {high 2.0}} {
    variable edge_stage
    variable driver; variable driver_stages
    set full [::iffy::catalog::full $driver]
    set ins [::iffy::catalog::get $driver inputs]; set outs [::iffy::catalog::get $driver outputs]
    if {[llength $ins] != 1 || [llength $outs] != 1} { error "edge driver $driver must have one input and one output" }
    set pins [::iffy::lvs::subckt_pins $netlist $full]
    set ramp [expr {[lindex [nominal_point] 0] / 0.6}]
    set down [expr {0.1 + $high}]
    set s "* input-edge chain: $driver_stages x $full at $vdd V, $temp C\n.include $models\n.include $netlist\n"
    append s ".temp $temp\n.options nomod\nvdd vpwr 0 $vdd\n"
    append s "vin_edge e0 0 pwl(0 0 0.1n 0 [si [expr {0.1 + $ramp}]] $vdd [si $down] $vdd [si [expr {$down + $ramp}]] 0)\n"
    for {set k 1} {$k <= $driver_stages} {incr k} {
        set conn {}
        foreach p $pins {
            if {$p eq [lindex $ins 0]} { lappend conn e[expr {$k - 1}]; continue }
            if {$p eq [lindex $outs 0]} { lappend conn e$k; continue }
            switch -- $p {
                VPWR - VPB { lappend conn vpwr }
                VGND - VNB { lappend conn 0 }
                default    { error "$full has an unexpected pin $p" }
            }
        }
        append s "xe$k $conn $full\n"
    }
    if {$load > 0} { append s "cedge e$edge_stage 0 [format %.6gp $load]\n" }
    append s ".end\n"
    set path [file join $dir $name.cir]
    ::iffy::kit::write_file $path $s
    return $path
}

# Control lines that take the edge from the chain and leave, in the const
# plot, the vectors every input PWL is composed of. A PWL holds
#   (0, 0), the rising edge's points, the falling edge's points, (tend, 0)
# as interleaved time, value pairs; with
#   pw_v  the values (and 0 at every time slot),
#   pw_r / pw_f  1 at the rising / falling edge's time slots,
#   pw_s  the normalized edge times at those slots, pw_e  1 at the last time,
# an input with its rising edge's 50% at T1, falling edge's 50% at T2 and
# slew S is  pw_v + T1*pw_r + T2*pw_f + S*pw_s + tend*pw_e.  A held input is
# pw_k + V*pw_m (pw_k: increasing times, pw_m: 1 at the value slots).
# Echoes "IFFY edge rise t..." and "IFFY edge fall t..." (normalized times).
proc ::iffy::char::edge_lines {vdd {tag edge}} {
    variable edge_stage; variable edge_tstep
    set lev [edge_points]
    set m [llength $lev]
    set node e$edge_stage
    set s [list "tran $edge_tstep 4.2n"]
    # measured levels: all but the end points 0 and 1
    for {set k 1} {$k < $m - 1} {incr k} {
        set l [lindex $lev $k]
        lappend s "meas tran edge_r$k when v($node)=[format %.6g [expr {$l * $vdd}]] rise=1"
        lappend s "meas tran edge_f$k when v($node)=[format %.6g [expr {(1 - $l) * $vdd}]] fall=1"
        # kept as variables: the chain's plot is destroyed below
        lappend s "set edge_r$k = \"\$&edge_r$k\"" "set edge_f$k = \"\$&edge_f$k\""
    }
    lappend s "destroy all"
    set i20 [lsearch -exact $lev 0.2]; set i50 [lsearch -exact $lev 0.5]; set i80 [lsearch -exact $lev 0.8]
    # the end points: the first and last measured segments extended to 0 and 1
    set a [expr {[lindex $lev 1] / ([lindex $lev 2] - [lindex $lev 1])}]
    set b [expr {(1 - [lindex $lev end-1]) / ([lindex $lev end-1] - [lindex $lev end-2])}]
    set e [expr {$m - 1}]
    foreach d {r f} {
        lappend s "let edge_$d = vector($m) * 0"
        for {set k 1} {$k < $m - 1} {incr k} { lappend s "let edge_$d\[$k\] = \$edge_$d$k" }
        lappend s "let edge_$d\[0\] = edge_$d\[1\] - [format %.9g $a] * (edge_$d\[2\] - edge_$d\[1\])"
        lappend s "let edge_$d\[$e\] = edge_$d\[[expr {$e - 1}]\] + [format %.9g $b] * (edge_$d\[[expr {$e - 1}]\] - edge_$d\[[expr {$e - 2}]\])"
        lappend s "let edge_$d = (edge_$d - edge_$d\[$i50\]) / (edge_$d\[$i80\] - edge_$d\[$i20\])"
    }
    set n [expr {2 * (2 + 2 * $m)}]
    foreach v {pw_v pw_r pw_f pw_s pw_e pw_k pw_m} { lappend s "let $v = vector($n) * 0" }
    # slot 0: time 0, slot 1: value 0; then the rise, the fall; then the end
    for {set k 0} {$k < $m} {incr k} {
        set l [lindex $lev $k]
        set tr [expr {2 + 2 * $k}]; set tf [expr {2 + 2 * ($m + $k)}]
        lappend s "let pw_r\[$tr\] = 1" "let pw_s\[$tr\] = edge_r\[$k\]" \
                  "let pw_v\[[expr {$tr + 1}]\] = [format %.9g [expr {$l * $vdd}]]" \
                  "let pw_f\[$tf\] = 1" "let pw_s\[$tf\] = edge_f\[$k\]" \
                  "let pw_v\[[expr {$tf + 1}]\] = [format %.9g [expr {(1 - $l) * $vdd}]]"
    }
    lappend s "let pw_e\[[expr {$n - 2}]\] = 1"
    for {set i 0} {$i < $n / 2} {incr i} {
        lappend s "let pw_k\[[expr {2 * $i}]\] = [sec $i]" "let pw_m\[[expr {2 * $i + 1}]\] = 1"
    }
    lappend s "echo IFFY $tag rise \$&edge_r" "echo IFFY $tag fall \$&edge_f"
    return $s
}

# The edge's session entry: {circuit-file lines}, to go first in a session.
proc ::iffy::char::edge_session {dir nets models vdd temp} {
    variable driver
    return [list [edge_circuit $dir [dict get $nets $driver] $models $vdd $temp] [edge_lines $vdd]]
}

# Check the echoed edges: one time per level, strictly increasing, 50% at 0,
# 20-80% of one unit, inside EDGE_SPAN. Returns {rise {t...} fall {t...}}.
proc ::iffy::char::edge_check {results {tag edge}} {
    variable edge_span
    lassign $edge_span lead trail
    set lev [edge_points]
    set out {}
    foreach r $results {
        if {[lindex $r 0] ne $tag} continue
        dict set out [lindex $r 1] [lrange $r 2 end]
    }
    foreach d {rise fall} {
        if {![dict exists $out $d]} { error "the input edge ($d) was not measured" }
        set t [dict get $out $d]
        if {[llength $t] != [llength $lev]} { error "input edge ($d): [llength $t] points for [llength $lev] levels: $t" }
        foreach x $t { number $x "input edge ($d)" }
        for {set k 1} {$k < [llength $t]} {incr k} {
            if {[lindex $t $k] <= [lindex $t $k-1]} { error "input edge ($d) not monotonic: $t" }
        }
        set t20 [lindex $t [lsearch -exact $lev 0.2]]; set t80 [lindex $t [lsearch -exact $lev 0.8]]
        set t50 [lindex $t [lsearch -exact $lev 0.5]]
        if {abs($t50) > 1e-4 || abs($t80 - $t20 - 1) > 1e-4} { error "input edge ($d) not normalized: $t" }
        if {[lindex $t 0] < -$lead || [lindex $t end] > $trail} {
            error "input edge ($d) spans [lindex $t 0]..[lindex $t end] of its 20-80% time, outside -$lead..$trail: widen edge_span"
        }
    }
    return $out
}

# PWL of an input held at VAL (0 or 1), for the leakage operating points.
proc ::iffy::char::pwl {vdd val} {
    set v [expr {$val ? $vdd : 0}]
    return "\[ 0 $v 1n $v 2n $v 3n $v 4n $v 5n $v \]"
}

# An edge's window: the input edge's whole span, plus a floor, plus a time per
# pF of load, for the output to settle.
proc ::iffy::char::window {slew load} {
    variable window_floor; variable window_per_pf; variable edge_span
    lassign $edge_span lead trail
    return [expr {($lead + $trail) * $slew + $window_floor + $window_per_pf * $load}]
}

# Control lines for one transient at (slew, load) on arc PIN -> OUT: the
# input's rising edge starts at t0 (its 50% point lead x slew later) and its
# falling edge one window later, both the input-edge shape of slew SLEW (the
# session's first entry made the pw_* vectors). Each window holds its whole
# input edge, so the supply energy over it is the edge's. Echoes one line
#   IFFY arc TAG d1 t1 e1 v1 d2 t2 e2 v2
# (edge 1 = input rising, edge 2 = input falling): delay, output transition,
# supply charge (integral of i(vdd)), output at window end. (The input's
# capacitance is measured on a circuit of its own: pin_caps.)
proc ::iffy::char::transient {cell pin out sens slew load vdd tag} {
    variable t0; variable tstep; variable edge_span
    set lead [lindex $edge_span 0]
    set w [window $slew $load]
    set te1 [expr {$t0 + $lead * $slew}]; set te2 [expr {$te1 + $w}]
    set tlast [expr {$t0 + 2 * $w + 1}]
    set s {}
    foreach p [::iffy::catalog::get $cell inputs] {
        set pl [string tolower $p]
        if {$p eq $pin} {
            lappend s "let pw_in = pw_v + [sec $te1] * pw_r + [sec $te2] * pw_f + [sec $slew] * pw_s + [sec $tlast] * pw_e"
        } else {
            lappend s "let pw_in = pw_k + [expr {[dict get $sens sides $p] ? $vdd : 0}] * pw_m"
        }
        lappend s "alter @vin_$pl\[pwl\] = pw_in"
    }
    set in [string tolower $pin]; set o [string tolower $out]
    foreach q [::iffy::catalog::get $cell outputs] {
        lappend s "alter cl_[string tolower $q] = [format %.6gp $load]"
    }
    # run a little past the last window so its end sample lies inside the run
    lappend s "tran $tstep [si [expr {$t0 + 2 * $w + $t0}]]"
    lassign [thresholds $vdd] half lo hi
    set pos [expr {[dict get $sens sense] eq "positive_unate"}]
    foreach e {1 2} tstart [list $t0 [expr {$t0 + $w}]] inedge {rise fall} {
        # the output's direction on this edge
        set odir [expr {($e == 1) == $pos ? "rise" : "fall"}]
        set td [si $tstart]; set tend [si [expr {$tstart + $w}]]
        lappend s "meas tran d$e trig v($in) val=$half $inedge=1 td=$td targ v($o) val=$half $odir=1 td=$td"
        if {$odir eq "rise"} {
            lappend s "meas tran t$e trig v($o) val=$lo rise=1 td=$td targ v($o) val=$hi rise=1 td=$td"
        } else {
            lappend s "meas tran t$e trig v($o) val=$hi fall=1 td=$td targ v($o) val=$lo fall=1 td=$td"
        }
        lappend s "meas tran e$e integ i(vdd) from=$td to=$tend"
        lappend s "meas tran v$e find v($o) at=$tend"
    }
    lappend s "echo \"IFFY arc $tag \$&d1 \$&t1 \$&e1 \$&v1 \$&d2 \$&t2 \$&e2 \$&v2\""
    lappend s "destroy all"
    return $s
}

# Control lines for the cell's leakage in every input state (DC operating
# point), at each of the template's leakage gmins (::iffy::tpl::leak_gmins:
# the figure's, and the smaller one that must not move it). Leakage
# currents go down to a third of a pA (inv_2 with A low at tt), under
# ngspice's default current tolerance (1 pA), so the operating points run
# with a tighter abstol, LEAK_ABSTOL (A); both go back to ngspice's
# defaults after. Echoes
#   IFFY leak CELL GMIN STATE watts
# per gmin and state; a cell with no inputs (a tie) has one state, named "".
namespace eval ::iffy::char { variable leak_abstol 1e-16 }
proc ::iffy::char::leakage_lines {cell vdd} {
    variable leak_abstol
    set inputs [::iffy::catalog::get $cell inputs]
    set n [llength $inputs]
    set s {}
    foreach g [::iffy::tpl::leak_gmins] {
        lappend s "option abstol=$leak_abstol gmin=$g"
        for {set k 0} {$k < (1 << $n)} {incr k} {
            set state {}
            set i 0
            foreach p $inputs {
                set b [expr {($k >> $i) & 1}]
                lappend state "$p=$b"
                lappend s "alter @vin_[string tolower $p]\[pwl\] = [pwl $vdd $b]"
                incr i
            }
            lappend s "op" "let pleak = -i(vdd) * $vdd" "echo \"IFFY leak $cell $g [join $state ,] \$&pleak\"" "destroy all"
        }
    }
    lappend s "option abstol=1e-12 gmin=1e-12"
    return $s
}

# Extract every cell into DIR (Magic, parasitic caps included), its
# elements in a fixed order (the same netlist gives the same figures).
proc ::iffy::char::extract {dir cells} {
    set out {}
    foreach c $cells {
        set full [::iffy::catalog::full $c]
        dict set out $c [::iffy::lvs::canonical [::iffy::lvs::extract $dir [list load $full] $full]]
    }
    return $out
}

# The measuring thresholds at VDD, as the measures write them: {50% 20% 80%}
proc ::iffy::char::thresholds {vdd} {
    return [lmap f {0.5 0.2 0.8} {format %.6g [expr {$f * $vdd}]}]
}

# Whether a node read at V (V) has settled at LEVEL (V): within settle_frac
# of VDD, either way
proc ::iffy::char::settled {v level vdd} {
    variable settle_frac
    return [expr {abs($v - $level) <= $settle_frac * $vdd}]
}

# Run one ngspice batch session whose control block sources each circuit in
# turn and runs its lines (the vector checks' simulations; characterization
# drives its session line by line, kit::spice_open). SESSIONS: list of
# {circuit-file lines}. Returns the IFFY lines of the log, each as a list.
proc ::iffy::char::session {dir name sessions} {
    set s "* iffy-taps ngspice session: one process, one thread\n"
    # a placeholder circuit: the real ones are sourced below
    append s "vkeep nkeep 0 0\nrkeep nkeep 0 1\n.control\nset noaskquit\n"
    foreach {cir lines} $sessions {
        append s "source $cir\n"
        foreach l $lines { append s $l\n }
    }
    append s "quit\n.endc\n.end\n"
    set deck [file join $dir $name.sp]
    ::iffy::kit::write_file $deck $s
    set log [::iffy::kit::ngspice $dir $deck]
    set out {}
    foreach line [split [::iffy::kit::read_file $log] \n] {
        if {[string match "IFFY *" $line]} { lappend out [lrange $line 1 end] }
    }
    return $out
}

proc ::iffy::char::number {x what} {
    if {![string is double -strict $x]} { error "ngspice gave no number for $what ('$x'): a measurement failed" }
    return $x
}

# A state's leakage (W) as the Liberty states it (nW). A supply current
# under LEAK_RESOLUTION (A) is below what the operating point resolves and
# is written as 0. That is where a tie sits, whose devices hold no voltage
# across any channel or junction: ngspice returned its own round-off, of
# either sign and up to 5.6e-17 A (tt, ss, ff), at any abstol from 1e-12 to
# 1e-20 and at the leakage gmin as at the default. 1 fA is 18 times that, and 330
# times under the smallest leakage any other cell has at tt and ss (inv_2
# with A low at tt, 0.33 pA).
namespace eval ::iffy::char { variable leak_resolution 1e-15 }
proc ::iffy::char::leak_nw {p vdd} {
    variable leak_resolution
    if {abs($p) < $leak_resolution * $vdd} { return 0.0 }
    return [expr {$p * 1e9}]
}

# The logic cells' and ties' leakage from a session's IFFY lines RESULTS
# (leakage_lines): {CELL {STATE nW ...}}, each state's figure at the
# leakage gmin once the smaller one has not moved it (leak_figure)
proc ::iffy::char::leak_results {results vdd} {
    set at {}
    foreach r $results {
        if {[lindex $r 0] ne "leak"} continue
        # (a cell without inputs echoes no state: its one state is "")
        set c [lindex $r 1]; set g [lindex $r 2]; set state [join [lrange $r 3 end-1]]; set p [lindex $r end]
        dict set at $c $state $g [leak_nw [number $p "leakage of $c in $state at gmin $g"] $vdd]
    }
    set leak {}
    dict for {c states} $at {
        dict for {state a} $states { dict set leak $c $state [leak_figure $c $state $a] }
    }
    return $leak
}

# A state's leakage (nW) from AT {GMIN nW ...}, its figure at each of the
# template's leakage gmins: the first, once the second has not moved it
# (::iffy::tpl::gmin_unmoved); a figure that moves is ngspice's gmin, not
# the circuit's, and an error.
proc ::iffy::char::leak_figure {cell state at} {
    lassign [::iffy::tpl::leak_gmins] g gf
    foreach x [list $g $gf] {
        if {![dict exists $at $x]} { error "no leakage of $cell in state '$state' at gmin $x" }
    }
    set p [dict get $at $g]; set pf [dict get $at $gf]
    if {![::iffy::tpl::gmin_unmoved $p $pf]} {
        error "leakage of $cell in state '$state' is $p nW at gmin $g and $pf nW at $gf: it holds ngspice's junction gmin, not the circuit's leakage"
    }
    return $p
}

# --- input pin capacitance, by delay matching ------------------------------------------
# A pin's capacitance is the load STA adds for it to its driver's net, and it
# is right when the driver's delay comes out right. So each input, each edge
# of it (rise_capacitance: the pin rising; fall_capacitance: falling), is
# measured so, for every kind of cell alike (pin_caps):
#   1. the pin is driven by the library's DRIVER (our extracted inv_2), its
#      input given the grid's fastest edge, its output an extra capacitance
#      cdrv found (cap_search) so that the pin's edge has the nominal slew,
#      the cell's other inputs holding the pin's state and every output the
#      nominal load; the driver's delay, its input's 50% to the pin's 50%,
#      is read at that slew (between two runs either side of it, within
#      cap_slew_gap);
#   2. a lumped capacitor takes the pin's place on the same driver with the
#      same cdrv, and the one that gives the same delay is found
#      (match_search): that capacitor is the pin's capacitance.
# `capacitance` is the mean of the two edges. The charge a pin takes up to
# its edge's 50% point over VDD/2 (the definition before, and the search's
# start) is one-sided, blind to what the pin does to its driver after that
# point; here it reads 0.1-0.6% under the delay-matched figure on every pin
# at tt and ss.
namespace eval ::iffy::char {
    # the driver's own max_capacitance (pF): the search's loads stay under it
    variable cap_drive_max 0.12
    # the two runs the delay is read between lie either side of the nominal
    # slew, no further apart than this (ns)
    variable cap_slew_gap 0.002
    # the slew search's bound, a count of runs for both edges of a pin
    variable cap_runs 12
    # the lumped search ends once its next estimate moves the capacitor by
    # no more than this share of it, within cap_match_runs runs (both edges
    # of a pin at once: one driver copy each)
    variable cap_match_res 0.001
    variable cap_match_runs 8
    # time (ns) from a pin's edge to the next, and after it: the slowest edge
    # the search's loads give, and the cell's settling
    variable cap_room 2.3
    # the runs' maximum step and truncation-error options: against 1 ps and
    # reltol 1e-4 (three times the cost) inv_2's and buf_2's pins moved by
    # 0.05% at most
    variable cap_tmax 5p
    variable cap_options {reltol=1e-3 chgtol=1e-16}
}

# Whether DRIVER's output moves against its input
proc ::iffy::char::inverting {driver} {
    set in [::iffy::catalog::get $driver inputs]; set out [::iffy::catalog::get $driver outputs]
    if {[llength $in] != 1 || [llength $out] != 1} { error "driver $driver must have one input and one output" }
    return [expr {[eval_fn [dict get [::iffy::catalog::get $driver function] $out] [list $in 1]] == 0}]
}

# The circuit of PIN's capacitance runs. The cell's: PIN driven by DRIVER
# (vin_PIN on its input PIN_src, cdrv on its output, vam_PIN the pin's
# current into it), the other inputs straight from their sources vin_X,
# every output loaded by cl_Y. LUMPED: the cell left out, two copies of the
# driver on PIN_src, copy K loaded by cdrvK and the lumped cpinK (one per
# edge of the pin), and the other inputs' sources kept, so the same run
# lines drive both circuits.
proc ::iffy::char::pin_circuit {dir cell netlist driver dnet models vdd temp pin lumped} {
    set full [::iffy::catalog::full $cell]
    set pins [::iffy::lvs::subckt_pins $netlist $full]
    set dfull [::iffy::catalog::full $driver]
    set dpins [::iffy::lvs::subckt_pins $dnet $dfull]
    set din [lindex [::iffy::catalog::get $driver inputs] 0]; set dout [lindex [::iffy::catalog::get $driver outputs] 0]
    set n [string tolower $pin]
    set s "* $full, pin $pin driven by $dfull[expr {$lumped ? ", the pin a lumped capacitor" : ""}] (lib/char.tcl)\n"
    append s ".include $models\n.include $dnet\n"
    if {!$lumped} { append s ".include $netlist\n" }
    append s ".temp $temp\n.options nomod\nvdd vpwr 0 $vdd\n"
    foreach p [::iffy::catalog::get $cell inputs] {
        if {[lsearch -exact $pins $p] < 0} { error "$full extraction has no pin $p: $pins" }
        set m [string tolower $p]
        if {$p ne $pin} { append s "vin_$m $m 0 pwl(0 0 1n 0 2n 0)\n"; continue }
        append s "vin_$m ${m}_src 0 pwl(0 0 1n 0 2n 0)\n"
        if {$lumped} {
            foreach k {1 2} {
                append s "xdrv$k [connect $dpins [dict create $din ${m}_src $dout ${m}_l$k]] $dfull\n"
                append s "cdrv$k ${m}_l$k 0 1f\ncpin$k ${m}_l$k 0 1f\n"
            }
        } else {
            append s "xdrv [connect $dpins [dict create $din ${m}_src $dout ${m}_drv]] $dfull\n"
            append s "cdrv ${m}_drv 0 1f\nvam_$m ${m}_drv $m 0\n"
        }
    }
    if {$lumped} {
        append s ".end\n"
        set path [file join $dir lump_$n.cir]
        ::iffy::kit::write_file $path $s
        return $path
    }
    foreach p [::iffy::catalog::get $cell outputs] {
        if {[lsearch -exact $pins $p] < 0} { error "$full extraction has no pin $p: $pins" }
        append s "cl_[string tolower $p] [string tolower $p] 0 1f\n"
    }
    append s "xdut [connect $pins] $full\n.end\n"
    set path [file join $dir cap_$n.cir]
    ::iffy::kit::write_file $path $s
    return $path
}

# Measurement lines of one capacitance run of PIN: RUN is what the cell's
# kind gives ({lines L edges {E1 E2} froms {T1 T2}}: the waveforms, loads and
# transient; the pin's two edges in order; where each edge's measurements
# start, ns). On the cell's circuit (NODES pin) each edge's 20-80% time at
# the pin, the driver's delay and the pin's charge up to its 50% point;
# echoes IFFY pcrun S1 D1 Q1 S2 D2 Q2 (ns, ns, C). On the lumped circuit
# (NODES lump) edge K's delay at copy K; echoes IFFY pclump D1 D2 (ns).
proc ::iffy::char::pin_meas {pin run vdd nodes driver} {
    lassign [thresholds $vdd] half lo20 hi80
    set n [string tolower $pin]
    set inv [inverting $driver]
    set s {}
    set echo {}
    foreach edge [dict get $run edges] from [dict get $run froms] k {1 2} {
        set td [si $from]
        set sdir [expr {$inv == ($edge eq "rise") ? "fall" : "rise"}]
        set at [expr {$nodes eq "pin" ? $n : "${n}_l$k"}]
        lappend s "meas tran cap_d$k trig v(${n}_src) val=$half $sdir=1 td=$td targ v($at) val=$half $edge=1 td=$td" \
                  "let cap_d${k}_ns = cap_d$k * 1e9"
        if {$nodes eq "lump"} { lappend echo "\$&cap_d${k}_ns"; continue }
        set lo [expr {$edge eq "rise" ? $lo20 : $hi80}]; set hi [expr {$edge eq "rise" ? $hi80 : $lo20}]
        lappend s "meas tran cap_s$k trig v($n) val=$lo $edge=1 td=$td targ v($n) val=$hi $edge=1 td=$td" \
                  "let cap_s${k}_ns = cap_s$k * 1e9" \
                  "meas tran cap_t$k when v($n)=$half $edge=1 td=$td" "set cap_t = \"\$&cap_t$k\"" \
                  "meas tran cap_q$k integ i(vam_$n) from=$td to=\$cap_t"
        lappend echo "\$&cap_s${k}_ns \$&cap_d${k}_ns \$&cap_q$k"
    }
    lappend s "echo \"IFFY [expr {$nodes eq "pin" ? "pcrun" : "pclump"}] [join $echo]\"" "destroy all"
    return $s
}

# One run of the cell's circuit of PIN with CD (pF) on the driver: {{S D
# Q} {S D Q}}, per edge in RUN's order
proc ::iffy::char::pin_probe {h pin vdd run driver cd} {
    set r [::iffy::kit::spice_do $h [concat [list "alter cdrv = [format %.6gp $cd]"] [dict get $run lines] [pin_meas $pin $run $vdd pin $driver]]]
    if {[llength $r] != 1 || [lindex $r 0 0] ne "pcrun"} { error "$pin capacitance at $cd pF: no result from ngspice ($r)" }
    set v [lrange [lindex $r 0] 1 end]
    if {[llength $v] != 6} { error "$pin capacitance at $cd pF: $v" }
    foreach x $v { number $x "$pin capacitance run at $cd pF" }
    return [list [lrange $v 0 2] [lrange $v 3 5]]
}

# One run of the lumped circuit of PIN: copy K's driver loaded by element K
# of CDS and of CS (pF); {D1 D2} (ns). (No cell, so no output to load.)
proc ::iffy::char::lump_probe {h pin vdd run driver cds cs} {
    set s {}
    foreach k {1 2} cd $cds c $cs { lappend s "alter cdrv$k = [format %.9gp $cd]" "alter cpin$k = [format %.9gp $c]" }
    set lines [lsearch -all -inline -not -glob [dict get $run lines] "alter cl_*"]
    set r [::iffy::kit::spice_do $h [concat $s $lines [pin_meas $pin $run $vdd lump $driver]]]
    if {[llength $r] != 1 || [lindex $r 0 0] ne "pclump"} { error "$pin lumped capacitor at $cs pF: no result from ngspice ($r)" }
    set v [lrange [lindex $r 0] 1 end]
    foreach x $v { number $x "$pin lumped capacitor at $cs pF" }
    return $v
}

# Whether the runs at slews S0 and S1 (ns) hold the nominal slew SN between
# them, one either side, within cap_slew_gap: what a pin's delay is read
# between
proc ::iffy::char::cap_pair {s0 s1 sn} {
    variable cap_slew_gap
    return [expr {$s0 > 0 && $s0 <= $sn && $sn < $s1 && $s1 - $s0 <= $cap_slew_gap * (1 + 1e-9)}]
}

# The driver loads (pF) that put each of a pin's edges within cap_slew_gap
# either side of the nominal slew SN. PROBE is a command prefix run with a
# load that returns {{slew ...} {slew ...}} (ns first), one per edge. Each
# next load is the slew's estimate (a straight line through the two runs
# closest to SN, or from the origin through the one run) moved a third of
# the gap past SN, to the side not yet held. Returns {1 {C0 {S0 ..} C1 {S1
# ..}} 2 {...} runs N}: per edge the runs below and above SN; an edge still
# open at cap_runs runs is an error.
proc ::iffy::char::cap_search {probe sn {where "pin capacitance"}} {
    variable cap_drive_max; variable cap_slew_gap; variable cap_runs
    set runs {}
    set out {}
    foreach k {1 2} {
        while {1} {
            # this edge's runs below and above the slew, the closest each side
            set below {}; set above {}
            foreach r $runs {
                set c [lindex $r 0]; set e [lindex $r $k]; set sl [lindex $e 0]
                if {$sl <= $sn && ($below eq {} || $sl > [lindex $below 1 0])} { set below [list $c $e] }
                if {$sl > $sn && ($above eq {} || $sl < [lindex $above 1 0])} { set above [list $c $e] }
            }
            if {$below ne {} && $above ne {} && [cap_pair [lindex $below 1 0] [lindex $above 1 0] $sn]} {
                dict set out $k [concat $below $above]
                break
            }
            if {[llength $runs] >= $cap_runs} { error "$where: no two runs within [expr {$cap_slew_gap * 1e3}] ps either side of $sn ns after $cap_runs runs" }
            # the slew's straight line in the load: through the two runs
            # closest to SN, else from the origin through the one
            set near [lsort -real -index 1 [lmap r $runs {list [lindex $r 0] [expr {abs([lindex $r $k 0] - $sn)}] [lindex $r $k 0]}]]
            if {[llength $near] >= 2 && [lindex $near 0 0] != [lindex $near 1 0]} {
                lassign [lindex $near 0] c1 - s1; lassign [lindex $near 1] c2 - s2
                set slope [expr {($s2 - $s1) / ($c2 - $c1)}]
            } elseif {[llength $near]} {
                lassign [lindex $near 0] c1 - s1
                set slope [expr {$s1 / max($c1, 1e-6)}]
            } else {
                set c1 0.0; set s1 0.0; set slope ""
            }
            if {$slope eq "" || $slope <= 0} {
                set c [expr {$cap_drive_max / 8.0}]
            } else {
                set c [expr {$c1 + ($sn - $s1) / $slope}]
                # a third of the gap past the slew, to the side not held
                set off [expr {$cap_slew_gap / 3.0 / $slope}]
                if {$below ne {} && ($above eq {} || $sn - [lindex $below 1 0] <= [lindex $above 1 0] - $sn)} {
                    set c [expr {$c + $off}]
                } else {
                    set c [expr {$c - $off}]
                }
            }
            set c [expr {min(max($c, 1e-6), $cap_drive_max)}]
            lappend runs [list $c {*}[{*}$probe $c]]
        }
    }
    dict set out runs [llength $runs]
    return $out
}

# What an edge's pair of runs (cap_search: {C0 {S0 D0 Q0} C1 {S1 D1 Q1}})
# says at the slew SN, each linear between the two: {cd C delay D q Q slope
# K} (pF, ns, C; K the delay's growth with the driver's load, ns/pF)
proc ::iffy::char::cap_target {pair sn} {
    lassign $pair c0 e0 c1 e1
    lassign $e0 s0 d0 q0; lassign $e1 s1 d1 q1
    set w [expr {($sn - $s0) / ($s1 - $s0)}]
    return [dict create cd [expr {$c0 + $w * ($c1 - $c0)}] delay [expr {$d0 + $w * ($d1 - $d0)}] \
                q [expr {$q0 + $w * ($q1 - $q0)}] slope [expr {($d1 - $d0) / ($c1 - $c0)}]]
}

# The lumped capacitors (pF) that give each edge's target delay. TARGETS:
# per edge {delay D slope K start C} (ns, ns/pF, pF); PROBE a command
# prefix run with {C1 C2} that returns {D1 D2}. Each edge's next capacitor
# is its secant estimate through its last two runs (from its first run,
# along K); an edge is closed by the run after which its estimate moves by
# no more than cap_match_res of itself. Returns {1 C 2 C runs N}; an edge
# still open at cap_match_runs runs is an error.
proc ::iffy::char::match_search {probe targets {where "pin capacitance"}} {
    variable cap_match_res; variable cap_match_runs
    set est [list [dict get $targets 1 start] [dict get $targets 2 start]]
    set seen {1 {} 2 {}}
    set out {}
    set n 0
    while {[dict size $out] < 2} {
        if {$n >= $cap_match_runs} {
            error "$where: the lumped capacitor still moves by more than [expr {$cap_match_res * 100}]% after $cap_match_runs runs ([join [lmap k {1 2} {dict get $seen $k}] { / }])"
        }
        set ds [{*}$probe $est]
        incr n
        foreach k {1 2} d $ds {
            if {[dict exists $out $k]} continue
            set c [lindex $est $k-1]
            dict lappend seen $k [list $c $d]
            set want [dict get $targets $k delay]
            set slope [dict get $targets $k slope]
            set pts [dict get $seen $k]
            if {[llength $pts] >= 2} {
                lassign [lindex $pts end-1] cp dp
                if {abs($c - $cp) > $cap_match_res * abs($c)} { set slope [expr {($d - $dp) / ($c - $cp)}] }
            }
            if {$slope <= 0} { error "$where: the driver's delay does not grow with its load (edge $k: $pts)" }
            set e [expr {$c + ($want - $d) / $slope}]
            if {$e <= 0} { error "$where: edge $k's lumped capacitor came out $e pF (runs $pts)" }
            if {abs($e - $c) <= $cap_match_res * $e} { dict set out $k $e }
            lset est $k-1 $e
        }
    }
    dict set out runs $n
    return $out
}

# PIN's capacitances in session H by delay matching (see above), on the
# cell's circuit and the lumped one written into DIR. RUN: the pin's runs
# as the cell's kind gives them (pin_meas); SETUP: control lines each circuit
# needs once sourced. Returns {EDGE C EDGE C runs N} (pF; N transients).
proc ::iffy::char::pin_caps {h dir cell netlist driver dnet models vdd temp pin run {setup {}}} {
    variable cap_options
    set sn [lindex [nominal_point] 0]
    set where "$cell $pin capacitance"
    set cir [pin_circuit $dir $cell $netlist $driver $dnet $models $vdd $temp $pin 0]
    ::iffy::kit::spice_do $h [concat [list "source $cir" "option $cap_options"] $setup]
    set r [cap_search [list ::iffy::char::pin_probe $h $pin $vdd $run $driver] $sn $where]
    set targets {}
    foreach k {1 2} {
        set t [cap_target [dict get $r $k] $sn]
        # the charge up to the pin's 50% point over VDD/2 starts the search
        dict set t start [expr {abs([dict get $t q]) / (0.5 * $vdd) * 1e12}]
        dict set targets $k $t
    }
    set cir [pin_circuit $dir $cell $netlist $driver $dnet $models $vdd $temp $pin 1]
    ::iffy::kit::spice_do $h [concat [list "source $cir" "option $cap_options"] $setup]
    set cds [lmap k {1 2} {dict get $targets $k cd}]
    set m [match_search [list ::iffy::char::lump_probe $h $pin $vdd $run $driver $cds] $targets $where]
    ::iffy::kit::spice_do $h [list "option reltol=1e-3 chgtol=1e-14"]
    set out {}
    foreach k {1 2} edge [dict get $run edges] { dict set out $edge [dict get $m $k] }
    dict set out runs [expr {[dict get $r runs] + [dict get $m runs]}]
    dict set out targets $targets
    return $out
}

# A logic cell's capacitance runs of PIN: the driver's input takes the
# grid's fastest edge (the session's pw_* vectors), rising then falling
# cap_room later; the other inputs hold SIDES ({PIN 0|1 ...}: a state in
# which the pin moves an output); every output carries the nominal load.
# Returns the run as pin_meas takes it.
proc ::iffy::char::pin_run {cell pin sides vdd} {
    variable t0; variable slews; variable edge_span; variable tstep; variable cap_room; variable cap_tmax; variable driver
    set f [lindex $slews 0]
    set lead [lindex $edge_span 0]
    set te1 [expr {$t0 + $lead * $f}]; set te2 [expr {$te1 + $cap_room}]
    set tend [expr {$te2 + $cap_room}]
    set s {}
    foreach p [::iffy::catalog::get $cell inputs] {
        if {$p eq $pin} {
            lappend s "let pw_in = pw_v + [sec $te1] * pw_r + [sec $te2] * pw_f + [sec $f] * pw_s + [sec [expr {$tend + 1}]] * pw_e"
        } else {
            lappend s "let pw_in = pw_k + [expr {[dict get $sides $p] ? $vdd : 0}] * pw_m"
        }
        lappend s "alter @vin_[string tolower $p]\[pwl\] = pw_in"
    }
    foreach o [::iffy::catalog::get $cell outputs] { lappend s "alter cl_[string tolower $o] = [format %.6gp [lindex [nominal_point] 1]]" }
    lappend s "tran $tstep [si $tend] 0 $cap_tmax"
    set edges [expr {[inverting $driver] ? {fall rise} : {rise fall}}]
    return [dict create lines $s edges $edges froms [list $t0 [expr {$te2 - $lead * $f}]]]
}

# --- what a session costs, and what it is doing ---------------------------------
# Every kind of run a session makes is accounted per cell: transients,
# points (table entries or states), ngspice's CPU seconds and wall seconds.
# reports/char_cost.md is written from it (lib/cost_report.tcl).
namespace eval ::iffy::char {
    variable cost {}
    variable tag ""           ;# what progress lines start with
}

# Where session H's clocks stand: {cpu wall}
proc ::iffy::char::meter {h} { return [list [::iffy::kit::spice_cpu $h] [clock milliseconds]] }

# Account the work of KIND for CELL since the meter reading SINCE: RUNS
# transients for POINTS points
proc ::iffy::char::account {h cell kind runs points since} {
    variable cost
    lassign $since c0 w0
    set add [dict create runs $runs points $points cpu [expr {[::iffy::kit::spice_cpu $h] - $c0}] \
                 wall [expr {([clock milliseconds] - $w0) / 1000.0}]]
    dict for {k v} $add {
        set old [expr {[dict exists $cost $cell $kind $k] ? [dict get $cost $cell $kind $k] : 0}]
        dict set cost $cell $kind $k [expr {$old + $v}]
    }
    return [dict get $add wall]
}

# Seconds since the meter reading SINCE, as a progress line shows them
proc ::iffy::char::since {since} { return [format "%.1f s" [expr {([clock milliseconds] - [lindex $since 1]) / 1000.0}]] }

# A progress line, printed as the work goes (a session runs for minutes)
proc ::iffy::char::say {msg} {
    variable tag
    puts "  $tag$msg"
    flush stdout
}

# Characterize CELLS at CORNER and TEMP in one ngspice session; returns the
# data the Liberty writer takes: {corner C temp T vdd V slews .. loads ..
# cells {NAME {...}} seconds S cost {CELL {KIND {runs .. points .. cpu ..
# wall ..}}}}
proc ::iffy::char::run {cells corner temp} {
    variable slews; variable loads; variable nominal; variable driver
    variable cost {}; variable tag "char $corner: "
    set vdd [::iffy::tpl::corner $corner vdd]
    set dir [::iffy::kit::rundir char_$corner]
    set models [models $dir $corner]
    set nets [extract $dir [lsort -unique [concat $cells $driver]]]
    set t0 [clock milliseconds]
    set h [::iffy::kit::spice_open $dir char_$corner]
    # (a session that fails is ended, its ngspice with it)
    try {
        # the logic cells' input edge first
        set m [meter $h]
        lassign [edge_session $dir $nets $models $vdd $temp] cir lines
        set results [::iffy::kit::spice_do $h [concat [list "source $cir"] $lines]]
        account $h $driver "input edge" 1 1 $m
        set plan {}
        set seq {}
        set pincaps {}
        foreach c $cells {
            set m [meter $h]
            if {[::iffy::catalog::get $c kind] eq "seq"} {
                dict set seq $c [::iffy::char::seq::characterize $h $dir $c [dict get $nets $c] $driver [dict get $nets $driver] $models $vdd $temp]
                continue
            }
            # a tie has no arc: its leakage alone
            if {[::iffy::catalog::get $c kind] eq "tie"} {
                lappend results {*}[::iffy::kit::spice_do $h [concat [list "source [circuit $dir $c [dict get $nets $c] $models $vdd $temp]"] [leakage_lines $c $vdd]]]
                account $h $c leakage 0 1 $m
                say "$c: leakage"
                continue
            }
            set lines {}
            set n 0
            foreach pin [::iffy::catalog::get $c inputs] {
                foreach out [::iffy::catalog::get $c outputs] {
                    set sens [sensitize $c $pin $out]
                    if {$sens eq ""} continue
                    dict set plan $c $pin $out $sens
                    set i 0
                    foreach slew $slews {
                        set j 0
                        foreach load $loads {
                            lappend lines {*}[transient $c $pin $out $sens $slew $load $vdd [list $c $pin $out $i $j]]
                            incr j; incr n
                        }
                        incr i
                    }
                }
            }
            lappend lines {*}[leakage_lines $c $vdd]
            lappend results {*}[::iffy::kit::spice_do $h [concat [list "source [circuit $dir $c [dict get $nets $c] $models $vdd $temp]"] $lines]]
            account $h $c arcs $n $n $m
            say "$c: $n arc points"
            # each input's capacitance, by delay matching, in a state in
            # which it moves an output
            set m [meter $h]
            set runs 0
            foreach pin [::iffy::catalog::get $c inputs] {
                if {![dict exists $plan $c $pin]} { error "$c: input $pin never switched an output" }
                set sides [dict get [lindex [dict values [dict get $plan $c $pin]] 0] sides]
                set r [pin_caps $h $dir $c [dict get $nets $c] $driver [dict get $nets $driver] $models $vdd $temp $pin [pin_run $c $pin $sides $vdd]]
                dict set pincaps $c $pin [dict filter $r key rise fall]
                incr runs [dict get $r runs]
            }
            set np [llength [::iffy::catalog::get $c inputs]]
            account $h $c "pin capacitance" $runs [expr {2 * $np}] $m
            say "$c pin capacitance: $np pins in $runs runs, [since $m]"
        }
    } on error {msg opts} {
        catch {::iffy::kit::spice_close $h}
        return -options $opts $msg
    }
    set cpu [::iffy::kit::spice_close $h]
    set seconds [expr {([clock milliseconds] - $t0) / 1000.0}]

    # data: per cell, per output, per related input: sense and the tables
    # cell_rise cell_fall rise_transition fall_transition rise_power fall_power
    # (one row per slew); input capacitances; leakage per input state
    set data [dict create corner $corner temp $temp vdd $vdd slews $slews loads $loads \
                  seconds $seconds cpu $cpu cost $cost log [file join $dir char_$corner.log] edge [edge_check $results] cells {}]
    set raw {}
    foreach r $results {
        if {[lindex $r 0] eq "arc"} {
            lassign $r - c pin out i j
            dict set raw $c $pin $out $i $j [lrange $r 6 end]
        }
    }
    set leak [leak_results $results $vdd]
    foreach c $cells {
        if {[::iffy::catalog::get $c kind] eq "seq"} {
            dict set data cells $c [dict get $seq $c]
            continue
        }
        if {[::iffy::catalog::get $c kind] eq "tie"} {
            if {![dict exists $leak $c]} { error "no leakage of $c" }
            dict set data cells $c [dict create leakage [dict get $leak $c]]
            continue
        }
        set cd [dict create pins {} inputs {} leakage {}]
        dict for {pin outs} [dict get $plan $c] {
            dict for {out sens} $outs {
                set pos [expr {[dict get $sens sense] eq "positive_unate"}]
                # rows[kind] = one list per slew, one value per load
                set rows {}
                for {set i 0} {$i < [llength $slews]} {incr i} {
                    set row {}
                    for {set j 0} {$j < [llength $loads]} {incr j} {
                        if {![dict exists $raw $c $pin $out $i $j]} {
                            error "no result for $c $pin->$out at slew $i load $j"
                        }
                        set load [lindex $loads $j]
                        lassign [dict get $raw $c $pin $out $i $j] d1 t1 e1 v1 d2 t2 e2 v2
                        set where "$c $pin->$out slew [lindex $slews $i] load $load"
                        foreach x {d1 t1 e1 v1 d2 t2 e2 v2} { number [set $x] "$x of $where" }
                        # each window must end with the output settled at its rail
                        set end1 [expr {$pos ? $vdd : 0}]; set end2 [expr {$pos ? 0 : $vdd}]
                        if {![settled $v1 $end1 $vdd] || ![settled $v2 $end2 $vdd]} {
                            error "$where: output not settled at window end ($v1, $v2 V); lengthen the window"
                        }
                        # edge 1 is the input rising: the output rises if positive unate
                        set r1 [expr {$pos ? "rise" : "fall"}]; set r2 [expr {$pos ? "fall" : "rise"}]
                        # s -> ns; supply charge (C) -> energy (pJ) less 1/2 C V^2
                        set half_cv2 [expr {0.5 * $load * $vdd * $vdd}]
                        dict set row cell_$r1 $j [expr {$d1 * 1e9}]
                        dict set row ${r1}_transition $j [expr {$t1 * 1e9}]
                        dict set row ${r1}_power $j [expr {-$e1 * $vdd * 1e12 - $half_cv2}]
                        dict set row cell_$r2 $j [expr {$d2 * 1e9}]
                        dict set row ${r2}_transition $j [expr {$t2 * 1e9}]
                        dict set row ${r2}_power $j [expr {-$e2 * $vdd * 1e12 - $half_cv2}]
                    }
                    dict for {kind vals} $row { dict lappend rows $kind [dict values $vals] }
                }
                dict set cd pins $out arcs $pin [dict create sense [dict get $sens sense] tables $rows]
            }
        }
        # input pin capacitance (pF): each edge's lumped equivalent (pin_caps)
        foreach pin [::iffy::catalog::get $c inputs] {
            lassign [lmap e {rise fall} {number [dict get $pincaps $c $pin $e] "$c $pin capacitance ($e)"}] rc fc
            dict set cd inputs $pin [dict create rise_capacitance $rc fall_capacitance $fc \
                capacitance [expr {($rc + $fc) / 2.0}]]
        }
        dict set cd leakage [dict get $leak $c]
        dict set data cells $c $cd
    }
    return $data
}

# Liberty library name of a corner at a temperature (-temp may override the
# corner's own)
proc ::iffy::char::libname {corner temp} {
    return ${::iffy::tpl::prefix}[::iffy::tpl::corner_tag $corner $temp]
}

# Where a corner's Liberty goes in build/.
proc ::iffy::char::libpath {corner temp} {
    return [file join [::iffy::kit::build] lib [libname $corner $temp].lib]
}

# `tclsh iffy.tcl char`: characterize, write the corner's Liberty (the logic
# cells characterized, plus every tap and fill cell), return its path.
# Beside it, what the session cost (cost_path: the data of cost_record).
proc ::iffy::char::library {cells corner temp} {
    set data [run $cells $corner $temp]
    set path [libpath $corner $temp]
    ::iffy::liberty::write $path [libname $corner $temp] $data
    ::iffy::kit::write_file [cost_path $corner $temp] [cost_record $data]\n
    puts [format "characterized %s at %s (%s V, %s C) in one ngspice session: %.1f s (ngspice %.1f s)" \
              [join $cells ,] $corner [dict get $data vdd] $temp [dict get $data seconds] [dict get $data cpu]]
    return $path
}

# Where a corner's session cost goes in build/, and what it holds: {corner
# C temp T seconds S cpu S cost {CELL {KIND {runs .. points .. cpu .. wall ..}}}
# log L} (L: the session's ngspice log, kit::spice_open)
proc ::iffy::char::cost_path {corner temp} {
    return [file join [::iffy::kit::build] lib [libname $corner $temp].cost]
}
proc ::iffy::char::cost_record {data} {
    return [dict create corner [dict get $data corner] temp [dict get $data temp] \
                seconds [dict get $data seconds] cpu [dict get $data cpu] cost [dict get $data cost] log [dict get $data log]]
}

# Both CI corners (or any list), each a process of its own (one ngspice
# thread each), two at a time when the machine has two cores or more.
# Returns {corner liberty-path ...}; raises if any corner failed.
proc ::iffy::char::corners {corners} {
    set iffy [file join [::iffy::kit::root] iffy.tcl]
    set jobs {}
    foreach c $corners {
        set dir [::iffy::kit::rundir char_corner_$c]
        lappend jobs [list $dir [file join $dir char.log] [info nameofexecutable] $iffy char all -corner $c]
    }
    # one ngspice session (one thread) per corner, side by side, two at most
    set out {}; set errors {}
    foreach c $corners j $jobs rc [::iffy::kit::parallel $jobs [expr {min(2, [::iffy::kit::jobs])}] "  char *"] {
        set text [::iffy::kit::read_file [lindex $j 1]]
        if {$rc != 0 || ![regexp {wrote (\S+)} $text -> path]} {
            lappend errors "$c: [string trim $text]"
            continue
        }
        dict set out $c $path
        if {[regexp {characterized [^\n]*} $text line]} { puts "  $line" }
    }
    if {[llength $errors]} { error "characterization failed: [join $errors {; }]" }
    return $out
}
