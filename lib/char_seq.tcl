# Sequential characterization: the catalog's flip-flops (kind seq) in the
# same ngspice session per corner as the logic cells (lib/char.tcl), every
# input edge the shape our inv_2 makes at its slew (shape_lines).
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
    # pulse-width tables' slews: points of the main grid from its first to
    # its last, about 4x apart. A constraint bends hard with the slews at
    # their fast end (setup of D rising at tt: 8 ps at 0.01 ns, 131 ps with
    # D at 0.3 ns), so the kit's 3 x 3 over 0.01/0.3/1.5 read 9-15 ps
    # (up to 43%) off at 0.15 ns on the bench; every point here is what the
    # bench re-derives to 5% or 2 ps between the indices too.
    variable con_slews {0.01 0.04 0.15 0.55 1.5}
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
    # reads. The tables' own runs (fixed_run) take table_tmax as their
    # maximum: against 5 ps, 10 ps moved delays by 0.02%, transitions by
    # 0.9% and energies by 0.3 fJ at most.
    variable tstep 5p
    variable tmax 50p
    variable table_tmax 10p
    variable options {reltol=3e-4 chgtol=1e-18}
    # (Q carries the nominal load while constraints are measured.)
    # The flop's input edges: at each slew of the grid, the shape our inv_2
    # makes at that slew (see shape_lines). Delays hardly see an edge's
    # shape; constraints do: setup of D rising at 0.15 ns read 24 ps on the
    # logic cells' edge (the unloaded stage's, stretched), 11 ps on a linear
    # ramp, 21.7 ps on the edge of a stage loaded to about that slew, and
    # 21.9 ps on the bench (a gate's edge through an ideal buffer). The
    # loads (pF) of two runs that fit each edge's slew against its load,
    # linearly.
    variable shape_fit {0.005 0.05}
}

proc ::iffy::char::seq::nominal_slew {} { return [lindex [::iffy::char::nominal_point] 0] }
proc ::iffy::char::seq::nominal_load {} { return [lindex [::iffy::char::nominal_point] 1] }
proc ::iffy::char::seq::lead {} { return [lindex $::iffy::char::edge_span 0] }
proc ::iffy::char::seq::trail {} { return [lindex $::iffy::char::edge_span 1] }
proc ::iffy::char::seq::span {s} { return [expr {([lead] + [trail]) * $s}] }

# --- waveforms ---------------------------------------------------------------
# An input's waveform is a list of edges {dir b a slew}: dir r or f, its 50%
# point at b + a*x ns (x: the offset under bisection, 0 where none), slew in
# ns. Each direction sequence has a basis in the const plot, built once per
# session from the measured edge shapes (shape_lines: shape_r_K, shape_f_K):
#   wb_<dirs>_v   the values (and 0 at the time slots)
#   wb_<dirs>_e<i> 1 at edge i's time slots;  wb_<dirs>_h<i> its normalized times
#   wb_<dirs>_z   1 at the last time slot (the end of the run)
# so a waveform is  _v + sum_i (T_i * _e<i> + S_i * _h<i>) + tend * _z.
proc ::iffy::char::seq::basis_lines {key vdd} {
    lassign $key dirs shapes
    set lev [::iffy::char::edge_points]
    set m [llength $lev]
    set n [string length $dirs]
    set N [expr {2 * (2 + $n * $m)}]
    set b [basis_name $dirs $shapes]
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
                      "let ${b}_h[expr {$i + 1}]\[$ts\] = shape_${d}_[lindex $shapes $i]\[$k\]" \
                      "let ${b}_v\[[expr {$ts + 1}]\] = [format %.9g $v]"
        }
        set level [expr {1 - $level}]
    }
    lappend s "let ${b}_z\[[expr {$N - 2}]\] = 1" "let ${b}_v\[[expr {$N - 1}]\] = [expr {$level * $vdd}]"
    return $s
}

proc ::iffy::char::seq::dirs {edges} { return [join [lmap e $edges {lindex $e 0}] ""] }

# The shape each edge takes: the index of its slew on the grid (see
# shape_lines), and the basis named by directions and shapes
proc ::iffy::char::seq::shapes {edges} {
    return [lmap e $edges {shape_index [lindex $e 3]}]
}
proc ::iffy::char::seq::shape_index {slew} {
    set k 0
    foreach s $::iffy::char::slews {
        if {abs($s - $slew) < 1e-9} { return $k }
        incr k
    }
    error "slew $slew ns is not on the grid: no edge shape for it"
}
proc ::iffy::char::seq::basis_name {dirs shapes} { return wb_${dirs}_[join $shapes _] }

