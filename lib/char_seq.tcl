# Sequential characterization: the catalog's flip-flops (kind seq) in the
# same ngspice session per corner as the logic cells (lib/char.tcl), driven
# by the same input edge (the measured inv_2 edge stretched to each slew).
#
# What is measured, per corner:
#   clock-to-Q  Q's rising_edge arc from CLK over CLK slew x Q load: delay,
#               transition, internal energy (supply energy - 1/2 C V^2 - the
#               energy the same clock edge costs when Q holds, which the
#               clock pin's own internal_power carries)
#   clear       Q's fall from RESET_B over RESET_B slew x Q load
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
    # Transient step cap for the flop's runs
    variable tstep 5p
    # Edges of inputs a table does not index take the nominal slew; Q
    # carries the nominal load while constraints are measured.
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
# A scenario: {pins {PIN {init L edges {...}} ...} lo LO hi HI settle S}
# with times relative to the reference edge at 0. Plan it: the shift that
# puts the earliest edge start (over x in lo..hi) at char::t0, the end of the
# run (every edge over and SETTLE ns past the reference edge), and a check
# that no pin's edges overlap anywhere in the bracket (the PWL must rise in
# time). A pulse whose bracket starts at the narrowest pulse the edge makes
# (lo "wrep") is checked at hi only: its lower end comes from the session.
proc ::iffy::char::seq::plan {scen} {
    set lo [dict get $scen lo]; set hi [dict get $scen hi]
    set lo_n [expr {$lo eq "wrep" ? $hi : $lo}]
    set first Inf; set last -Inf
    dict for {p d} [dict get $scen pins] {
        set prev {}
        foreach e [dict get $d edges] {
            lassign $e dir b a s
            foreach x [list $lo_n $hi] {
                set t [expr {$b + $a * $x}]
                set first [expr {min($first, $t - [lead] * $s)}]
                set last [expr {max($last, $t + [trail] * $s)}]
            }
            if {$prev ne {}} {
                lassign $prev pd pb pa ps
                foreach x [list $lo_n $hi] {
                    set room [expr {($b + $a * $x) - ($pb + $pa * $x)}]
                    if {$room < [trail] * $ps + [lead] * $s} {
                        error "[dict get $scen tag]: $p edges $pd and $dir overlap at x = $x ns (room $room)"
                    }
                }
            }
            set prev $e
        }
    }
    set last [expr {max($last, [dict get $scen settle])}]
    if {$first == Inf} { set first 0 }
    set shift [expr {$::iffy::char::t0 - $first}]
    return [list shift $shift tend [expr {$last + $shift + $::iffy::char::t0}]]
}

# --- one run -------------------------------------------------------------------
# Control lines for one transient of scenario SCEN (planned as PLAN) at the
# current x, ending with the const-plot vectors a run leaves: ok (1 when the
# criterion holds at this x) and, from a generous run, dref (Q's 50% crossing
# after the reference edge, s). REF_DEADLINE: the const-plot vector name of
# the deadline (s), or "" on the generous run.
proc ::iffy::char::seq::run_lines {scen plan vdd deadline} {
    set shift [dict get $plan shift]; set tend [dict get $plan tend]
    set s {}
    dict for {p d} [dict get $scen pins] {
        lappend s {*}[wave_lines $p [dict get $d init] [dict get $d edges] $shift $tend $vdd]
    }
    lappend s "alter cl_q = [format %.6gp [dict get $scen load]]"
    lappend s "tran $::iffy::char::seq::tstep [::iffy::char::si $tend]"
    set half [format %.6g [expr {$vdd / 2.0}]]
    set tref [expr {$shift}]
    set tlast [::iffy::char::si [expr {$tend - 0.01}]]
    set out [dict get $scen out]
    lappend s "meas tran vend find v(q) at=$tlast"
    switch -- [lindex $out 0] {
        rise - fall {
            set dir [lindex $out 0]
            if {$deadline eq ""} {
                lappend s "meas tran tq when v(q)=$half $dir=1 td=[::iffy::char::si $tref]"
                lappend s "let dq = tq - [::iffy::char::sec $tref]"
                lappend s "set seq_dref = \"\$&dq\""
            } else {
                lappend s "meas tran vdl find v(q) at=\$seq_deadline"
            }
            set cmp [expr {$dir eq "rise" ? "gt" : "lt"}]
            if {$deadline eq ""} {
                lappend s "let okv = vend $cmp $half"
            } else {
                lappend s "let okv = (vdl $cmp $half) & (vend $cmp $half)"
            }
        }
        hold {
            # Q must stay low: within degrade x VDD of its rail
            set lim [format %.6g [expr {$::iffy::char::seq::degrade * $vdd}]]
            lappend s "meas tran vmx max v(q) from=[::iffy::char::si $tref] to=$tlast"
            lappend s "let okv = (vmx lt $lim) & (vend lt $lim)"
        }
    }
    lappend s "set seq_ok = \"\$&okv\"" "destroy all" "let ok = \$seq_ok"
    if {$deadline eq "" && [lindex $out 0] ne "hold"} {
        lappend s "let dref = \$seq_dref"
    }
    return $s
}

