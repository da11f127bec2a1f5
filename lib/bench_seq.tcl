# The bench for flip-flops (catalog kind seq): every Liberty entry of a
# flop held against ngspice, sharing nothing with characterization
# (lib/char.tcl, lib/char_seq.tcl) but the sign-off extraction and the two
# figures that define a constraint: the criterion ::iffy::char::seq::degrade
# (clock-to-Q may push out 10%) and the resolution a constraint is found
# to, ::iffy::char::seq::resolution. The deck, the drive, the runs, the
# measurements, the search and the interpolation are the bench's own.
#
# One ngspice process per flop and corner runs one circuit: the flop (its
# extracted netlist), each of its inputs given a real gate's edge (a PWL
# source into a chain of our own extracted inv_2, extra capacitance on the
# last net for slow edges: ::iffy::bench::driver and driver_stages, as the
# logic bench) through an ideal buffer and a 0 V ammeter into the pin, a
# known capacitor on Q, and a supply of its own. The buffer: a table holds
# what a waveform at the pin does, and the gate's waveform is what it is
# given; but a gate on the pin is also pushed back by the pin (the master's
# gate kicks D as the clock closes it), and that moved setup of D rising by
# 4.5 ps at 0.04 ns (3.5 -> 8.1 ps), by the driver's strength. A table
# must hold for any driver all the same: the drive check (below) searches
# setup and hold again with a real gate straight on D, drive_factor times
# stronger and weaker, in processes of its own. A control block runs every
# transient on that circuit, altering the sources, the drive capacitors and
# the load between runs:
#   calibration  each input toggled at a few drive capacitances; the drive
#                for a wanted slew is read off those by linear interpolation
#                (the slew a real gate makes is what it is: a grid point is
#                one whose measured slew lies within a few % of an index)
#   arcs         one sequence per drive and load: reset released, Q loaded
#                high and low by clock edges, clock edges that leave Q as it
#                is (Q = 0 and Q = 1), D moved while CLK is low, and the
#                clear; from it clock-to-Q, the clear, Q's transitions, the
#                internal energies, the clock's energy when Q holds and the
#                pins' charge up to their 50% point
#   constraints  setup, hold, recovery, removal and the three pulse widths,
#                each searched for its smallest passing offset (bisection,
#                false position where both ends have a measured pushout)
#   leakage      one run through the twelve states, each held, the supply
#                current averaged at the end of every hold
# Offsets, slews and delays are measured at the pins, 50% to 50%; each
# Liberty figure is read from the committed file at the measured slews and
# load by the bench's own interpolation.
namespace eval ::iffy::bench::seq {
    # The flop's pins (the catalog's dfrtp_1 and the kit's cells alike) and
    # the node each one is driven on.
    variable nodes {CLK clk D d RESET_B rb}
    variable out Q
    # Drive capacitances (pF) the calibration runs sample; the largest keeps
    # the driver inside its max_capacitance (0.12 pF) with the pin.
    variable cal_caps {0 0.004 0.012 0.03 0.06 0.11}
    # Off-grid arc points: every input's drive capacitance x Q load (pF):
    # the logic bench's drives and loads, none on an index (the lightest
    # drive carries 3 fF: the buffered gate's own edge, 9 ps, lies under the
    # tables' first slew), each chain loaded at every stage as the logic
    # bench's (a {chain C} drive). The last four reach the tables' outer
    # region: Q's load in the last interval (0.064..0.12 pF), and CLK's
    # and RESET_B's edges past 0.55 ns (about 1.1 ns rising and 0.7
    # falling at tt, 1.4 and 1.05 at ss).
    variable off_points {{0.003 0.0013} {0.003 0.05} {0.03 0.011} {0.1 0.0013} {0.1 0.05}
                         {0.003 0.1} {0.1 0.1} {0.28 0.011} {0.28 0.1}}
    # Grid arc points: {tag load {PIN.EDGE slew ...}}, the slew wanted of each
    # input's edge (r, f, or m: the mean of both, for a pulse). g15 puts the
    # rising clock, the falling clear and D's rise on 0.15 ns; g15f the
    # other edges; g04 and g30 bracket 0.15 for the pin capacitances (read at
    # 0.15 ns, the library's condition) and put the clock and the clear on
    # two more indices; gl and gh move the load along its indices.
    variable grid_runs {
        g15  0.008 {CLK.r 0.15 RESET_B.f 0.15 D.r 0.15}
        g15f 0.008 {CLK.f 0.15 RESET_B.r 0.15 D.f 0.15}
        g04  0.008 {CLK.r 0.04 RESET_B.f 0.04 D.r 0.04}
        g30  0.008 {CLK.r 0.3  RESET_B.f 0.3  D.r 0.3}
        gl   0.002 {CLK.r 0.15 RESET_B.f 0.15 D.r 0.15}
        gh   0.032 {CLK.r 0.15 RESET_B.f 0.15 D.r 0.15}
    }
    # Constraint points, {CLK drive, constrained pin's drive}: a wanted
    # slew (ns). The grid point is the library's nominal slew on both pins
    # (0.15, 0.15); the other lies between the indices at the fast end
    # (0.02, 0.02), where a constraint bends most. Constrained slews
    # stay at or under 0.3 ns: at slow constrained edges (1.5 ns) the
    # pushout moves ~0.09 ps of clock-to-Q per ps of offset, so a sub-ps
    # difference moves the constraint by several ps and no 2 ps comparison
    # is meaningful; at 0.3 ns and under it is steep. (A falling edge of
    # 0.3 ns would also overload the driver: inv_2 falls in 0.21 ns at its
    # max_capacitance at tt.)
    variable con_points {grid {0.15 0.15} off {0.02 0.02}}
    # The point reports/flops.md compares the flops at (one of con_points)
    variable report_point {0.15 0.15}
    # Pulse widths: the pin's drive (its slew: the mean of the pulse's edges).
    variable width_points {grid 0.15 off 0.02}
    # Q's load while constraints and widths are measured: the library's
    # nominal point (the tables do not index it).
    variable con_load 0.008
    # Source ramp into each chain (ns); the chain makes the edge.
    variable ramp 0.05
    # Layout of a run: time (ns) before the first edge, and after an edge of
    # slew S (ns, 20-80%) before the next event, S_MIN..: the edge's tail and
    # the flop's settling. Windows that were too short fail the run's checks
    # (pins and Q at rails before each event), never pass quietly.
    variable t_first 0.3
    variable gap_base 0.35
    variable gap_per_slew 2.0
    # ... and after an edge that moves the flop's state (Q, or a latch), so
    # that the next event meets a settled flop.
    variable state_gap 0.5
    # Q's settling after the last edge of a run (ns) at the constraint load.
    variable settle 0.8
    # A drive capacitance's slew as the layout budgets it (ns at none, ns per
    # pF): above what inv_2 makes at ss (0.42 ns rising at 0.11 pF at tt).
    variable slew_budget {0.03 5.5}
    # Leakage: each state held this long (ns), the supply current averaged
    # over its last quarter and, to show it has settled, over the quarter
    # before (the two must agree within LEAK_SETTLED). A flop's stacked
    # nodes (between series devices that are both off) are left at whatever
    # a switching event gave them and drift back only by leakage, the slower
    # the less the flop leaks: dfrtp_1 settles within 0.05% in 30 us, the
    # kit's hd dfrtp_1 (18 pW at tt) drifts 4.3% between the quarters of a
    # 30 us hold, 1.2% of a 120 us and 0.13% of a 1 ms one, its mean
    # 0.0185, 0.01775 and 0.01755 nW. So each state is held 1 ms, with the
    # maximum step a twentieth of the hold (the transient only has to follow
    # that drift; the edges are refined by ngspice's error control whatever
    # the maximum, and the run costs what a 30 us one does).
    variable hold 1000000.0
    variable leak_settled 0.005
    # ngspice's absolute current tolerance for that run (A): its default
    # (1 pA) is a sizeable share of the smallest states (the kit's hd
    # dfrtp_1 draws a few pA at tt), and a solution is only as good as that
    # tolerance.
    variable leak_abstol 1e-16
    # The search for a constraint: at most this many runs past the bracket's
    # ends; it stops once the bracket is no wider than the resolution.
    variable max_steps 24
    # The ngspice options of the bench (lib/bench.tcl: tstep, tmax, reltol,
    # chgtol) are the logic bench's, for the same reason.
}

# --- layout helpers --------------------------------------------------------------
proc ::iffy::bench::seq::s {ns} { return [format %.9e [expr {$ns * 1e-9}]] }

# The slew (ns) the layout budgets for a drive: a wanted slew, or a fixed
# capacitance's (pF) estimate; a {chain C} drive loads every stage, and
# each stage's edge adds its time to the pin's.
proc ::iffy::bench::seq::budget {drive} {
    variable slew_budget
    lassign $drive how v
    if {$how eq "slew"} { return [expr {1.2 * $v + 0.01}] }
    lassign $slew_budget a b
    set n [expr {$how eq "chain" ? $::iffy::bench::driver_stages : 1}]
    return [expr {$n * ($a + $b * $v)}]
}

proc ::iffy::bench::seq::gap {drive} {
    variable gap_base; variable gap_per_slew
    return [expr {$gap_base + $gap_per_slew * [budget $drive]}]
}

# The gap after an edge that moves the flop's state
proc ::iffy::bench::seq::sgap {drive} {
    variable state_gap
    return [expr {[gap $drive] + $state_gap}]
}

# A drive from a point's spec: "fast" (no extra load) or a wanted slew of EDGE
proc ::iffy::bench::seq::drive_of {spec edge} {
    if {$spec eq "fast"} { return {cap 0} }
    return [list slew $spec $edge]
}

# --- the circuit -----------------------------------------------------------------
# The deck's circuit for the flop NET (subcircuit SUBCKT) at CORNER: models
# by the kit's own route, the driver netlist, one chain per input, the load,
# the supplies. Every source, drive capacitor and the load are altered by
# the control block. DIRECT {PIN GATE}: PIN's last stage is the drive
# check's GATE, straight on the pin (drive_stage).
proc ::iffy::bench::seq::circuit {net subckt corner drv_net {direct {}}} {
    variable nodes; variable out
    set vdd [::iffy::tpl::corner $corner vdd]
    set s "* iffy-taps flip-flop bench: $subckt at $corner ($vdd V, [::iffy::tpl::corner $corner temp] C)\n"
    append s "* written by lib/bench_seq.tcl; models by the kit's own route\n"
    append s ".lib [::iffy::kit::path $::iffy::tpl::model_file] [::iffy::tpl::corner $corner section]\n"
    append s ".include $drv_net\n.include $net\n"
    append s ".temp [::iffy::tpl::corner $corner temp]\n"
    append s "vdrv vdrv 0 $vdd\nvdd_dut vdut 0 $vdd\n"
    set drv $::iffy::bench::driver
    set din [::iffy::catalog::get $drv inputs]; set dout [::iffy::catalog::get $drv outputs]
    dict for {pin n} $nodes {
        append s "vs_$n s_$n 0 pwl(0 0 1 0)\n"
        set prev s_$n
        set stages [expr {$::iffy::bench::driver_stages - [dict exists $direct $pin]}]
        for {set k 1} {$k <= $stages} {incr k} {
            set node [expr {$k == $::iffy::bench::driver_stages ? "${n}_drv" : "${n}_c$k"}]
            append s [::iffy::bench::instance x${n}_d$k $drv_net $drv vdrv [dict create $din $prev $dout $node]]\n
            set prev $node
        }
        # the stages before the last carry a {chain C} drive's capacitance
        for {set k 1} {$k < $::iffy::bench::driver_stages} {incr k} { append s "cs${k}_$n ${n}_c$k 0 1e-21\n" }
        if {[dict exists $direct $pin]} {
            append s [drive_stage [dict get $direct $pin] x${n}_d$::iffy::bench::driver_stages $prev $n $drv_net] "cd_$n $n 0 1e-21\n"
            continue
        }
        # the gate's edge reaches the pin through an ideal buffer: its shape,
        # not its drive impedance (see buffered above)
        append s "cd_$n ${n}_drv 0 1e-21\nbbuf_$n ${n}_buf 0 v = v(${n}_drv)\nvam_$n ${n}_buf $n 0\n"
    }
    append s "cl_q q 0 1e-21\n"
    append s "xdut [dut_conn $net $subckt vdut [dict merge $nodes [list $out q]]] $subckt\n"
    return $s
}