# A time b + a*x (ns, shifted by SHIFT) as a control-language expression in
# seconds; x is the const-plot vector x (seconds).
proc ::iffy::char::seq::texpr {b a shift} {
    set t [::iffy::char::sec [expr {$b + $shift}]]
    if {$a == 0} { return $t }
    return "($t + ($a) * x)"
}

# Control lines giving input PIN the waveform EDGES (or the level INIT when
# it has none), the run ending at TEND ns.
proc ::iffy::char::seq::wave_lines {pin init edges shift tend vdd {source vin}} {
    set pl [string tolower $pin]
    if {![llength $edges]} {
        return [list "let pw_in = pw_k + [expr {$init ? $vdd : 0}] * pw_m" "alter @${source}_$pl\[pwl\] = pw_in"]
    }
    set b [basis_name [dirs $edges] [shapes $edges]]
    if {$init != ([string index [dirs $edges] 0] eq "f")} { error "$pin starts at $init but its first edge is [lindex $edges 0 0]" }
    variable used
    dict set used [list [dirs $edges] [shapes $edges]] 1
    set e "${b}_v"
    set i 1
    foreach edge $edges {
        lassign $edge d tb a s
        append e " + [texpr $tb $a $shift] * ${b}_e$i + [::iffy::char::sec $s] * ${b}_h$i"
        incr i
    }
    append e " + [::iffy::char::sec $tend] * ${b}_z"
    return [list "let pw_in = $e" "alter @${source}_$pl\[pwl\] = pw_in"]
}

# --- the circuit ----------------------------------------------------------------
# The flop's circuit file: as a logic cell's (char::circuit), but each input
# is driven through
#     v(PIN) = max(min(v(PIN_a), v(PIN_h)), v(PIN_l))
# by a behavioural source and a 0 V ammeter (vam_PIN: the pin's current),
# from three PWL sources: vin_PIN (the waveform), vh_PIN (high, or a falling
# edge) and vl_PIN (low, or a rising edge). A pulse narrower than its own
# two edges then is what a gate makes of it, a runt whose edges are the
# measured edge's: a high pulse x wide is a rising edge on vin and a falling
# edge x later on vh (their minimum), a low pulse a falling edge on vin and
# a rising one on vl (their maximum). Every run sets all three.
proc ::iffy::char::seq::circuit {dir cell netlist models vdd temp} {
    set full [::iffy::catalog::full $cell]
    set pins [::iffy::lvs::subckt_pins $netlist $full]
    set conn [::iffy::char::connect $pins]
    set s "* $full at $vdd V, $temp C: inputs through min/max drives (lib/char_seq.tcl)\n"
    append s ".include $models\n.include $netlist\n.temp $temp\n.options nomod\nvdd vpwr 0 $vdd\n"
    foreach p [::iffy::catalog::get $cell inputs] {
        if {[lsearch -exact $pins $p] < 0} { error "$full extraction has no pin $p: $pins" }
        set n [string tolower $p]
        append s "vin_$n ${n}_a 0 pwl(0 0 1n 0 2n 0)\n"
        append s "vh_$n ${n}_h 0 pwl(0 $vdd 1n $vdd 2n $vdd)\n"
        append s "vl_$n ${n}_l 0 pwl(0 0 1n 0 2n 0)\n"
        append s "bdrv_$n ${n}_drv 0 v = max(min(v(${n}_a), v(${n}_h)), v(${n}_l))\n"
        append s "vam_$n ${n}_drv $n 0\n"
    }
    return [::iffy::char::circuit_file $dir $cell $pins $conn $s]
}

# --- the input edges' shapes --------------------------------------------------------
# The chain the logic cells' edge comes from (char::edge_circuit), its
# edge stage loaded by the capacitor cedge, and a pulse long enough for the
# slowest edge: the stage's edge at each slew of the grid is the shape a
# gate makes at that slew.
proc ::iffy::char::seq::shape_circuit {dir dnet models vdd temp} {
    # the input up for 11.9 ns: the stage rises from 12 ns on, time enough
    # for its slowest edge to fall first
    return [::iffy::char::edge_circuit $dir $dnet $models $vdd $temp 0.001 edge_shapes 11.9]
}