# Control lines that bisect scenario SCEN for its smallest passing x and
# echo  IFFY con TAG result generous_ok lo_ok ref  (ns; ref -1 where Q holds).
# The generous end must pass and (unless the bracket starts at the narrowest
# pulse the edge can make) the other end must fail; the caller checks both.
proc ::iffy::char::seq::bisect_lines {scen vdd} {
    variable resolution; variable degrade
    set plan [plan $scen]
    set tag [dict get $scen tag]
    set lo [dict get $scen lo]; set hi [dict get $scen hi]
    set s {}
    # the generous run: x at hi
    lappend s "let x = [::iffy::char::sec $hi]"
    lappend s {*}[run_lines $scen $plan $vdd ""]
    lappend s "let gen_ok = ok"
    set trans [expr {[lindex [dict get $scen out] 0] ne "hold"}]
    if {$trans} {
        lappend s "let dl = [::iffy::char::sec [dict get $plan shift]] + [expr {1 + $degrade}] * dref"
        lappend s "set seq_deadline = \"\$&dl\""
    } else {
        lappend s "let dref = -1e-9"
    }
    # the low end
    if {$lo eq "wrep"} {
        lassign [dict get $scen wrep] d1 d2 sv
        # the narrowest pulse this edge makes: the first edge's tail after
        # its 50% point plus the second's lead before its own, and a hair
        set k [expr {[llength [::iffy::char::edge_points]] - 1}]
        lappend s "let lo = [::iffy::char::sec $sv] * (edge_$d1\[$k\] - edge_$d2\[0\]) + 1e-15"
    } else {
        lappend s "let lo = [::iffy::char::sec $lo]"
    }
    lappend s "let x = lo"
    lappend s {*}[run_lines $scen $plan $vdd [expr {$trans ? "dl" : ""}]]
    lappend s "let lo_ok = ok" "let hi = [::iffy::char::sec $hi]"
    set width [expr {$hi - ($lo eq "wrep" ? 0 : $lo)}]
    set n [expr {int(ceil(log($width / $resolution) / log(2)))}]
    set loop [list "repeat $n" "let x = (lo + hi) / 2"]
    lappend loop {*}[run_lines $scen $plan $vdd [expr {$trans ? "dl" : ""}]]
    lappend loop "if ok" "let hi = x" "else" "let lo = x" "end" "end"
    if {$lo eq "wrep"} {
        # a pulse that works at the narrowest width its edges make is that wide
        lappend s "if lo_ok" "let hi = lo" "else" {*}$loop "end"
    } else {
        lappend s {*}$loop
    }
    lappend s "let hi_ns = hi * 1e9" "let dref_ns = dref * 1e9"
    lappend s "echo \"IFFY con $tag \$&hi_ns \$&gen_ok \$&lo_ok \$&dref_ns\""
    return $s
}