# The flop's instance line nodes, in its own subcircuit's pin order: the
# supplies on VDD and 0, every other pin on its node in MAP ({PIN node})
proc ::iffy::bench::seq::dut_conn {net subckt vdd map} {
    set conn {}
    foreach p [::iffy::lvs::subckt_pins $net $subckt] {
        switch -- $p {
            VPWR - VPB { lappend conn $vdd }
            VGND - VNB { lappend conn 0 }
            default {
                if {![dict exists $map $p]} { error "$subckt: pin $p is none of the flop's ([dict keys $map])" }
                lappend conn [dict get $map $p]
            }
        }
    }
    return $conn
}

# Level of an input's source for the pin level L: the chain inverts or not
# (the driver's own function, evaluated by the bench).
proc ::iffy::bench::seq::flip {} {
    set drv $::iffy::bench::driver
    set din [::iffy::catalog::get $drv inputs]; set dout [::iffy::catalog::get $drv outputs]
    set inv [expr {[::iffy::bench::evaluate [dict get [::iffy::catalog::get $drv function] $dout] [list $din 1]] == 0}]
    return [expr {$inv && ($::iffy::bench::driver_stages % 2)}]
}

# --- one run ------------------------------------------------------------------------
# A run: {tag T load C tend NS pins {PIN {init L drive D edges {{b a} ...}}}}
# with each edge's 50%-ish source time b + a*u (ns; u the control vector
# `u`, in seconds when a != 0) and drives {slew S} (a calibrated vector),
# {cap C} (pF, on the last stage) or {chain C} (pF, on every stage).
# Control lines that set the circuit up and run the transient.
proc ::iffy::bench::seq::setup_lines {run vdd} {
    variable nodes; variable ramp
    set f [flip]
    set s {}
    dict for {pin p} [dict get $run pins] {
        set n [dict get $nodes $pin]
        set level [dict get $p init]
        set src [expr {($level ^ $f) * $vdd}]
        set pts [list 0 $src]
        set k 0
        foreach e [dict get $p edges] {
            lassign $e b a
            incr k
            set level [expr {1 - $level}]
            set v [expr {($level ^ $f) * $vdd}]
            if {$a == 0} {
                lappend pts [s $b] $src [s [expr {$b + $ramp}]] $v
            } else {
                lappend s "let tq_${n}_$k = [s $b] + ($a) * u" "let tqe_${n}_$k = tq_${n}_$k + [s $ramp]"
                lappend pts "\$&tq_${n}_$k" $src "\$&tqe_${n}_$k" $v
            }
            set src $v
        }
        lappend s "alter @vs_$n\[pwl\] = \[ [join $pts { }] \]"
        lassign [dict get $p drive] how v e
        if {$how eq "slew"} {
            lappend s "alter cd_$n = \$&[cal_name $pin [list $e $v]]"
        } else {
            lappend s "alter cd_$n = [format %.6g [expr {max($v, 1e-9) * 1e-12}]]"
        }
        set stage [expr {$how eq "chain" ? max($v, 1e-9) * 1e-12 : 1e-21}]
        for {set k 1} {$k < $::iffy::bench::driver_stages} {incr k} { lappend s "alter cs${k}_$n = [format %.6g $stage]" }
    }
    lappend s "alter cl_q = [format %.6g [expr {[dict get $run load] * 1e-12}]]"
    lappend s "tran $::iffy::bench::tstep [s [dict get $run tend]] 0 $::iffy::bench::tmax"
    return $s
}

# The vector holding the drive capacitance (F) for the wanted slew SPEC
# ({PIN.EDGE slew}: "CLK.r 0.15")
proc ::iffy::bench::seq::cal_name {pin spec} {
    lassign $spec edge slew
    return cal_[string tolower [string map {_ ""} $pin]]_${edge}_[string map {. p} [format %g $slew]]
}

# Pass the tran plot's vectors NAMES to the constant plot (they survive
# `destroy all`): through string variables, the values at 6 digits, which
# is why differences are formed in the tran plot first.
proc ::iffy::bench::seq::keep_lines {names} {
    set s {}
    foreach n $names { lappend s "set kv_$n = \"\$&$n\"" }
    lappend s "destroy all"
    foreach n $names { lappend s "let $n = \$kv_$n" }
    return $s
}

proc ::iffy::bench::seq::echo_line {kind tag names} {
    set t "echo \"IFB $kind $tag"
    foreach n $names { append t " $n \$&$n" }
    return "$t\""
}

# --- calibration -----------------------------------------------------------------
# One run per sampled drive capacitance: every input rises and falls once
# (D while CLK is low, CLK while the clear holds Q, then RESET_B), its slew
# measured at the pin. Then, for every wanted slew, the drive read off the
# samples (linear between the two that bracket it; past the ends, the end
# segment extended, and the grid run's measured slew shows how close it came).
# SCALE {PIN F}: PIN's samples are F x cal_caps (a driver F times inv_2's
# strength: the same slews; the layout budgets the unscaled capacitance).
proc ::iffy::bench::seq::calibration_lines {wanted vdd {scale {}}} {
    variable cal_caps; variable nodes; variable t_first
    set lo [format %.6g [expr {0.2 * $vdd}]]; set hi [format %.6g [expr {0.8 * $vdd}]]
    set s {}
    set k 0
    foreach c $cal_caps {
        set g [gap [list cap $c]]
        set t $t_first
        set pins {}
        foreach pin {D CLK RESET_B} {
            set f [expr {[dict exists $scale $pin] ? [dict get $scale $pin] : 1}]
            dict set pins $pin [dict create init 0 drive [list cap [expr {$f * $c}]] edges [list [list $t 0] [list [expr {$t + $g}] 0]]]
            set t [expr {$t + 2 * $g}]
        }
        set run [dict create tag cal$k load 0.008 tend $t pins $pins]
        lappend s "* calibration run $k: drive ${c} pF" {*}[setup_lines $run $vdd]
        set keep {}
        dict for {pin n} $nodes {
            lappend s "let c_${n}_r = 0" "let c_${n}_f = 0"
            lappend s "meas tran c_${n}_r trig v($n) val=$lo rise=1 targ v($n) val=$hi rise=1"
            lappend s "meas tran c_${n}_f trig v($n) val=$hi fall=1 targ v($n) val=$lo fall=1"
            lappend keep c_${n}_r c_${n}_f
        }
        lappend s {*}[keep_lines $keep]
        foreach v $keep { lappend s "let ${v}_$k = $v" }
        lappend s [echo_line cal $k [lmap v $keep {string cat ${v}_$k}]]
        incr k
    }
    # each wanted slew: the drive (F) that makes it, by piecewise-linear
    # inverse interpolation over the samples (slew grows with the drive),
    # and the segment's slope (F/s, NAME_k)
    foreach w $wanted {
        lassign $w pin edge slew
        set n [dict get $nodes $pin]
        set name [cal_name $pin [list $edge $slew]]
        set S [s $slew]
        set f [expr {[dict exists $scale $pin] ? [dict get $scale $pin] : 1}]
        set caps [lmap c $cal_caps {expr {$f * $c}}]
        set sv {}
        for {set i 0} {$i < [llength $cal_caps]} {incr i} {
            lappend sv [expr {$edge eq "m" ? "((c_${n}_r_$i + c_${n}_f_$i) / 2)" : "c_${n}_${edge}_$i"}]
        }
        set seg [list apply {{caps sv S i} {
            set c0 [format %.6g [expr {[lindex $caps $i] * 1e-12}]]; set c1 [format %.6g [expr {[lindex $caps $i+1] * 1e-12}]]
            set s0 [lindex $sv $i]; set s1 [lindex $sv $i+1]
            return [list "$c0 + ($S - $s0) * ($c1 - $c0) / ($s1 - $s0)" "($c1 - $c0) / ($s1 - $s0)"]
        }}]
        set last [expr {[llength $cal_caps] - 2}]
        lassign [{*}$seg $caps $sv $S $last] c k
        lappend s "let $name = $c" "let ${name}_k = $k"
        for {set i [expr {$last - 1}]} {$i >= 0} {incr i -1} {
            lassign [{*}$seg $caps $sv $S $i] c k
            lappend s "if $S lt [lindex $sv [expr {$i + 1}]]" "let $name = $c" "let ${name}_k = $k" "end"
        }
        lappend s "if $name lt 1e-21" "let $name = 1e-21" "end"
        lappend s [echo_line drive "$pin.$edge.$slew" [list $name]]
    }
    return $s
}

# --- the arc sequence ---------------------------------------------------------------
# Events of the arc run, in order: {pin edge role}. The reset releases with
# D = 1 and CLK low (Q = 0 stays), clock edges load Q = 1 and Q = 0 and
# leave it as it is, D moves while CLK is low, and the clear comes with
# CLK low and D = 1 (every pin's charge in the state the library states it
# for: CLK's when Q holds, D's while CLK is low, RESET_B's rise after the
# clear and its fall clearing Q); D also moves once each way with CLK high,
# for its charge there (reports/flops.md: D's capacitance in both clock
# states).
namespace eval ::iffy::bench::seq {
    variable arc_events {
        {RESET_B r rb_rise}
        {CLK r q_rise}
        {CLK f hold_fall_q1}
        {CLK r hold_rise_q1}
        {CLK f -}
        {D f d_fall}
        {CLK r q_fall}
        {CLK f hold_fall_q0}
        {CLK r hold_rise_q0}
        {CLK f -}
        {D r d_rise}
        {CLK r q_rise2}
        {D f d_fall_hi}
        {D r d_rise_hi}
        {CLK f -}
        {RESET_B f clear}
        {RESET_B r -}
        {CLK r q_rise3}
        {RESET_B f clear_hi}
    }
    # the pins' levels before the first event
    variable arc_init {CLK 0 D 1 RESET_B 0}
}

# Plan of one arc run: drives per pin ({cap C}, {chain C} or {slew S EDGE}), load.
# Returns {run .. events {{k pin edge role n t0 t1 switch} ...}}: n the count
# of the pin's edges of that direction so far, t0..t1 the event's window
# (ns), switch the way Q moves (rise, fall or "").
proc ::iffy::bench::seq::arc_plan {tag drives load} {
    variable arc_events; variable arc_init; variable t_first
    set t $t_first
    set pins {}
    dict for {pin l} $arc_init { dict set pins $pin [dict create init $l drive [dict get $drives $pin] edges {}] }
    set count {}
    set evs {}
    set k 0
    foreach e $arc_events {
        lassign $e pin edge role
        incr k
        dict incr count $pin.$edge
        set sw [expr {[string match q_rise* $role] ? "rise" : ($role in {q_fall clear clear_hi} ? "fall" : "")}]
        set g [sgap [dict get $drives $pin]]
        if {$sw ne ""} { set g [expr {$g + 35.0 * $load}] }
        dict with pins $pin { lappend edges [list $t 0] }
        lappend evs [list $k $pin $edge $role [dict get $count $pin.$edge] $t [expr {$t + $g}] $sw]
        set t [expr {$t + $g}]
    }
    return [dict create run [dict create tag $tag load $load tend $t pins $pins] events $evs]
}

