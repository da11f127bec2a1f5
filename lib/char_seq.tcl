# Sequential characterization: the catalog's flip-flops (kind seq) in the
# same ngspice session per corner as the logic cells (lib/char.tcl), driven
# by the same input edge (the measured inv_2 edge stretched to each slew).
#
# What is measured, per corner:
#   clock-to-Q  Q's rising_edge arc from CLK over CLK slew x Q load: delay,
#               transition, internal energy (supply energy - 1/2 C V^2 - the
#               energy the same clock edge costs when Q holds, which the
#               clock pin's own internal_power carries)
#   clear       Q's fall from RESET_B over RESET_B slew x Q load, with CLK
#               low and with CLK high (two paths, two arcs)
#   clock power the energy of each CLK edge when Q holds, over CLK slew
#   constraints setup and hold of D (rise and fall), recovery and removal of
#               RESET_B, over CLK slew x constrained-pin slew; minimum pulse
#               widths (CLK high and low, RESET_B low) over the pin's slew,
#               each found by bisection under the one criterion below
#   capacitance of each input at the nominal slew; leakage in every state
namespace eval ::iffy::char::seq {
    # THE constraint criterion, for every constraint and pulse width (the
    # kit's own: violation_delay_degrade_pct 10). An offset passes when Q
    # ends at the level a generous offset gives it and, where it gets there
    # by a transition, crosses 50% no later than 10% after the generous
    # offset's crossing, measured from the reference edge (the clock edge;
    # RESET_B's fall for its pulse width). Where Q must hold through a clock
    # edge (removal: the edge comes while the clear still holds), it may
    # move no more than 10% of VDD. 10%, not "Q fails to capture": at the
    # capture boundary clock-to-Q grows without bound, so a constraint set
    # there would let STA time a path whose flop is metastable.
    variable degrade 0.10
    # Bisection: bounded by a count computed from the bracket, so the
    # passing end lies within this resolution (ns) of the boundary.
    variable resolution 0.001
    # The constraint grid (ns), CLK slew x constrained-pin slew, and the
    # pulse-width tables' slews: the span of the main grid at its ends and
    # middle, as the kit's 3 x 3.
    variable con_slews {0.01 0.3 1.5}
    # Time (ns) between one event's end and the next edge: the flop's
    # internal nodes settle well within it.
    variable gap 0.3
    # How long a clock pulse that only loads the flop's state stays high
    # (ns): the capture is complete well within it at every corner.
    variable load_pulse 0.6
    # The flop's transients: output step, the maximum step of the
    # bisections' runs, and the options under which ngspice's
    # truncation-error control places the steps on the edges (the default
    # charge tolerance, 1e-14 C, is about a whole node's charge here, so it
    # never refines one and the maximum step decides): a bisection's runs
    # then cost a quarter of a fixed 5 ps step's, for the Q crossing it
    # reads. The tables' own runs keep tstep as their maximum (fixed_run).
    variable tstep 5p
    variable tmax 50p
    variable options {reltol=3e-4 chgtol=1e-18}
    # Q carries the nominal load while constraints are measured.
}

proc ::iffy::char::seq::nominal_slew {} {
    return [lindex $::iffy::char::slews [lindex $::iffy::char::nominal 0]]
}
proc ::iffy::char::seq::nominal_load {} {
    return [lindex $::iffy::char::loads [lindex $::iffy::char::nominal 1]]
}
proc ::iffy::char::seq::lead {} { return [lindex $::iffy::char::edge_span 0] }
proc ::iffy::char::seq::trail {} { return [lindex $::iffy::char::edge_span 1] }
proc ::iffy::char::seq::span {s} { return [expr {([lead] + [trail]) * $s}] }

# --- waveforms ---------------------------------------------------------------
# An input's waveform is a list of edges {dir b a slew}: dir r or f, its 50%
# point at b + a*x ns (x: the offset under bisection, 0 where none), slew in
# ns. Each direction sequence has a basis in the const plot, built once per
# session from the measured edge (edge_r, edge_f):
#   wb_<dirs>_v   the values (and 0 at the time slots)
#   wb_<dirs>_e<i> 1 at edge i's time slots;  wb_<dirs>_h<i> its normalized times
#   wb_<dirs>_z   1 at the last time slot (the end of the run)
# so a waveform is  _v + sum_i (T_i * _e<i> + S_i * _h<i>) + tend * _z.
proc ::iffy::char::seq::basis_lines {dirs vdd} {
    set lev [::iffy::char::edge_points]
    set m [llength $lev]
    set n [string length $dirs]
    set N [expr {2 * (2 + $n * $m)}]
    set b wb_$dirs
    set s {}
    lappend s "let ${b}_v = vector($N) * 0" "let ${b}_z = vector($N) * 0"
    for {set i 1} {$i <= $n} {incr i} { lappend s "let ${b}_e$i = vector($N) * 0" "let ${b}_h$i = vector($N) * 0" }
    set level [expr {[string index $dirs 0] eq "r" ? 0 : 1}]
    lappend s "let ${b}_v\[1\] = [expr {$level * $vdd}]"
    for {set i 0} {$i < $n} {incr i} {
        set d [string index $dirs $i]
        if {($d eq "r") != ($level == 0)} { error "waveform $dirs: edge [expr {$i + 1}] ($d) from level $level" }
        for {set k 0} {$k < $m} {incr k} {
            set ts [expr {2 + 2 * ($i * $m + $k)}]
            set l [lindex $lev $k]
            set v [expr {$d eq "r" ? $l * $vdd : (1 - $l) * $vdd}]
            lappend s "let ${b}_e[expr {$i + 1}]\[$ts\] = 1" \
                      "let ${b}_h[expr {$i + 1}]\[$ts\] = edge_$d\[$k\]" \
                      "let ${b}_v\[[expr {$ts + 1}]\] = [format %.9g $v]"
        }
        set level [expr {1 - $level}]
    }
    lappend s "let ${b}_z\[[expr {$N - 2}]\] = 1" "let ${b}_v\[[expr {$N - 1}]\] = [expr {$level * $vdd}]"
    return $s
}