# --- the scenarios ---------------------------------------------------------------
# Each returns a scenario (see plan) for the flop's pins CLK D RESET_B and Q,
# times relative to the reference edge at 0. SC: CLK slew, SP: the
# constrained pin's slew. L, T: the edge's lead and trail (units of slew).
proc ::iffy::char::seq::scenario {kind sc sp} {
    variable gap
    set L [lead]; set T [trail]
    set sn [nominal_slew]; set load [nominal_load]
    set settle [::iffy::char::window $sc $load]
    set scen [dict create tag $kind load $load settle $settle]
    switch -glob -- $kind {
        setup_* {
            # D's one edge x before the clock; the flop holds D's old level
            # from a first clock edge (T0) before D moves
            set d [string index $kind end]
            set lo [expr {-(0.5 + $L * $sp + $T * $sc)}]
            set hi [expr {0.5 + $T * $sp + $L * $sc}]
            set tf [expr {-$hi - $L * $sp - $T * $sc - $gap}]
            set t0 [expr {$tf - [span $sc] - 1.0}]
            dict set scen pins [dict create \
                CLK [list init 0 edges [list [list r $t0 0 $sc] [list f $tf 0 $sc] [list r 0 0 $sc]]] \
                D [list init [expr {$d eq "f"}] edges [list [list $d 0 -1 $sp]]] \
                RESET_B {init 1 edges {}}]
            dict set scen out [expr {$d eq "r" ? "rise" : "fall"}]
        }
        hold_* {
            # D takes the level to capture generously before the clock and
            # leaves it x after; Q must still take it
            set d [string index $kind end]
            set o [expr {$d eq "r" ? "f" : "r"}]
            set lo [expr {-(0.5 + $T * $sp + $L * $sc)}]
            set hi [expr {0.5 + $T * $sc + $L * $sp}]
            set g [expr {-$lo + [span $sp] + 0.5}]
            set tf [expr {-$g - $L * $sp - $T * $sc - $gap}]
            set t0 [expr {$tf - [span $sc] - 1.0}]
            dict set scen pins [dict create \
                CLK [list init 0 edges [list [list r $t0 0 $sc] [list f $tf 0 $sc] [list r 0 0 $sc]]] \
                D [list init [expr {$d eq "r"}] edges [list [list $o [expr {-$g}] 0 $sp] [list $d 0 1 $sp]]] \
                RESET_B {init 1 edges {}}]
            dict set scen out [expr {$o eq "r" ? "rise" : "fall"}]
        }
        recovery {
            # the clear released x before the clock edge, which must load D = 1
            set lo [expr {-(0.5 + $L * $sp + $T * $sc)}]
            set hi [expr {0.5 + $T * $sp + $L * $sc}]
            dict set scen pins [dict create \
                CLK [list init 0 edges [list [list r 0 0 $sc]]] \
                D {init 1 edges {}} \
                RESET_B [list init 0 edges [list [list r 0 -1 $sp]]]]
            dict set scen out rise
        }
        removal {
            # the clear released x after the clock edge, which must be ignored
            set lo [expr {-(0.5 + $T * $sp + $L * $sc)}]
            set hi [expr {0.5 + $T * $sc + $L * $sp}]
            dict set scen pins [dict create \
                CLK [list init 0 edges [list [list r 0 0 $sc]]] \
                D {init 1 edges {}} \
                RESET_B [list init 0 edges [list [list r 0 1 $sp]]]]
            dict set scen out hold
        }
        mpw_clk_high {
            # a CLK high pulse x wide must load D = 1 (cleared before)
            set lo wrep; set hi [expr {[span $sc] + 1.0}]
            dict set scen wrep [list r f $sc]
            set tr [expr {-(0.5 + $T * $sn + $L * $sc)}]
            dict set scen pins [dict create \
                CLK [list init 0 edges [list [list r 0 0 $sc] [list f 0 1 $sc]]] \
                D {init 1 edges {}} \
                RESET_B [list init 0 edges [list [list r $tr 0 $sn]]]]
            dict set scen out rise
        }
        mpw_clk_low {
            # CLK high (having loaded D = 0), D rises, a low pulse x wide,
            # and the rising edge that ends it must load D = 1
            set lo wrep; set hi [expr {[span $sc] + 1.0}]
            dict set scen wrep [list f r $sc]
            set td [expr {-$hi - $L * $sc - $gap - $T * $sn}]
            set t0 [expr {$td - $L * $sn - 0.5 - $T * $sc}]
            dict set scen pins [dict create \
                CLK [list init 0 edges [list [list r $t0 0 $sc] [list f 0 -1 $sc] [list r 0 0 $sc]]] \
                D [list init 0 edges [list [list r $td 0 $sn]]] \
                RESET_B {init 1 edges {}}]
            dict set scen out rise
        }
        mpw_reset_low {
            # Q = 1 (loaded by a clock edge), then a RESET_B low pulse x wide
            # must clear it; reference: RESET_B's fall
            set lo wrep; set hi [expr {[span $sp] + 1.0}]
            dict set scen wrep [list f r $sp]
            set settle [::iffy::char::window $sp $load]
            dict set scen settle $settle
            set t1 [expr {-($L * $sp + $T * $sn + $gap)}]
            set t0 [expr {$t1 - [span $sn] - 1.0}]
            dict set scen pins [dict create \
                CLK [list init 0 edges [list [list r $t0 0 $sn] [list f $t1 0 $sn]]] \
                D {init 1 edges {}} \
                RESET_B [list init 1 edges [list [list f 0 0 $sp] [list r 0 1 $sp]]]]
            dict set scen out fall
        }
        default { error "unknown scenario $kind" }
    }
    dict set scen lo $lo
    dict set scen hi $hi
    return $scen
}