proc ::iffy::bench::seq::arc_lines {plan vdd} {
    variable nodes
    set half [format %.6g [expr {$vdd / 2.0}]]
    set lo [format %.6g [expr {0.2 * $vdd}]]; set hi [format %.6g [expr {0.8 * $vdd}]]
    set run [dict get $plan run]
    set s [list "* arc run [dict get $run tag]" {*}[setup_lines $run $vdd]]
    set keep {}
    foreach ev [dict get $plan events] {
        lassign $ev k pin edge role n t0 t1 sw
        set node [dict get $nodes $pin]
        set dir [expr {$edge eq "r" ? "rise" : "fall"}]
        set e e$k
        set a [s $t0]; set b [s $t1]; set bm [s [expr {$t1 - 0.002}]]
        lappend s "let ${e}_t = -1" "let ${e}_s = -1" "let ${e}_qt = -1" "let ${e}_tr = -1"
        lappend s "meas tran ${e}_t when v($node)=$half $dir=$n"
        if {$edge eq "r"} {
            lappend s "meas tran ${e}_s trig v($node) val=$lo rise=$n targ v($node) val=$hi rise=$n"
        } else {
            lappend s "meas tran ${e}_s trig v($node) val=$hi fall=$n targ v($node) val=$lo fall=$n"
        }
        lappend s "meas tran ${e}_q integ i(vam_$node) from=$a to=\$&${e}_t"
        lappend s "meas tran ${e}_e integ i(vdd_dut) from=$a to=$b"
        lappend s "meas tran ${e}_v find v($node) at=$bm" "meas tran ${e}_qv find v(q) at=$bm"
        lappend keep ${e}_t ${e}_s ${e}_q ${e}_e ${e}_v ${e}_qv
        if {$sw ne ""} {
            lappend s "meas tran ${e}_qt when v(q)=$half $sw=1 td=$a"
            if {$sw eq "rise"} {
                lappend s "meas tran ${e}_tr trig v(q) val=$lo rise=1 td=$a targ v(q) val=$hi rise=1 td=$a"
            } else {
                lappend s "meas tran ${e}_tr trig v(q) val=$hi fall=1 td=$a targ v(q) val=$lo fall=1 td=$a"
            }
            lappend s "let ${e}_d = ${e}_qt - ${e}_t"
            lappend keep ${e}_d ${e}_tr
        }
    }
    lappend s [echo_line arc [dict get $run tag] $keep] "destroy all"
    return $s
}

# --- constraints -----------------------------------------------------------------------
# The constraint tables and pulse widths the bench re-derives:
#   name {pin PIN type TIMING_TYPE table TABLE} as the Liberty files them
namespace eval ::iffy::bench::seq {
    variable constraints {
        setup_r    {pin D       type setup_rising    table rise_constraint}
        setup_f    {pin D       type setup_rising    table fall_constraint}
        hold_r     {pin D       type hold_rising     table rise_constraint}
        hold_f     {pin D       type hold_rising     table fall_constraint}
        recovery   {pin RESET_B type recovery_rising table rise_constraint}
        removal    {pin RESET_B type removal_rising  table rise_constraint}
        width_clk_high {pin CLK     type min_pulse_width table rise_constraint}
        width_clk_low  {pin CLK     type min_pulse_width table fall_constraint}
        width_reset_low {pin RESET_B type min_pulse_width table fall_constraint}
    }
}

# A constraint's scenario at CLK drive SC and the constrained pin's drive SP
# (each "fast" or a wanted slew, ns; a pulse width has SP only, its pin's):
# the run with its offset edges at b + a*u, and
#   ref {PIN dir n}  the reference edge (the clock's, or RESET_B's fall for
#                    its pulse), the n-th of that direction on that pin
#   con {PIN dir n}  the constrained edge; the offset x = sign*(t_con - t_ref)
#   out rise|fall    Q must get there no more than degrade later than at
#                    the generous offset; hold: Q must stay low
#   u {lo hi gen}    the bracket (ns, at the sources): lo must fail, hi pass;
#                    gen is past any boundary (both edges wholly apart)
proc ::iffy::bench::seq::scenario {name sc sp} {
    variable t_first; variable settle
    set fast {cap 0}
    set T0 $t_first
    set gf [gap $fast]; set sf [sgap $fast]
    switch -glob -- $name {
        setup_? - hold_? { set d [string index $name end]; set cdrv [drive_of $sc r]; set pdrv [drive_of $sp $d] }
        recovery - removal { set cdrv [drive_of $sc r]; set pdrv [drive_of $sp r] }
        width_clk_* { set cdrv [drive_of $sp m]; set pdrv $cdrv }
        width_reset_low { set cdrv $fast; set pdrv [drive_of $sp m] }
    }
    set gc [gap $cdrv]; set gp [gap $pdrv]; set sgc [sgap $cdrv]; set sgp [sgap $pdrv]
    # the slews the brackets are scaled by (ns)
    set bc [budget $cdrv]; set bp [budget $pdrv]
    switch -- $name {
        setup_r - setup_f {
            set u [list [expr {-(0.1 + 0.5 * $bc + 0.5 * $bp)}] [expr {0.2 + 0.5 * $bc + 1.2 * $bp}] [expr {0.3 + 1.0 * $bc + 2.5 * $bp}]]
            # a clock pulse loads D's old level; D moves x before the clock
            # edge. Always a pulse, also where the clear has left Q right:
            # the master keeper's inner node keeps what the last clock edge
            # left it, and on the earlier dfrtp_1 setup of D rising came out
            # 2.6 ps less (19.3 ps against 21.9 at tt, 0.15 ns) after the
            # clear alone; a flop in
            # use has been clocked
            set t1 [expr {$T0 + $sf}]; set t2 [expr {$t1 + $sgc}]; set t3 [expr {$t2 + $sgc}]
            set load [list [list $t1 0] [list $t2 0]]
            set tc [expr {$t3 + [lindex $u 2]}]
            set pins [dict create \
                RESET_B [dict create init 0 drive $fast edges [list [list $T0 0]]] \
                CLK [dict create init 0 drive $cdrv edges [list {*}$load [list $tc 0]]] \
                D [dict create init [expr {$d eq "f"}] drive $pdrv edges [list [list $tc -1]]]]
            set tend [expr {$tc + max(-[lindex $u 0] + $gp, $gc) + $settle}]
            set ref [list CLK r 2]; set con [list D $d 1]; set sign -1
            set out [expr {$d eq "r" ? "rise" : "fall"}]
        }
        hold_r - hold_f {
            set u [list [expr {-(0.15 + 0.5 * $bc + 0.8 * $bp)}] [expr {0.25 + 0.8 * $bc + 0.5 * $bp}] [expr {0.6 + 2.5 * $bc + 1.0 * $bp}]]
            # Q loaded with D's level d, D leaves it for the other level well
            # before the clock edge and comes back x after it: Q must take
            # the other level (loaded by a clock pulse, as for setup)
            set t1 [expr {$T0 + $sf}]; set t2 [expr {$t1 + $sgc}]; set t3 [expr {$t2 + $sgc}]
            set load [list [list $t1 0] [list $t2 0]]
            set tc [expr {$t3 + $sgp - [lindex $u 0]}]
            set pins [dict create \
                RESET_B [dict create init 0 drive $fast edges [list [list $T0 0]]] \
                CLK [dict create init 0 drive $cdrv edges [list {*}$load [list $tc 0]]] \
                D [dict create init [expr {$d eq "r"}] drive $pdrv edges [list [list $t3 0] [list $tc 1]]]]
            set tend [expr {$tc + max([lindex $u 2] + $gp, $gc) + $settle}]
            set ref [list CLK r 2]; set con [list D $d 1]; set sign 1
            set out [expr {$d eq "r" ? "fall" : "rise"}]
        }
        recovery {
            # (wide below: the kit's hd dfrtp_1 recovers 0.36 ns after the clock edge at ss)
            set u [list [expr {-(0.45 + 1.0 * $bc + 0.5 * $bp)}] [expr {0.3 + 0.5 * $bc + 1.2 * $bp}] [expr {0.4 + 1.0 * $bc + 2.5 * $bp}]]
            # the clear released x before the clock edge, which must load D = 1
            set tc [expr {$T0 + [lindex $u 2]}]
            set pins [dict create \
                RESET_B [dict create init 0 drive $pdrv edges [list [list $tc -1]]] \
                CLK [dict create init 0 drive $cdrv edges [list [list $tc 0]]] \
                D [dict create init 1 drive $fast edges {}]]
            set tend [expr {$tc + max($gc, $gp - [lindex $u 0]) + $settle}]
            set ref [list CLK r 1]; set con [list RESET_B r 1]; set sign -1; set out rise
        }
        removal {
            # (wide above: the kit's hd dfrtp_1 needs 0.35 ns at tt, more at ss)
            set u [list [expr {-(0.3 + 0.5 * $bc + 0.5 * $bp)}] [expr {0.9 + 1.0 * $bc + 0.5 * $bp}] [expr {1.2 + 2.5 * $bc + 1.0 * $bp}]]
            # the clear released x after a clock edge, which must not load D = 1
            set tc [expr {$T0 - [lindex $u 0]}]
            set pins [dict create \
                RESET_B [dict create init 0 drive $pdrv edges [list [list $tc 1]]] \
                CLK [dict create init 0 drive $cdrv edges [list [list $tc 0]]] \
                D [dict create init 1 drive $fast edges {}]]
            set tend [expr {$tc + max([lindex $u 2] + $gp, $gc) + $settle}]
            set ref [list CLK r 1]; set con [list RESET_B r 1]; set sign 1; set out hold
        }
        width_clk_high {
            set u [list 0.01 [expr {0.3 + 1.2 * $bp}] [expr {0.6 + 3.0 * $bp}]]
            # a CLK high pulse x wide after the clear must load D = 1
            set t1 [expr {$T0 + $sf}]
            set pins [dict create \
                RESET_B [dict create init 0 drive $fast edges [list [list $T0 0]]] \
                CLK [dict create init 0 drive $cdrv edges [list [list $t1 0] [list $t1 1]]] \
                D [dict create init 1 drive $fast edges {}]]
            set tend [expr {$t1 + [lindex $u 2] + $gc + $settle}]
            set ref [list CLK r 1]; set con [list CLK f 1]; set sign 1; set out rise
        }
        width_clk_low {
            set u [list 0.01 [expr {0.3 + 1.2 * $bp}] [expr {0.6 + 3.0 * $bp}]]
            # CLK high (Q = 0 loaded), D rises, a CLK low pulse x wide: the
            # rising edge that ends it must load D = 1
            set t1 [expr {$T0 + $sf}]; set t2 [expr {$t1 + $sgc}]
            set tc [expr {$t2 + $sf + [lindex $u 2]}]
            set pins [dict create \
                RESET_B [dict create init 0 drive $fast edges [list [list $T0 0]]] \
                CLK [dict create init 0 drive $cdrv edges [list [list $t1 0] [list $tc -1] [list $tc 0]]] \
                D [dict create init 0 drive $fast edges [list [list $t2 0]]]]
            set tend [expr {$tc + $gc + $settle}]
            set ref [list CLK r 2]; set con [list CLK f 1]; set sign -1; set out rise
        }
        width_reset_low {
            set u [list 0.01 [expr {0.45 + 1.2 * $bp}] [expr {0.8 + 3.0 * $bp}]]
            # Q = 1 loaded, then a RESET_B low pulse x wide must clear it
            set t1 [expr {$T0 + $sf}]; set t2 [expr {$t1 + $sf}]; set tr [expr {$t2 + $sf}]
            set pins [dict create \
                RESET_B [dict create init 0 drive $pdrv edges [list [list $T0 0] [list $tr 0] [list $tr 1]]] \
                CLK [dict create init 0 drive $fast edges [list [list $t1 0] [list $t2 0]]] \
                D [dict create init 1 drive $fast edges {}]]
            set tend [expr {$tr + [lindex $u 2] + $gp + $settle}]
            set ref [list RESET_B f 1]; set con [list RESET_B r 2]; set sign 1; set out fall
        }
        default { error "bench: no scenario $name" }
    }
    variable con_load
    return [dict create run [dict create tag $name load $con_load tend $tend pins $pins] \
                ref $ref con $con sign $sign out $out u $u]
}