proc ::iffy::char::seq::dirs {edges} { return [join [lmap e $edges {lindex $e 0}] ""] }

# A time b + a*x (ns, shifted by SHIFT) as a control-language expression in
# seconds; x is the const-plot vector x (seconds).
proc ::iffy::char::seq::texpr {b a shift} {
    set t [::iffy::char::sec [expr {$b + $shift}]]
    if {$a == 0} { return $t }
    return "($t + ($a) * x)"
}

# Control lines giving input PIN the waveform EDGES (or the level INIT when
# it has none), the run ending at TEND ns.
proc ::iffy::char::seq::wave_lines {pin init edges shift tend vdd} {
    set pl [string tolower $pin]
    if {![llength $edges]} {
        return [list "let pw_in = pw_k + [expr {$init ? $vdd : 0}] * pw_m" "alter @vin_$pl\[pwl\] = pw_in"]
    }
    set b wb_[dirs $edges]
    if {$init != ([string index [dirs $edges] 0] eq "f")} { error "$pin starts at $init but its first edge is [lindex $edges 0 0]" }
    variable used
    dict set used [dirs $edges] 1
    set e "${b}_v"
    set i 1
    foreach edge $edges {
        lassign $edge d tb a s
        append e " + [texpr $tb $a $shift] * ${b}_e$i + [::iffy::char::sec $s] * ${b}_h$i"
        incr i
    }
    append e " + [::iffy::char::sec $tend] * ${b}_z"
    return [list "let pw_in = $e" "alter @vin_$pl\[pwl\] = pw_in"]
}

# --- planning a run --------------------------------------------------------
# A scenario: {tag T load C pins {PIN {init L edges {...}} ...} out OUT
# settle S until U} with times relative to the reference edge at 0, its
# edges placed for x within XMIN..XMAX (scenario's range). Plan it for that
# range: the shift that puts the earliest edge start at char::t0; the end of
# the run (SETTLE ns past the latest edge's 50% point, and at least UNTIL);
# the time of the PWLs' last point (after every edge's tail, which the run
# need not reach: the flop has settled long before a slow edge crawls its
# last percent); and a check that no pin's edges overlap (a PWL must rise in
# time). A pulse's two edges (x the width, from the narrowest pulse the
# edge makes, known only in the session) are checked at XMAX only.
proc ::iffy::char::seq::plan {scen xmin xmax} {
    set first Inf; set last -Inf; set mid -Inf
    dict for {p d} [dict get $scen pins] {
        set prev {}
        foreach e [dict get $d edges] {
            lassign $e dir b a s
            foreach x [list $xmin $xmax] {
                set t [expr {$b + $a * $x}]
                set first [expr {min($first, $t - [lead] * $s)}]
                set last [expr {max($last, $t + [trail] * $s)}]
                set mid [expr {max($mid, $t)}]
            }
            if {$prev ne {}} {
                lassign $prev pd pb pa ps
                foreach x [expr {[dict exists $scen pulse] ? $xmax : [list $xmin $xmax]}] {
                    set room [expr {($b + $a * $x) - ($pb + $pa * $x)}]
                    if {$room < [trail] * $ps + [lead] * $s} {
                        error "[dict get $scen tag]: $p edges $pd and $dir overlap at x = $x ns (room $room)"
                    }
                }
            }
            set prev $e
        }
    }
    if {$first == Inf} { set first 0; set last 0; set mid 0 }
    set shift [expr {$::iffy::char::t0 - $first}]
    set end [expr {max($mid + [dict get $scen settle], [dict get $scen until])}]
    return [list shift $shift tend [expr {$end + $shift}] pwl_end [expr {max($last, $end) + $shift + 0.1}]]
}

# Control lines that apply scenario SCEN's waveforms (planned as PLAN) at
# the current x, the nominal load on Q, and run the transient.
proc ::iffy::char::seq::apply_lines {scen plan vdd {adaptive 1}} {
    variable tstep; variable tmax
    set s {}
    dict for {p d} [dict get $scen pins] {
        lappend s {*}[wave_lines $p [dict get $d init] [dict get $d edges] [dict get $plan shift] [dict get $plan pwl_end] $vdd]
    }
    lappend s "alter cl_q = [format %.6gp [dict get $scen load]]"
    lappend s "tran $tstep [::iffy::char::si [dict get $plan tend]] 0 [expr {$adaptive ? $tmax : $tstep}]"
    return $s
}

# --- one run -------------------------------------------------------------------
# Control lines for one transient of scenario SCEN (planned as PLAN) at the
# current x, leaving in the const plot: ok (1 when the criterion holds at
# this x) and, on the generous run (DEADLINE ""), dref: Q's 50% crossing
# after the reference edge (s). Otherwise Q is read at the deadline: the
# reference edge plus (1 + degrade) dref.
proc ::iffy::char::seq::run_lines {scen plan vdd generous} {
    variable degrade
    set tref [dict get $plan shift]
    set out [dict get $scen out]
    set s {}
    if {!$generous && $out ne "hold"} {
        # the deadline in this run's time (the reference edge sits at the shift)
        lappend s "let dl = [::iffy::char::sec $tref] + [expr {1 + $degrade}] * dref"
        lappend s "set seq_deadline = \"\$&dl\""
    }
    lappend s {*}[apply_lines $scen $plan $vdd]
    set half [format %.6g [expr {$vdd / 2.0}]]
    set tlast [::iffy::char::si [expr {[dict get $plan tend] - 0.01}]]
    lappend s "meas tran vend find v(q) at=$tlast"
    if {$out eq "hold"} {
        # Q must stay low: within degrade x VDD of its rail
        set lim [format %.6g [expr {$degrade * $vdd}]]
        lappend s "meas tran vmx max v(q) from=[::iffy::char::si $tref] to=$tlast"
        lappend s "let okv = (vmx lt $lim) & (vend lt $lim)"
    } else {
        set cmp [expr {$out eq "rise" ? "gt" : "lt"}]
        if {$generous} {
            lappend s "meas tran tq when v(q)=$half $out=1 td=[::iffy::char::si $tref]"
            lappend s "let dq = tq - [::iffy::char::sec $tref]"
            lappend s "set seq_dref = \"\$&dq\""
            lappend s "let okv = vend $cmp $half"
        } else {
            lappend s "meas tran vdl find v(q) at=\$seq_deadline"
            lappend s "let okv = (vdl $cmp $half) & (vend $cmp $half)"
        }
    }
    lappend s "set seq_ok = \"\$&okv\"" "destroy all" "let ok = \$seq_ok"
    if {$generous} {
        lappend s [expr {$out eq "hold" ? "let dref = -1e-9" : "let dref = \$seq_dref"}]
    }
    return $s
}

