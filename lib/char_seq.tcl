# Sequential characterization: the catalog's flip-flops (kind seq) in the
# same ngspice session per corner as the logic cells (lib/char.tcl), every
# measured input edge the shape our inv_2 makes at its slew (shape_lines).
# The session runs in pipe mode: each constraint run is chosen from the
# runs before it (search), so a table's point costs about four transients
# from its neighbours' results (a pulse width's, with fewer neighbours, 7-10).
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
#               each the smallest passing offset under the one criterion
#               below, found by search
#   capacitance of each input at the nominal slew, by delay matching
#               (::iffy::char::pin_caps); leakage in every state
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
    # The resolution (ns): a constraint is the smallest passing offset
    # simulated, and a failing offset no more than this below it was
    # simulated too, so the boundary lies within it.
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
    # searches' runs and of the tables' own runs (fixed_run), and the
    # truncation-error options. The tables' figures are as good as their
    # maximum step: against the same runs at 1 ps, 5 ps holds every delay,
    # transition and internal energy of the clock-to-Q and clear tables
    # within the regeneration limit (worst 0.87 of it at tt), where 10 ps
    # left 30 figures past it (fast transitions, and energies that are small
    # differences of large supply charges), the worst 4.3 times. With the
    # step bounded so, the error control need only place steps on the
    # edges: reltol 1e-3 and chgtol 1e-16 (a hundredth of ngspice's
    # default charge tolerance, about a node's whole charge here) cost 40%
    # fewer steps than 3e-4 and 1e-18 on a constraint run and moved its Q
    # crossing by 0.05 ps.
    variable tstep 5p
    variable tmax 50p
    variable table_tmax 5p
    variable options {reltol=3e-4 chgtol=1e-17}
    variable table_options {reltol=1e-3 chgtol=1e-16}
    # An edge's window in the tables' runs is the logic cells' (char::window:
    # the input edge's whole span, a floor, and 60 ns per pF of load for Q
    # to settle), each checked to end with Q settled. At 25 ns/pF Q had
    # settled too, but the energy of the tail it cut (5% of the clear's at
    # ss, 1.3 fJ at 1.3 fF) took the bench past its tolerance.
    # (Q carries the nominal load while constraints are measured.)
    # The flop's input edges: at each slew of the grid, the shape our inv_2
    # makes at that slew (see shape_lines). Delays hardly see an edge's
    # shape; constraints do: on the earlier dfrtp_1 (D on a transmission
    # gate) setup of D rising at 0.15 ns read 24 ps on the logic cells' edge
    # (the unloaded stage's, stretched), 11 ps on a linear ramp, 21.7 ps on
    # the edge of a stage loaded to about that slew, and 21.9 ps on the
    # bench (a gate's edge through an ideal buffer). The
    # loads (pF) of two runs that fit each edge's slew against its load,
    # linearly.
    variable shape_fit {0.005 0.05}
}

proc ::iffy::char::seq::nominal_load {} { return [lindex [::iffy::char::nominal_point] 1] }
proc ::iffy::char::seq::lead {} { return [lindex $::iffy::char::edge_span 0] }
proc ::iffy::char::seq::trail {} { return [lindex $::iffy::char::edge_span 1] }
proc ::iffy::char::seq::span {s} { return [expr {([lead] + [trail]) * $s}] }

# --- waveforms ---------------------------------------------------------------
# An input's waveform is a list of edges {dir b a slew ?set?}: dir r or f,
# its 50% point at b + a*x ns (x: the offset a search tries, 0 where none),
# slew in ns (20-80%). A measured edge has the shape our inv_2 makes at its
# slew (shape_lines: the const-plot vectors shape_r_K and shape_f_K, one
# point per level of char::edge_points). An edge marked "set" only sets the
# flop's state before a constraint run's measured edges come: a straight
# ramp of the same 20-80% time, two points (shape_lin), since ngspice cuts
# its step at every point of a PWL and a fast edge of 19 points cost as many
# steps as a measured one. (The tables' runs keep the measured shape on
# their setting edges: what such an edge leaves on the flop's floating
# nodes moved the next clock edge's energy by 1%.) Each sequence of directions
# and shapes has a basis in the const plot, built the first time a run uses
# it:
#   wb_<key>_v    the values (and 0 at the time slots)
#   wb_<key>_e<i> 1 at edge i's time slots;  wb_<key>_h<i> its normalized times
#   wb_<key>_z    1 at the last time slot (the end of the run)
# so a waveform is  _v + sum_i (T_i * _e<i> + S_i * _h<i>) + tend * _z.
# A pin that does not move is pw_flat_0 or pw_flat_1 (two points).
namespace eval ::iffy::char::seq {
    variable defined {}     ;# the bases the session holds
}

# The levels (fractions of VDD) an edge of shape SHAPE has a point at
proc ::iffy::char::seq::levels {shape} {
    if {$shape eq "lin"} { return {0 1} }
    return [::iffy::char::edge_points]
}
proc ::iffy::char::seq::shape_vector {dir shape} {
    if {$shape eq "lin"} { return shape_lin }
    return shape_${dir}_$shape
}

# The const-plot vectors every run's waveforms are composed of, besides the
# measured shapes: the straight ramp and the held levels.
proc ::iffy::char::seq::prelude_lines {vdd} {
    variable defined
    set defined {}
    # a ramp of one unit 20-80% runs from -5/6 to 5/6 of a unit about its 50% point
    return [list "let shape_lin = vector(2) * 0" "let shape_lin\[0\] = -0.8333333333" "let shape_lin\[1\] = 0.8333333333" \
                 "let pw_flat_0 = vector(4) * 0" "let pw_flat_0\[2\] = 1e-6" \
                 "let pw_flat_1 = pw_flat_0" "let pw_flat_1\[1\] = $vdd" "let pw_flat_1\[3\] = $vdd"]
}

proc ::iffy::char::seq::basis_lines {key vdd} {
    lassign $key dirs shapes
    set n [string length $dirs]
    set slots 2
    foreach sh $shapes { incr slots [llength [levels $sh]] }
    set N [expr {2 * $slots}]
    set b [basis_name $dirs $shapes]
    set s {}
    lappend s "let ${b}_v = vector($N) * 0" "let ${b}_z = vector($N) * 0"
    for {set i 1} {$i <= $n} {incr i} { lappend s "let ${b}_e$i = vector($N) * 0" "let ${b}_h$i = vector($N) * 0" }
    set level [expr {[string index $dirs 0] eq "r" ? 0 : 1}]
    lappend s "let ${b}_v\[1\] = [expr {$level * $vdd}]"
    set slot 1
    for {set i 0} {$i < $n} {incr i} {
        set d [string index $dirs $i]
        if {($d eq "r") != ($level == 0)} { error "waveform $dirs: edge [expr {$i + 1}] ($d) from level $level" }
        set sh [lindex $shapes $i]
        set k 0
        foreach l [levels $sh] {
            set ts [expr {2 * $slot}]
            set v [expr {$d eq "r" ? $l * $vdd : (1 - $l) * $vdd}]
            lappend s "let ${b}_e[expr {$i + 1}]\[$ts\] = 1" \
                      "let ${b}_h[expr {$i + 1}]\[$ts\] = [shape_vector $d $sh]\[$k\]" \
                      "let ${b}_v\[[expr {$ts + 1}]\] = [format %.9g $v]"
            incr slot; incr k
        }
        set level [expr {1 - $level}]
    }
    lappend s "let ${b}_z\[[expr {$N - 2}]\] = 1" "let ${b}_v\[[expr {$N - 1}]\] = [expr {$level * $vdd}]"
    return $s
}

proc ::iffy::char::seq::dirs {edges} { return [join [lmap e $edges {lindex $e 0}] ""] }