# Control lines of one run of scenario SC at the current u, leaving in the
# constant plot: ok (the criterion holds), f (how far past it: the
# logarithm of the pushout over the allowed pushout, or Q's bump above its
# limit (V)), fdef (f is meaningful: Q moved, later than the reference,
# and ended where it must), x (the offset measured at
# the pins, s), xv (both edges crossed 50%), dq (Q's delay from the
# reference edge; the generous run's is the reference DREF).
proc ::iffy::bench::seq::search_run_lines {sc vdd generous} {
    variable nodes
    set deg $::iffy::char::seq::degrade
    set half [format %.6g [expr {$vdd / 2.0}]]
    set run [dict get $sc run]
    set s [setup_lines $run $vdd]
    lassign [dict get $sc ref] rp rd rn; lassign [dict get $sc con] cp cd cn
    set rdir [expr {$rd eq "r" ? "rise" : "fall"}]; set cdir [expr {$cd eq "r" ? "rise" : "fall"}]
    set tl [s [expr {[dict get $run tend] - 0.01}]]
    lappend s "let tr_ = -1" "let tc_ = -1" "let tq_ = -1"
    lappend s "meas tran tr_ when v([dict get $nodes $rp])=$half $rdir=$rn"
    lappend s "meas tran tc_ when v([dict get $nodes $cp])=$half $cdir=$cn"
    lappend s "let x = ([dict get $sc sign]) * (tc_ - tr_)" "let xv = (tr_ gt 0) * (tc_ gt 0)"
    # the slews of both edges (20-80%): what the figure is read at
    foreach {v e} [list sr_ [dict get $sc ref] sc_ [dict get $sc con]] {
        lassign $e p d n
        set node [dict get $nodes $p]
        lappend s "let $v = -1"
        if {$d eq "r"} {
            lappend s "meas tran $v trig v($node) val=[format %.6g [expr {0.2 * $vdd}]] rise=$n targ v($node) val=[format %.6g [expr {0.8 * $vdd}]] rise=$n"
        } else {
            lappend s "meas tran $v trig v($node) val=[format %.6g [expr {0.8 * $vdd}]] fall=$n targ v($node) val=[format %.6g [expr {0.2 * $vdd}]] fall=$n"
        }
    }
    lappend s "meas tran ve find v(q) at=$tl"
    set out [dict get $sc out]
    if {$out eq "hold"} {
        # Q must stay within degrade x VDD of its rail from the clock edge on
        lappend s "let vm = $vdd" "meas tran vm max v(q) from=\$&tr_ to=$tl"
        lappend s "let f = vm - [expr {$deg * $vdd}]" "let fdef = vm lt [expr {(1 - $deg) * $vdd}]"
        lappend s "let ok = (f le 0) * (ve lt [expr {$deg * $vdd}]) * (tr_ gt 0)" "let dq = 0"
    } else {
        set endok [expr {$out eq "rise" ? "ve gt $half" : "ve lt $half"}]
        lappend s "meas tran tq_ when v(q)=$half $out=1 td=\$&tr_"
        lappend s "let dq = tq_ - tr_" "let fdef = (tq_ gt tr_) * (tr_ gt 0) * ($endok)"
        if {$generous} {
            lappend s "let f = 0" "let ok = fdef"
        } else {
            lappend s "let f = dq - [expr {1 + $deg}] * dref" "let ok = fdef * (f le 0)"
            # what the search interpolates: the pushout's logarithm over
            # the allowed one, about straight in the offset near the
            # boundary, where the pushout itself bends hard (setup of D
            # rising at tt, 0.15 ns: 60.8 ps at 13 ps, 29.8 at 22, 9.6 at 40)
            lappend s "let pu = dq - dref" "let fdef = fdef * (pu gt 0)" \
                "let f = ln(pu * fdef + (1 - fdef) * [expr {$deg}] * dref) - ln([expr {$deg}] * dref)"
        }
    }
    lappend s {*}[keep_lines {ok f fdef x xv dq sr_ sc_}]
    return $s
}

# The search for constraint NAME at (SC, SP): the generous run (its Q delay
# is the reference), then runs inside the bracket until it is no wider than
# the resolution: false position (Illinois) on f where both ends have a
# measured pushout, halving where not, each new offset at least half a
# resolution inside the bracket. Echoes
#   IFB con TAG xhi X xvh XV srh SR sch SC gen_ok G lo_moved L hi_moved H w W n N dref D
# xhi: the smallest passing offset measured at the pins (s); srh, sch the
# reference and constrained edges' slews (the generous run's); w the final
# bracket.
proc ::iffy::bench::seq::search_lines {name tag sc sp vdd} {
    variable max_steps
    set res [expr {$::iffy::char::seq::resolution * 1e-9}]
    set S [scenario $name $sc $sp]
    lassign [dict get $S u] ulo uhi ugen
    set s [list "* search $tag: $name at CLK $sc ns, pin $sp ns"]
    lappend s "let dref = 0" "let u = [s $ugen]" {*}[search_run_lines $S $vdd 1]
    # the edges' slews are the generous run's, where both edges are whole
    # (a passing pulse at a slow slew may be a runt that never reaches 80%)
    lappend s "let dref = dq" "let gen_ok = ok" "let srh = sr_" "let sch = sc_"
    # the bracket's ends are not run: the result stands only if the search
    # moved both (then it lies between a failing and a passing offset)
    lappend s "let lo = [s $ulo]" "let hi = [s $uhi]" "let lo0 = lo" "let hi0 = hi" \
        "let dlo = 0" "let dhi = 0" "let flo = 0" "let fhi = 0" "let xhi = 0" "let xvh = 0" \
        "let side = 0" "let n = 0"
    lappend s "let go = gen_ok"
    lappend s "while go"
    lappend s "let u = (lo + hi) / 2"
    lappend s "if dlo * dhi" "let u = (lo * fhi - hi * flo) / (fhi - flo)" "end"
    set h [expr {$res / 2}]
    lappend s "let u = u + (u lt lo + $h) * (lo + $h - u) - (u gt hi - $h) * (u - hi + $h)"
    lappend s {*}[search_run_lines $S $vdd 0]
    lappend s "if ok" "let hi = u" "let fhi = f" "let dhi = fdef" "let xhi = x" "let xvh = xv" \
        "if side gt 0" "let flo = flo / 2" "end" "let side = 1" \
        "else" "let lo = u" "let flo = f" "let dlo = fdef" \
        "if side lt 0" "let fhi = fhi / 2" "end" "let side = -1" "end"
    lappend s "let n = n + 1" "let go = (hi - lo gt $res) * (n lt $max_steps)" "end"
    lappend s "let w = hi - lo" "let lo_moved = lo gt lo0" "let hi_moved = hi lt hi0"
    lappend s [echo_line con $tag {xhi xvh srh sch gen_ok lo_moved hi_moved w n dref}]
    return $s
}

# --- leakage -------------------------------------------------------------------------
# One run through every state {CLK D RESET_B Q} the flop can hold (Q = 1
# needs RESET_B = 1), each set by the pins themselves and held; the supply
# current averaged over the end of each hold, Q read there.
namespace eval ::iffy::bench::seq {
    # {pin edge} that leads into each state, and the state {CLK D RESET_B Q}
    # (- : a step that repeats a state already held)
    variable leak_steps {
        {}          {0 0 0 0}
        {D r}       {0 1 0 0}
        {CLK r}     {1 1 0 0}
        {D f}       {1 0 0 0}
        {RESET_B r} {1 0 1 0}
        {D r}       {1 1 1 0}
        {CLK f}     {0 1 1 0}
        {D f}       {0 0 1 0}
        {D r}       -
        {CLK r}     {1 1 1 1}
        {D f}       {1 0 1 1}
        {CLK f}     {0 0 1 1}
        {D r}       {0 1 1 1}
    }
}

# Whether a held state's supply current I (the hold's last quarter) has
# settled: within LEAK_SETTLED of itself from J, the quarter before
proc ::iffy::bench::seq::leak_settled_ok {i j} {
    variable leak_settled
    return [expr {abs($i - $j) <= $leak_settled * abs($i)}]
}

proc ::iffy::bench::seq::leak_plan {} {
    variable leak_steps; variable t_first; variable hold
    set fast {cap 0}
    set pins [dict create CLK [dict create init 0 drive $fast edges {}] D [dict create init 0 drive $fast edges {}] \
                  RESET_B [dict create init 0 drive $fast edges {}]]
    set t $t_first
    set states {}
    foreach {step st} $leak_steps {
        if {[llength $step]} {
            lassign $step pin edge
            dict with pins $pin { lappend edges [list $t 0] }
        }
        set len [expr {$st eq "-" ? [sgap $fast] : $hold}]
        if {$st ne "-"} { lappend states [list $st [expr {$t + $len}]] }
        set t [expr {$t + $len}]
    }
    variable con_load
    return [dict create run [dict create tag leak load $con_load tend $t pins $pins] states $states]
}

proc ::iffy::bench::seq::leak_lines {plan vdd} {
    variable hold; variable leak_abstol
    set run [setup_lines [dict get $plan run] $vdd]
    set tmax [format %.6gn [expr {$hold / 20.0}]]
    set run [lmap l $run {regsub {^(tran \S+ \S+ 0) \S+$} $l "\\1 $tmax"}]
    set s [list "* leakage, at the template's leakage gmin and at the smaller one that must not move it"]
    set q [expr {$hold / 4.0}]
    foreach g [::iffy::tpl::leak_gmins] tag {leak fine} {
        lappend s "option abstol=$leak_abstol gmin=$g" {*}$run
        set keep {}
        set k 0
        foreach st [dict get $plan states] {
            lassign $st state tend
            lappend s "meas tran l${k}_i avg i(vdd_dut) from=[s [expr {$tend - $q}]] to=[s $tend]"
            lappend keep l${k}_i
            if {$tag eq "leak"} {
                lappend s "meas tran l${k}_j avg i(vdd_dut) from=[s [expr {$tend - 2 * $q}]] to=[s [expr {$tend - $q}]]"
                lappend s "meas tran l${k}_q find v(q) at=[s $tend]"
                lappend keep l${k}_j l${k}_q
            }
            incr k
        }
        lappend s [echo_line leak $tag $keep] "destroy all"
    }
    lappend s "option abstol=1e-12 gmin=1e-12"
    return $s
}

# --- the deck and its session -----------------------------------------------------------
# Every run of the flop NET (subcircuit SUBCKT) at CORNER, in the order the
# session runs them. Returns {arcs {TAG plan ...} searches {TAG {name .. sc ..
# sp .. point ..}} leak plan wanted {{PIN EDGE SLEW} ...}}
# WHAT: full (every run: the checks), or report (the reference point only:
# the runs at 0.15 ns and those that bracket it for the pin capacitances,
# the constraints at (0.15, 0.15), the leakage; reports/flops.md)
# The key of con_points that holds the report's point
proc ::iffy::bench::seq::report_key {} {
    variable con_points; variable report_point
    dict for {k v} $con_points { if {$v eq $report_point} { return $k } }
    error "bench: the report's point $report_point is none of the constraint points ($con_points)"
}