# Control lines that bisect constraint KIND at slews SC, SP for its smallest
# passing x and echo
#   IFFY con TAG result generous_ok lo_ok hi_moved lo_moved ref
# (ns; ref -1 where Q holds). The generous run (x far past any boundary)
# gives the reference crossing. The bracket's ends are not run: a result is
# sound when the bisection moved both ends, so it lies between an x that
# passed and one that failed (an end that never moved means the bracket
# missed the boundary: the caller's error). A pulse's lower end is the
# narrowest pulse the edge makes, run first: a pulse that works that narrow
# is that wide. The step count comes from the bracket and the resolution.
proc ::iffy::char::seq::bisect_lines {kind sc sp vdd tag} {
    variable resolution
    lassign [bracket $kind $sc $sp] lo hi gen
    set pulse [expr {$lo eq "wrep"}]
    set g [scenario $kind $sc $sp $gen $gen]
    set b [scenario $kind $sc $sp [expr {$pulse ? $hi : $lo}] $hi]
    set gplan [plan $g $gen $gen]
    set bplan [plan $b [expr {$pulse ? $hi : $lo}] $hi]
    set s {}
    lappend s "let x = [::iffy::char::sec $gen]"
    lappend s {*}[run_lines $g $gplan $vdd 1]
    lappend s "let gen_ok = ok" "let lo_ok = 0" "let hi = [::iffy::char::sec $hi]" "let hi0 = hi"
    set n [expr {int(ceil(log(($hi - ($pulse ? 0 : $lo)) / $resolution) / log(2)))}]
    set loop [list "repeat $n" "let x = (lo + hi) / 2"]
    lappend loop {*}[run_lines $b $bplan $vdd 0]
    lappend loop "if ok" "let hi = x" "else" "let lo = x" "end" "end"
    if {$pulse} {
        lassign [dict get $b pulse] d1 d2 sv
        # the first edge's tail after its 50% point, the second's lead before its own
        set k [expr {[llength [::iffy::char::edge_points]] - 1}]
        lappend s "let lo = [::iffy::char::sec $sv] * (edge_$d1\[$k\] - edge_$d2\[0\]) + 1e-15" "let lo0 = lo"
        lappend s "let x = lo"
        lappend s {*}[run_lines $b $bplan $vdd 0]
        lappend s "let lo_ok = ok"
        lappend s "if lo_ok" "let hi = lo" "else" {*}$loop "end"
    } else {
        lappend s "let lo = [::iffy::char::sec $lo]" "let lo0 = lo" {*}$loop
    }
    lappend s "let hi_moved = hi lt hi0" "let lo_moved = lo gt lo0"
    lappend s "let hi_ns = hi * 1e9" "let dref_ns = dref * 1e9"
    lappend s "echo \"IFFY con $tag \$&hi_ns \$&gen_ok \$&lo_ok \$&hi_moved \$&lo_moved \$&dref_ns\""
    return $s
}

# How long after the last edge's 50% point Q has settled, whatever that
# edge's slew (ns): Q moves once the edge crosses 50%, its own transition set
# by the load. A Q that has not settled by then has pushed out far past the
# criterion, and the run fails as it should.
proc ::iffy::char::seq::settle {load} {
    return [expr {$::iffy::char::window_floor + 0.3 + $::iffy::char::window_per_pf * $load}]
}

# The bracket {lo hi gen} (ns) of constraint KIND at CLK slew SC and the
# constrained pin's slew SP. gen: far past any boundary (the constrained
# edge wholly clear of the clock's); lo, hi: narrower (fewer steps to the
# resolution), wide enough that lo fails and hi passes, which every
# bisection checks, so a bracket that misses the boundary is an error, never
# a clipped value. A pulse width's lo is "wrep", the narrowest pulse the
# edge makes.
proc ::iffy::char::seq::bracket {kind sc sp} {
    set L [lead]; set T [trail]
    switch -glob -- $kind {
        setup_* - recovery {
            return [list [expr {-(0.25 + 0.3 * $sc + 0.1 * $sp)}] [expr {0.25 + 0.2 * $sc + 0.5 * $sp}] \
                         [expr {0.5 + $T * $sp + $L * $sc}]]
        }
        hold_* - removal {
            return [list [expr {-(0.25 + 0.3 * $sc + 0.3 * $sp)}] [expr {0.25 + 0.3 * $sc + 0.3 * $sp}] \
                         [expr {0.5 + $T * $sc + $L * $sp}]]
        }
        mpw_* { set g [expr {[span $sp] + 1.0}]; return [list wrep $g $g] }
    }
    error "no bracket for $kind"
}

# --- the scenarios ---------------------------------------------------------------
# Each returns a scenario (see plan) for the flop's pins CLK D RESET_B and
# Q, times relative to the reference edge at 0, with x anywhere in
# XMIN..XMAX. SC: CLK slew, SP: the constrained pin's slew. Edges that only
# set the flop's state take the grid's fastest slew (the state is static by
# the time the measured edges come, so their slew cannot matter) and sit
# just before the measured ones, so a run spends its time on what it
# measures.
proc ::iffy::char::seq::fast {} { return [lindex $::iffy::char::slews 0] }