# The constraint tables: {timing_type {constraint scenario pin index-pin}}.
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
# Clock-to-Q at (SC, LOAD): the clear released, D = 1, a clock edge (Q
# rises), D falls, a second clock edge (Q falls). Echoes
#   IFFY cq TAG d1 t1 e1 d2 t2 e2   (delay, transition, supply charge per edge)
proc ::iffy::char::seq::clock_q_lines {sc load vdd tag} {
    variable gap
    set L [lead]; set T [trail]; set sn [nominal_slew]
    set w [::iffy::char::window $sc $load]
    # edge 1 at 0; D falls after edge 1's window; CLK falls after D; edge 2
    set td [expr {-$L * $sc + $w + $gap + $L * $sn}]
    set tf [expr {$td + $T * $sn + $gap + $L * $sc}]
    set t2 [expr {$tf + [span $sc] + $gap + 0.5}]
    set tr [expr {-($L * $sc + $gap + $T * $sn)}]
    set scen [dict create tag $tag load $load settle [expr {$t2 + $w}] lo 0 hi 0 pins [dict create \
        CLK [list init 0 edges [list [list r 0 0 $sc] [list f $tf 0 $sc] [list r $t2 0 $sc]]] \
        D [list init 1 edges [list [list f $td 0 $sn]]] \
        RESET_B [list init 0 edges [list [list r $tr 0 $sn]]]]]
    set plan [plan $scen]
    set sh [dict get $plan shift]; set tend [dict get $plan tend]
    set s {}
    dict for {p d} [dict get $scen pins] {
        lappend s {*}[wave_lines $p [dict get $d init] [dict get $d edges] $sh $tend $vdd]
    }
    lappend s "alter cl_q = [format %.6gp $load]" "tran $::iffy::char::seq::tstep [::iffy::char::si $tend]"
    set half [format %.6g [expr {$vdd / 2.0}]]
    set lo [format %.6g [expr {0.2 * $vdd}]]; set hi [format %.6g [expr {0.8 * $vdd}]]
    foreach e {1 2} tc [list 0 $t2] dir {rise fall} {
        set td0 [::iffy::char::si [expr {$sh + $tc - $L * $sc}]]
        set te [::iffy::char::si [expr {$sh + $tc - $L * $sc + $w}]]
        lappend s "meas tran d$e trig v(clk) val=$half rise=1 td=$td0 targ v(q) val=$half $dir=1 td=$td0"
        if {$dir eq "rise"} {
            lappend s "meas tran t$e trig v(q) val=$lo rise=1 td=$td0 targ v(q) val=$hi rise=1 td=$td0"
        } else {
            lappend s "meas tran t$e trig v(q) val=$hi fall=1 td=$td0 targ v(q) val=$lo fall=1 td=$td0"
        }
        lappend s "meas tran e$e integ i(vdd) from=$td0 to=$te"
        lappend s "meas tran v$e find v(q) at=$te"
    }
    lappend s "echo \"IFFY cq $tag \$&d1 \$&t1 \$&e1 \$&v1 \$&d2 \$&t2 \$&e2 \$&v2\"" "destroy all"
    return $s
}