proc ::iffy::bench::seq::plan {{what full}} {
    variable off_points; variable grid_runs; variable con_points; variable width_points
    variable constraints
    if {$what ni {full report}} { error "bench plan: full or report, not $what" }
    set report [expr {$what eq "report"}]
    if {$report} {
        set off_points {}
        set keep {}
        foreach {tag load specs} $grid_runs { if {$tag in {g04 g15 g15f g30}} { lappend keep $tag $load $specs } }
        set grid_runs $keep
        set con_points [dict create [report_key] [dict get $con_points [report_key]]]
        set width_points {}
    }
    set arcs {}
    set wanted {}
    set i 0
    foreach pt $off_points {
        lassign $pt c l
        set drives [dict create CLK [list chain $c] D [list chain $c] RESET_B [list chain $c]]
        dict set arcs o$i [arc_plan o$i $drives $l]
        incr i
    }
    foreach {tag load specs} $grid_runs {
        set drives {}
        dict for {pe slew} $specs {
            lassign [split $pe .] pin edge
            dict set drives $pin [list slew $slew $edge]
            lappend wanted [list $pin $edge $slew]
        }
        dict set arcs $tag [arc_plan $tag $drives $load]
    }
    set searches {}
    dict for {name c} $constraints {
        if {$report && [string match width_* $name]} continue
        set pts [expr {[string match width_* $name] ? [lmap {k v} $width_points {list $k [list - $v]}] : [lmap {k v} $con_points {list $k $v}]}]
        foreach pt $pts {
            lassign $pt point sl
            lassign $sl sc sp
            set tag ${name}_$point
            dict set searches $tag [dict create name $name sc $sc sp $sp point $point]
            set S [scenario $name $sc $sp]
            dict for {pin p} [dict get $S run pins] {
                lassign [dict get $p drive] how v e
                if {$how eq "slew"} { lappend wanted [list $pin $e $v] }
            }
        }
    }
    return [dict create arcs $arcs searches $searches leak [leak_plan] wanted [lsort -unique $wanted]]
}

# Write the deck for NET/SUBCKT at CORNER into DIR as NAME.sp. Returns the
# path and the plan.
proc ::iffy::bench::seq::deck {dir name net subckt corner drv_net {what full}} {
    set vdd [::iffy::tpl::corner $corner vdd]
    set P [plan $what]
    set s [circuit $net $subckt $corner $drv_net]
    append s ".control\n"
    set c [list "option $::iffy::bench::options"]
    lappend c {*}[calibration_lines [dict get $P wanted] $vdd]
    dict for {tag pl} [dict get $P arcs] { lappend c {*}[arc_lines $pl $vdd] }
    dict for {tag sr} [dict get $P searches] {
        lappend c {*}[search_lines [dict get $sr name] $tag [dict get $sr sc] [dict get $sr sp] $vdd]
    }
    lappend c {*}[leak_lines [dict get $P leak] $vdd]
    append s [join $c \n]\n.endc\n.end\n
    set path [file join $dir $name.sp]
    ::iffy::kit::write_file $path $s
    return [dict create deck $path plan $P vdd $vdd corner $corner what $what]
}

# The IFB lines of an ngspice log: {KIND {TAG {name value ...}}}
proc ::iffy::bench::seq::read_log {log} {
    set out {}
    foreach line [split [::iffy::kit::read_file $log] \n] {
        if {![string match "IFB *" $line]} continue
        set w [lrange $line 1 end]
        set kind [lindex $w 0]; set tag [lindex $w 1]
        set kv [lrange $w 2 end]
        if {[llength $kv] % 2} { error "bench: a broken result line in $log: $line" }
        dict set out $kind $tag $kv
    }
    return $out
}

# --- simulation -------------------------------------------------------------------------
namespace eval ::iffy::bench::seq {
    # simulated results per {cell corner} for the session (planted copies reuse them)
    variable measured {}
    variable failure {}
    variable nets {}
}

# The session's extraction of the catalog's flops and the driver (see
# extracted), made once: the bench, its drive check and capacitance deck,
# and reports/flops.md all read it
proc ::iffy::bench::seq::nets {} {
    variable nets
    if {$nets eq {}} { set nets [extracted [::iffy::kit::rundir bench_seq_extract] [::iffy::catalog::of_kind seq]] }
    return $nets
}

# Extract the catalog's flops (sign-off extraction, as the logic bench)
# and the driver; returns {cell {net N subckt S} ... driver D}.
proc ::iffy::bench::seq::extracted {dir cells} {
    set out {}
    foreach c [lsort -unique [concat $cells $::iffy::bench::driver]] {
        ::iffy::catalog::require_built $c
        set full [::iffy::catalog::full $c]
        dict set out $c [dict create net [::iffy::lvs::canonical [::iffy::lvs::extract $dir [list load $full] $full]] subckt $full]
    }
    return $out
}

# Simulate JOBS = {{key {net N subckt S corner C drv D [what W] [gate G]
# [caps {cell C nets N}]}} ...} (gate: the drive check's deck, G on D; caps:
# the pins' capacitance deck of flop C, NETS every netlist it includes), at most
# ::iffy::kit::jobs ngspice processes at once (one per job). Returns
# {key results ...}, each results the parsed figures (see results).
proc ::iffy::bench::seq::run_jobs {jobs} {
    set js {}; set decks {}
    foreach {key j} $jobs {
        set name bench_seq_[string map {" " _} $key]
        set dir [::iffy::kit::rundir $name]
        ::iffy::kit::spiceinit $dir
        if {[dict exists $j caps]} {
            set k [dict get $j corner]
            set probes [cap_probes [dict get $j caps cell] [dict get $j net] [dict get $j subckt] [::iffy::tpl::corner $k vdd]]
            set d [::iffy::bench::cap_deck $dir $name $k [dict get $j caps nets] $probes]
        } elseif {[dict exists $j gate]} {
            set d [drive_deck $dir $name [dict get $j net] [dict get $j subckt] [dict get $j corner] [dict get $j drv] [dict get $j gate]]
        } else {
            set what [expr {[dict exists $j what] ? [dict get $j what] : "full"}]
            set d [deck $dir $name [dict get $j net] [dict get $j subckt] [dict get $j corner] [dict get $j drv] $what]
        }
        dict set d log [file join $dir $name.log]
        dict set decks $key $d
        lappend js [list $dir [dict get $d log] ngspice -b [dict get $d deck]]
    }
    set t0 [clock milliseconds]
    set codes [::iffy::kit::parallel $js]
    set seconds [expr {([clock milliseconds] - $t0) / 1000.0}]
    set out {}
    foreach {key j} $jobs rc $codes {
        set d [dict get $decks $key]
        if {$rc != 0} { error "bench: ngspice exited $rc on [dict get $d deck], see [dict get $d log]" }
        if {[dict exists $j caps]} {
            set c [::iffy::bench::cap_results $d [dict get $d log]]
            set r {}
            foreach p [dict get $d probes] { dict set r caps [dict get $p pin] [dict get $p edge] [dict get $c [dict get $p id]] }
        } elseif {[dict exists $d gate]} {
            set r [drive_results $d [read_log [dict get $d log]]]
        } else {
            set r [results $d [read_log [dict get $d log]]]
        }
        dict set r seconds $seconds
        dict set r processes [llength $js]
        dict set out $key $r
    }
    return $out
}

# The simulated results of the catalog's flop CELL at CORNER (every flop at
# every CI corner simulated now, side by side, if this session has none).
proc ::iffy::bench::seq::measured {cell corner} {
    variable measured; variable failure
    if {![dict exists $measured "$cell $corner"]} {
        if {[dict exists $failure "$cell $corner"]} { error "bench simulation failed earlier: [dict get $failure "$cell $corner"]" }
        set cells [::iffy::catalog::of_kind seq]
        set corners [lsort -unique [concat $::iffy::tpl::ci_corners $corner]]
        if {[catch {
            set x [nets]
            set drv [file normalize [dict get $x $::iffy::bench::driver net]]
            set jobs {}
            foreach c $cells { foreach k $corners {
                lappend jobs "$c $k" [dict create net [file normalize [dict get $x $c net]] subckt [dict get $x $c subckt] corner $k drv $drv]
            }}
            # the drive check: a process per gate, beside the bench's own;
            # and the pins' capacitance deck, one more
            foreach c $cells { foreach k $corners {
                set net [file normalize [dict get $x $c net]]
                foreach g $::iffy::bench::seq::drive_gates {
                    lappend jobs "$c $k $g" [dict create net $net subckt [dict get $x $c subckt] corner $k drv $drv gate $g]
                }
                lappend jobs "$c $k caps" [dict create net $net subckt [dict get $x $c subckt] corner $k drv $drv \
                                               caps [dict create cell $c nets [dict create $c $net $::iffy::bench::driver $drv]]]
            }}
            set r [run_jobs $jobs]
        } msg]} {
            foreach c $cells { foreach k $corners { dict set failure "$c $k" $msg } }
            error $msg $::errorInfo
        }
        dict for {k v} $r { if {[llength $k] == 2} { dict set measured $k $v } }
        dict for {k v} $r {
            if {[lindex $k 2] eq "caps"} {
                dict set measured [lrange $k 0 1] caps [dict get $v caps]
            } elseif {[llength $k] == 3} {
                dict set measured [lrange $k 0 1] drive [lindex $k 2] $v
            }
        }
    }
    return [dict get $measured "$cell $corner"]
}

# --- results --------------------------------------------------------------------------
proc ::iffy::bench::seq::num {kv name where} {
    if {![dict exists $kv $name]} { error "bench: no $name ($where): the measurement failed" }
    set v [dict get $kv $name]
    if {![string is double -strict $v]} { error "bench: $name is '$v' ($where)" }
    return $v
}