proc ::iffy::char::seq::scenario {kind sc sp xmin xmax} {
    variable gap; variable load_pulse
    set L [lead]; set T [trail]; set f [fast]
    set load [nominal_load]
    set scen [dict create tag $kind load $load settle [settle $load] until 0]
    switch -glob -- $kind {
        setup_* {
            # D's one edge x before the clock edge; a first clock pulse
            # loads D's old level before D moves
            set d [string index $kind end]
            set tf [expr {min(-$xmax - $L * $sp, -$L * $sc) - $T * $f - $gap}]
            set t0 [expr {$tf - [span $f] - $load_pulse}]
            dict set scen pins [dict create \
                CLK [list init 0 edges [list [list r $t0 0 $f] [list f $tf 0 $f] [list r 0 0 $sc]]] \
                D [list init [expr {$d eq "f"}] edges [list [list $d 0 -1 $sp]]] \
                RESET_B {init 1 edges {}}]
            dict set scen out [expr {$d eq "r" ? "rise" : "fall"}]
        }
        hold_* {
            # D takes the level to capture well before the clock edge and
            # leaves it x after; Q must still take it
            set d [string index $kind end]
            set o [expr {$d eq "r" ? "f" : "r"}]
            set g [expr {max(0.5 + $T * $f + $L * $sc, -$xmin + $T * $f + $L * $sp + $gap)}]
            set tf [expr {-$g - $L * $f - $T * $f - $gap}]
            set t0 [expr {$tf - [span $f] - $load_pulse}]
            dict set scen pins [dict create \
                CLK [list init 0 edges [list [list r $t0 0 $f] [list f $tf 0 $f] [list r 0 0 $sc]]] \
                D [list init [expr {$d eq "r"}] edges [list [list $o [expr {-$g}] 0 $f] [list $d 0 1 $sp]]] \
                RESET_B {init 1 edges {}}]
            dict set scen out [expr {$o eq "r" ? "rise" : "fall"}]
        }
        recovery {
            # the clear released x before the clock edge, which must load D = 1
            dict set scen pins [dict create \
                CLK [list init 0 edges [list [list r 0 0 $sc]]] \
                D {init 1 edges {}} \
                RESET_B [list init 0 edges [list [list r 0 -1 $sp]]]]
            dict set scen out rise
        }
        removal {
            # the clear released x after the clock edge, which must be ignored
            dict set scen pins [dict create \
                CLK [list init 0 edges [list [list r 0 0 $sc]]] \
                D {init 1 edges {}} \
                RESET_B [list init 0 edges [list [list r 0 1 $sp]]]]
            dict set scen out hold
        }
        mpw_clk_high {
            # a CLK high pulse x wide must load D = 1 (cleared before)
            set tr [expr {-($gap + $T * $f + $L * $sc)}]
            dict set scen pins [dict create \
                CLK [list init 0 edges [list [list r 0 0 $sc] [list f 0 1 $sc]]] \
                D {init 1 edges {}} \
                RESET_B [list init 0 edges [list [list r $tr 0 $f]]]]
            dict set scen out rise
            dict set scen pulse [list r f $sc]
        }
        mpw_clk_low {
            # CLK high (having loaded D = 0), D rises, a low pulse x wide,
            # and the rising edge that ends it must load D = 1
            set td [expr {-$xmax - $L * $sc - $gap - $T * $f}]
            set t0 [expr {$td - $L * $f - $load_pulse - $T * $f}]
            dict set scen pins [dict create \
                CLK [list init 0 edges [list [list r $t0 0 $f] [list f 0 -1 $sc] [list r 0 0 $sc]]] \
                D [list init 0 edges [list [list r $td 0 $f]]] \
                RESET_B {init 1 edges {}}]
            dict set scen out rise
            dict set scen pulse [list f r $sc]
        }
        mpw_reset_low {
            # Q = 1 (loaded by a clock pulse), then a RESET_B low pulse x
            # wide must clear it; reference: RESET_B's fall
            set t1 [expr {-($L * $sp + $T * $f + $gap)}]
            set t0 [expr {$t1 - [span $f] - $load_pulse}]
            dict set scen pins [dict create \
                CLK [list init 0 edges [list [list r $t0 0 $f] [list f $t1 0 $f]]] \
                D {init 1 edges {}} \
                RESET_B [list init 1 edges [list [list f 0 0 $sp] [list r 0 1 $sp]]]]
            dict set scen out fall
            dict set scen pulse [list f r $sp]
        }
        default { error "unknown scenario $kind" }
    }
    return $scen
}

# The constraint tables: {timing_type {pin P constraint scenario ...}}.
# index_1 is CLK's slew (the related pin), index_2 the constrained pin's.
namespace eval ::iffy::char::seq {
    variable tables {
        setup_rising    {pin D       rise_constraint setup_r fall_constraint setup_f}
        hold_rising     {pin D       rise_constraint hold_r  fall_constraint hold_f}
        recovery_rising {pin RESET_B rise_constraint recovery}
        removal_rising  {pin RESET_B rise_constraint removal}
    }
    # minimum pulse widths: {pin {constraint scenario}}; index: the pin's slew
    variable widths {
        CLK     {rise_constraint mpw_clk_high fall_constraint mpw_clk_low}
        RESET_B {fall_constraint mpw_reset_low}
    }
}

# --- the arcs: fixed transients -------------------------------------------------
# A fixed scenario's waveforms and transient (no x), planned. Its step
# never exceeds tstep: these runs integrate charges (energies, pin
# capacitance) and time edges for the tables, which a step the edges alone
# place left 1-2% apart between runs of the same circuit in another order.
proc ::iffy::char::seq::fixed_run {scen vdd} {
    set plan [plan $scen 0 0]
    return [list $plan [apply_lines $scen $plan $vdd 0]]
}