# The clock when Q holds, at slew SC: Q = 0 (D = 0) through a rising and a
# falling clock edge, D rises, a clock edge loads it (not measured), and
# Q = 1 holds through the next falling and rising edge. Echoes
#   IFFY ck TAG er0 ef0 ef1 er1 qr0 qf0 qf1 qr1
# (supply charge of each held edge; the clock pin's charge up to its 50%).
proc ::iffy::char::seq::clock_power_lines {sc vdd tag} {
    variable gap
    set L [lead]; set T [trail]; set sn [nominal_slew]; set load [nominal_load]
    set w [::iffy::char::window $sc $load]
    set step [expr {$w + $gap + $L * $sc}]     ;# one clock edge to the next
    set t1 0; set t2 $step
    set td [expr {$t2 - $L * $sc + $w + $gap + $L * $sn}]
    set t3 [expr {$td + $T * $sn + $gap + $L * $sc + 0.5}]
    set t4 [expr {$t3 + $step}]; set t5 [expr {$t4 + $step}]
    set tr [expr {-($L * $sc + $gap + $T * $sn)}]
    set scen [dict create tag $tag load $load settle [expr {$t5 + $w}] lo 0 hi 0 pins [dict create \
        CLK [list init 0 edges [list [list r $t1 0 $sc] [list f $t2 0 $sc] [list r $t3 0 $sc] [list f $t4 0 $sc] [list r $t5 0 $sc]]] \
        D [list init 0 edges [list [list r $td 0 $sn]]] \
        RESET_B [list init 0 edges [list [list r $tr 0 $sn]]]]]
    set plan [plan $scen]
    set sh [dict get $plan shift]; set tend [dict get $plan tend]
    set s {}
    dict for {p d} [dict get $scen pins] {
        lappend s {*}[wave_lines $p [dict get $d init] [dict get $d edges] $sh $tend $vdd]
    }
    lappend s "alter cl_q = [format %.6gp $load]" "tran $::iffy::char::seq::tstep [::iffy::char::si $tend]"
    set names {}
    foreach tag2 {r0 f0 f1 r1} tc [list $t1 $t2 $t4 $t5] {
        set a [::iffy::char::si [expr {$sh + $tc - $L * $sc}]]
        lappend s "meas tran e$tag2 integ i(vdd) from=$a to=[::iffy::char::si [expr {$sh + $tc - $L * $sc + $w}]]"
        lappend s "meas tran q$tag2 integ i(vin_clk) from=$a to=[::iffy::char::si [expr {$sh + $tc}]]"
    }
    # Q must have held: low through the first pair, high through the second
    lappend s "meas tran qlo max v(q) from=[::iffy::char::si [expr {$sh + $t1}]] to=[::iffy::char::si [expr {$sh + $t3}]]"
    lappend s "meas tran qhi min v(q) from=[::iffy::char::si [expr {$sh + $t4 - $L * $sc}]] to=[::iffy::char::si [expr {$tend - 0.01}]]"
    lappend s "echo \"IFFY ck $tag \$&er0 \$&ef0 \$&ef1 \$&er1 \$&qr0 \$&qf0 \$&qf1 \$&qr1 \$&qlo \$&qhi\"" "destroy all"
    return $s
}