# From the parsed log, the figures the checks take (Liberty units: ns, pF,
# pJ, nW), after checking that every run did what it was planned to do.
#   arcs {TAG {load L points {...}}}: per arc run the figures below
#   cons {TAG {name N point P x X ref_slew S con_slew S ...}}
#   leak {{state {C D R Q} leakage P leakage_fine P q LEVEL} ...}
#   events {{pins {..} edge PIN.DIR q_before Q q_after Q} ...}: what the
#          flop did at each event (for the ff group and function)
proc ::iffy::bench::seq::results {d log} {
    variable nodes; variable arc_init
    set vdd [dict get $d vdd]
    set P [dict get $d plan]
    set settle [expr {0.02 * $vdd}]
    set half [expr {$vdd / 2.0}]
    set out [dict create vdd $vdd drives {} arcs {} cons {} leak {} events {}]
    foreach w [dict get $P wanted] {
        lassign $w pin edge slew
        dict set out drives "$pin.$edge.$slew" [expr {[num [dict get $log drive "$pin.$edge.$slew"] [cal_name $pin [list $edge $slew]] "drive for $w"] * 1e12}]
    }
    # the arcs
    dict for {tag plan} [dict get $P arcs] {
        if {![dict exists $log arc $tag]} { error "bench: no result of arc run $tag" }
        set kv [dict get $log arc $tag]
        set load [dict get $plan run load]
        set E {}
        set levels $arc_init
        set qlev 0
        foreach ev [dict get $plan events] {
            lassign $ev k pin edge role n t0 t1 sw
            set pe e$k
            set where "arc run $tag event $k ($pin $edge)"
            foreach f {t s q e v qv} { set $f [num $kv ${pe}_$f $where] }
            set to [expr {$edge eq "r" ? $vdd : 0}]
            if {abs($v - $to) > $settle} { error "bench: $where: $pin at $v V at the window's end: not settled" }
            if {min(abs($qv), abs($vdd - $qv)) > $settle} { error "bench: $where: Q at $qv V at the window's end: not settled" }
            dict set levels $pin [expr {$edge eq "r"}]
            set qa [expr {$qv > $half}]
            dict lappend out events [dict create pins $levels edge $pin.$edge q_before $qlev q_after $qa where $where]
            set qlev $qa
            # the pin's charge up to its 50% point over VDD/2
            set fig [dict create slew [expr {$s * 1e9}] cap [expr {abs($q) / (0.5 * $vdd) * 1e12}] \
                         energy [expr {-$e * $vdd * 1e12}]]
            if {$sw ne ""} {
                foreach f {dl tr} { set $f [num $kv ${pe}_[expr {$f eq "dl" ? "d" : $f}] $where] }
                if {$dl <= 0 || $tr <= 0} { error "bench: $where: Q did not $sw ($dl, $tr)" }
                dict set fig delay [expr {$dl * 1e9}]
                dict set fig trans [expr {$tr * 1e9}]
            }
            dict set E $role $fig
        }
        set hcv2 [expr {0.5 * $load * $vdd * $vdd}]
        set ck_r [expr {([dict get $E hold_rise_q1 energy] + [dict get $E hold_rise_q0 energy]) / 2.0}]
        set ck_f [expr {([dict get $E hold_fall_q1 energy] + [dict get $E hold_fall_q0 energy]) / 2.0}]
        set r [dict create load $load \
            q_rise [dict create slew [dict get $E q_rise slew] delay [dict get $E q_rise delay] trans [dict get $E q_rise trans] \
                        energy [expr {[dict get $E q_rise energy] - $hcv2 - $ck_r}]] \
            q_fall [dict create slew [dict get $E q_fall slew] delay [dict get $E q_fall delay] trans [dict get $E q_fall trans] \
                        energy [expr {[dict get $E q_fall energy] - $hcv2 - $ck_r}]] \
            clear [dict create slew [dict get $E clear slew] delay [dict get $E clear delay] trans [dict get $E clear trans] \
                        energy [expr {[dict get $E clear energy] - $hcv2}] state {CLK 0 D 1 RESET_B 1 Q 1}] \
            clear_hi [dict create slew [dict get $E clear_hi slew] delay [dict get $E clear_hi delay] trans [dict get $E clear_hi trans] \
                        energy [expr {[dict get $E clear_hi energy] - $hcv2}] state {CLK 1 D 1 RESET_B 1 Q 1}] \
            clk_rise [dict create slew [expr {([dict get $E hold_rise_q1 slew] + [dict get $E hold_rise_q0 slew]) / 2.0}] energy $ck_r \
                        cap [expr {([dict get $E hold_rise_q1 cap] + [dict get $E hold_rise_q0 cap]) / 2.0}]] \
            clk_fall [dict create slew [expr {([dict get $E hold_fall_q1 slew] + [dict get $E hold_fall_q0 slew]) / 2.0}] energy $ck_f \
                        cap [expr {([dict get $E hold_fall_q1 cap] + [dict get $E hold_fall_q0 cap]) / 2.0}]] \
            d_rise [dict create slew [dict get $E d_rise slew] cap [dict get $E d_rise cap]] \
            d_fall [dict create slew [dict get $E d_fall slew] cap [dict get $E d_fall cap]] \
            d_rise_hi [dict create slew [dict get $E d_rise_hi slew] cap [dict get $E d_rise_hi cap]] \
            d_fall_hi [dict create slew [dict get $E d_fall_hi slew] cap [dict get $E d_fall_hi cap]] \
            rb_rise [dict create slew [dict get $E rb_rise slew] cap [dict get $E rb_rise cap]] \
            rb_fall [dict create slew [dict get $E clear slew] cap [dict get $E clear cap]]]
        dict set out arcs $tag $r
    }
    # the constraints
    dict for {tag sr} [dict get $P searches] { dict set out cons $tag [search_result $tag $sr $log] }
    # leakage, and the levels of Q the states were held at; each state's
    # figure once the smaller gmin has not moved it (to the bench's floor)
    set kv [dict get $log leak leak]
    if {![dict exists $log leak fine]} { error "bench: no leakage run at the smaller gmin" }
    set kf [dict get $log leak fine]
    set k 0
    foreach st [dict get $P leak states] {
        lassign $st state tend
        set i [num $kv l${k}_i "leakage state $k"]; set ql [num $kv l${k}_q "Q in leakage state $k"]
        set j [num $kv l${k}_j "leakage state $k, the quarter before"]
        set f [num $kf l${k}_i "leakage state $k at the smaller gmin"]
        set p [expr {-$i * $vdd * 1e9}]
        set pf [::iffy::bench::unmoved "the state {CLK D RESET_B Q} = {$state}" $p [expr {-$f * $vdd * 1e9}]]
        if {![leak_settled_ok $i $j]} {
            error "bench: leakage state $state has not settled: [expr {-$j * $vdd * 1e9}] then [expr {-$i * $vdd * 1e9}] nW"
        }
        if {min(abs($ql), abs($vdd - $ql)) > $settle} { error "bench: leakage state $state: Q at $ql V" }
        lassign $state c dd r qq
        dict lappend out leak [dict create state [dict create CLK $c D $dd RESET_B $r Q $qq] leakage $p leakage_fine $pf q [expr {$ql > $half}]]
        incr k
    }
    return $out
}

# The figures of search TAG ({name N sc .. sp .. point P}) from the parsed
# log, after checking that it closed between a failing and a passing run:
# {name N point P x X ref_slew S con_slew S dref D steps N} (ns)
proc ::iffy::bench::seq::search_result {tag sr log} {
    if {![dict exists $log con $tag]} { error "bench: no result of the $tag search" }
    set kv [dict get $log con $tag]
    set where "[dict get $sr name] at [dict get $sr point]"
    foreach f {xhi xvh srh sch gen_ok lo_moved hi_moved w n dref} { set $f [num $kv $f $where] }
    if {$gen_ok != 1} { error "bench: $where: even the generous offset fails the criterion" }
    if {$hi_moved != 1} { error "bench: $where: no offset in the bracket passed (widen it)" }
    if {$lo_moved != 1} { error "bench: $where: no offset in the bracket failed (widen it)" }
    if {$w > $::iffy::char::seq::resolution * 1e-9 * 1.0001} { error "bench: $where: the search ended [expr {$w * 1e12}] ps wide (n = $n)" }
    if {$xvh != 1 || $srh <= 0 || $sch <= 0} { error "bench: $where: the passing run's edges did not both cross (a pulse narrower than its edges)" }
    set slew [expr {$sch * 1e9}]; set rslew [expr {$srh * 1e9}]
    if {[string match width_* [dict get $sr name]]} { set slew [expr {($slew + $rslew) / 2.0}]; set rslew $slew }
    return [dict create name [dict get $sr name] point [dict get $sr point] x [expr {$xhi * 1e9}] \
                ref_slew $rslew con_slew $slew dref [expr {$dref * 1e9}] steps $n]
}

# --- the drive check ------------------------------------------------------------------
# A constraint table must hold whatever gate drives the pin, not only for the
# buffered edge the bench gives it (see the top: the master's gate kicks D as
# the clock closes it, and how far depends on the driver's strength). At the
# report's point (report_point, Q at con_load) setup and hold of D, both
# edges, are searched again with D driven straight by a real gate, no
# buffer, once drive_factor times stronger than the bench's last stage and
# once as many times weaker, its extra capacitance calibrated to the point's
# slew at the pin for each edge; CLK and RESET_B are driven as in the bench.
# One ngspice process per flop, corner and gate; the figures are held to the
# committed tables at the measured slews by the bench's own verdict.
namespace eval ::iffy::bench::seq {
    variable drive_factor 4
    variable drive_gates {strong weak}
    variable drive_constraints {setup_r setup_f hold_r hold_f}
    # weak: one finger each, drains and sources as long as inv_2's outer ones
    # (0.265 um). The pfet is a quarter of inv_2's 2 x 1.12 um at L 0.15; the
    # nfet the smallest the kit's models bin at L 0.15 (0.42 um: a quarter,
    # 0.37, finds no model). Its output's slew per pF is 3.7-4.2 times
    # inv_2's at tt and ss, rising and falling (0.03-0.1 pF); one finger of
    # each at L 0.30, a quarter of the W/L too, falls only 2.9 times slower
    # (the nfet's current does not halve with its length: velocity
    # saturation). strong: drive_factor extracted inv_2 in parallel, 4.1-4.3
    # times inv_2's drive.
    variable weak_gate {.subckt iffy_bench_weak A Y VGND VNB VPB VPWR
XN Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1113 pd=1.37 as=0.1113 ps=1.37
XP Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.56 l=0.15 ad=0.1484 pd=1.65 as=0.1484 ps=1.65
.ends}
}

# GATE's strength in units of the bench's last stage
proc ::iffy::bench::seq::drive_strength {gate} {
    variable drive_factor
    switch -- $gate {
        strong { return [expr {double($drive_factor)}] }
        weak { return [expr {1.0 / $drive_factor}] }
        default { error "bench: no drive-check gate $gate" }
    }
}

# Netlist lines of GATE as instance INST from node IN to node OUT (both
# invert, as the bench's last stage does: the chain's polarity holds)
proc ::iffy::bench::seq::drive_stage {gate inst in out drv_net} {
    variable drive_factor; variable weak_gate
    set drv $::iffy::bench::driver
    set nodes [dict create [::iffy::catalog::get $drv inputs] $in [::iffy::catalog::get $drv outputs] $out]
    switch -- $gate {
        strong {
            set s ""
            for {set i 1} {$i <= $drive_factor} {incr i} { append s [::iffy::bench::instance ${inst}_$i $drv_net $drv vdrv $nodes]\n }
            return $s
        }
        weak { return "$weak_gate\n$inst $in $out 0 0 vdrv vdrv iffy_bench_weak\n" }
        default { error "bench: no drive-check gate $gate" }
    }
}

# The drive check's deck for NET/SUBCKT at CORNER with GATE on D, into DIR
# as NAME.sp: the calibration (D's samples scaled by the gate's strength)
# and one search per constraint at the report's point.
proc ::iffy::bench::seq::drive_deck {dir name net subckt corner drv_net gate} {
    variable drive_constraints; variable report_point
    set vdd [::iffy::tpl::corner $corner vdd]
    lassign $report_point sc sp
    set searches {}; set wanted {}
    foreach c $drive_constraints {
        dict set searches ${c}_$gate [dict create name $c sc $sc sp $sp point $gate]
        dict for {pin p} [dict get [scenario $c $sc $sp] run pins] {
            lassign [dict get $p drive] how v e
            if {$how eq "slew"} { lappend wanted [list $pin $e $v] }
        }
    }
    set wanted [lsort -unique $wanted]
    set s [circuit $net $subckt $corner $drv_net [list D $gate]]
    append s ".control\n"
    set c [list "option $::iffy::bench::options"]
    lappend c {*}[calibration_lines $wanted $vdd [list D [drive_strength $gate]]]
    foreach w $wanted { lassign $w pin e v; set n [cal_name $pin [list $e $v]]; lappend c "let ${n}_0 = $n" }
    dict for {tag sr} $searches {
        lappend c {*}[drive_cal_lines $tag $sr $vdd]
        lappend c {*}[search_lines [dict get $sr name] $tag [dict get $sr sc] [dict get $sr sp] $vdd]
    }
    append s [join $c \n]\n.endc\n.end\n
    set path [file join $dir $name.sp]
    ::iffy::kit::write_file $path $s
    return [dict create deck $path gate $gate searches $searches wanted $wanted vdd $vdd corner $corner]
}

# D's drive for search TAG (SR {name .. sc .. sp ..}) calibrated in the
# search's own state: the calibration runs move D while CLK is low, and a
# hold moves it with CLK high, where the flop's pin takes less charge (the
# weak gate's rise calibrated to 0.15 ns came out 0.096 ns there, ss). Two
# generous runs, each followed by a step along the calibration's slope by
# the slew it missed (one step left 3% at ss, two leave 1.5% at worst, the
# slew's own resolution on a weak gate's edge; a secant through both runs
# extrapolated that noise). The search's own generous run then measures
# the slew its figure is read at.
proc ::iffy::bench::seq::drive_cal_lines {tag sr vdd} {
    set S [scenario [dict get $sr name] [dict get $sr sc] [dict get $sr sp]]
    lassign [dict get $S run pins D drive] how v e
    set n [cal_name D [list $e $v]]
    set want [s $v]
    set s [list "* drive check $tag: D's drive in the search's state" "let $n = ${n}_0"]
    foreach k {1 2} {
        lappend s "let dref = 0" "let u = [s [lindex [dict get $S u] 2]]" {*}[search_run_lines $S $vdd 1]
        lappend s "let c$k = $n" "let s$k = sc_" "let $n = $n + ($want - sc_) * ${n}_k"
        lappend s "if (sc_ le 0) + ($n lt 1e-21)" "let $n = c$k" "end"
    }
    lappend s [echo_line dcal $tag [list s1 s2 $n]]
    return $s
}