# Clock-to-Q at (SC, LOAD): the clear released, D = 1, a clock edge (Q
# rises), D falls, CLK falls, a second clock edge (Q falls). Each measured
# edge's window holds its whole input edge. Echoes
#   IFFY cq TAG d1 t1 e1 v1 d2 t2 e2 v2
# (delay, transition, supply charge, Q at the window's end, per edge).
proc ::iffy::char::seq::clock_q_lines {sc load vdd tag} {
    variable gap
    set L [lead]; set T [trail]; set f [fast]
    set w [::iffy::char::window $sc $load]
    set td [expr {-$L * $sc + $w + $gap + $L * $f}]
    set tf [expr {$td + $T * $f + $gap + $L * $f}]
    set t2 [expr {$tf + $T * $f + $gap + 0.5 + $L * $sc}]
    set tr [expr {-($L * $sc + $gap + $T * $f)}]
    set scen [dict create tag $tag load $load settle 0 until [expr {$t2 - $L * $sc + $w}] pins [dict create \
        CLK [list init 0 edges [list [list r 0 0 $sc] [list f $tf 0 $f] [list r $t2 0 $sc]]] \
        D [list init 1 edges [list [list f $td 0 $f]]] \
        RESET_B [list init 0 edges [list [list r $tr 0 $f]]]]]
    lassign [fixed_run $scen $vdd] plan s
    set sh [dict get $plan shift]
    set half [format %.6g [expr {$vdd / 2.0}]]
    set lo [format %.6g [expr {0.2 * $vdd}]]; set hi [format %.6g [expr {0.8 * $vdd}]]
    foreach e {1 2} tc [list 0 $t2] dir {rise fall} {
        set a [::iffy::char::si [expr {$sh + $tc - $L * $sc}]]
        set te [::iffy::char::si [expr {$sh + $tc - $L * $sc + $w - 0.001}]]
        lappend s "meas tran d$e trig v(clk) val=$half rise=1 td=$a targ v(q) val=$half $dir=1 td=$a"
        if {$dir eq "rise"} {
            lappend s "meas tran t$e trig v(q) val=$lo rise=1 td=$a targ v(q) val=$hi rise=1 td=$a"
        } else {
            lappend s "meas tran t$e trig v(q) val=$hi fall=1 td=$a targ v(q) val=$lo fall=1 td=$a"
        }
        lappend s "meas tran e$e integ i(vdd) from=$a to=$te"
        lappend s "meas tran v$e find v(q) at=$te"
    }
    lappend s "echo \"IFFY cq $tag \$&d1 \$&t1 \$&e1 \$&v1 \$&d2 \$&t2 \$&e2 \$&v2\"" "destroy all"
    return $s
}

# The clock when Q holds, at slew SC: Q = 0 (D = 0) through a rising and a
# falling clock edge, D rises, a clock edge loads it (not measured), and
# Q = 1 holds through the next falling and rising edge. Echoes
#   IFFY ck TAG er0 ef0 ef1 er1 qr0 qf0 qf1 qr1 qlo qhi
# (supply charge of each held edge, the clock pin's charge up to its 50%,
# Q's highest while low and lowest while high).
proc ::iffy::char::seq::clock_power_lines {sc vdd tag} {
    variable gap
    set L [lead]; set T [trail]; set f [fast]; set load [nominal_load]
    set w [::iffy::char::window $sc $load]
    set step [expr {$w + $gap + $L * $sc}]
    set t1 0; set t2 $step
    set td [expr {$t2 - $L * $sc + $w + $gap + $L * $f}]
    set t3 [expr {$td + $T * $f + $gap + $L * $sc}]
    set t4 [expr {$t3 + $step}]; set t5 [expr {$t4 + $step}]
    set tr [expr {-($L * $sc + $gap + $T * $f)}]
    set scen [dict create tag $tag load $load settle 0 until [expr {$t5 - $L * $sc + $w}] pins [dict create \
        CLK [list init 0 edges [list [list r $t1 0 $sc] [list f $t2 0 $sc] [list r $t3 0 $sc] [list f $t4 0 $sc] [list r $t5 0 $sc]]] \
        D [list init 0 edges [list [list r $td 0 $f]]] \
        RESET_B [list init 0 edges [list [list r $tr 0 $f]]]]]
    lassign [fixed_run $scen $vdd] plan s
    set sh [dict get $plan shift]; set tend [dict get $plan tend]
    foreach k {r0 f0 f1 r1} tc [list $t1 $t2 $t4 $t5] {
        set a [::iffy::char::si [expr {$sh + $tc - $L * $sc}]]
        lappend s "meas tran e$k integ i(vdd) from=$a to=[::iffy::char::si [expr {$sh + $tc - $L * $sc + $w - 0.001}]]"
        lappend s "meas tran q$k integ i(vin_clk) from=$a to=[::iffy::char::si [expr {$sh + $tc}]]"
    }
    lappend s "meas tran qlo max v(q) from=[::iffy::char::si [expr {$sh + $t1}]] to=[::iffy::char::si [expr {$sh + $t3}]]"
    lappend s "meas tran qhi min v(q) from=[::iffy::char::si [expr {$sh + $t4 - $L * $sc}]] to=[::iffy::char::si [expr {$tend - 0.01}]]"
    lappend s "echo \"IFFY ck $tag \$&er0 \$&ef0 \$&ef1 \$&er1 \$&qr0 \$&qf0 \$&qf1 \$&qr1 \$&qlo \$&qhi\"" "destroy all"
    return $s
}