# The clear at (SP, LOAD): D = 1 loaded by a clock edge, RESET_B falls (Q
# falls) and rises again. Echoes
#   IFFY cl TAG d t e v qf qr   (delay, transition, supply charge, Q at the
#   window's end; RESET_B's charge up to its 50% on its fall and rise)
proc ::iffy::char::seq::clear_lines {sp load vdd tag} {
    variable gap
    set L [lead]; set T [trail]; set sn [nominal_slew]
    set w [::iffy::char::window $sp $load]
    set t1 [expr {-($L * $sp + $T * $sn + $gap)}]
    set t0 [expr {$t1 - [span $sn] - 1.0}]
    set tu [expr {-$L * $sp + $w + $gap + $L * $sp}]
    set scen [dict create tag $tag load $load settle [expr {$tu + [::iffy::char::window $sp $load]}] lo 0 hi 0 pins [dict create \
        CLK [list init 0 edges [list [list r $t0 0 $sn] [list f $t1 0 $sn]]] \
        D {init 1 edges {}} \
        RESET_B [list init 1 edges [list [list f 0 0 $sp] [list r $tu 0 $sp]]]]]
    set plan [plan $scen]
    set sh [dict get $plan shift]; set tend [dict get $plan tend]
    set s {}
    dict for {p d} [dict get $scen pins] {
        lappend s {*}[wave_lines $p [dict get $d init] [dict get $d edges] $sh $tend $vdd]
    }
    lappend s "alter cl_q = [format %.6gp $load]" "tran $::iffy::char::seq::tstep [::iffy::char::si $tend]"
    set half [format %.6g [expr {$vdd / 2.0}]]
    set lo [format %.6g [expr {0.2 * $vdd}]]; set hi [format %.6g [expr {0.8 * $vdd}]]
    set a [::iffy::char::si [expr {$sh - $L * $sp}]]
    set te [::iffy::char::si [expr {$sh - $L * $sp + $w}]]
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
    set w [::iffy::char::window $sn $load]
    set tf [expr {$w + $gap + $L * $sn}]
    set scen [dict create tag $tag load $load settle [expr {$tf + $w}] lo 0 hi 0 pins [dict create \
        CLK {init 0 edges {}} \
        D [list init 0 edges [list [list r 0 0 $sn] [list f $tf 0 $sn]]] \
        RESET_B {init 1 edges {}}]]
    set plan [plan $scen]
    set sh [dict get $plan shift]; set tend [dict get $plan tend]
    set s {}
    dict for {p d} [dict get $scen pins] {
        lappend s {*}[wave_lines $p [dict get $d init] [dict get $d edges] $sh $tend $vdd]
    }
    lappend s "alter cl_q = [format %.6gp $load]" "tran $::iffy::char::seq::tstep [::iffy::char::si $tend]"
    foreach e {r f} tc [list 0 $tf] {
        lappend s "meas tran q$e integ i(vin_d) from=[::iffy::char::si [expr {$sh + $tc - $L * $sn}]] to=[::iffy::char::si [expr {$sh + $tc}]]"
    }
    lappend s "echo \"IFFY dc $tag \$&qr \$&qf\"" "destroy all"
    return $s
}