# The drive check's figures from its parsed log: {gate G drives {PIN.EDGE.SLEW
# pF ..} cons {TAG {.. probe_slew S drive C}} runs N}: per search the slew
# (ns) the calibration's second run met and D's drive (pF) it then took; N
# the deck's transients
proc ::iffy::bench::seq::drive_results {d log} {
    variable cal_caps
    set out [dict create gate [dict get $d gate] drives {} cons {}]
    foreach w [dict get $d wanted] {
        lassign $w pin edge slew
        dict set out drives "$pin.$edge.$slew" [expr {[num [dict get $log drive "$pin.$edge.$slew"] [cal_name $pin [list $edge $slew]] "drive for $w"] * 1e12}]
    }
    set runs [llength $cal_caps]
    dict for {tag sr} [dict get $d searches] {
        set c [search_result $tag $sr $log]
        if {![dict exists $log dcal $tag]} { error "bench: no drive calibration of $tag" }
        set kv [dict get $log dcal $tag]
        lassign [dict get [scenario [dict get $sr name] [dict get $sr sc] [dict get $sr sp]] run pins D drive] how v e
        set n [cal_name D [list $e $v]]
        dict set c probe_slew [expr {[num $kv s2 "$tag's calibration"] * 1e9}]
        dict set c drive [expr {[num $kv $n "$tag's calibration"] * 1e12}]
        dict set out cons $tag $c
        # the calibration's two generous runs, the search's own and its steps
        incr runs [expr {3 + [dict get $c steps]}]
    }
    dict set out runs $runs
    return $out
}

# The row of one drive-check figure C ({name .. point GATE x .. ref_slew ..
# con_slew ..}) against constraint table T (the bench's verdict)
proc ::iffy::bench::seq::drive_row {cell c t} {
    set def [dict get $::iffy::bench::seq::constraints [dict get $c name]]
    set at [dict create slew [dict get $c ref_slew] pin_slew [dict get $c con_slew]]
    return [row $cell "[dict get $def type] [dict get $def pin]" [dict get $def table] \
                "[dict get $c name] [dict get $c point] gate on D ([placement $t $at])" $at [dict get $c x] [read_at $t $at]]
}

# The drive check's rows of CELL in the file L from SIM's drive figures: a
# row each gate and constraint; a gate or constraint not simulated fails.
# TABLES {{GATE NAME} T ..}, when given, holds each figure's table in place
# of the file's.
proc ::iffy::bench::seq::drive_rows {cell L sim {tables {}}} {
    variable drive_gates; variable drive_constraints
    set rows {}
    foreach gate $drive_gates {
        foreach name $drive_constraints {
            set def [dict get $::iffy::bench::seq::constraints $name]
            if {![dict exists $sim drive $gate cons ${name}_$gate]} {
                lappend rows [dict create cell $cell group "[dict get $def type] [dict get $def pin]" entry [dict get $def table] \
                                  what "$name $gate gate on D" at {} sim missing lib "" kind [dict get $::iffy::bench::kind_of [dict get $def table]] ok 0]
                continue
            }
            if {[dict exists $tables [list $gate $name]]} {
                set t [dict get $tables [list $gate $name]]
            } else {
                set t [table $L [timing_of $L [dict get $def pin] CLK [dict get $def type]] [dict get $def table]]
            }
            lappend rows [drive_row $cell [dict get $sim drive $gate cons ${name}_$gate] $t]
        }
    }
    return $rows
}

# --- the Liberty file under test ------------------------------------------------------
# Figures of flop FULL in FILE, read with the project's parser:
#   {lib TREE cell GROUP area A ff {..} function F leakage {{when W value V} ..}
#    cell_leakage_power V caps {PIN {capacitance .. rise_capacitance .. ..}}
#    timings {{pin P related R type T sense S group G} ...} clk_power G}
proc ::iffy::bench::seq::liberty_flop {file full} {
    set lib [::iffy::liberty::read $file]
    set cg [::iffy::liberty::child $lib cell $full]
    set out [dict create lib $lib cell $cg area [::iffy::liberty::attr $cg area ""] leakage {} caps {} timings {} powers {} clk_power {}]
    if {[catch {::iffy::liberty::ff $lib $full} ff]} { set ff {} }
    dict set out ff $ff
    dict set out cell_leakage_power [::iffy::liberty::attr $cg cell_leakage_power missing]
    foreach lp [::iffy::liberty::children $cg leakage_power] {
        dict lappend out leakage [dict create when [::iffy::liberty::attr $lp when ""] value [::iffy::liberty::attr $lp value]]
    }
    dict set out function ""
    foreach pg [::iffy::liberty::children $cg pin] {
        set pin [lindex $pg 1 0]
        if {[::iffy::liberty::attr $pg direction ""] eq "input"} {
            set caps {}
            foreach k {capacitance rise_capacitance fall_capacitance} { dict set caps $k [::iffy::liberty::attr $pg $k missing] }
            dict set out caps $pin $caps
        } else {
            dict set out function [::iffy::liberty::attr $pg function ""]
        }
        foreach t [::iffy::liberty::children $pg timing] {
            dict lappend out timings [dict create pin $pin related [::iffy::liberty::attr $t related_pin ""] \
                type [::iffy::liberty::attr $t timing_type combinational] sense [::iffy::liberty::attr $t timing_sense ""] \
                when [::iffy::liberty::attr $t when ""] group $t]
        }
        foreach ip [::iffy::liberty::children $pg internal_power] {
            set rel [::iffy::liberty::attr $ip related_pin ""]
            if {$rel eq ""} {
                dict set out clk_power $pin $ip
            } else {
                dict lappend out powers [dict create pin $pin related $rel when [::iffy::liberty::attr $ip when ""] group $ip]
            }
        }
    }
    return $out
}

# Whether a group's `when` W holds in STATE ({PIN level ...}): a group
# without one holds in every state; a state of {} takes any group
proc ::iffy::bench::seq::holds {w state} {
    if {$w eq "" || $state eq {}} { return 1 }
    if {[catch {::iffy::bench::evaluate $w $state} v]} { return 0 }
    return $v
}

# The one timing group of PIN related to RELATED of TYPE in L whose `when`
# holds in STATE (the pins' levels while the arc switches), or {}
proc ::iffy::bench::seq::timing_of {L pin related type {state {}}} {
    set hit {}
    foreach t [dict get $L timings] {
        if {[dict get $t pin] eq $pin && [dict get $t related] eq $related && [dict get $t type] eq $type && [holds [dict get $t when] $state]} {
            lappend hit [dict get $t group]
        }
    }
    return [expr {[llength $hit] == 1 ? [lindex $hit 0] : {}}]
}

# The timing groups of PIN related to RELATED of TYPE (any `when`)
proc ::iffy::bench::seq::timings_of {L pin related type} {
    set hit {}
    foreach t [dict get $L timings] {
        if {[dict get $t pin] eq $pin && [dict get $t related] eq $related && [dict get $t type] eq $type} { lappend hit $t }
    }
    return $hit
}

# The one internal_power group of PIN related to RELATED holding in STATE, or {}
proc ::iffy::bench::seq::power_of {L pin related {state {}}} {
    set hit {}
    foreach p [dict get $L powers] {
        if {[dict get $p pin] eq $pin && [dict get $p related] eq $related && [holds [dict get $p when] $state]} { lappend hit [dict get $p group] }
    }
    return [expr {[llength $hit] == 1 ? [lindex $hit 0] : {}}]
}

# Table KIND of group G as {index_1 .. [index_2 ..] values .. vars {..}}, or {}
proc ::iffy::bench::seq::table {L g kind} {
    if {$g eq {} || ![llength [::iffy::liberty::children $g $kind]]} { return {} }
    set lib [dict get $L lib]
    set t [::iffy::liberty::table_of $g $kind $lib]
    dict set t vars [::iffy::liberty::template_vars $lib [dict get $t template]]
    return $t
}

# The bench's own linear interpolation of a one-index table at X; outside
# its index it refuses (a figure read off an extrapolated table tests nothing)
proc ::iffy::bench::seq::interpolate1 {t x} {
    set xs [dict get $t index_1]; set v [lindex [dict get $t values] 0]
    set i [::iffy::bench::bracket $xs $x slew]
    set x0 [lindex $xs $i]; set x1 [lindex $xs $i+1]
    return [expr {[lindex $v $i] + ($x - $x0) / double($x1 - $x0) * ([lindex $v $i+1] - [lindex $v $i])}]
}

# A table read at the bench's point: delay and energy tables at (slew,
# load); constraint tables by their template's variables (related_pin_
# transition: the clock's slew; constrained_pin_transition: the pin's), so a
# file that orders its indices the other way reads right. "missing" when
# there is no table.
proc ::iffy::bench::seq::read_at {t at} {
    if {$t eq {}} { return missing }
    set xy {}
    foreach v [dict get $t vars] {
        switch -- $v {
            input_net_transition - input_transition_time - related_pin_transition { lappend xy [dict get $at slew] }
            total_output_net_capacitance { lappend xy [dict get $at load] }
            constrained_pin_transition { lappend xy [dict get $at pin_slew] }
            default { error "bench: a table over '$v'" }
        }
    }
    if {[llength $xy] == 1} { return [interpolate1 $t [lindex $xy 0]] }
    return [::iffy::bench::interpolate $t {*}$xy]
}

# --- pin capacitance: delay matching ---------------------------------------------------
# Each input's capacitance as the library defines it (README: delay
# matching), on a deck of the bench's own (::iffy::bench::cap_deck, the
# logic bench's driver chain and search): per pin and edge a copy of the
# flop, the pin driven through the chain with no buffer (what the pin does
# to its driver is the figure), its other pins set by ramps to the state
# the edge is measured in, D with CLK low, CLK with Q holding (the clear
# released, D low), RESET_B clearing Q = 1 (loaded by a clock pulse) and
# releasing it; Q at the capacitance condition's load.
namespace eval ::iffy::bench::seq {
    # the pin's two edges (source times, ns), once its state is set and
    # settled: 2.3 ns after the clock pulse that loads Q (0.3 ns after it,
    # dfrtp_1's master was still moving and RESET_B's fall read 2.7% low)
    variable cap_at {3.0 5.5}
    # per pin: its level before its edges, and the other pins' {level
    # {times it toggles}}
    variable cap_states {
        D       {init 0 others {CLK {0 {}} RESET_B {1 {}}}}
        CLK     {init 0 others {D {0 {}} RESET_B {0 {0.2}}}}
        RESET_B {init 1 others {D {1 {}} CLK {0 {0.2 0.7}}}}
    }
}

# The probes of the flop NET (subcircuit SUBCKT, cell CELL) for
# ::iffy::bench::cap_deck: every input, each edge
proc ::iffy::bench::seq::cap_probes {cell net subckt vdd} {
    variable cap_states; variable cap_at; variable nodes; variable out; variable ramp
    set load [dict get $::iffy::bench::cap_condition load]
    set probes {}
    set n 0
    dict for {pin st} $cap_states {
        foreach edge {rise fall} {
            set id f$n
            incr n
            set t "cl_${id}_q ${id}_q 0 [format %.6gp $load]\n"
            dict for {p other} [dict get $st others] {
                lassign $other level times
                set v [expr {$level * $vdd}]
                set pts [list 0 $v]
                foreach tt $times {
                    set w [expr {$vdd - $v}]
                    lappend pts [format %.6gn $tt] $v [format %.6gn [expr {$tt + $ramp}]] $w
                    set v $w
                }
                append t "vst_${id}_[dict get $nodes $p] ${id}_[dict get $nodes $p] 0 pwl($pts)\n"
            }
            set map [list $out ${id}_q]
            dict for {p nd} $nodes { dict set map $p ${id}_$nd }
            dict set map $pin ${id}_a_in
            append t "x${id}_dut [dut_conn $net $subckt vdrv $map] $subckt\n"
            lappend probes [dict create id $id cell $cell pin $pin edge $edge init [dict get $st init] at $cap_at dut $t]
        }
    }
    return $probes
}