# The shape each edge takes: "lin" for a setting edge, else the index of its
# slew on the grid (see shape_lines)
proc ::iffy::char::seq::shapes {edges} {
    return [lmap e $edges {expr {[lindex $e 4] eq "set" ? "lin" : [shape_index [lindex $e 3]]}}]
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
# it has none), the run ending at TEND ns; a basis the session does not hold
# yet is built first.
proc ::iffy::char::seq::wave_lines {pin init edges shift tend vdd {source vin}} {
    variable defined
    set pl [string tolower $pin]
    if {![llength $edges]} {
        return [list "alter @${source}_$pl\[pwl\] = pw_flat_[expr {$init ? 1 : 0}]"]
    }
    set key [list [dirs $edges] [shapes $edges]]
    set b [basis_name {*}$key]
    if {$init != ([string index [dirs $edges] 0] eq "f")} { error "$pin starts at $init but its first edge is [lindex $edges 0 0]" }
    set s {}
    if {![dict exists $defined $b]} {
        set s [basis_lines $key $vdd]
        dict set defined $b 1
    }
    set e "${b}_v"
    set i 1
    foreach edge $edges {
        lassign $edge d tb a sl
        append e " + [texpr $tb $a $shift] * ${b}_e$i + [::iffy::char::sec $sl] * ${b}_h$i"
        incr i
    }
    append e " + [::iffy::char::sec $tend] * ${b}_z"
    return [concat $s [list "let pw_in = $e" "alter @${source}_$pl\[pwl\] = pw_in"]]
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
# edge stage loaded by the capacitor cedge: the stage's edge at each slew of
# the grid is the shape a gate makes at that slew. Each run's input pulse
# (vin_edge) stays high long enough for the edge stage to finish falling,
# and the run ends once it has risen again: SHAPE_HOLD {a b} is a + b x
# slew (ns), past the slowest edge's span (lead + trail: 5.4 slews) and the
# three stages before it. (One pulse of 11.9 ns for every slew cost ten
# seconds a corner, most of it waiting.)
namespace eval ::iffy::char::seq {
    variable shape_hold {0.5 6.5}
}
proc ::iffy::char::seq::shape_circuit {dir dnet models vdd temp} {
    return [::iffy::char::edge_circuit $dir $dnet $models $vdd $temp 0.001 edge_shapes 11.9]
}

# The run of the shape chain with the edge stage loaded by CAP (an
# expression, F) and the input high for the edges of slew SLEW (ns): alters
# and the transient. Returns {lines td}: td (ns) the time after which the
# stage's rise comes.
proc ::iffy::char::seq::shape_run {vdd cap slew} {
    variable shape_hold
    lassign $shape_hold a b
    set ramp [expr {[lindex [::iffy::char::nominal_point] 0] / 0.6}]
    set high [expr {$a + $b * $slew}]
    set down [expr {0.1 + $high}]
    set si ::iffy::char::si
    set pwl "\[ 0 0 0.1n 0 [$si [expr {0.1 + $ramp}]] $vdd [$si $down] $vdd [$si [expr {$down + $ramp}]] 0 \]"
    set tend [expr {$down + $ramp + $a + $b * $slew}]
    return [list [list "alter cedge = $cap" "alter @vin_edge\[pwl\] = $pwl" "tran 1p [$si $tend] 0 5p"] $down]
}

# Control lines that leave, for every slew index k of the grid and each
# direction d, the const-plot vector shape_d_k: the edge stage's edge with
# the load that gives it (about) slew k, normalized as the logic cells' edge
# is (time 0 at 50%, one unit = its own 20-80% time). Two runs fit each
# direction's slew against the load (linear); one run per slew and
# direction then takes the shape at the fitted load (none below the unloaded
# stage's own slew: the fastest shapes are that stage's, stretched). Echoes
# IFFY shape_k rise|fall t... (the normalized times) for char::edge_check.
# Returns {lines runs}.
proc ::iffy::char::seq::shape_lines {vdd} {
    variable shape_fit
    set lev [::iffy::char::edge_points]
    set m [llength $lev]
    set node e$::iffy::char::edge_stage
    lassign [::iffy::char::thresholds $vdd] - lo hi
    set s [list "option reltol=3e-4 chgtol=1e-18"]
    set runs 0
    # the fit: slew (s) = s0 + k x load (F), per direction, on the grid's
    # slowest pulse (the fitted loads reach its slowest slew)
    foreach c $shape_fit j {1 2} {
        lassign [shape_run $vdd [format %.6gp $c] [lindex $::iffy::char::slews end]] run td
        lappend s {*}$run
        incr runs
        # (the edge stage falls after the input's rise, rises after its fall)
        lappend s "meas tran sr$j trig v($node) val=$lo rise=1 td=[::iffy::char::si $td] targ v($node) val=$hi rise=1 td=[::iffy::char::si $td]"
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
            lassign [shape_run $vdd "\$&cfit" $slew] run td
            lappend s {*}$run
            incr runs
            for {set q 1} {$q < $m - 1} {incr q} {
                set l [lindex $lev $q]
                set v [expr {$d eq "r" ? $l * $vdd : (1 - $l) * $vdd}]
                set at [expr {$d eq "r" ? "td=[::iffy::char::si $td]" : ""}]
                lappend s "meas tran p$q when v($node)=[format %.6g $v] $dir=1 $at" "set shp_$q = \"\$&p$q\""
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
    return [list $s $runs]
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
        # the high and low sources: flat at the rails unless a pulse uses
        # them (a pin-capacitance circuit has none: its pins are driven
        # straight)
        if {[dict exists $scen straight]} continue
        set h [expr {[dict exists $d high] ? [dict get $d high] : {}}]
        set l [expr {[dict exists $d low] ? [dict get $d low] : {}}]
        lappend s {*}[wave_lines $p 1 $h $sh $pe $vdd vh] {*}[wave_lines $p 0 $l $sh $pe $vdd vl]
    }
    lappend s "alter cl_q = [format %.6gp [dict get $scen load]]"
    lappend s "tran $tstep [::iffy::char::si [dict get $plan tend]] 0 $max"
    return $s
}

# --- one constraint run ---------------------------------------------------------
# Control lines for one transient of scenario SCEN (planned as PLAN) at the
# offset X (ns). Echoes
#   IFFY run OK M DEF
# OK 1 when the criterion holds at X. M is what the search closes on: Q's
# 50% crossing after the reference edge (s), or, where Q must hold through
# the edge, its highest level (V); DEF 1 when M is a reading of the
# criterion (Q crossed and ended at its level; Q held below the other rail).
# The generous run (GENEROUS 1, X far past any boundary) leaves its
# crossing in the const plot as dref; the runs after it read Q at their
# deadline, the reference edge plus (1 + degrade) dref.
proc ::iffy::char::seq::run_lines {scen plan vdd x generous} {
    variable degrade
    set tref [dict get $plan shift]
    set out [dict get $scen out]
    set s [list "let x = [::iffy::char::sec $x]"]
    if {!$generous && $out ne "hold"} {
        # the deadline in this run's time (the reference edge sits at the shift)
        lappend s "let dl = [::iffy::char::sec $tref] + [expr {1 + $degrade}] * dref"
        lappend s "set seq_deadline = \"\$&dl\""
    }
    lappend s {*}[apply_lines $scen $plan $vdd]
    set half [lindex [::iffy::char::thresholds $vdd] 0]
    set tlast [::iffy::char::si [expr {[dict get $plan tend] - 0.01}]]
    lappend s "meas tran vend find v(q) at=$tlast"
    if {$out eq "hold"} {
        # Q must stay low: within degrade x VDD of its rail
        set lim [format %.6g [expr {$degrade * $vdd}]]
        lappend s "meas tran vmx max v(q) from=[::iffy::char::si $tref] to=$tlast"
        lappend s "let okv = (vmx lt $lim) & (vend lt $lim)"
        lappend s "let mv = vmx" "let dv = vmx lt [format %.6g [expr {(1 - $degrade) * $vdd}]]"
    } else {
        set cmp [expr {$out eq "rise" ? "gt" : "lt"}]
        lappend s "let tq = -1" "meas tran tq when v(q)=$half $out=1 td=[::iffy::char::si $tref]"
        lappend s "let mv = tq - [::iffy::char::sec $tref]" "let dv = (tq gt 0) & (vend $cmp $half)"
        if {$generous} {
            lappend s "let okv = vend $cmp $half"
        } else {
            lappend s "meas tran vdl find v(q) at=\$seq_deadline"
            lappend s "let okv = (vdl $cmp $half) & (vend $cmp $half)"
        }
    }
    lappend s "echo \"IFFY run \$&okv \$&mv \$&dv\"" "set seq_m = \"\$&mv\"" "destroy all"
    if {$generous && $out ne "hold"} { lappend s "let dref = \$seq_m" }
    return $s
}

# Run scenario SCEN at X in session H; returns {ok m def} (see run_lines)
proc ::iffy::char::seq::run {h scen plan vdd x generous} {
    variable runs
    incr runs
    set r [::iffy::kit::spice_do $h [run_lines $scen $plan $vdd $x $generous]]
    if {[llength $r] != 1 || [lindex $r 0 0] ne "run"} { error "[dict get $scen tag] at $x ns: no result from ngspice ($r)" }
    lassign [lindex $r 0] - ok m def
    foreach v {ok m def} { ::iffy::char::number [set $v] "[dict get $scen tag] $v at x = $x ns" }
    return [list [expr {$ok != 0}] $m [expr {$def != 0}]]
}

# A search's probe: the run at X, read as {ok g}. g is the logarithm of how
# far Q is pushed out (past its generous crossing DREF, s) over how far the
# criterion lets it (degrade x DREF): 0 at the criterion, smooth and
# falling as x grows (near the boundary a pushout grows about
# exponentially as the offset shrinks: setup of D rising at tt, 0.15 ns, is
# 60.8 ps pushed out at 13 ps, 29.8 at 22, 9.6 at 40, a logarithm whose
# slope moves 15% over that span). "" where there is no such reading.
proc ::iffy::char::seq::probe {h scen plan vdd dref x} {
    variable degrade
    lassign [run $h $scen $plan $vdd $x 0] ok m def
    set g ""
    # (where Q must hold, its bump is no reading: it stays a few mV until
    # the flop all but captures, then grows tenfold within a picosecond)
    if {$def && [dict get $scen out] ne "hold"} {
        if {$m - $dref > 0} {
            set g [expr {log(($m - $dref) / ($degrade * $dref))}]
        }
    }
    return [list $ok $g]
}

# --- the search ----------------------------------------------------------------------
namespace eval ::iffy::char::seq {
    # A search's bound, a count of runs: a point that has not closed on the
    # criterion within it is an error, never a value. A table's point
    # mostly closes in 3 or 4 runs from its neighbours' results (dfrtp_1: 2
    # to 10); a pulse width or a removal, whose pushout reads only within a
    # few ps of the boundary (removal's never), in up to 13. The bound
    # admits the worst a start can be without a single reading: at one end
    # of the widest bracket (removal at 1.5 ns slews, 3.15 ns) with the
    # boundary at the other, steps out doubling from 1 ps and halvings back
    # to 1 ps take 24 runs (tests/60_liberty.tcl runs it).
    variable search_runs 25
    variable runs 0          ;# transients run so far in the session
}

# The smallest passing offset of one constraint point, found so that the
# result is sound (see sound): a passing run at the result and a failing
# run no more than the resolution below it, both simulated. PROBE is a
# command prefix run with an offset x (ns) that returns {ok g} (see probe);
# XMIN..XMAX the bracket the point is planned for (the runs never leave
# it); GUESS where to start (or "": the bracket's middle); HINT dg/dx
# (1/ns) from the point before (or ""). Each next offset (next_offset) is
# the criterion's estimate from the runs so far (the parabola or the secant
# through the readings nearest to it, regula falsi between the closest
# passing and failing runs, or the hint), moved a quarter of a resolution
# past it, away from the side already held within a resolution, so that one
# run closes the point; a bracket within two resolutions closes at its
# middle; halving when three runs in a row fell on one side, stepping out
# (doubling) while only one side is known. Returns {value X runs {{x ok g}
# ...} slope S}.
proc ::iffy::char::seq::search {probe xmin xmax guess hint {where search}} {
    variable resolution; variable search_runs
    set res $resolution
    set runs {}
    set lo ""; set hi ""; set tighten 0
    # (from nothing, steps that halve the bracket)
    set step [expr {$guess eq "" ? ($xmax - $xmin) / 4.0 : 0.98 * $res}]
    set x [expr {$guess eq "" ? ($xmin + $xmax) / 2.0 : min(max($guess, $xmin), $xmax)}]
    while {1} {
        lassign [{*}$probe $x] ok g
        lappend runs [list $x $ok $g]
        if {$ok} {
            if {$hi eq "" || $x < $hi} { set hi $x }
        } elseif {$lo eq "" || $x > $lo} { set lo $x }
        if {$hi ne "" && $lo ne "" && $hi - $lo <= $res} {
            # closed; one run more where the boundary's estimate lies well
            # below the passing end (a table's value lies above its
            # boundary by what is left, and bilinear reading adds to it)
            set e [estimate $runs $lo $hi ""]
            if {$tighten || $e eq "" || $hi - $e <= 0.4 * $res} break
            set tighten 1
            set x [expr {max($e + 0.1 * $res, $lo + 0.05 * $res)}]
            continue
        }
        if {[llength $runs] >= $search_runs} break
        if {$hi ne "" && $lo ne "" && $lo > $hi} break
        # nowhere left to go: the bracket's end passed (or failed) too
        if {($lo eq "" && $hi == $xmin) || ($hi eq "" && $lo == $xmax)} break
        set x [next_offset $runs $lo $hi $xmin $xmax $hint step]
    }
    set r [dict create value $hi runs $runs slope [slope_at $runs $hi]]
    sound $r $where
    return $r
}

# The criterion's estimate from RUNS (see search) inside what LO and HI
# show, or "": the parabola through the three readings nearest to it (g
# bends: the pushout saturates away from the boundary), else the secant
# through two, else regula falsi between the closest passing and failing
# runs, else HINT from the nearest reading.
proc ::iffy::char::seq::estimate {runs lo hi hint} {
    set read [lsort -real -index 2 [lmap r $runs {expr {[lindex $r 2] ne "" ? [list [lindex $r 0] [lindex $r 2] [expr {abs([lindex $r 2])}]] : [continue]}}]]
    set inside [list apply {{lo hi e} { expr {$e ne "" && ($lo eq "" || $e > $lo) && ($hi eq "" || $e < $hi)} }} $lo $hi]
    if {[llength $read] >= 3} {
        set e [parabola_root {*}[lrange $read 0 2]]
        if {[{*}$inside $e]} { return $e }
    }
    if {[llength $read] >= 2} {
        lassign [lindex $read 0] x1 g1; lassign [lindex $read 1] x2 g2
        if {$x1 != $x2 && ($g2 - $g1) / ($x2 - $x1) < 0} {
            set e [expr {$x1 - $g1 * ($x2 - $x1) / ($g2 - $g1)}]
            if {[{*}$inside $e]} { return $e }
        }
    }
    set glo [reading $runs $lo]; set ghi [reading $runs $hi]
    if {$glo ne "" && $ghi ne "" && $glo > $ghi} {
        return [expr {$lo + $glo * ($hi - $lo) / ($glo - $ghi)}]
    }
    if {[llength $read] && $hint ne "" && $hint < 0} {
        lassign [lindex $read 0] x1 g1
        set e [expr {$x1 - $g1 / $hint}]
        if {[{*}$inside $e]} { return $e }
    }
    return ""
}

# The next offset of a search (see search); STEPV names the caller's step
# while one side is unknown.
proc ::iffy::char::seq::next_offset {runs lo hi xmin xmax hint stepv} {
    variable resolution
    upvar 1 $stepv step
    set res $resolution
    set bracketed [expr {$lo ne "" && $hi ne ""}]
    # a bracket no wider than two resolutions closes at its middle, on
    # whichever side that run falls
    if {$bracketed && $hi - $lo <= 2 * $res} { return [expr {($lo + $hi) / 2.0}] }
    set e [estimate $runs $lo $hi $hint]
    if {$e ne ""} { set e [expr {min(max($e, $xmin), $xmax)}] }
    # with one side unknown, no step more than twice the one before it: a
    # reading far from the criterion bends (the pushout saturates)
    if {!$bracketed && $e ne "" && [llength $runs] >= 2} {
        set x1 [lindex $runs end 0]; set x0 [lindex $runs end-1 0]
        set cap [expr {max(4 * $res, 2 * abs($x1 - $x0))}]
        if {abs($e - $x1) > $cap} { set e [expr {$e > $x1 ? $x1 + $cap : $x1 - $cap}] }
    }
    if {$e eq ""} {
        if {$bracketed} {
            set e [expr {($lo + $hi) / 2.0}]
        } else {
            # step out from the one side, doubling: the first step closes
            # the point when the start lay within a resolution of it; a run
            # with no reading lies beyond where the pushout can be read, so
            # from there the first step is the hint's scale (the offset
            # over which g moves by one)
            if {[llength $runs] == 1 && [lindex $runs 0 2] eq "" && $hint ne "" && $hint < 0} {
                set step [expr {max($step, 1.0 / abs($hint))}]
            }
            set x [expr {$lo eq "" ? $hi - $step : $lo + $step}]
            set step [expr {2 * $step}]
            return [expr {min(max($x, $xmin), $xmax)}]
        }
    }
    # three runs on one side in a row: the estimate stalls there; halve
    set sides [lmap r [lrange $runs end-2 end] {lindex $r 1}]
    if {$bracketed && [llength $sides] == 3 && [llength [lsort -unique $sides]] == 1} {
        set e [expr {($lo + $hi) / 2.0}]
    }
    # aim a margin past the estimate, to the side that closes the point:
    # below it when a pass is held within a resolution above, above it when
    # a fail is held within one below; where that would leave the margin
    # short, first the other side (its next run closes). The estimate from a
    # reading near zero is good to a tenth of a resolution, so a pass is
    # aimed a tenth above it (the value, the smallest pass, then lies close
    # to the boundary) and a fail a quarter below.
    set up [expr {0.1 * $res}]; set dn [expr {0.25 * $res}]
    if {$hi ne "" && $e > $hi - $res} {
        set x [expr {$e - $dn >= $hi - 0.98 * $res ? $e - $dn : $e + $up}]
    } elseif {$lo ne "" && $e < $lo + $res} {
        set x [expr {$e + $up <= $lo + 0.98 * $res ? $e + $up : $e - $dn}]
    } elseif {$hi ne "" && $lo eq ""} {
        set x [expr {$e - $dn}]
    } elseif {$lo ne "" && $hi eq ""} {
        set x [expr {$e + $up}]
    } else {
        set x $e
    }
    # strictly inside what is known, and inside the bracket
    set d [expr {0.05 * $res}]
    set a [expr {$lo eq "" ? $xmin : $lo + $d}]; set b [expr {$hi eq "" ? $xmax : $hi - $d}]
    return [expr {min(max($x, $a), $b)}]
}

# The root of the parabola through three readings {x g |g|} (ns) nearest
# the first one, or "" where they make none falling through zero
proc ::iffy::char::seq::parabola_root {r1 r2 r3} {
    lassign $r1 x1 g1; lassign $r2 x2 g2; lassign $r3 x3 g3
    if {$x1 == $x2 || $x2 == $x3 || $x1 == $x3} { return "" }
    # Newton's divided differences: g = g1 + d1 (x - x1) + d2 (x - x1)(x - x2)
    set d1 [expr {($g2 - $g1) / ($x2 - $x1)}]
    set d2 [expr {(($g3 - $g2) / ($x3 - $x2) - $d1) / ($x3 - $x1)}]
    # as a + b u + c u^2 in u = x - x1
    set a $g1; set b [expr {$d1 - $d2 * ($x2 - $x1)}]; set c $d2
    if {abs($c) < 1e-12 * max(abs($b), 1e-300)} {
        return [expr {$b < 0 ? $x1 - $a / $b : ""}]
    }
    set disc [expr {$b * $b - 4 * $a * $c}]
    if {$disc < 0} { return "" }
    set best ""
    foreach sg {1 -1} {
        set u [expr {(-$b + $sg * sqrt($disc)) / (2 * $c)}]
        # the root where g falls (dg/dx = b + 2cu < 0), nearest to x1
        if {$b + 2 * $c * $u < 0 && ($best eq "" || abs($u) < abs($best))} { set best $u }
    }
    return [expr {$best eq "" ? "" : $x1 + $best}]
}

# The reading g of the run at X (or "")
proc ::iffy::char::seq::reading {runs x} {
    if {$x eq ""} { return "" }
    foreach r $runs { if {[lindex $r 0] == $x} { return [lindex $r 2] } }
    return ""
}

# dg/dx (1/ns) near X from the two readings closest to it, or "": the next
# point's hint
proc ::iffy::char::seq::slope_at {runs x} {
    if {$x eq ""} { return "" }
    set read [lsort -real -index 1 [lmap r $runs {expr {[lindex $r 2] ne "" ? [list [lindex $r 0] [expr {abs([lindex $r 0] - $x)}] [lindex $r 2]] : [continue]}}]]
    if {[llength $read] < 2} { return "" }
    lassign [lindex $read 0] x1 - g1; lassign [lindex $read 1] x2 - g2
    if {$x1 == $x2} { return "" }
    set k [expr {($g2 - $g1) / ($x2 - $x1)}]
    return [expr {$k < 0 ? $k : ""}]
}

# A search's result counts only when it is sound: a passing run at the
# value, a failing run no more than the resolution below it, every run
# above the value passing and every run below failing, and fewer runs than
# the bound. Anything else is an error naming WHERE.
proc ::iffy::char::seq::sound {r where} {
    variable resolution; variable search_runs
    set runs [dict get $r runs]
    set pass [lsort -real [lmap x $runs {expr {[lindex $x 1] ? [lindex $x 0] : [continue]}}]]
    set fail [lsort -real [lmap x $runs {expr {[lindex $x 1] ? [continue] : [lindex $x 0]}}]]
    if {[llength $runs] >= $search_runs} { error "$where: the search reached its bound of $search_runs runs" }
    if {![llength $pass]} { error "$where: no run passed (the boundary lies above the bracket)" }
    if {![llength $fail]} { error "$where: no run failed (the boundary lies below the bracket)" }
    set hi [lindex $pass 0]; set lo [lindex $fail end]
    if {[dict get $r value] != $hi} { error "$where: the value [dict get $r value] is not the smallest passing run ($hi)" }
    if {$lo >= $hi} { error "$where: a run at $lo ns failed above one that passed at $hi ns: the criterion is not monotonic here" }
    if {$hi - $lo > $resolution * (1 + 1e-9)} {
        error "$where: the closest passing and failing runs are [format %.3f [expr {($hi - $lo) * 1e3}]] ps apart, more than the resolution"
    }
}

# Where a table's point (I, J) starts, from the points already found in
# FOUND ({i,j value}, ns) over the slews SLEWS: the parallelogram of its
# three neighbours before it; in the first column, the point above moved by
# the clock's own delay: SHIFTS holds CLK->Q at each row's clock slew (ns),
# and a constraint's row moves with it (setup of D rising at tt by -0.86
# times its growth from row to row, recovery by -1.09, removal by +0.98),
# by the factor the two rows above show; in the first row, a straight line
# in the square root of the constrained slew through the two points before
# it (setup grows about so with D's slew: a line in the slew overshot the
# next point by 50%); else the one before it.
proc ::iffy::char::seq::guess {found i j slews shifts} {
    set at [list apply {{found i j} { expr {[dict exists $found $i,$j] ? [dict get $found $i,$j] : ""} }} $found]
    set a [{*}$at [expr {$i - 1}] $j]; set b [{*}$at $i [expr {$j - 1}]]; set c [{*}$at [expr {$i - 1}] [expr {$j - 1}]]
    if {$a ne "" && $b ne "" && $c ne ""} { return [expr {$a + $b - $c}] }
    if {$a ne ""} {
        set k 0.0
        set a2 [{*}$at [expr {$i - 2}] $j]
        set d0 [lindex $shifts $i]; set d1 [lindex $shifts $i-1]; set d2 [lindex $shifts $i-2]
        if {$a2 ne "" && $d1 != $d2} { set k [expr {($a - $a2) / ($d1 - $d2)}] }
        return [expr {$a + $k * ($d0 - $d1)}]
    }
    if {$b ne ""} {
        set b2 [{*}$at $i [expr {$j - 2}]]
        if {$b2 eq ""} { return $b }
        set s0 [expr {sqrt([lindex $slews $j])}]; set s1 [expr {sqrt([lindex $slews $j-1])}]; set s2 [expr {sqrt([lindex $slews $j-2])}]
        return [expr {$b + ($b - $b2) * ($s0 - $s1) / ($s1 - $s2)}]
    }
    return ""
}

# The slope of g (1/ns) a table's point (I, J) starts from, from the
# slopes found before it (SLOPES {i,j slope}): the point above scaled as
# its row's neighbour was (they vary by 2 to 3 times across a table), else
# the point above, else the one before it, else the last found.
proc ::iffy::char::seq::slope_guess {slopes i j} {
    set at [list apply {{s i j} { expr {[dict exists $s $i,$j] ? [dict get $s $i,$j] : ""} }} $slopes]
    set a [{*}$at [expr {$i - 1}] $j]; set b [{*}$at $i [expr {$j - 1}]]; set c [{*}$at [expr {$i - 1}] [expr {$j - 1}]]
    if {$a ne "" && $b ne "" && $c ne ""} { return [expr {$a * $b / $c}] }
    if {$a ne ""} { return $a }
    if {$b ne ""} { return $b }
    return [lindex [dict values $slopes] end]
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
# edge wholly clear of the clock's); lo, hi: the range a search may try,
# wide enough that lo fails and hi passes: a search that finds its point
# outside is an error (sound), never a clipped value.
proc ::iffy::char::seq::bracket {kind sc sp} {
    set L [lead]; set T [trail]
    switch -glob -- $kind {
        setup_* {
            return [list [expr {-(0.25 + 0.3 * $sc + 0.1 * $sp)}] [expr {0.25 + 0.2 * $sc + 0.5 * $sp}] \
                         [expr {0.5 + $T * $sp + $L * $sc}]]
        }
        recovery {
            # the clear released after the clock edge still lets the edge
            # load D until the master's keeper has pulled M high (see
            # removal): -0.17 ns at the nominal point at tt
            return [list [expr {-(0.6 + 0.4 * $sc + 0.4 * $sp)}] [expr {0.25 + 0.2 * $sc + 0.5 * $sp}] \
                         [expr {0.5 + $T * $sp + $L * $sc}]]
        }
        hold_* {
            return [list [expr {-(0.25 + 0.3 * $sc + 0.3 * $sp)}] [expr {0.25 + 0.3 * $sc + 0.3 * $sp}] \
                         [expr {0.5 + $T * $sc + $L * $sp}]]
        }
        removal {
            # the clear holds the master's keeper until it has pulled M
            # high through two series pfets: 0.33 ns at the nominal point at
            # tt, 0.47 at ss
            return [list [expr {-(0.25 + 0.3 * $sc + 0.3 * $sp)}] [expr {0.8 + 0.4 * $sc + 0.4 * $sp}] \
                         [expr {1.2 + $T * $sc + $L * $sp}]]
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
# set the flop's state ("set": straight ramps, see wave_lines) take the
# grid's fastest slew and sit just before the measured ones, so a run
# spends its time on what it measures.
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
                CLK [list init 0 edges [list [list r $t0 0 $f set] [list f $tf 0 $f set] [list r 0 0 $sc]]] \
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
                CLK [list init 0 edges [list [list r $t0 0 $f set] [list f $tf 0 $f set] [list r 0 0 $sc]]] \
                D [list init [expr {$d eq "r"}] edges [list [list $o [expr {-$g}] 0 $f set] [list $d 0 1 $sp]]] \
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
                RESET_B [list init 0 edges [list [list r $tr 0 $f set]]]]
            dict set scen out rise
        }
        mpw_clk_low {
            # CLK high (having loaded D = 0), D rises, a low pulse x wide,
            # and the rising edge that ends it must load D = 1
            set td [expr {-$xmax - $L * $sc - $gap - $T * $f}]
            set t0 [expr {$td - $L * $f - $load_pulse - $T * $f}]
            dict set scen pins [dict create \
                CLK [list init 0 edges [list [list r $t0 0 $f set] [list f 0 -1 $sc]] low [list [list r 0 0 $sc]]] \
                D [list init 0 edges [list [list r $td 0 $f set]]] \
                RESET_B {init 1 edges {}}]
            dict set scen out rise
        }
        mpw_reset_low {
            # Q = 1 (loaded by a clock pulse), then a RESET_B low pulse x
            # wide must clear it; reference: RESET_B's fall
            set t1 [expr {-($L * $sp + $T * $f + $gap)}]
            set t0 [expr {$t1 - [span $f] - $load_pulse}]
            dict set scen pins [dict create \
                CLK [list init 0 edges [list [list r $t0 0 $f set] [list f $t1 0 $f set]]] \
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
    variable table_tmax; variable runs
    incr runs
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
    lassign [::iffy::char::thresholds $vdd] half lo hi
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
# pulse (CLK low) or edge (CLK high), RESET_B falls (Q falls) and is
# released, fast, once its window has closed. The clear takes two paths to
# Q: with CLK low through the slave's keeper, with CLK high through the
# master and the open slave gate, and they differ in delay (by a third in
# this cell), so each CLK level has its own arc. Echoes
#   IFFY cl TAG d t e v vu vs   (delay, transition, supply charge, Q at
#   the window's end, at the run's end after the release, and at the
#   window's start)
proc ::iffy::char::seq::clear_lines {sp load clk vdd tag} {
    variable gap; variable load_pulse
    set L [lead]; set T [trail]; set f [fast]
    set w [::iffy::char::window $sp $load]
    # the loading edge early enough for Q to settle at this load (the
    # window's own allowance; Q is read at the window's start to show it
    # did) and, CLK low, for the clock to fall, a gap before the window
    # opens; the release just after the window, and the run a gap later
    set qs [expr {[::iffy::char::window 0 $load] + $T * $f}]
    set t0 [expr {-($L * $sp + $gap + max($qs, [span $f] + $load_pulse + $gap))}]
    set t1 [expr {$t0 + [span $f] + $load_pulse}]
    set tu [expr {$w - $L * $sp + 0.1 + $L * $f}]
    set clock [list [list r $t0 0 $f]]
    if {!$clk} { lappend clock [list f $t1 0 $f] }
    set scen [dict create tag $tag load $load settle $gap until 0 pins [dict create \
        CLK [list init 0 edges $clock] \
        D {init 1 edges {}} \
        RESET_B [list init 1 edges [list [list f 0 0 $sp] [list r $tu 0 $f set]]]]]
    lassign [fixed_run $scen $vdd] plan s
    set sh [dict get $plan shift]; set tend [dict get $plan tend]
    lassign [::iffy::char::thresholds $vdd] half lo hi
    set a [::iffy::char::si [expr {$sh - $L * $sp}]]
    set te [::iffy::char::si [expr {$sh - $L * $sp + $w - 0.001}]]
    lappend s "meas tran d trig v(reset_b) val=$half fall=1 td=$a targ v(q) val=$half fall=1 td=$a"
    lappend s "meas tran t trig v(q) val=$hi fall=1 td=$a targ v(q) val=$lo fall=1 td=$a"
    lappend s "meas tran e integ i(vdd) from=$a to=$te"
    lappend s "meas tran v find v(q) at=$te"
    lappend s "meas tran vu find v(q) at=[::iffy::char::si [expr {$tend - 0.01}]]"
    lappend s "meas tran vs find v(q) at=$a"
    lappend s "echo \"IFFY cl $tag \$&d \$&t \$&e \$&v \$&vu \$&vs\"" "destroy all"
    return $s
}

# --- pin capacitance: the pins' states --------------------------------------------------
# Each input's capacitance is measured as every cell's is, by delay matching
# (::iffy::char::pin_caps): driven by our inv_2 loaded to the nominal slew at
# the pin, then replaced by the lumped capacitor that gives that driver the
# same delay. The flop gives the state each pin's edges are measured in: the
# one its edge meets its constraint or arc in, D with CLK low (the master
# open), CLK with Q holding, RESET_B clearing Q = 1 and releasing it. (The
# edge a gate makes matters to a flop pin: on the earlier dfrtp_1, D's
# charge up to its 50% point took 2.6% more from the measured inv_2 edge stretched to 0.15 ns than from
# a gate's edge of that slew, through the master's gate.)
#
# PIN's runs, as pin_caps takes them: {lines L edges {E1 E2} froms {T1 T2}}.
# The driver's input moves the other way from the pin, fast (its own
# shape: the driver makes the pin's edge of it), each edge with time enough
# after it for the slowest edge the driver's load may give.
proc ::iffy::char::seq::cap_lines {pin vdd} {
    variable load_pulse
    set f [fast]; set L [lead]
    set room $::iffy::char::cap_room
    set t1 1.5; set t2 [expr {$t1 + $room}]
    switch -- $pin {
        D {
            set pins [dict create CLK {init 0 edges {}} RESET_B {init 1 edges {}} \
                          D [list init 1 edges [list [list f $t1 0 $f] [list r $t2 0 $f]]]]
        }
        CLK {
            set pins [dict create D {init 0 edges {}} RESET_B [list init 0 edges [list [list r 0.3 0 $f set]]] \
                          CLK [list init 1 edges [list [list f $t1 0 $f] [list r $t2 0 $f]]]]
        }
        RESET_B {
            set pins [dict create D {init 1 edges {}} \
                          CLK [list init 0 edges [list [list r 0.3 0 $f set] [list f [expr {0.3 + $load_pulse}] 0 $f set]]] \
                          RESET_B [list init 0 edges [list [list r $t1 0 $f] [list f $t2 0 $f]]]]
        }
        default { error "no capacitance run for pin $pin" }
    }
    set scen [dict create tag cap_$pin load [nominal_load] settle 0 until [expr {$t2 + $room}] pins $pins straight 1]
    set plan [plan $scen 0 0]
    set sh [dict get $plan shift]
    # (the driver's input starts high for D and CLK: the pin rises first)
    set edges [expr {$pin in {D CLK} ? {rise fall} : {fall rise}}]
    return [dict create lines [apply_lines $scen $plan $vdd $::iffy::char::cap_tmax] edges $edges \
                froms [lmap t [list $t1 $t2] {expr {$sh + $t - $L * $f}}]]
}

# Leakage in state STATE {CLK c D d RESET_B r Q q} (RESET_B = 0 forces Q =
# 0): the state is set by the pins themselves (the clear released, Q loaded
# by a clock edge, then CLK and D moved to their levels) and held LEAK_HOLD.
# The supply current is a DC figure only once the stacks' inner nodes,
# which only leakage moves, have settled: after a 5 ns hold it read up to
# 25 times the DC operating point; they take ~10 us. The run is made at
# each of the template's leakage gmins (::iffy::tpl::leak_gmins), the
# second to show the first has not moved the figure. Echoes
#   IFFY sl TAG watts watts_before q_end
#   IFFY slf TAG watts_at_the_smaller_gmin
# (the supply power averaged over the hold's last tenth, and over the tenth
# before it: the caller requires them equal to leak_settled). (A hold costs
# under a tenth of a second: about 2 s of a corner's session for the twelve
# states at both gmins.)
namespace eval ::iffy::char::seq {
    variable leak_hold 60000.0      ;# ns
    variable leak_settled 0.005
}
# Whether a held state's supply power P (the hold's last tenth) has settled:
# within LEAK_SETTLED of itself from P0, the tenth before
proc ::iffy::char::seq::leak_settled_ok {p p0} {
    variable leak_settled
    return [expr {abs($p - $p0) <= $leak_settled * abs($p)}]
}

proc ::iffy::char::seq::leak_lines {state vdd tag} {
    variable gap; variable leak_hold
    set f [fast]; set step [expr {[span $f] + $gap}]
    set c [dict get $state CLK]; set d [dict get $state D]; set r [dict get $state RESET_B]; set q [dict get $state Q]
    set pins [dict create RESET_B {init 0 edges {}} CLK {init 0 edges {}} D [list init $q edges {}]]
    set t 0.0
    if {$r} {
        dict set pins RESET_B edges [list [list r $t 0 $f set]]
        set t [expr {$t + $step}]
        set ck [list [list r $t 0 $f set]]
        set t [expr {$t + $step + 0.5}]
        if {!$c} { lappend ck [list f $t 0 $f set]; set t [expr {$t + $step}] }
        dict set pins CLK edges $ck
    } elseif {$c} {
        dict set pins CLK edges [list [list r $t 0 $f set]]
        set t [expr {$t + $step}]
    }
    if {$d != $q} {
        dict set pins D edges [list [list [expr {$d ? "r" : "f"}] $t 0 $f set]]
        set t [expr {$t + $step}]
    }
    set scen [dict create tag $tag load [nominal_load] settle 0 until [expr {$t + $leak_hold}] pins $pins]
    set s {}
    set w [expr {$leak_hold / 10.0}]
    foreach g [::iffy::tpl::leak_gmins] kind {sl slf} {
        # the edges and the long hold alike on the edge-following step, at
        # most a fiftieth of the hold
        lassign [fixed_run $scen $vdd [::iffy::char::si [expr {$leak_hold / 50.0}]]] plan runs
        set tend [dict get $plan tend]
        lappend s "option abstol=1e-16 gmin=$g" {*}$runs
        lappend s "meas tran il integ i(vdd) from=[::iffy::char::si [expr {$tend - $w}]] to=[::iffy::char::si $tend]"
        lappend s "let pl = -il / [::iffy::char::sec $w] * $vdd"
        if {$kind eq "sl"} {
            lappend s "meas tran il0 integ i(vdd) from=[::iffy::char::si [expr {$tend - 2 * $w}]] to=[::iffy::char::si [expr {$tend - $w}]]"
            lappend s "meas tran qe find v(q) at=[::iffy::char::si [expr {$tend - 0.01}]]"
            lappend s "let pl0 = -il0 / [::iffy::char::sec $w] * $vdd"
            lappend s "echo \"IFFY sl $tag \$&pl \$&pl0 \$&qe\""
        } else {
            lappend s "echo \"IFFY slf $tag \$&pl\""
        }
        lappend s "destroy all"
    }
    lappend s "option abstol=1e-12 gmin=1e-12"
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
# Characterize the flop CELL (extracted netlist NETLIST) in the running
# ngspice session H: the input edges' shapes (from DRIVER's netlist DNET),
# then the flop's arcs, constraints, pulse widths and leakage, then each
# input's capacitance (its own circuit and its lumped equivalent's), each kind accounted and reported
# as it goes (char::account, char::say). Returns what collect makes of it.
# The start of one kind of work in session H: the run count from zero,
# and the meter reading its cost is measured from
proc ::iffy::char::seq::begin {h} {
    variable runs 0
    return [::iffy::char::meter $h]
}

# Its end: the progress line "CELL TEXT, seconds TAIL" and its cost under
# KIND, the runs since begin (M) for POINTS points
proc ::iffy::char::seq::done {h cell kind points m text {tail ""}} {
    variable runs
    ::iffy::char::say "$cell $text, [::iffy::char::since $m]$tail"
    ::iffy::char::account $h $cell $kind $runs $points $m
}

proc ::iffy::char::seq::characterize {h dir cell netlist driver dnet models vdd temp} {
    variable con_slews; variable tables; variable widths; variable options; variable table_options; variable runs
    set slews $::iffy::char::slews; set loads $::iffy::char::loads
    set ns [llength $slews]; set nl [llength $loads]
    variable shaped
    # the input edges' shapes, once a session (the first flop pays for them)
    if {![info exists shaped($h)]} {
        set m [begin $h]
        lassign [shape_lines $vdd] lines runs
        set shaped($h) [::iffy::kit::spice_do $h [concat [list "source [shape_circuit $dir $dnet $models $vdd $temp]"] $lines]]
        done $h $cell "input edges" $ns $m "input edges: $ns slews in $runs runs"
    }
    set results $shaped($h)
    # the flop's circuit, and what every run's waveforms are made of
    ::iffy::kit::spice_do $h [concat [list "source [circuit $dir $cell $netlist $models $vdd $temp]"] [prelude_lines $vdd] [list "option $table_options"]]
    # the arcs: clock-to-Q, the clear at each CLK level, the clock's own
    # energy; a progress line per row of the grid
    foreach what {clock-to-Q clear "clock power"} {
        set m [begin $h]
        set i 0
        foreach sc $slews {
            set s {}
            switch -- $what {
                clock-to-Q {
                    set j 0
                    foreach load $loads { lappend s {*}[clock_q_lines $sc $load $vdd [list $cell $i $j]]; incr j }
                }
                clear {
                    set j 0
                    foreach load $loads {
                        foreach clk {0 1} { lappend s {*}[clear_lines $sc $load $clk $vdd [list $cell $clk $i $j]] }
                        incr j
                    }
                }
                "clock power" { lappend s {*}[clock_power_lines $sc $vdd [list $cell $i]] }
            }
            lappend results {*}[::iffy::kit::spice_do $h $s]
            incr i
            if {$what ne "clock power" && $i < $ns} { ::iffy::char::say "$cell $what: [expr {$i * $nl}]/[expr {$ns * $nl}] grid points, [::iffy::char::since $m]" }
        }
        if {$what eq "clock power"} {
            done $h $cell $what $ns $m "$what: $ns/$ns slews"
        } else {
            done $h $cell $what [expr {$ns * $nl}] $m "$what: [expr {$ns * $nl}]/[expr {$ns * $nl}] grid points"
        }
    }
    # the constraints, table by table, and the pulse widths; each row's
    # points start from CLK->Q at its clock slew (see guess)
    set cqd {}
    foreach r $results { if {[lindex $r 0] eq "cq" && [lindex $r 1] eq $cell} { dict set cqd [lindex $r 2],[lindex $r 3] [lindex $r 4] } }
    set shifts {}
    foreach sc $con_slews {
        set k [shape_index $sc],[lindex $::iffy::char::nominal 1]
        if {![dict exists $cqd $k]} { error "$cell: no CLK->Q at $sc ns" }
        lappend shifts [expr {[::iffy::char::number [dict get $cqd $k] "$cell CLK->Q at $sc ns"] * 1e9}]
    }
    ::iffy::kit::spice_do $h [list "option $options"]
    set con {}
    set npts [expr {[llength $con_slews] ** 2}]
    set ntab [expr {[llength [concat {*}[lmap {t d} $tables {dict remove $d pin}]]] / 2}]
    set k 0
    dict for {type t} $tables {
        dict for {c kind} [dict remove $t pin] {
            incr k
            set m [begin $h]
            dict set con $type $c [table_search $h $cell $kind $vdd "$type $c" $shifts]
            done $h $cell "constraint $type $c" $npts $m "$type $c: $npts points in $runs runs" " (table $k of $ntab)"
        }
    }
    dict for {pin w} $widths {
        dict for {c kind} $w {
            set m [begin $h]
            dict set con min_pulse_width/$pin $c [width_search $h $cell $kind $vdd "min_pulse_width $pin $c" $shifts]
            done $h $cell "pulse width $pin $c" [llength $con_slews] $m "min_pulse_width $pin $c: [llength $con_slews] points in $runs runs"
        }
    }
    # leakage in every state
    set m [begin $h]
    set s [list]
    foreach st [states] { lappend s {*}[leak_lines $st $vdd [list $cell [state_name $st]]] }
    lappend results {*}[::iffy::kit::spice_do $h $s]
    done $h $cell leakage [llength [states]] $m "leakage: [llength [states]] states"
    ::iffy::kit::spice_do $h [list "option reltol=1e-3 chgtol=1e-14"]
    # each input's capacitance, by delay matching on a gate, in its state
    set caps {}
    set m [begin $h]
    set inputs [::iffy::catalog::get $cell inputs]
    foreach p $inputs {
        # (the waveforms' bases are built again on each circuit)
        set setup [prelude_lines $vdd]
        set r [::iffy::char::pin_caps $h $dir $cell $netlist $driver $dnet $models $vdd $temp $p [cap_lines $p $vdd] $setup]
        dict set caps $p [dict filter $r key rise fall]
        incr runs [dict get $r runs]
    }
    done $h $cell "pin capacitance" [expr {2 * [llength $inputs]}] $m "pin capacitance: [llength $inputs] pins in $runs runs"
    return [collect $cell $results $vdd $con $caps]
}

# The searches of one constraint table of KIND in session H: row by row of
# CLK's slew, a generous run (the constrained edge at the grid's fastest
# slew: wholly clear of the clock's, its slew cannot matter) gives the row
# its reference crossing, then each point of the row is searched from its
# neighbours' results (guess, with SHIFTS) and the slope of g found at the
# point above. Returns {i {j {value .. runs ..}}}.
proc ::iffy::char::seq::table_search {h cell kind vdd what shifts} {
    variable con_slews
    set found {}; set out {}; set slopes {}
    set i 0
    foreach sc $con_slews {
        set dref [generous $h $kind $sc [fast] $vdd "$cell $what at CLK $sc ns"]
        set j 0
        foreach sp $con_slews {
            set where "$cell $what at \[$i $j\] (CLK $sc ns, pin $sp ns)"
            set r [point_search $h $kind $sc $sp $vdd $dref [guess $found $i $j $con_slews $shifts] [slope_guess $slopes $i $j] $where]
            dict set found $i,$j [dict get $r value]
            if {[dict get $r slope] ne ""} { dict set slopes $i,$j [dict get $r slope] }
            dict set out $i $j $r
            incr j
        }
        incr i
    }
    return $out
}

# The pulse widths of KIND: one point per slew (the pulse's own edges), each
# with its own generous pulse. Returns {i {0 {value .. runs ..}}}.
proc ::iffy::char::seq::width_search {h cell kind vdd what shifts} {
    variable con_slews
    set found {}; set out {}
    set hint ""
    set i 0
    foreach sp $con_slews {
        set where "$cell $what at \[$i\] ($sp ns)"
        set dref [generous $h $kind $sp $sp $vdd $where]
        set r [point_search $h $kind $sp $sp $vdd $dref [guess $found $i 0 $con_slews $shifts] $hint $where]
        dict set found $i,0 [dict get $r value]
        if {[dict get $r slope] ne ""} { set hint [dict get $r slope] }
        dict set out $i 0 $r
        incr i
    }
    return $out
}

# The generous run of KIND at SC, SP: it must pass; returns its reference
# crossing (s)
proc ::iffy::char::seq::generous {h kind sc sp vdd where} {
    set gen [lindex [bracket $kind $sc $sp] 2]
    set g [scenario $kind $sc $sp $gen $gen]
    lassign [run $h $g [plan $g $gen $gen] $vdd $gen 1] ok m
    if {!$ok} { error "$where: even the generous offset ($gen ns) fails the criterion" }
    return $m
}

# One point's search (see search), its scenario planned for the bracket
proc ::iffy::char::seq::point_search {h kind sc sp vdd dref guess hint where} {
    lassign [bracket $kind $sc $sp] lo hi
    set scen [scenario $kind $sc $sp $lo $hi]
    set plan [plan $scen $lo $hi]
    return [search [list ::iffy::char::seq::probe $h $scen $plan $vdd $dref] $lo $hi $guess $hint $where]
}

# --- reading the results back -------------------------------------------------
# From the session's IFFY lines RESULTS (shapes, arcs, leakage), the searches
# CON ({type {constraint {i {j search}}}}) and the pins' capacitances CAPS
# ({pin {rise C fall C}}, pF), the data the Liberty writer takes
# for CELL (see ::iffy::liberty::write): {kind seq inputs .. leakage ..
# clock_power .. pins {Q {arcs ..}} constraints .. widths .. con_slews ..}
proc ::iffy::char::seq::collect {cell results vdd con caps} {
    variable con_slews; variable tables; variable widths
    set slews $::iffy::char::slews; set loads $::iffy::char::loads
    set N ::iffy::char::number
    # every input edge's shape must have come out whole (char::edge_check)
    for {set k 0} {$k < [llength $slews]} {incr k} { ::iffy::char::edge_check $results shape_$k }
    set cq {}; set cl {}; set ck {}; set leak {}
    foreach r $results {
        if {[lindex $r 1] ne $cell} continue
        switch -- [lindex $r 0] {
            cq  { dict set cq [lindex $r 2] [lindex $r 3] [lrange $r 4 end] }
            cl  { dict set cl [lindex $r 2] [lindex $r 3] [lindex $r 4] [lrange $r 5 end] }
            ck  { dict set ck [lindex $r 2] [lrange $r 3 end] }
            sl  { dict set leak [lindex $r 2] [lrange $r 3 end] }
            slf { dict lappend leak [lindex $r 2] [lindex $r 3] }
        }
    }
    # the clock's own energy per edge when Q holds (pJ), per slew
    set ck_rise {}; set ck_fall {}
    for {set i 0} {$i < [llength $slews]} {incr i} {
        if {![dict exists $ck $i]} { error "$cell: no clock-power run at slew index $i" }
        lassign [dict get $ck $i] er0 ef0 ef1 er1 qlo qhi
        foreach v {er0 ef0 ef1 er1 qlo qhi} { $N [set $v] "$cell clock power $v at slew $i" }
        if {![::iffy::char::settled $qlo 0 $vdd] || ![::iffy::char::settled $qhi $vdd $vdd]} { error "$cell clock power at slew $i: Q did not hold ($qlo, $qhi V)" }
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
            if {![::iffy::char::settled $v1 $vdd $vdd] || ![::iffy::char::settled $v2 0 $vdd]} { error "$where: Q not settled at a clock-to-Q window's end ($v1, $v2 V)" }
            dict set row cell_rise $j [expr {$d1 * 1e9}]
            dict set row rise_transition $j [expr {$t1 * 1e9}]
            dict set row rise_power $j [expr {-$e1 * $vdd * 1e12 - $half_cv2 - [lindex $ck_rise $i]}]
            dict set row cell_fall $j [expr {$d2 * 1e9}]
            dict set row fall_transition $j [expr {$t2 * 1e9}]
            dict set row fall_power $j [expr {-$e2 * $vdd * 1e12 - $half_cv2 - [lindex $ck_rise $i]}]
            foreach clk {0 1} {
                lassign [dict get $cl $clk $i $j] d t e v vu vs
                foreach x {d t e v vu vs} { $N [set $x] "$x of the clear (CLK $clk) at $where" }
                if {![::iffy::char::settled $vs $vdd $vdd]} { error "$where: Q not settled high when the clear's window opens with CLK $clk ($vs V)" }
                if {![::iffy::char::settled $v 0 $vdd] || ![::iffy::char::settled $vu 0 $vdd]} { error "$where: Q not cleared and held with CLK $clk ($v, $vu V)" }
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
    # constraints and widths: each search's value (ns), sound (see search)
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
        lassign [dict get $leak $name] p p0 qe pf
        $N $p "$cell leakage in $name"; $N $p0 "$cell leakage before in $name"; $N $qe "$cell Q in $name"
        $N $pf "$cell leakage in $name at the smaller gmin"
        if {![::iffy::char::settled $qe [expr {[dict get $st Q] * $vdd}] $vdd]} { error "$cell: state $name did not set Q ($qe V)" }
        if {![leak_settled_ok $p $p0]} {
            error "$cell: leakage in $name still moving at the hold's end ($p0 -> $p W): lengthen leak_hold"
        }
        lassign [::iffy::tpl::leak_gmins] g gf
        dict set lk $name [::iffy::char::leak_figure $cell $name [dict create $g [expr {$p * 1e9}] $gf [expr {$pf * 1e9}]]]
    }
    # input capacitances (pF), each edge's lumped equivalent
    set inputs {}
    foreach p [::iffy::catalog::get $cell inputs] {
        foreach e {rise fall} {
            if {![dict exists $caps $p $e]} { error "$cell $p: no capacitance ($e)" }
            set c$e [$N [dict get $caps $p $e] "$cell $p capacitance ($e)"]
        }
        set rc $crise; set fc $cfall
        if {$rc <= 0 || $fc <= 0} { error "$cell $p: a capacitance not above zero ($rc, $fc pF)" }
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

# One search's value (ns) from CON, sound (see sound): a passing run at the
# value and a failing one within the resolution below it were simulated,
# in fewer runs than the bound.
proc ::iffy::char::seq::con_value {con cell type c i j} {
    set where "$cell $type $c at \[$i $j\]"
    if {![dict exists $con $type $c $i $j]} { error "$where: no result" }
    set r [dict get $con $type $c $i $j]
    sound $r $where
    return [dict get $r value]
}