# Control lines that leave, for every slew index k of the grid and each
# direction d, the const-plot vector shape_d_k: the edge stage's edge with
# the load that gives it (about) slew k, normalized as the logic cells' edge
# is (time 0 at 50%, one unit = its own 20-80% time). Two runs fit each
# direction's slew against the load (linear); one run per slew and direction
# then takes the shape at the fitted load (none below the unloaded stage's
# own slew: the fastest shapes are that stage's, stretched). Echoes
# IFFY shape_k rise|fall t... (the normalized times) for char::edge_check.
proc ::iffy::char::seq::shape_lines {vdd} {
    variable shape_fit
    set lev [::iffy::char::edge_points]
    set m [llength $lev]
    set node e$::iffy::char::edge_stage
    set lo [format %.6g [expr {0.2 * $vdd}]]; set hi [format %.6g [expr {0.8 * $vdd}]]
    set tran "tran 1p 24n 0 5p"
    set s [list "option reltol=3e-4 chgtol=1e-18"]
    # the fit: slew (s) = s0 + k x load (F), per direction
    foreach c $shape_fit j {1 2} {
        lappend s "alter cedge = [format %.6gp $c]" $tran
        # (the edge stage falls after the input's rise, rises after its fall)
        lappend s "meas tran sr$j trig v($node) val=$lo rise=1 td=11n targ v($node) val=$hi rise=1 td=11n"
        lappend s "meas tran sf$j trig v($node) val=$hi fall=1 targ v($node) val=$lo fall=1"
        lappend s "set shp_r$j = \"\$&sr$j\"" "set shp_f$j = \"\$&sf$j\"" "destroy all"
    }
    lassign $shape_fit c1 c2
    foreach d {r f} {
        lappend s "let fit_k$d = (\$shp_${d}2 - \$shp_${d}1) / [format %.6g [expr {($c2 - $c1) * 1e-12}]]"
        lappend s "let fit_s$d = \$shp_${d}1 - fit_k$d * [format %.6g [expr {$c1 * 1e-12}]]"
    }
    set i20 [lsearch -exact $lev 0.2]; set i50 [lsearch -exact $lev 0.5]; set i80 [lsearch -exact $lev 0.8]
    set a [expr {[lindex $lev 1] / ([lindex $lev 2] - [lindex $lev 1])}]
    set b [expr {(1 - [lindex $lev end-1]) / ([lindex $lev end-1] - [lindex $lev end-2])}]
    set e [expr {$m - 1}]
    set k 0
    foreach slew $::iffy::char::slews {
        foreach d {r f} dir {rise fall} {
            lappend s "let cfit = ([::iffy::char::sec $slew] - fit_s$d) / fit_k$d" "let cfit = cfit * (cfit gt 0) + 1e-18"
            lappend s "alter cedge = \$&cfit" $tran
            for {set q 1} {$q < $m - 1} {incr q} {
                set l [lindex $lev $q]
                set v [expr {$d eq "r" ? $l * $vdd : (1 - $l) * $vdd}]
                set td [expr {$d eq "r" ? "td=11n" : ""}]
                lappend s "meas tran p$q when v($node)=[format %.6g $v] $dir=1 $td" "set shp_$q = \"\$&p$q\""
            }
            lappend s "destroy all" "let shape_${d}_$k = vector($m) * 0"
            for {set q 1} {$q < $m - 1} {incr q} { lappend s "let shape_${d}_$k\[$q\] = \$shp_$q" }
            set v shape_${d}_$k
            lappend s "let $v\[0\] = $v\[1\] - [format %.9g $a] * ($v\[2\] - $v\[1\])" \
                      "let $v\[$e\] = $v\[[expr {$e - 1}]\] + [format %.9g $b] * ($v\[[expr {$e - 1}]\] - $v\[[expr {$e - 2}]\])" \
                      "let $v = ($v - $v\[$i50\]) / ($v\[$i80\] - $v\[$i20\])" \
                      "echo IFFY shape_$k $dir \$&$v"
        }
        incr k
    }
    lappend s "option reltol=1e-3 chgtol=1e-14"
    return $s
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
# time). A pin's waveform is its edges, and (see circuit) its high and low
# sources' edges, each checked on its own.
proc ::iffy::char::seq::plan {scen xmin xmax} {
    set first Inf; set last -Inf; set mid -Inf
    set waves {}
    dict for {p d} [dict get $scen pins] {
        foreach k {edges high low} { if {[dict exists $d $k]} { lappend waves $p [dict get $d $k] } }
    }
    foreach {p edges} $waves {
        set prev {}
        foreach e $edges {
            lassign $e dir b a s
            foreach x [list $xmin $xmax] {
                set t [expr {$b + $a * $x}]
                set first [expr {min($first, $t - [lead] * $s)}]
                set last [expr {max($last, $t + [trail] * $s)}]
                set mid [expr {max($mid, $t)}]
            }
            if {$prev ne {}} {
                lassign $prev pd pb pa ps
                foreach x [list $xmin $xmax] {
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
proc ::iffy::char::seq::apply_lines {scen plan vdd {max {}}} {
    variable tstep; variable tmax
    if {$max eq ""} { set max $tmax }
    set s {}
    set sh [dict get $plan shift]; set pe [dict get $plan pwl_end]
    dict for {p d} [dict get $scen pins] {
        lappend s {*}[wave_lines $p [dict get $d init] [dict get $d edges] $sh $pe $vdd]
        # the high and low sources: flat at the rails unless a pulse uses them
        set h [expr {[dict exists $d high] ? [dict get $d high] : {}}]
        set l [expr {[dict exists $d low] ? [dict get $d low] : {}}]
        lappend s {*}[wave_lines $p 1 $h $sh $pe $vdd vh] {*}[wave_lines $p 0 $l $sh $pe $vdd vl]
    }
    lappend s "alter cl_q = [format %.6gp [dict get $scen load]]"
    lappend s "tran $tstep [::iffy::char::si [dict get $plan tend]] 0 $max"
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
#   IFFY con TAG result generous_ok hi_moved lo_moved ref
# (ns; ref -1 where Q holds). The generous run (x far past any boundary)
# gives the reference crossing. The bracket's ends are not run: a result is
# sound when the bisection moved both ends, so it lies between an x that
# passed and one that failed (an end that never moved means the bracket
# missed the boundary: the caller's error). The step count comes from the
# bracket and the resolution.
proc ::iffy::char::seq::bisect_lines {kind sc sp vdd tag} {
    variable resolution
    lassign [bracket $kind $sc $sp] lo hi gen
    set g [scenario $kind $sc $sp $gen $gen]
    set b [scenario $kind $sc $sp $lo $hi]
    set gplan [plan $g $gen $gen]
    set bplan [plan $b $lo $hi]
    set s {}
    lappend s "let x = [::iffy::char::sec $gen]"
    lappend s {*}[run_lines $g $gplan $vdd 1]
    lappend s "let gen_ok = ok" "let hi = [::iffy::char::sec $hi]" "let hi0 = hi"
    lappend s "let lo = [::iffy::char::sec $lo]" "let lo0 = lo"
    set n [expr {int(ceil(log(($hi - $lo) / $resolution) / log(2)))}]
    lappend s "repeat $n" "let x = (lo + hi) / 2"
    lappend s {*}[run_lines $b $bplan $vdd 0]
    lappend s "if ok" "let hi = x" "else" "let lo = x" "end" "end"
    lappend s "let hi_moved = hi lt hi0" "let lo_moved = lo gt lo0"
    lappend s "let hi_ns = hi * 1e9" "let dref_ns = dref * 1e9"
    lappend s "echo \"IFFY con $tag \$&hi_ns \$&gen_ok \$&hi_moved \$&lo_moved \$&dref_ns\""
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
# a clipped value.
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
        mpw_* {
            # a runt 1 ps wide loads nothing; a pulse whose edges are whole
            # (generous) loads at once
            set g [expr {[span $sp] + 1.0}]
            return [list $::iffy::char::seq::resolution [expr {0.6 + 0.8 * $sp}] $g]
        }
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
                CLK [list init 0 edges [list [list r 0 0 $sc]] high [list [list f 0 1 $sc]]] \
                D {init 1 edges {}} \
                RESET_B [list init 0 edges [list [list r $tr 0 $f]]]]
            dict set scen out rise
        }
        mpw_clk_low {
            # CLK high (having loaded D = 0), D rises, a low pulse x wide,
            # and the rising edge that ends it must load D = 1
            set td [expr {-$xmax - $L * $sc - $gap - $T * $f}]
            set t0 [expr {$td - $L * $f - $load_pulse - $T * $f}]
            dict set scen pins [dict create \
                CLK [list init 0 edges [list [list r $t0 0 $f] [list f 0 -1 $sc]] low [list [list r 0 0 $sc]]] \
                D [list init 0 edges [list [list r $td 0 $f]]] \
                RESET_B {init 1 edges {}}]
            dict set scen out rise
        }
        mpw_reset_low {
            # Q = 1 (loaded by a clock pulse), then a RESET_B low pulse x
            # wide must clear it; reference: RESET_B's fall
            set t1 [expr {-($L * $sp + $T * $f + $gap)}]
            set t0 [expr {$t1 - [span $f] - $load_pulse}]
            dict set scen pins [dict create \
                CLK [list init 0 edges [list [list r $t0 0 $f] [list f $t1 0 $f]]] \
                D {init 1 edges {}} \
                RESET_B [list init 1 edges [list [list f 0 0 $sp]] low [list [list r 0 1 $sp]]]]
            dict set scen out fall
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
proc ::iffy::char::seq::fixed_run {scen vdd {max {}}} {
    variable table_tmax
    set plan [plan $scen 0 0]
    return [list $plan [apply_lines $scen $plan $vdd [expr {$max eq "" ? $table_tmax : $max}]]]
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
#   IFFY ck TAG er0 ef0 ef1 er1 qlo qhi
# (supply charge of each held edge, Q's highest while low and lowest while
# high).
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
    }
    lappend s "meas tran qlo max v(q) from=[::iffy::char::si [expr {$sh + $t1}]] to=[::iffy::char::si [expr {$sh + $t3}]]"
    lappend s "meas tran qhi min v(q) from=[::iffy::char::si [expr {$sh + $t4 - $L * $sc}]] to=[::iffy::char::si [expr {$tend - 0.01}]]"
    lappend s "echo \"IFFY ck $tag \$&er0 \$&ef0 \$&ef1 \$&er1 \$&qlo \$&qhi\"" "destroy all"
    return $s
}

# The clear at (SP, LOAD) with CLK at level CLK: D = 1 loaded by a clock
# pulse (CLK low) or edge (CLK high), RESET_B falls (Q falls) and rises
# again. The clear takes two paths to Q: with CLK low through the slave's
# keeper, with CLK high through the master and the open slave gate, and
# they differ in delay (by a third in this cell), so each CLK level has its
# own arc. Echoes
#   IFFY cl TAG d t e v vu   (delay, transition, supply charge, Q at the
#   window's end and at the run's end, after the release)
proc ::iffy::char::seq::clear_lines {sp load clk vdd tag} {
    variable gap; variable load_pulse
    set L [lead]; set T [trail]; set f [fast]
    set w [::iffy::char::window $sp $load]
    # the loading edge early enough for Q to settle at this load first
    set t0 [expr {-($L * $sp + 2 * $gap + [span $f] + $load_pulse + [settle $load])}]
    set t1 [expr {$t0 + [span $f] + $load_pulse}]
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
    lappend s "meas tran vu find v(q) at=[::iffy::char::si [expr {$tend - 0.01}]]"
    lappend s "echo \"IFFY cl $tag \$&d \$&t \$&e \$&v \$&vu\"" "destroy all"
    return $s
}

# --- pin capacitance, driven by a gate ------------------------------------------------
# A flop pin's charge up to its edge's 50% point depends on the edge's shape
# (D's fall at tt: 2.61 fF at 0.05 ns, 3.62 at 0.15, 4.17 at 0.3; through
# the master's gate it sees the NAND's Miller charge), and the measured
# inv_2 edge stretched to 0.15 ns is not the edge a gate makes at 0.15 ns:
# it took 2.6% more charge. So each pin is driven as STA's nets drive it: by
# our inv_2 with a capacitor on its output, the capacitor found by
# bisection so that the edge at the pin has the nominal slew, and the charge
# read there (interpolated to the slew exactly between the bisection's last
# two runs). The pin's state is the one its edge meets its constraint or
# arc in: D with CLK low (the master open), CLK with Q holding, RESET_B
# clearing Q = 1 and releasing it.
namespace eval ::iffy::char::seq {
    variable cap_drive_max 0.12      ;# pF: the driver's own max_capacitance
    # the bisection's step on that load (pF): ~2 ps of slew; the charge is
    # read between the last two runs, either side of the slew
    variable cap_drive_step 0.0005
}

# The circuit of a pin-capacitance run: PIN driven through DRIVER's netlist
# (vin_PIN its input, cdrv its load, vam_PIN the pin's current), the other
# inputs straight from their sources.
proc ::iffy::char::seq::cap_circuit {dir cell netlist driver dnet models vdd temp pin} {
    set full [::iffy::catalog::full $cell]
    set pins [::iffy::lvs::subckt_pins $netlist $full]
    set dfull [::iffy::catalog::full $driver]
    set dpins [::iffy::lvs::subckt_pins $dnet $dfull]
    set n [string tolower $pin]
    set conn [::iffy::char::connect $pins]
    set dconn [::iffy::char::connect $dpins [dict create [lindex [::iffy::catalog::get $driver inputs] 0] ${n}_src \
                                                  [lindex [::iffy::catalog::get $driver outputs] 0] ${n}_drv]]
    set s "* $full, pin $pin driven by $dfull (lib/char_seq.tcl)\n"
    append s ".include $models\n.include $netlist\n.include $dnet\n.temp $temp\n.options nomod\nvdd vpwr 0 $vdd\n"
    foreach p [::iffy::catalog::get $cell inputs] {
        set m [string tolower $p]
        if {$p eq $pin} {
            append s "vin_$m ${m}_src 0 pwl(0 0 1n 0 2n 0)\nxdrv $dconn $dfull\ncdrv ${m}_drv 0 1f\nvam_$m ${m}_drv $m 0\n"
        } else {
            append s "vin_$m $m 0 pwl(0 0 1n 0 2n 0)\n"
        }
    }
    append s "cl_q q 0 [format %.6gp [nominal_load]]\nxdut $conn $full\n.end\n"
    set path [file join $dir cap_$n.cir]
    ::iffy::kit::write_file $path $s
    return $path
}

# Control lines for PIN's capacitance, both edges: for each, a bisection on
# the driver's load capacitor for the nominal slew at the pin, each run
# reading the pin's 20-80% time and its charge up to its 50% point. Echoes
#   IFFY pc TAG EDGE slew_lo q_lo slew_hi q_hi
# (ns, C): the last runs below and above the nominal slew.
proc ::iffy::char::seq::cap_lines {pin vdd tag} {
    variable gap; variable load_pulse; variable cap_drive_max; variable cap_drive_step
    set f [fast]; set L [lead]; set T [trail]; set sn [nominal_slew]
    set n [string tolower $pin]
    # the pin's edges: its driver's input moves the other way, fast; time
    # enough after each for the slowest edge the bisection tries
    set room [expr {$gap + 2.0}]
    set t1 1.5; set t2 [expr {$t1 + $room}]
    switch -- $pin {
        D {
            set pins [dict create CLK {init 0 edges {}} RESET_B {init 1 edges {}} \
                          D [list init 1 edges [list [list f $t1 0 $f] [list r $t2 0 $f]]]]
        }
        CLK {
            set pins [dict create D {init 0 edges {}} RESET_B [list init 0 edges [list [list r 0.3 0 $f]]] \
                          CLK [list init 1 edges [list [list f $t1 0 $f] [list r $t2 0 $f]]]]
        }
        RESET_B {
            set pins [dict create D {init 1 edges {}} \
                          CLK [list init 0 edges [list [list r 0.3 0 $f] [list f [expr {0.3 + $load_pulse}] 0 $f]]] \
                          RESET_B [list init 0 edges [list [list r $t1 0 $f] [list f $t2 0 $f]]]]
        }
        default { error "no capacitance run for pin $pin" }
    }
    set scen [dict create tag $tag load [nominal_load] settle 0 until [expr {$t2 + $room}] pins $pins]
    lassign [fixed_run $scen $vdd] plan runs
    set sh [dict get $plan shift]
    set half [format %.6g [expr {$vdd / 2.0}]]
    set lo20 [format %.6g [expr {0.2 * $vdd}]]; set hi80 [format %.6g [expr {0.8 * $vdd}]]
    # the pin's edge after each source edge: rising after the source falls
    set first [expr {[dict get $pins $pin init] ? "rise" : "fall"}]
    set second [expr {$first eq "rise" ? "fall" : "rise"}]
    set s {}
    set steps [expr {int(ceil(log($cap_drive_max / $cap_drive_step) / log(2)))}]
    foreach edge [list $first $second] ts [list $t1 $t2] {
        set from [::iffy::char::si [expr {$sh + $ts - $L * $f}]]
        set lo [expr {$edge eq "rise" ? $lo20 : $hi80}]; set hi [expr {$edge eq "rise" ? $hi80 : $lo20}]
        set run [concat [list "alter cdrv = \$&cd"] $runs [list \
            "meas tran ps trig v($n) val=$lo $edge=1 td=$from targ v($n) val=$hi $edge=1 td=$from" \
            "meas tran pt when v($n)=$half $edge=1 td=$from" \
            "set seq_pt = \"\$&pt\"" \
            "meas tran pq integ i(vam_$n) from=$from to=\$seq_pt" \
            "let ps_ns = ps * 1e9" "set seq_ps = \"\$&ps_ns\"" "set seq_pq = \"\$&pq\"" "destroy all" \
            "let ps = \$seq_ps" "let pq = \$seq_pq"]]
        lappend s "let clo = 0" "let chi = [format %.6g [expr {$cap_drive_max * 1e-12}]]"
        lappend s "let slo = 0" "let qlo = 0" "let shi = 0" "let qhi = 0"
        lappend s "repeat $steps" "let cd = (clo + chi) / 2" {*}$run
        lappend s "if ps gt $sn" "let chi = cd" "let shi = ps" "let qhi = pq" "else" "let clo = cd" "let slo = ps" "let qlo = pq" "end" "end"
        lappend s "echo \"IFFY pc $tag $edge \$&slo \$&qlo \$&shi \$&qhi\""
    }
    return $s
}

# Leakage in state STATE {CLK c D d RESET_B r Q q} (RESET_B = 0 forces Q =
# 0): the state is set by the pins themselves (the clear released, Q loaded
# by a clock edge, then CLK and D moved to their levels) and held LEAK_HOLD.
# The supply current is a DC figure only once the stacks' inner nodes,
# which only leakage moves, have settled: after a 5 ns hold it read up to
# 25 times the DC operating point; they take ~10 us. Echoes
#   IFFY sl TAG watts watts_before q_end
# (the supply power averaged over the hold's last tenth, and over the tenth
# before it: the caller requires them equal to leak_settled).
namespace eval ::iffy::char::seq {
    variable leak_hold 60000.0      ;# ns
    variable leak_settled 0.005
}
proc ::iffy::char::seq::leak_lines {state vdd tag} {
    variable gap; variable leak_hold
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
    set scen [dict create tag $tag load [nominal_load] settle 0 until [expr {$t + $leak_hold}] pins $pins]
    # the edges and the long hold alike on the edge-following step, at most
    # a fiftieth of the hold
    lassign [fixed_run $scen $vdd [::iffy::char::si [expr {$leak_hold / 50.0}]]] plan runs
    set tend [dict get $plan tend]
    set w [expr {$leak_hold / 10.0}]
    set s [list "option abstol=1e-16" {*}$runs]
    lappend s "meas tran il integ i(vdd) from=[::iffy::char::si [expr {$tend - $w}]] to=[::iffy::char::si $tend]"
    lappend s "meas tran il0 integ i(vdd) from=[::iffy::char::si [expr {$tend - 2 * $w}]] to=[::iffy::char::si [expr {$tend - $w}]]"
    lappend s "meas tran qe find v(q) at=[::iffy::char::si [expr {$tend - 0.01}]]"
    lappend s "let pl = -il / [::iffy::char::sec $w] * $vdd" "let pl0 = -il0 / [::iffy::char::sec $w] * $vdd"
    lappend s "echo \"IFFY sl $tag \$&pl \$&pl0 \$&qe\"" "destroy all" "option abstol=1e-12"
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

# --- the session's part for one flop ---------------------------------------------
# {circuit lines ...}: the flop's circuit with every arc, constraint and
# leakage run, then one circuit per input for its capacitance. DRIVER and
# its netlist DNET drive the pins.
proc ::iffy::char::seq::sessions {dir cell netlist driver dnet models vdd temp} {
    variable options; variable used
    set used {}
    # the input edges' shapes first
    set out [list [shape_circuit $dir $dnet $models $vdd $temp] [shape_lines $vdd]]
    lappend out [circuit $dir $cell $netlist $models $vdd $temp] [lines $cell $vdd]
    foreach p [::iffy::catalog::get $cell inputs] {
        lappend out [cap_circuit $dir $cell $netlist $driver $dnet $models $vdd $temp $p] \
            [concat [list "option $options"] [cap_lines $p $vdd [list $cell $p]] [list "option reltol=1e-3 chgtol=1e-14"]]
    }
    # the waveform bases every run above uses, built first
    set b {}
    foreach d [dict keys $used] { lappend b {*}[basis_lines $d $vdd] }
    lset out 3 [concat $b [lindex $out 3]]
    return $out
}

proc ::iffy::char::seq::lines {cell vdd} {
    variable con_slews; variable tables; variable widths
    set slews $::iffy::char::slews; set loads $::iffy::char::loads
    variable options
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
    # ngspice's defaults back for whatever follows in the session
    return [concat $s [list "option reltol=1e-3 chgtol=1e-14"]]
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
    # every input edge's shape must have come out whole (char::edge_check)
    for {set k 0} {$k < [llength $slews]} {incr k} { ::iffy::char::edge_check $results shape_$k }
    set cq {}; set cl {}; set ck {}; set con {}; set leak {}; set pcap {}
    foreach r $results {
        if {[lindex $r 1] ne $cell} continue
        switch -- [lindex $r 0] {
            cq  { dict set cq [lindex $r 2] [lindex $r 3] [lrange $r 4 end] }
            cl  { dict set cl [lindex $r 2] [lindex $r 3] [lindex $r 4] [lrange $r 5 end] }
            ck  { dict set ck [lindex $r 2] [lrange $r 3 end] }
            pc  { dict set pcap [lindex $r 2] [lindex $r 3] [lrange $r 4 end] }
            con { dict set con [lindex $r 2] [lindex $r 3] [lindex $r 4] [lindex $r 5] [lrange $r 6 end] }
            sl  { dict set leak [lindex $r 2] [lrange $r 3 end] }
        }
    }
    # the clock's own energy per edge when Q holds (pJ), per slew
    set ck_rise {}; set ck_fall {}
    for {set i 0} {$i < [llength $slews]} {incr i} {
        if {![dict exists $ck $i]} { error "$cell: no clock-power run at slew index $i" }
        lassign [dict get $ck $i] er0 ef0 ef1 er1 qlo qhi
        foreach v {er0 ef0 ef1 er1 qlo qhi} { $N [set $v] "$cell clock power $v at slew $i" }
        if {$qlo > $settle || $qhi < $vdd - $settle} { error "$cell clock power at slew $i: Q did not hold ($qlo, $qhi V)" }
        lappend ck_rise [expr {-($er0 + $er1) / 2.0 * $vdd * 1e12}]
        lappend ck_fall [expr {-($ef0 + $ef1) / 2.0 * $vdd * 1e12}]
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
                lassign [dict get $cl $clk $i $j] d t e v vu
                foreach x {d t e v vu} { $N [set $x] "$x of the clear (CLK $clk) at $where" }
                if {abs($v) > $settle || abs($vu) > $settle} { error "$where: Q not cleared and held with CLK $clk ($v, $vu V)" }
                dict set crow $clk cell_fall $j [expr {$d * 1e9}]
                dict set crow $clk fall_transition $j [expr {$t * 1e9}]
                dict set crow $clk fall_power $j [expr {-$e * $vdd * 1e12 - $half_cv2}]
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
                    lappend row [con_value $con $cell $type $c $i $j]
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
                lappend row [con_value $con $cell min_pulse_width/$pin $c $i 0]
            }
            dict set wtabs $pin $c $row
        }
    }
    # leakage (W -> nW) in every state, Q where the state says
    set lk {}
    foreach st [states] {
        set name [state_name $st]
        if {![dict exists $leak $name]} { error "$cell: no leakage in state $name" }
        lassign [dict get $leak $name] p p0 qe
        $N $p "$cell leakage in $name"; $N $p0 "$cell leakage before in $name"; $N $qe "$cell Q in $name"
        if {abs($qe - [dict get $st Q] * $vdd) > $settle} { error "$cell: state $name did not set Q ($qe V)" }
        if {abs($p - $p0) > $::iffy::char::seq::leak_settled * abs($p)} {
            error "$cell: leakage in $name still moving at the hold's end ($p0 -> $p W): lengthen leak_hold"
        }
        dict set lk $name [expr {$p * 1e9}]
    }
    # input capacitances (pF): the charge up to the pin's 50% point over
    # VDD/2, at the nominal slew between the driver's two last loads (the
    # ammeter's current flows into the pin: positive on a rising edge)
    set sn [nominal_slew]
    set inputs {}
    foreach p [::iffy::catalog::get $cell inputs] {
        foreach e {rise fall} {
            if {![dict exists $pcap $p $e]} { error "$cell $p: no capacitance run ($e)" }
            lassign [dict get $pcap $p $e] s0 q0 s1 q1
            foreach x {s0 q0 s1 q1} { $N [set $x] "$x of $cell $p capacitance ($e)" }
            if {!($s0 > 0 && $s0 <= $sn && $sn < $s1)} { error "$cell $p ($e): the driver's loads give $s0 and $s1 ns, not either side of $sn ns" }
            set q [expr {$q0 + ($sn - $s0) / ($s1 - $s0) * ($q1 - $q0)}]
            set c$e [expr {($e eq "rise" ? $q : -$q) / (0.5 * $vdd) * 1e12}]
        }
        set rc $crise; set fc $cfall
        if {$rc <= 0 || $fc <= 0} { error "$cell $p: the pin took charge of the wrong sign ($rc, $fc pF)" }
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
# one that failed.
proc ::iffy::char::seq::con_value {con cell type c i j} {
    set where "$cell $type $c at \[$i $j\]"
    if {![dict exists $con $type $c $i $j]} { error "$where: no result" }
    lassign [dict get $con $type $c $i $j] v gen hi_moved lo_moved ref
    foreach x {v gen hi_moved lo_moved ref} { ::iffy::char::number [set $x] "$x of $where" }
    if {$gen != 1} { error "$where: even the generous offset fails the criterion" }
    if {$hi_moved != 1} { error "$where: no x in the bracket passed (the boundary lies above it: widen the bracket)" }
    if {$lo_moved != 1} { error "$where: no x in the bracket failed (the boundary lies below it: widen the bracket)" }
    return $v
}