# The pins' capacitances of the catalog's flop CELL at CORNER: {PIN {rise
# {cap C slew S cd D} fall {..}}}, from the deck that runs beside the
# bench's own (measured)
proc ::iffy::bench::seq::cap_measured {cell corner} {
    return [dict get [measured $cell $corner] caps]
}

# --- the verdict rows ------------------------------------------------------------------
# A row: where (the group: the arc, the pin, the timing type), the entry,
# what point, the figures and the verdict under ::iffy::bench::ok.
proc ::iffy::bench::seq::row {cell group entry what at sim lib} {
    set kind [dict get $::iffy::bench::kind_of $entry]
    return [dict create cell $cell group $group entry $entry what $what at $at sim $sim lib $lib kind $kind \
                ok [::iffy::bench::ok $sim $lib $kind]]
}

# Where the point AT lies in table T: "grid" when each of its coordinates
# lies within 10% of a segment of an index (the figure read is 90% or more
# an index's), else "off".
proc ::iffy::bench::seq::placement {t at} {
    if {$t eq {} || $t eq "missing"} { return "" }
    set k 0
    foreach v [dict get $t vars] {
        incr k
        set x [switch -- $v {
            total_output_net_capacitance { dict get $at load }
            constrained_pin_transition { dict get $at pin_slew }
            default { dict get $at slew }
        }]
        set xs [dict get $t index_$k]
        set i [::iffy::bench::bracket $xs $x index]
        set f [expr {($x - [lindex $xs $i]) / double([lindex $xs $i+1] - [lindex $xs $i])}]
        if {$f > 0.1 && $f < 0.9} { return off }
    }
    return grid
}

# The Liberty behaviour of the ff group: Q after an event, from the pins
# after it (AFTER), the edge that came (PIN.DIR) and Q before it. FF is the
# file's ff group, FN Q's function. Errors when the file says nothing.
proc ::iffy::bench::seq::ff_predict {ff fn after edge q} {
    if {![dict exists $ff clocked_on]} { error "no ff group" }
    lassign [split $edge .] pin dir
    set before $after
    dict set before $pin [expr {$dir eq "r" ? 0 : 1}]
    set vals [list {*}$after]
    set iq $q
    set cl [expr {[dict exists $ff clear] ? [::iffy::bench::evaluate [dict get $ff clear] $after] : 0}]
    set pr [expr {[dict exists $ff preset] ? [::iffy::bench::evaluate [dict get $ff preset] $after] : 0}]
    if {$cl} {
        set iq 0
    } elseif {$pr} {
        set iq 1
    } elseif {![::iffy::bench::evaluate [dict get $ff clocked_on] $before] && [::iffy::bench::evaluate [dict get $ff clocked_on] $after]} {
        set iq [::iffy::bench::evaluate [dict get $ff next_state] $before]
    }
    lassign [dict get $ff state] s1 s2
    return [::iffy::bench::evaluate $fn [dict create {*}$after $s1 $iq $s2 [expr {1 - $iq}]]]
}

# Check the flop CELL's figures in Liberty FILE at CORNER against the
# bench's simulation SIM (measured). Returns the rows.
proc ::iffy::bench::seq::check {file corner {cell dfrtp_1} {sim {}}} {
    variable con_load
    set full [::iffy::catalog::full $cell]
    ::iffy::bench::check_header $file $corner
    if {$sim eq {}} { set sim [measured $cell $corner] }
    if {[catch {liberty_flop $file $full} L]} {
        return [list [dict create cell $cell group cell entry function what "in the file" at {} sim present lib missing kind function ok 0]]
    }
    set rows {}
    set cap_slew [dict get $::iffy::bench::cap_condition slew]
    set cap_load [dict get $::iffy::bench::cap_condition load]
    # --- the arcs, at every arc run
    set cq [timing_of $L Q CLK rising_edge]; set pq [power_of $L Q CLK]
    set ck [expr {[dict exists $L clk_power CLK] ? [dict get $L clk_power CLK] : {}}]
    dict for {tag a} [dict get $sim arcs] {
        set load [dict get $a load]
        set arcs [list q_rise rise CLK->Q $cq $pq q_fall fall CLK->Q $cq $pq]
        # the clear, at each CLK level, from the group whose `when` holds there
        foreach fig {clear clear_hi} {
            set st [dict get $a $fig state]
            lappend arcs $fig fall "RESET_B->Q CLK=[dict get $st CLK]" [timing_of $L Q RESET_B clear $st] [power_of $L Q RESET_B $st]
        }
        foreach {fig dir grp tg pg} $arcs {
            set f [dict get $sim arcs $tag $fig]
            set at [dict create slew [dict get $f slew] load $load]
            foreach {entry key g} [list cell_$dir delay $tg ${dir}_transition trans $tg ${dir}_power energy $pg] {
                set t [table $L $g $entry]
                lappend rows [row $cell $grp $entry "$tag ([placement $t $at])" $at [dict get $f $key] [read_at $t $at]]
            }
        }
        foreach {fig entry} {clk_rise rise_power clk_fall fall_power} {
            set f [dict get $a $fig]
            set at [dict create slew [dict get $f slew]]
            set t [table $L $ck $entry]
            lappend rows [row $cell "CLK power" $entry "$tag ([placement $t $at])" $at [dict get $f energy] [read_at $t $at]]
        }
    }
    # --- pin capacitances at the library's condition, by delay matching
    dict for {pin edges} [cap_measured $cell $corner] {
        set both {}
        foreach e {rise fall} {
            set f [dict get $edges $e]
            lappend both [dict get $f cap]
            set lv [expr {[dict exists $L caps $pin] ? [dict get $L caps $pin ${e}_capacitance] : "missing"}]
            lappend rows [row $cell "pin $pin" ${e}_capacitance [format "%s, driver loaded %.4f pF" $pin [dict get $f cd]] \
                              [dict create slew [dict get $f slew] load $cap_load] [dict get $f cap] $lv]
        }
        set lv [expr {[dict exists $L caps $pin] ? [dict get $L caps $pin capacitance] : "missing"}]
        lappend rows [row $cell "pin $pin" capacitance $pin [dict create slew $cap_slew load $cap_load] \
                          [expr {([lindex $both 0] + [lindex $both 1]) / 2.0}] $lv]
    }
    # --- constraints and pulse widths
    dict for {tag c} [dict get $sim cons] {
        set def [dict get $::iffy::bench::seq::constraints [dict get $c name]]
        set pin [dict get $def pin]; set type [dict get $def type]
        set rel [expr {$type eq "min_pulse_width" ? $pin : "CLK"}]
        set t [table $L [timing_of $L $pin $rel $type] [dict get $def table]]
        set at [dict create slew [dict get $c ref_slew] pin_slew [dict get $c con_slew]]
        lappend rows [row $cell "$type $pin" [dict get $def table] "[dict get $c name] [dict get $c point] ([placement $t $at])" $at [dict get $c x] [read_at $t $at]]
    }
    # --- setup and hold with a real gate straight on D (the drive check)
    lappend rows {*}[drive_rows $cell $L $sim]
    # --- leakage per state and the mean
    set sum 0.0
    foreach st [dict get $sim leak] {
        set state [dict get $st state]
        if {[dict get $st q] != [dict get $state Q]} { error "bench: leakage state [::iffy::bench::state_name $state]: Q held [dict get $st q]" }
        set sum [expr {$sum + [dict get $st leakage]}]
        set hit {}
        foreach lk [dict get $L leakage] {
            if {[catch {::iffy::bench::evaluate [dict get $lk when] $state} v]} { set v 0 }
            if {$v} { lappend hit [dict get $lk value] }
        }
        set lv [expr {[llength $hit] == 1 ? [lindex $hit 0] : "[llength $hit] groups"}]
        lappend rows [row $cell leakage leakage_power "when [::iffy::bench::state_name $state]" {} [dict get $st leakage] $lv]
    }
    set n [llength [dict get $sim leak]]
    if {[llength [dict get $L leakage]] != $n} {
        lappend rows [dict create cell $cell group leakage entry leakage_power what "states in the file" at {} sim $n lib [llength [dict get $L leakage]] kind function ok 0]
    }
    lappend rows [row $cell leakage cell_leakage_power "mean of $n states" {} [expr {$sum / $n}] [dict get $L cell_leakage_power]]
    # --- the ff group and Q's function: what the flop did at every event
    foreach ev [dict get $sim events] {
        if {[catch {ff_predict [dict get $L ff] [dict get $L function] [dict get $ev pins] [dict get $ev edge] [dict get $ev q_before]} p]} {
            set p "unreadable ($p)"
        }
        lappend rows [row $cell ff function "Q after [dict get $ev edge] at [::iffy::bench::state_name [dict get $ev pins]]" {} [dict get $ev q_after] $p]
    }
    # --- timing types and senses, from what the flop did: the clock edge
    # that moved Q, the level the asynchronous input forced
    set moved {}
    foreach ev [dict get $sim events] {
        if {[dict get $ev q_before] != [dict get $ev q_after]} { dict lappend moved [dict get $ev edge] [dict get $ev q_after] }
    }
    set act [expr {[dict exists $moved CLK.r] && ![dict exists $moved CLK.f] ? "rising" : ([dict exists $moved CLK.f] && ![dict exists $moved CLK.r] ? "falling" : "none")}]
    set async [expr {[dict exists $moved RESET_B.f] ? ([lsort -unique [dict get $moved RESET_B.f]] eq "0" ? "clear" : "preset") : "none"}]
    set want [list Q CLK ${act}_edge Q RESET_B $async D CLK setup_$act D CLK hold_$act \
                  RESET_B CLK recovery_$act RESET_B CLK removal_$act CLK CLK min_pulse_width RESET_B RESET_B min_pulse_width]
    foreach {pin rel type} $want {
        set lv [expr {[llength [timings_of $L $pin $rel $type]] ? $type : "missing"}]
        lappend rows [row $cell timing timing_type "$pin from $rel" {} $type $lv]
    }
    foreach t [dict get $L timings] {
        set k [list [dict get $t pin] [dict get $t related] [dict get $t type]]
        set known 0
        foreach {pin rel type} $want { if {$k eq [list $pin $rel $type]} { set known 1 } }
        if {!$known} { lappend rows [row $cell timing timing_type "[dict get $t pin] from [dict get $t related]" {} none [dict get $t type]] }
    }
    set qc [lsort -unique [concat [expr {[dict exists $moved CLK.r] ? [dict get $moved CLK.r] : {}}]]]
    set sense_cq [expr {[llength $qc] == 2 ? "non_unate" : ($qc eq "1" ? "positive_unate" : "negative_unate")}]
    set sense_cl [expr {$async eq "clear" ? "positive_unate" : "negative_unate"}]
    foreach {rel type s} [list CLK ${act}_edge $sense_cq RESET_B $async $sense_cl] {
        set gs [timings_of $L Q $rel $type]
        if {![llength $gs]} { lappend rows [row $cell timing timing_sense "Q from $rel" {} $s missing] }
        foreach t $gs {
            set w [dict get $t when]
            lappend rows [row $cell timing timing_sense "Q from $rel[expr {$w eq "" ? "" : " when $w"}]" {} $s [dict get $t sense]]
        }
    }
    return $rows
}

proc ::iffy::bench::seq::format_row {corner r} {
    dict with r {
        set where ""
        if {[llength $at]} {
            set where [join [lmap {k v} $at {format "%s %.4f" $k $v}] " "]
        }
        return [format "%s %-4s %-22s %-18s %-34s %-42s %s" [expr {$ok ? "ok  " : "FAIL"}] $corner $group $entry $what $where \
                    [::iffy::bench::figure_text $sim $lib $kind]]
    }
}