# The clear at (SP, LOAD) with CLK at level CLK: D = 1 loaded by a clock
# pulse (CLK low) or edge (CLK high), RESET_B falls (Q falls) and rises
# again. The clear takes two paths to Q: with CLK low through the slave's
# keeper, with CLK high through the master and the open slave gate, and
# they differ in delay (by a third in this cell), so each CLK level has its
# own arc. Echoes
#   IFFY cl TAG d t e v qf qr vu   (delay, transition, supply charge, Q at
#   the window's end; RESET_B's charge up to its 50% on its fall and rise; Q
#   at the end)
proc ::iffy::char::seq::clear_lines {sp load clk vdd tag} {
    variable gap; variable load_pulse
    set L [lead]; set T [trail]; set f [fast]
    set w [::iffy::char::window $sp $load]
    set t1 [expr {-($L * $sp + $T * $f + $gap)}]
    set t0 [expr {$t1 - [span $f] - $load_pulse}]
    set tu [expr {$w + $gap}]
    set clock [list [list r $t0 0 $f]]
    if {!$clk} { lappend clock [list f $t1 0 $f] }
    set scen [dict create tag $tag load $load settle [settle $load] until 0 pins [dict create \
        CLK [list init 0 edges $clock] \
        D {init 1 edges {}} \
        RESET_B [list init 1 edges [list [list f 0 0 $sp] [list r $tu 0 $sp]]]]]
    lassign [fixed_run $scen $vdd] plan s
    set sh [dict get $plan shift]; set tend [dict get $plan tend]
    set half [format %.6g [expr {$vdd / 2.0}]]
    set lo [format %.6g [expr {0.2 * $vdd}]]; set hi [format %.6g [expr {0.8 * $vdd}]]
    set a [::iffy::char::si [expr {$sh - $L * $sp}]]
    set te [::iffy::char::si [expr {$sh - $L * $sp + $w - 0.001}]]
    lappend s "meas tran d trig v(reset_b) val=$half fall=1 td=$a targ v(q) val=$half fall=1 td=$a"
    lappend s "meas tran t trig v(q) val=$hi fall=1 td=$a targ v(q) val=$lo fall=1 td=$a"
    lappend s "meas tran e integ i(vdd) from=$a to=$te"
    lappend s "meas tran v find v(q) at=$te"
    lappend s "meas tran qf integ i(vin_reset_b) from=$a to=[::iffy::char::si $sh]"
    set au [::iffy::char::si [expr {$sh + $tu - $L * $sp}]]
    lappend s "meas tran qr integ i(vin_reset_b) from=$au to=[::iffy::char::si [expr {$sh + $tu}]]"
    lappend s "meas tran vu find v(q) at=[::iffy::char::si [expr {$tend - 0.01}]]"
    lappend s "echo \"IFFY cl $tag \$&d \$&t \$&e \$&v \$&qf \$&qr \$&vu\"" "destroy all"
    return $s
}

# D's capacitance at the nominal slew while CLK is low (the master open: the
# phase in which D's edge meets its setup time). Echoes IFFY dc TAG qr qf.
proc ::iffy::char::seq::d_cap_lines {vdd tag} {
    variable gap
    set L [lead]; set T [trail]; set sn [nominal_slew]; set load [nominal_load]
    set tf [expr {$T * $sn + $gap + 0.5 + $L * $sn}]
    set scen [dict create tag $tag load $load settle [settle $load] until 0 pins [dict create \
        CLK {init 0 edges {}} \
        D [list init 0 edges [list [list r 0 0 $sn] [list f $tf 0 $sn]]] \
        RESET_B {init 1 edges {}}]]
    lassign [fixed_run $scen $vdd] plan s
    set sh [dict get $plan shift]
    foreach e {r f} tc [list 0 $tf] {
        lappend s "meas tran q$e integ i(vin_d) from=[::iffy::char::si [expr {$sh + $tc - $L * $sn}]] to=[::iffy::char::si [expr {$sh + $tc}]]"
    }
    lappend s "echo \"IFFY dc $tag \$&qr \$&qf\"" "destroy all"
    return $s
}

# Leakage in state STATE {CLK c D d RESET_B r Q q} (RESET_B = 0 forces Q =
# 0): the state is set by the pins themselves (the clear released, Q loaded
# by a clock edge, then CLK and D moved to their levels) and held; the
# supply current is averaged over the last ns of a 5 ns hold (it equals the
# DC operating point's to 6 digits), with a tight current tolerance
# (leakage is pA to nA). Echoes IFFY sl TAG watts q_end.
proc ::iffy::char::seq::leak_lines {state vdd tag} {
    variable gap
    set f [fast]; set step [expr {[span $f] + $gap}]
    set c [dict get $state CLK]; set d [dict get $state D]; set r [dict get $state RESET_B]; set q [dict get $state Q]
    set pins [dict create RESET_B {init 0 edges {}} CLK {init 0 edges {}} D [list init $q edges {}]]
    set t 0.0
    if {$r} {
        dict set pins RESET_B edges [list [list r $t 0 $f]]
        set t [expr {$t + $step}]
        set ck [list [list r $t 0 $f]]
        set t [expr {$t + $step + 0.5}]
        if {!$c} { lappend ck [list f $t 0 $f]; set t [expr {$t + $step}] }
        dict set pins CLK edges $ck
    } elseif {$c} {
        dict set pins CLK edges [list [list r $t 0 $f]]
        set t [expr {$t + $step}]
    }
    if {$d != $q} {
        dict set pins D edges [list [list [expr {$d ? "r" : "f"}] $t 0 $f]]
        set t [expr {$t + $step}]
    }
    set scen [dict create tag $tag load [nominal_load] settle 0 until [expr {$t + 5.0}] pins $pins]
    lassign [fixed_run $scen $vdd] plan runs
    set tend [dict get $plan tend]
    set s [list "option abstol=1e-16" {*}$runs]
    lappend s "meas tran il avg i(vdd) from=[::iffy::char::si [expr {$tend - 1.0}]] to=[::iffy::char::si $tend]"
    lappend s "meas tran qe find v(q) at=[::iffy::char::si [expr {$tend - 0.01}]]"
    lappend s "let pl = -il * $vdd"
    lappend s "echo \"IFFY sl $tag \$&pl \$&qe\"" "destroy all" "option abstol=1e-12"
    return $s
}