# Leakage in state STATE {CLK c D d RESET_B r Q q} (RESET_B = 0 forces Q =
# 0): the state is set by the pins themselves (the clear released, Q loaded
# by a clock edge, then CLK and D moved to their levels) and held; the
# supply current is averaged over the last ns of a 5 ns hold, with a tight
# current tolerance (leakage is pA). Echoes IFFY sl TAG watts q_end.
proc ::iffy::char::seq::leak_lines {state vdd tag} {
    variable gap
    set L [lead]; set T [trail]; set sn [nominal_slew]
    set c [dict get $state CLK]; set d [dict get $state D]; set r [dict get $state RESET_B]; set q [dict get $state Q]
    set pins [dict create RESET_B {init 0 edges {}} CLK {init 0 edges {}} D [list init $q edges {}]]
    set t [expr {$L * $sn}]
    if {$r} {
        dict set pins RESET_B edges [list [list r $t 0 $sn]]
        set t [expr {$t + [span $sn] + $gap}]
        dict set pins CLK edges [list [list r $t 0 $sn]]
        set t [expr {$t + [span $sn] + 0.5}]
        if {!$c} {
            dict set pins CLK edges [list [list r [expr {$t - [span $sn] - 0.5}] 0 $sn] [list f $t 0 $sn]]
            set t [expr {$t + [span $sn] + $gap}]
        }
    } elseif {$c} {
        dict set pins CLK edges [list [list r $t 0 $sn]]
        set t [expr {$t + [span $sn] + $gap}]
    }
    if {$d != $q} {
        dict set pins D edges [list [list [expr {$d ? "r" : "f"}] $t 0 $sn]]
        set t [expr {$t + [span $sn] + $gap}]
    }
    set scen [dict create tag $tag load [nominal_load] settle [expr {$t + 5.0}] lo 0 hi 0 pins $pins]
    set plan [plan $scen]
    set sh [dict get $plan shift]; set tend [dict get $plan tend]
    set s [list "option abstol=1e-16"]
    dict for {p pd} $pins {
        lappend s {*}[wave_lines $p [dict get $pd init] [dict get $pd edges] $sh $tend $vdd]
    }
    lappend s "alter cl_q = [format %.6gp [nominal_load]]" "tran $::iffy::char::seq::tstep [::iffy::char::si $tend]"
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
    set used {}
    set s {}
    set i 0
    foreach sc $slews {
        set j 0
        foreach load $loads {
            lappend s {*}[clock_q_lines $sc $load $vdd [list $cell $i $j]]
            lappend s {*}[clear_lines $sc $load $vdd [list $cell $i $j]]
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
                    set scen [scenario $kind $sc $sp]
                    dict set scen tag [list $cell $type $con $i $j]
                    lappend s {*}[bisect_lines $scen $vdd]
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
                set scen [scenario $kind $sp $sp]
                dict set scen tag [list $cell min_pulse_width/$pin $con $i 0]
                lappend s {*}[bisect_lines $scen $vdd]
                incr i
            }
        }
    }
    foreach st [states] {
        lappend s {*}[leak_lines $st $vdd [list $cell [state_name $st]]]
    }
    # the waveform bases the runs above use, built first
    set b {}
    foreach d [dict keys $used] { lappend b {*}[basis_lines $d $vdd] }
    return [concat $b $s]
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
            cl  { dict set cl [lindex $r 2] [lindex $r 3] [lrange $r 4 end] }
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
    # clock-to-Q and the clear, one row per slew
    set t_cq {}; set t_cl {}
    for {set i 0} {$i < [llength $slews]} {incr i} {
        set row {}; set crow {}
        for {set j 0} {$j < [llength $loads]} {incr j} {
            set load [lindex $loads $j]
            set half_cv2 [expr {0.5 * $load * $vdd * $vdd}]
            set where "$cell slew [lindex $slews $i] load $load"
            if {![dict exists $cq $i $j] || ![dict exists $cl $i $j]} { error "$where: no clock-to-Q or clear result" }
            lassign [dict get $cq $i $j] d1 t1 e1 v1 d2 t2 e2 v2
            foreach v {d1 t1 e1 v1 d2 t2 e2 v2} { $N [set $v] "$v of clock-to-Q at $where" }
            if {abs($v1 - $vdd) > $settle || abs($v2) > $settle} { error "$where: Q not settled at a clock-to-Q window's end ($v1, $v2 V)" }
            dict set row cell_rise $j [expr {$d1 * 1e9}]
            dict set row rise_transition $j [expr {$t1 * 1e9}]
            dict set row rise_power $j [expr {-$e1 * $vdd * 1e12 - $half_cv2 - [lindex $ck_rise $i]}]
            dict set row cell_fall $j [expr {$d2 * 1e9}]
            dict set row fall_transition $j [expr {$t2 * 1e9}]
            dict set row fall_power $j [expr {-$e2 * $vdd * 1e12 - $half_cv2 - [lindex $ck_rise $i]}]
            lassign [dict get $cl $i $j] d t e v qf qr vu
            foreach x {d t e v qf qr vu} { $N [set $x] "$x of the clear at $where" }
            if {abs($v) > $settle || abs($vu) > $settle} { error "$where: Q not cleared and held ($v, $vu V)" }
            dict set crow cell_fall $j [expr {$d * 1e9}]
            dict set crow fall_transition $j [expr {$t * 1e9}]
            dict set crow fall_power $j [expr {-$e * $vdd * 1e12 - $half_cv2}]
            if {$i == [lindex $::iffy::char::nominal 0] && $j == [lindex $::iffy::char::nominal 1]} {
                set rst_caps [list [expr {-$qr / (0.5 * $vdd) * 1e12}] [expr {$qf / (0.5 * $vdd) * 1e12}]]
            }
        }
        dict for {k v} $row { dict lappend t_cq $k [dict values $v] }
        dict for {k v} $crow { dict lappend t_cl $k [dict values $v] }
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
        pins [dict create Q [dict create arcs [dict create \
            CLK [dict create type rising_edge sense non_unate tables $t_cq] \
            RESET_B [dict create type clear sense positive_unate tables $t_cl]]]] \
        constraints $ctabs widths $wtabs con_slews $con_slews]
}

# One bisection's result (ns) from the parsed IFFY con lines, its two ends
# checked: the generous end passed, and the other end failed (unless it is
# the narrowest pulse the edge makes, PULSE 1, which may pass).
proc ::iffy::char::seq::con_value {con cell type c i j {pulse 0}} {
    set where "$cell $type $c at \[$i $j\]"
    if {![dict exists $con $type $c $i $j]} { error "$where: no result" }
    lassign [dict get $con $type $c $i $j] v gen lo ref
    foreach x {v gen lo ref} { ::iffy::char::number [set $x] "$x of $where" }
    if {$gen != 1} { error "$where: the generous end of the bracket fails the criterion" }
    if {!$pulse && $lo != 0} { error "$where: the other end of the bracket passes too (widen the bracket)" }
    return $v
}