# Every state of the flop's pins and Q: Q = 1 needs RESET_B = 1.
proc ::iffy::char::seq::states {} {
    set out {}
    foreach r {0 1} { foreach c {0 1} { foreach d {0 1} { foreach q {0 1} {
        if {!$r && $q} continue
        lappend out [dict create CLK $c D $d RESET_B $r Q $q]
    }}}}
    return $out
}

proc ::iffy::char::seq::state_name {st} {
    return [join [lmap p {CLK D RESET_B Q} {string cat $p = [dict get $st $p]}] ,]
}

# --- the session's lines for one flop -------------------------------------------
proc ::iffy::char::seq::lines {cell vdd} {
    variable con_slews; variable tables; variable widths; variable used
    set slews $::iffy::char::slews; set loads $::iffy::char::loads
    variable options
    set used {}
    set s [list "option $options"]
    set i 0
    foreach sc $slews {
        set j 0
        foreach load $loads {
            lappend s {*}[clock_q_lines $sc $load $vdd [list $cell $i $j]]
            foreach clk {0 1} {
                lappend s {*}[clear_lines $sc $load $clk $vdd [list $cell $clk $i $j]]
            }
            incr j
        }
        lappend s {*}[clock_power_lines $sc $vdd [list $cell $i]]
        incr i
    }
    lappend s {*}[d_cap_lines $vdd [list $cell]]
    dict for {type t} $tables {
        dict for {con kind} [dict remove $t pin] {
            set i 0
            foreach sc $con_slews {
                set j 0
                foreach sp $con_slews {
                    lappend s {*}[bisect_lines $kind $sc $sp $vdd [list $cell $type $con $i $j]]
                    incr j
                }
                incr i
            }
        }
    }
    dict for {pin w} $widths {
        dict for {con kind} $w {
            set i 0
            foreach sp $con_slews {
                lappend s {*}[bisect_lines $kind $sp $sp $vdd [list $cell min_pulse_width/$pin $con $i 0]]
                incr i
            }
        }
    }
    foreach st [states] {
        lappend s {*}[leak_lines $st $vdd [list $cell [state_name $st]]]
    }
    # the waveform bases the runs above use, built first; ngspice's
    # defaults back for whatever follows in the session
    set b {}
    foreach d [dict keys $used] { lappend b {*}[basis_lines $d $vdd] }
    return [concat $b $s [list "option reltol=1e-3 chgtol=1e-14"]]
}

# --- reading the results back -------------------------------------------------
# From the session's IFFY lines, the data the Liberty writer takes for CELL
# (see ::iffy::liberty::write): {kind seq inputs .. leakage .. clock_power ..
# pins {Q {arcs ..}} constraints .. widths .. con_slews ..}
proc ::iffy::char::seq::collect {cell results vdd} {
    variable con_slews; variable tables; variable widths
    set slews $::iffy::char::slews; set loads $::iffy::char::loads
    set N ::iffy::char::number
    set settle [expr {$::iffy::char::settle_frac * $vdd}]
    set cq {}; set cl {}; set ck {}; set con {}; set leak {}; set dcap {}
    foreach r $results {
        if {[lindex $r 1] ne $cell} continue
        switch -- [lindex $r 0] {
            cq  { dict set cq [lindex $r 2] [lindex $r 3] [lrange $r 4 end] }
            cl  { dict set cl [lindex $r 2] [lindex $r 3] [lindex $r 4] [lrange $r 5 end] }
            ck  { dict set ck [lindex $r 2] [lrange $r 3 end] }
            dc  { set dcap [lrange $r 2 end] }
            con { dict set con [lindex $r 2] [lindex $r 3] [lindex $r 4] [lindex $r 5] [lrange $r 6 end] }
            sl  { dict set leak [lindex $r 2] [lrange $r 3 end] }
        }
    }
    # the clock's own energy per edge when Q holds (pJ), per slew
    set ck_rise {}; set ck_fall {}
    for {set i 0} {$i < [llength $slews]} {incr i} {
        if {![dict exists $ck $i]} { error "$cell: no clock-power run at slew index $i" }
        lassign [dict get $ck $i] er0 ef0 ef1 er1 qr0 qf0 qf1 qr1 qlo qhi
        foreach v {er0 ef0 ef1 er1 qr0 qf0 qf1 qr1 qlo qhi} { $N [set $v] "$cell clock power $v at slew $i" }
        if {$qlo > $settle || $qhi < $vdd - $settle} { error "$cell clock power at slew $i: Q did not hold ($qlo, $qhi V)" }
        lappend ck_rise [expr {-($er0 + $er1) / 2.0 * $vdd * 1e12}]
        lappend ck_fall [expr {-($ef0 + $ef1) / 2.0 * $vdd * 1e12}]
        if {$i == [lindex $::iffy::char::nominal 0]} {
            set clk_caps [list [expr {-($qr0 + $qr1) / 2.0 / (0.5 * $vdd) * 1e12}] [expr {($qf0 + $qf1) / 2.0 / (0.5 * $vdd) * 1e12}]]
        }
    }
    # clock-to-Q and the clear (per CLK level), one row per slew
    set t_cq {}; set t_cl {0 {} 1 {}}
    for {set i 0} {$i < [llength $slews]} {incr i} {
        set row {}; set crow {0 {} 1 {}}
        for {set j 0} {$j < [llength $loads]} {incr j} {
            set load [lindex $loads $j]
            set half_cv2 [expr {0.5 * $load * $vdd * $vdd}]
            set where "$cell slew [lindex $slews $i] load $load"
            if {![dict exists $cq $i $j] || ![dict exists $cl 0 $i $j] || ![dict exists $cl 1 $i $j]} { error "$where: no clock-to-Q or clear result" }
            lassign [dict get $cq $i $j] d1 t1 e1 v1 d2 t2 e2 v2
            foreach v {d1 t1 e1 v1 d2 t2 e2 v2} { $N [set $v] "$v of clock-to-Q at $where" }
            if {abs($v1 - $vdd) > $settle || abs($v2) > $settle} { error "$where: Q not settled at a clock-to-Q window's end ($v1, $v2 V)" }
            dict set row cell_rise $j [expr {$d1 * 1e9}]
            dict set row rise_transition $j [expr {$t1 * 1e9}]
            dict set row rise_power $j [expr {-$e1 * $vdd * 1e12 - $half_cv2 - [lindex $ck_rise $i]}]
            dict set row cell_fall $j [expr {$d2 * 1e9}]
            dict set row fall_transition $j [expr {$t2 * 1e9}]
            dict set row fall_power $j [expr {-$e2 * $vdd * 1e12 - $half_cv2 - [lindex $ck_rise $i]}]
            foreach clk {0 1} {
                lassign [dict get $cl $clk $i $j] d t e v qf qr vu
                foreach x {d t e v qf qr vu} { $N [set $x] "$x of the clear (CLK $clk) at $where" }
                if {abs($v) > $settle || abs($vu) > $settle} { error "$where: Q not cleared and held with CLK $clk ($v, $vu V)" }
                dict set crow $clk cell_fall $j [expr {$d * 1e9}]
                dict set crow $clk fall_transition $j [expr {$t * 1e9}]
                dict set crow $clk fall_power $j [expr {-$e * $vdd * 1e12 - $half_cv2}]
                # RESET_B's capacitance with CLK low, as D's
                if {!$clk && $i == [lindex $::iffy::char::nominal 0] && $j == [lindex $::iffy::char::nominal 1]} {
                    set rst_caps [list [expr {-$qr / (0.5 * $vdd) * 1e12}] [expr {$qf / (0.5 * $vdd) * 1e12}]]
                }
            }
        }
        dict for {k v} $row { dict lappend t_cq $k [dict values $v] }
        foreach clk {0 1} {
            dict for {k v} [dict get $crow $clk] {
                set tl [dict get $t_cl $clk]
                dict lappend tl $k [dict values $v]
                dict set t_cl $clk $tl
            }
        }
    }
    # constraints and widths: the passing end of each bisection (ns)
    set ctabs {}
    dict for {type t} $tables {
        set pin [dict get $t pin]
        dict for {c kind} [dict remove $t pin] {
            set rows {}
            for {set i 0} {$i < [llength $con_slews]} {incr i} {
                set row {}
                for {set j 0} {$j < [llength $con_slews]} {incr j} {
                    lappend row [con_value $con $cell $type $c $i $j 0]
                }
                lappend rows $row
            }
            dict set ctabs $pin $type $c $rows
        }
    }
    set wtabs {}
    dict for {pin w} $widths {
        dict for {c kind} $w {
            set row {}
            for {set i 0} {$i < [llength $con_slews]} {incr i} {
                lappend row [con_value $con $cell min_pulse_width/$pin $c $i 0 1]
            }
            dict set wtabs $pin $c $row
        }
    }
    # leakage (W -> nW) in every state, Q where the state says
    set lk {}
    foreach st [states] {
        set name [state_name $st]
        if {![dict exists $leak $name]} { error "$cell: no leakage in state $name" }
        lassign [dict get $leak $name] p qe
        $N $p "$cell leakage in $name"; $N $qe "$cell Q in $name"
        if {abs($qe - [dict get $st Q] * $vdd) > $settle} { error "$cell: state $name did not set Q ($qe V)" }
        dict set lk $name [expr {$p * 1e9}]
    }
    # input capacitances (pF): {rise fall}
    lassign $dcap qr qf
    $N $qr "$cell D charge (rise)"; $N $qf "$cell D charge (fall)"
    set caps [dict create D [list [expr {-$qr / (0.5 * $vdd) * 1e12}] [expr {$qf / (0.5 * $vdd) * 1e12}]] \
                  CLK $clk_caps RESET_B $rst_caps]
    set inputs {}
    foreach p [::iffy::catalog::get $cell inputs] {
        lassign [dict get $caps $p] rc fc
        dict set inputs $p [dict create rise_capacitance $rc fall_capacitance $fc capacitance [expr {($rc + $fc) / 2.0}]]
    }
    return [dict create kind seq inputs $inputs leakage $lk \
        clock_power [dict create rise_power $ck_rise fall_power $ck_fall] \
        pins [dict create Q [dict create arcs [list \
            [dict create related CLK type rising_edge sense non_unate when {} tables $t_cq] \
            [dict create related RESET_B type clear sense positive_unate when !CLK tables [dict get $t_cl 0]] \
            [dict create related RESET_B type clear sense positive_unate when CLK tables [dict get $t_cl 1]]]]] \
        constraints $ctabs widths $wtabs con_slews $con_slews]
}

# One bisection's result (ns) from the parsed IFFY con lines, checked: the
# generous offset passed, and the result lies between an x that passed and
# one that failed (for a pulse, PULSE 1: or the narrowest pulse passed).
proc ::iffy::char::seq::con_value {con cell type c i j {pulse 0}} {
    set where "$cell $type $c at \[$i $j\]"
    if {![dict exists $con $type $c $i $j]} { error "$where: no result" }
    lassign [dict get $con $type $c $i $j] v gen lo_ok hi_moved lo_moved ref
    foreach x {v gen lo_ok hi_moved lo_moved ref} { ::iffy::char::number [set $x] "$x of $where" }
    if {$gen != 1} { error "$where: even the generous offset fails the criterion" }
    if {$pulse && $lo_ok == 1} { return $v }
    if {$hi_moved != 1} { error "$where: no x in the bracket passed (the boundary lies above it: widen the bracket)" }
    if {!$pulse && $lo_moved != 1} { error "$where: no x in the bracket failed (the boundary lies below it: widen the bracket)" }
    return $v
}
