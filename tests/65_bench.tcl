# Stage 65: the bench (lib/bench.tcl), an independent check of every Liberty
# entry type against ngspice on the extracted cells, driven by real gates.
# Both CI corners simulate once (one ngspice process each, side by side); the
# committed tt and ss Liberty files must pass it, and copies of them with
# planted faults must fail it, each in the entry it was planted in:
# every figure x2 and x0.5, rise/fall swaps, timing sense swapped, a wrong
# function, a minimum written for a maximum. The tie's leakage and
# constants are checked the same way (its leakage is 0 to the solver, so it
# is planted just past and just inside the leakage floor). Every leakage
# figure is the one a thousandth of the leakage gmin does not move, and the
# bench run at ngspice's default gmin refuses its own. The verdict
# function is held to its tolerances around real bench results, and the
# delay tolerance to the mission's figure.

namespace eval ::iffy::test::bench {
    # every entry type the bench checks, per logic cell
    variable entries {cell_rise cell_fall rise_transition fall_transition rise_power fall_power
                      rise_capacitance fall_capacitance capacitance leakage_power cell_leakage_power
                      timing_sense function}
    variable tables {cell_rise cell_fall rise_transition fall_transition rise_power fall_power}
    variable attrs {rise_capacitance fall_capacitance capacitance cell_leakage_power}
    # every entry type the bench checks, per tie
    variable tie_entries {leakage_power cell_leakage_power function}
    variable checked {}   ;# corner -> rows of the committed file
}

# --- the cheap parts: no simulation ---------------------------------------------

case bench_evaluator {
    # the bench's own Liberty boolean evaluator, on truth tables
    set cases {
        {!A}         {A}      {1 0}
        {A}          {A}      {0 1}
        {A'}         {A}      {1 0}
        {(A&B)}      {A B}    {0 0 0 1}
        {A*B}        {A B}    {0 0 0 1}
        {A B}        {A B}    {0 0 0 1}
        {A|B}        {A B}    {0 1 1 1}
        {A+B}        {A B}    {0 1 1 1}
        {A^B}        {A B}    {0 1 1 0}
        {!(A&B)}     {A B}    {1 1 1 0}
        {(A+B)'}     {A B}    {1 0 0 0}
        {A|B&C}      {A B C}  {0 1 0 1 0 1 1 1}
        {A&B^C}      {A B C}  {0 0 0 1 0 1 0 0}
        {!A&B|C}     {A B C}  {0 0 1 0 1 1 1 1}
        {1}          {A}      {1 1}
        {A&0}        {A}      {0 0}
    }
    foreach {fn pins want} $cases {
        set got {}
        for {set k 0} {$k < (1 << [llength $pins])} {incr k} {
            set v {}
            set i 0
            foreach p $pins { dict set v $p [expr {($k >> $i) & 1}]; incr i }
            lappend got [::iffy::bench::evaluate $fn $v]
        }
        assert {$got eq $want} "'$fn' over $pins (first pin lowest): $got, want $want"
    }
    foreach bad {{A&} {(A} {A B)} {Z}} {
        assert {[catch {::iffy::bench::evaluate $bad {A 0 B 1}}]} "'$bad' is refused"
    }
    # sensitization of a NAND2 and a NOR2 (not yet in the catalog): the side
    # input at the value that lets the switching input through
    set saved $::iffy::catalog::cells
    try {
        dict set ::iffy::catalog::cells nand2_t {kind logic inputs {A B} outputs Y function {Y {!(A&B)}}}
        dict set ::iffy::catalog::cells nor2_t {kind logic inputs {A B} outputs Y function {Y {!(A|B)}}}
        assert {[::iffy::bench::sensitize nand2_t A Y] eq {{B 1}}} "nand2 A needs B high: [::iffy::bench::sensitize nand2_t A Y]"
        assert {[::iffy::bench::sensitize nand2_t B Y] eq {{A 1}}} "nand2 B needs A high"
        assert {[::iffy::bench::sensitize nor2_t A Y] eq {{B 0}}} "nor2 A needs B low: [::iffy::bench::sensitize nor2_t A Y]"
        assert {[llength [::iffy::bench::states nand2_t]] == 4} "four input states"
        assert {[::iffy::bench::state_name {A 0 B 1}] eq {!A&B}} "a state's when"
    } finally {
        set ::iffy::catalog::cells $saved
    }
}

case bench_interpolation {
    # the bench's own bilinear interpolation: exact at the grid, linear along
    # each index, bilinear inside; outside the table it refuses
    set t {index_1 {0.1 0.3} index_2 {0.01 0.05} values {{1.0 3.0} {2.0 8.0}}}
    foreach {x y want} {0.1 0.01 1.0  0.1 0.05 3.0  0.3 0.01 2.0  0.3 0.05 8.0
                        0.2 0.01 1.5  0.1 0.03 2.0  0.2 0.03 3.5  0.25 0.04 5.5} {
        near [::iffy::bench::interpolate $t $x $y] $want 0 1e-12 "table at ($x, $y)"
    }
    # a 3x3 table: the segment holding the point is the one used
    set t {index_1 {0.1 0.2 0.4} index_2 {1 2 4} values {{1 2 4} {2 4 8} {4 8 16}}}
    near [::iffy::bench::interpolate $t 0.3 3] [expr {0.5 * (0.5*4 + 0.5*8) + 0.5 * (0.5*8 + 0.5*16)}] 0 1e-12 "second segment"
    assert {[catch {::iffy::bench::interpolate $t 0.05 2}]} "a slew below the table is refused"
    assert {[catch {::iffy::bench::interpolate $t 0.2 5}]} "a load above the table is refused"
}

case bench_tolerance_delay_is_mission {
    # the mission: a delay re-simulates within 5% or 2 ps of its table,
    # whichever is larger. Loosening either number must fail here.
    set t [dict get $::iffy::bench::tolerance delay]
    assert {[dict get $t rel] == [::iffy::spec::get resim_pct] / 100.0} "delay tolerance is the spec's 5% (is [dict get $t rel])"
    assert {abs([dict get $t abs] - [::iffy::spec::get resim_floor_ps] / 1000.0) < 1e-12 && [dict get $t unit] eq "ns"} "delay floor is the spec's 2 ps (is [dict get $t abs] [dict get $t unit])"
    foreach e {cell_rise cell_fall} {
        assert {[dict get $::iffy::bench::kind_of $e] eq "delay"} "$e is held to the delay tolerance"
    }
    # every entry type has a kind, every kind a tolerance with its reason
    foreach e $::iffy::test::bench::entries {
        assert {[dict exists $::iffy::bench::kind_of $e]} "$e has a kind"
        set k [dict get $::iffy::bench::kind_of $e]
        assert {[dict exists $::iffy::bench::tolerance $k why] && [string length [dict get $::iffy::bench::tolerance $k why]] > 20} "$k has a reason"
        assert {[dict exists $::iffy::bench::tolerance $k exact] || ([dict exists $::iffy::bench::tolerance $k rel] && [dict exists $::iffy::bench::tolerance $k abs])} "$k has rel and abs"
    }
}

case bench_deck_text {
    # the deck is the bench's own: the kit's model route, real-gate drivers,
    # a supply per DUT, .meas statements and no control block
    set dir [::iffy::kit::rundir bench_deck_text]
    set nets {}
    foreach c [lsort -unique [concat [::iffy::bench::cells] $::iffy::bench::driver]] {
        dict set nets $c [::iffy::lvs::canonical [::iffy::lvs::extract $dir [list load [::iffy::catalog::full $c]] [::iffy::catalog::full $c]]]
    }
    assert {[lsort [::iffy::bench::cells]] eq [lsort [concat [::iffy::catalog::logic] [::iffy::catalog::of_kind tie]]]} "the bench holds every logic cell and every tie"
    foreach corner $::iffy::tpl::ci_corners {
        set d [::iffy::bench::deck $dir deck_$corner [::iffy::bench::cells] $corner $nets]
        set text [::iffy::kit::read_file [dict get $d deck]]
        set lib ".lib [::iffy::kit::path $::iffy::tpl::model_file] [::iffy::tpl::corner $corner section]"
        assert {[string first "\n$lib\n" $text] >= 0} "$corner deck loads the models by '$lib'"
        assert {[string first ".control" $text] < 0 && [string first "models_" $text] < 0} "no control block, no flattened model file"
        assert {[regexp -all -line {^\.tran } $text] == 1} "one transient"
        assert {[regexp -all -line "^\\.options .* gmin=$::iffy::tpl::leak_gmin\$" $text] == 1 && [dict get $d gmin] == $::iffy::tpl::leak_gmin} "at the template's leakage gmin"
        set np [llength [dict get $d points]]
        set ns [llength [dict get $d statics]]
        assert {[regexp -all -line {^vdd_[ps]\d+ } $text] == $np + $ns} "a supply per DUT"
        assert {[regexp -all -line {^xp\d+_dut } $text] == $np} "a DUT per point"
        assert {[regexp -all -line "^xp\\d+_d$::iffy::bench::driver_stages .*[::iffy::catalog::full $::iffy::bench::driver]\$" $text] == $np} "every pin driven by a gate"
        assert {[regexp -all -line {^\.meas tran p\d+_[rf]_slew trig v\(p\d+_in\)} $text] == 2 * $np} "the slew measured at each pin, both edges"
        assert {[regexp -all -line {pwl} $text] == 1} "one PWL source, into the chains"
        # the pins' capacitances, on a deck of their own: per input and edge
        # the cell driven by a chain of the driver, and in a second circuit
        # the chain alone with a lumped capacitor, run by a control block
        set probes [::iffy::bench::cap_probes [::iffy::catalog::logic] $nets]
        set d [::iffy::bench::cap_deck $dir cap_$corner $corner $nets $probes]
        set text [::iffy::kit::read_file [dict get $d deck]]
        set lump [::iffy::kit::read_file [file join $dir cap_${corner}_lump.cir]]
        set ni 0
        foreach c [::iffy::catalog::logic] { incr ni [llength [::iffy::catalog::get $c inputs]] }
        assert {[llength $probes] == 2 * $ni} "a probe per input and edge ([llength $probes])"
        assert {[string first "\n$lib\n" $text] >= 0 && [string first "\n$lib\n" $lump] >= 0} "$corner: both circuits load the models by '$lib'"
        assert {[regexp -all -line {^xk\d+_dut } $text] == [llength $probes] && [regexp -all -line {_dut } $lump] == 0} "a cell per probe, none in the lumped circuit"
        set drv [::iffy::catalog::full $::iffy::bench::driver]
        foreach x [list $text $lump] side {a b} {
            assert {[regexp -all -line "^xk\\d+_$side\\d+ .*$drv\$" $x] == $::iffy::bench::driver_stages * [llength $probes]} "every probe's pin ($side) driven by a chain of $::iffy::bench::driver_stages"
        }
        assert {[regexp -all -line {^cc_k\d+ } $lump] == [llength $probes]} "a lumped capacitor per probe"
        assert {[string first ".control" $text] >= 0 && [regexp -line "^source .*cap_${corner}_lump.cir\$" $text]} "a control block that takes the lumped circuit second"
        assert {[regexp -all -line {^tran } $text] == $::iffy::bench::cap_slew_runs + $::iffy::bench::cap_match_runs} "the searches' runs, a count"
    }
}

# A capacitance deck's log as its control block echoes it, for one probe:
# the last slew run at SLEW (ns), the lumped capacitor's last two estimates
# C0 and C (pF)
proc ::iffy::test::bench::cap_log {file slew c0 c} {
    set s ""
    for {set n 1} {$n <= $::iffy::bench::cap_slew_runs} {incr n} { append s "IFBC slew $n k0 3e-14 [format %.9e [expr {$slew * 1e-9}]] 1.1e-10\n" }
    append s "IFBC target k0 3e-14 1.1e-10 2400\n"
    for {set n 1} {$n <= $::iffy::bench::cap_match_runs} {incr n} { append s "IFBC lump $n k0 [format %.9e [expr {$c0 * 1e-12}]] 1.1e-10\n" }
    append s "IFBC cap k0 [format %.9e [expr {$c * 1e-12}]]\n"
    ::iffy::kit::write_file $file $s
    return $file
}

case bench_capacitance_search_closes {
    # a capacitance search counts only when it has closed: its last slew run
    # within the gap of the library's slew (2.02 ps off fails, 1.98 passes),
    # its lumped capacitor's last step within the resolution (1.01 x fails,
    # 0.99 x passes); anything else is an error, never a figure
    set dir [::iffy::kit::rundir bench_capacitance_search_closes]
    set d [dict create probes [list [dict create id k0 cell inv_2 pin A edge rise]]]
    set sn [dict get $::iffy::bench::cap_condition slew]
    set gap $::iffy::bench::cap_slew_close; set res $::iffy::bench::cap_close
    foreach {ds f ok why} [list 0 0 1 "closed" [expr {1.01 * $gap}] 0 0 "slew 1.01 x the gap off" [expr {-0.99 * $gap}] 0 1 "slew 0.99 x the gap off" \
                               0 1.01 0 "a last step of 1.01 x the resolution" 0 0.99 1 "a last step of 0.99 x the resolution"] {
        set c 0.004
        set log [::iffy::test::bench::cap_log [file join $dir k0.log] [expr {$sn + $ds}] [expr {$c * (1 - $f * $res)}] $c]
        set rc [catch {::iffy::bench::cap_results $d $log} msg]
        assert {($rc == 0) == $ok} "$why: [expr {$ok ? "a figure" : "an error"}] ($msg)"
        if {$ok} { near [dict get $msg k0 cap] $c 1e-9 0 "$why: the lumped capacitor in pF" }
    }
}

# --- the simulation ---------------------------------------------------------------

proc ::iffy::test::bench::rows {corner} {
    variable checked
    if {![dict exists $checked $corner]} {
        dict set checked $corner [::iffy::bench::check [::iffy::views::liberty $corner] $corner]
    }
    return [dict get $checked $corner]
}

foreach corner $::iffy::tpl::ci_corners {
    case bench_$corner [list apply {{corner} {
        set t0 [clock milliseconds]
        set m [::iffy::bench::measured $corner]
        puts [format "    %s simulated: %d points, %d static states, %d ngspice process(es) for the corner, %.1f s wall for all corners side by side (this case %.1f s)" \
                  $corner [llength [dict get $m points]] [llength [dict get $m statics]] [dict get $m processes] \
                  [dict get $m seconds] [expr {([clock milliseconds] - $t0) / 1000.0}]]
        set rows [::iffy::test::bench::rows $corner]
        foreach r $rows { puts "    [::iffy::bench::format_row $corner $r]" }
        # every entry type of every logic cell was checked
        foreach c [::iffy::catalog::logic] {
            set mine [lmap r $rows {expr {[dict get $r cell] eq $c ? [dict get $r entry] : [continue]}}]
            foreach e $::iffy::test::bench::entries {
                assert {$e in $mine} "$corner $c: $e checked"
            }
            set n [llength [::iffy::bench::states $c]]
            assert {[llength [lsearch -all -exact $mine leakage_power]] == $n} "$c: leakage of all $n states"
            assert {[llength [lsearch -all -exact $mine function]] == $n * [llength [::iffy::catalog::get $c outputs]]} "$c: function in all $n states"
        }
        # and of every tie: its one state's leakage, the mean, every output's level
        foreach c [::iffy::catalog::of_kind tie] {
            set mine [lmap r $rows {expr {[dict get $r cell] eq $c ? [dict get $r entry] : [continue]}}]
            foreach e $::iffy::test::bench::tie_entries { assert {$e in $mine} "$corner $c: $e checked" }
            assert {[llength [lsearch -all -exact $mine leakage_power]] == 1} "$c: its one state's leakage"
            assert {[llength [lsearch -all -exact $mine function]] == [llength [::iffy::catalog::get $c outputs]]} "$c: every output's level"
        }
        # the points: several per arc, both edges, spread over the grid
        set L [::iffy::bench::liberty_figures [::iffy::views::liberty $corner]]
        set arcs {}
        foreach p [dict get [::iffy::bench::measured $corner] points] {
            dict lappend arcs "[dict get $p cell] [dict get $p pin] [dict get $p out]" $p
        }
        dict for {arc pts} $arcs {
            lassign $arc c pin out
            set grid [lmap p $pts {expr {[dict get $p role] eq "grid" ? $p : [continue]}}]
            assert {[llength $grid] >= 9} "$corner $arc: at least 9 grid points ([llength $grid])"
            set t [dict get $L cells [::iffy::catalog::full $c] outputs $out arcs $pin tables cell_rise]
            set segs {}; set lsegs {}; set ongrid 0
            foreach p $grid {
                foreach ed {r f} {
                    set s [dict get $p $ed slew]
                    lappend segs [::iffy::bench::bracket [dict get $t index_1] $s slew]
                    if {[lsearch -real [dict get $t index_1] $s] >= 0} { incr ongrid }
                }
                lappend lsegs [::iffy::bench::bracket [dict get $t index_2] [dict get $p load] load]
                if {[lsearch -real [dict get $t index_2] [dict get $p load]] >= 0} { incr ongrid }
            }
            assert {[llength [lsort -unique $segs]] >= 3 && [llength [lsort -unique $lsegs]] >= 3} \
                "$corner $arc: points in 3 or more slew and load segments ([lsort -unique $segs] / [lsort -unique $lsegs])"
            assert {$ongrid == 0} "$corner $arc: grid points lie off the table's indices"
            # the outer region: each edge in the last load interval and past
            # the third index from the end (0.55 ns), one past the second
            # (0.9 ns): every table's last column is read with weight, its
            # last row on the rising input
            set i1 [dict get $t index_1]; set i2 [dict get $t index_2]
            foreach ed {r f} {
                set far [lmap p $grid {expr {[dict get $p load] > [lindex $i2 end-1] ? $p : [continue]}}]
                assert {[llength $far]} "$corner $arc $ed: points in the last load interval ([lindex $i2 end-1]..[lindex $i2 end] pF)"
                set slow [tcl::mathfunc::max {*}[lmap p $grid {dict get $p $ed slew}]]
                assert {$slow > [lindex $i1 end-2]} "$corner $arc $ed: the slowest slew [format %.3f $slow] ns lies past [lindex $i1 end-2] ns"
                dict set reach $ed $slow
            }
            assert {max([dict get $reach r], [dict get $reach f]) > [lindex $i1 end-1]} "$corner $arc: a slew past [lindex $i1 end-1] ns"
            puts [format "    %s %s: the slowest slews %.3f ns (in rising) and %.3f ns (in falling); loads to %.3f pF" $corner $arc \
                      [dict get $reach r] [dict get $reach f] [tcl::mathfunc::max {*}[lmap p $grid {dict get $p load}]]]
        }
        # worst error per entry type (what the tolerances were chosen from)
        set worst {}
        foreach r $rows {
            dict with r {
                set f [::iffy::bench::excess $sim $lib $kind]
                if {$f eq ""} continue
                set e [expr {abs($lib - $sim)}]
                set pct [expr {$sim != 0 ? 100.0 * $e / abs($sim) : 0}]
                if {![dict exists $worst $entry] || $f > [lindex [dict get $worst $entry] 0]} {
                    dict set worst $entry [list $f $pct $e $cell]
                }
            }
        }
        dict for {e w} $worst {
            lassign $w f pct err c
            puts [format "    %s worst %-18s %6.2f%% (%.3g, %s): %.2f of its tolerance" $corner $e $pct $err $c $f]
        }
        set bad [lmap r $rows {expr {[dict get $r ok] ? [continue] : [::iffy::bench::format_row $corner $r]}}]
        assert {[llength $bad] == 0} "[llength $bad] of [llength $rows] figures off: [join [lrange $bad 0 3] { | }]"
    }} $corner]
}

# --- the verdict, at its edges, around real bench results ---------------------------
# For each kind: a real simulated figure where the relative part binds, the
# Liberty figure planted just past the tolerance (fails) and just inside
# (passes) on both sides; and one where the floor binds, likewise.
proc ::iffy::test::bench::real_figures {kind} {
    set out {}
    foreach corner $::iffy::tpl::ci_corners {
        foreach r [rows $corner] {
            if {[dict get $r kind] eq $kind && [string is double -strict [dict get $r sim]]} { lappend out [dict get $r sim] }
        }
    }
    if {![llength $out]} { error "no bench figure of kind $kind" }
    return $out
}

proc ::iffy::test::bench::edges {kind} {
    set t [dict get $::iffy::bench::tolerance $kind]
    set rel [dict get $t rel]; set abs [dict get $t abs]
    set figs [real_figures $kind]
    # the relative part: the largest figure (|sim| x rel well above the floor)
    set big [lindex [lsort -real -command {apply {{a b} {expr {abs($a) < abs($b) ? -1 : abs($a) > abs($b)}}}} $figs] end]
    assert {$rel * abs($big) > 1.2 * $abs} "$kind: a real figure where the relative part binds ($big)"
    foreach {f want} [list [expr {1 + $rel * 1.02}] 0 [expr {1 - $rel * 1.02}] 0 [expr {1 + $rel * 0.98}] 1 [expr {1 - $rel * 0.98}] 1] {
        set lib [expr {$big * $f}]
        assert {[::iffy::bench::ok $big $lib $kind] == $want} "$kind: sim $big, Liberty x[format %.4f $f] must [expr {$want ? "pass" : "fail"}]"
    }
    if {$abs > 0} {
        # the floor: the smallest figure (|sim| x rel below the floor)
        set small [lindex [lsort -real -command {apply {{a b} {expr {abs($a) < abs($b) ? -1 : abs($a) > abs($b)}}}} $figs] 0]
        assert {$rel * abs($small) < 0.9 * $abs} "$kind: a real figure where the floor binds ($small)"
        foreach {d want} [list [expr {1.05 * $abs}] 0 [expr {-1.05 * $abs}] 0 [expr {0.95 * $abs}] 1 [expr {-0.95 * $abs}] 1] {
            assert {[::iffy::bench::ok $small [expr {$small + $d}] $kind] == $want} "$kind: sim $small, Liberty [format %+.3g $d] must [expr {$want ? "pass" : "fail"}]"
        }
        return [list $big $small]
    }
    return [list $big]
}

case bench_verdict_delay {
    # the mission's pattern: x1.051 and x0.949 fail, x1.049 and x0.951 pass;
    # where 5% < 2 ps, +-2.1 ps fails and +-1.9 ps passes
    lassign [::iffy::test::bench::edges delay] big small
    foreach {f want} {1.051 0 0.949 0 1.049 1 0.951 1} {
        assert {[::iffy::bench::ok $big [expr {$big * $f}] delay] == $want} "delay $big x$f"
    }
    assert {0.05 * $small < 0.002} "a small real delay where the floor binds: $small ns"
    foreach {d want} {0.0021 0 -0.0021 0 0.0019 1 -0.0019 1} {
        assert {[::iffy::bench::ok $small [expr {$small + $d}] delay] == $want} "delay $small ns [format %+.1f [expr {$d * 1000}]] ps"
    }
    puts "    delay: sim $big ns (5% binds) and $small ns (2 ps binds)"
}

foreach kind {transition energy capacitance leakage} {
    case bench_verdict_$kind [list apply {{kind} {
        set figs [::iffy::test::bench::edges $kind]
        puts "    $kind: just past fails, just inside passes, both sides, at sim [join $figs { and }]"
    }} $kind]
}

case bench_verdict_exact {
    foreach corner $::iffy::tpl::ci_corners {
        foreach r [::iffy::test::bench::rows $corner] {
            dict with r {
                if {$kind eq "sense"} {
                    set other [expr {$sim eq "negative_unate" ? "positive_unate" : "negative_unate"}]
                    assert {[::iffy::bench::ok $sim $sim sense] && ![::iffy::bench::ok $sim $other sense] && ![::iffy::bench::ok $sim non_unate sense]} "sense $sim"
                }
                if {$kind eq "function"} {
                    assert {[::iffy::bench::ok $sim $sim function] && ![::iffy::bench::ok $sim [expr {1 - $sim}] function]} "level $sim"
                }
            }
        }
    }
}

# --- planted faults, each in a copy of a committed Liberty in a run folder ----------
# The cell's block of Liberty TEXT: {first last} character indices.
proc ::iffy::test::bench::cell_block {text cell} {
    set a [string first "cell (\"[::iffy::catalog::full $cell]\")" $text]
    if {$a < 0} { error "no cell $cell" }
    set b [string first "\n    cell (" $text [expr {$a + 1}]]
    if {$b < 0} { set b [string last "\n\}" $text] }
    return [list $a $b]
}

# A copy of CORNER's committed Liberty with CELL's block passed through
# LAMBDA (block text -> block text); the copy must differ.
proc ::iffy::test::bench::plant {job corner cell lambda} {
    set text [::iffy::kit::read_file [::iffy::views::liberty $corner]]
    lassign [cell_block $text $cell] a b
    set block [string range $text $a $b]
    set new [apply $lambda $block]
    if {$new eq $block} { error "planting $job changed nothing" }
    set out [file join [::iffy::kit::rundir $job] [file tail [::iffy::views::liberty $corner]]]
    ::iffy::kit::write_file $out [string replace $text $a $b $new]
    return $out
}

# every values(...) of table ENTRY in BLOCK through LAMBDA, on one row list
# (only the tables of TEMPLATE, when given)
proc ::iffy::test::bench::map_tables {block entry lambda {template {}}} {
    return [map_values $block $entry [list rows [format {lmap r $rows {apply %s $r}} [list $lambda]]] $template]
}

# every values(...) of table ENTRY in BLOCK through LAMBDA, on the table's
# list of rows (one list per slew index)
proc ::iffy::test::bench::map_values {block entry lambda {template {}}} {
    set out ""
    set pos 0
    set n 0
    set head [expr {$template eq {} ? "$entry (" : "$entry (\"$template\")"}]
    while {[set t [string first $head $block $pos]] >= 0} {
        set v [string first "values(" $block $t]
        set e [string first ");" $block $v]
        append out [string range $block $pos [expr {$v + 6}]]
        set rows [regexp -all -inline {"[^"]*"} [string range $block [expr {$v + 7}] [expr {$e - 1}]]]
        set nums [lmap r $rows {lmap x [split [string trim $r \"] ,] {string trim $x}}]
        set new [lmap r [apply $lambda $nums] {string cat \" [join $r {, }] \"}]
        append out [join $new ", \\\n                           "]
        set pos $e
        incr n
    }
    if {!$n} { error "no $entry table" }
    append out [string range $block $pos end]
    return $out
}

proc ::iffy::test::bench::scale_tables {block entry f} {
    return [map_tables $block $entry [list row [string map [list @F $f] {lmap x $row {format %.8f [expr {$x * @F}]}}]]]
}

proc ::iffy::test::bench::scale_attr {block attr f} {
    set n [regsub -all "(\n\\s+$attr : )(-?\[0-9.\]+);" $block "\\1\[format %.8f \[expr {\\2 * $f}\]\];" new]
    if {!$n} { error "no $attr" }
    return [subst -novariables -nobackslashes $new]
}

# Check FILE at CORNER: {rows failing worst}, the worst failure as a multiple
# of its tolerance (0 when only exact kinds fail).
proc ::iffy::test::bench::failing {file corner} {
    set bad {}
    set worst 0
    set rows [::iffy::bench::check $file $corner]
    foreach r $rows {
        if {[dict get $r ok]} continue
        lappend bad $r
        set x [::iffy::bench::excess [dict get $r sim] [dict get $r lib] [dict get $r kind]]
        if {$x ne ""} { set worst [expr {max($worst, $x)}] }
    }
    return [list $rows $bad $worst]
}

# Plant LAMBDA into every logic cell at every CI corner (one at a time); the
# bench must fail, only in ENTRIES of that cell. Prints how far past.
proc ::iffy::test::bench::caught {name entries lambda} {
    foreach corner $::iffy::tpl::ci_corners {
        foreach c [::iffy::catalog::logic] {
            set f [plant bench_fault_$name $corner $c $lambda]
            lassign [failing $f $corner] rows bad worst
            assert {[llength $bad] > 0} "$name in $c at $corner: the bench passed it"
            foreach r $bad {
                assert {[dict get $r cell] eq $c && [dict get $r entry] in $entries} \
                    "$name in $c at $corner: only $entries of $c fail, not [::iffy::bench::format_row $corner $r]"
            }
            set total [llength [lmap r $rows {expr {[dict get $r cell] eq $c && [dict get $r entry] in $entries ? 1 : [continue]}}]]
            puts [format "    %-28s %s %-6s caught: %3d of %3d figures fail%s" $name $corner $c [llength $bad] $total \
                      [expr {$worst > 0 ? [format ", the worst %.1fx its tolerance" $worst] : ""}]]
        }
    }
}

foreach entry [concat $::iffy::test::bench::tables $::iffy::test::bench::attrs leakage_power] {
    foreach {how f} {double 2.0 half 0.5} {
        case bench_fault_${how}_$entry [list apply {{entry f how} {
            if {$entry in $::iffy::test::bench::tables} {
                set body {::iffy::test::bench::scale_tables $b @E @F}
            } elseif {$entry eq "leakage_power"} {
                # every state's value (the groups' `value`), the mean untouched
                set body {::iffy::test::bench::scale_attr $b value @F}
            } else {
                set body {::iffy::test::bench::scale_attr $b @E @F}
            }
            set lam [list b [string map [list @E $entry @F $f] $body]]
            ::iffy::test::bench::caught ${how}_$entry [list $entry] $lam
        }} $entry $f $how]
    }
}

# The tie: its leakage (0 in the file, the solver's round-off in the bench)
# planted just past the leakage floor on either side fails, only in the
# tie's leakage entries, and just inside it passes; its two constants
# swapped fail, only in its function rows.
case bench_fault_tie {
    set floor [dict get $::iffy::bench::tolerance leakage abs]
    foreach corner $::iffy::tpl::ci_corners {
        foreach c [::iffy::catalog::of_kind tie] {
            set sim [lindex [lmap r [::iffy::test::bench::rows $corner] {expr {[dict get $r cell] eq $c && [dict get $r entry] eq "cell_leakage_power" ? [dict get $r sim] : [continue]}}] 0]
            foreach {f want} {1.05 0 -1.05 0 0.95 1 -0.95 1} {
                set v [format %.8f [expr {$sim + $f * $floor}]]
                set lam [list b [string map [list @V $v] {regsub -all {(value|cell_leakage_power) : -?[0-9.]+;} $b {\1 : @V;}}]]
                lassign [::iffy::test::bench::failing [::iffy::test::bench::plant bench_fault_tie_leak $corner $c $lam] $corner] rows bad
                if {$want} {
                    assert {![llength $bad]} "$corner $c leakage $v nW (sim $sim, [format %+.2f $f] x the floor) passes: [lmap r $bad {::iffy::bench::format_row $corner $r}]"
                } else {
                    assert {[llength $bad] == 2} "$corner $c leakage $v nW ([format %+.2f $f] x the floor) fails in both entries: [llength $bad]"
                    foreach r $bad { assert {[dict get $r cell] eq $c && [dict get $r entry] in {leakage_power cell_leakage_power}} "only $c's leakage fails: [::iffy::bench::format_row $corner $r]" }
                }
            }
            set lam {b {string map {{function : "1"} {function : "0"} {function : "0"} {function : "1"}} $b}}
            lassign [::iffy::test::bench::failing [::iffy::test::bench::plant bench_fault_tie_function $corner $c $lam] $corner] rows bad
            assert {[llength $bad] == [llength [::iffy::catalog::get $c outputs]]} "$corner $c: the swapped constants fail at every output ([llength $bad])"
            foreach r $bad { assert {[dict get $r cell] eq $c && [dict get $r entry] eq "function"} "only $c's function fails: [::iffy::bench::format_row $corner $r]" }
            puts [format "    %s %s: leakage +/-1.05 x the %.1g nW floor fails, +/-0.95 x passes (sim %.3g nW); constants swapped caught" $corner $c $floor $sim]
        }
    }
}

# rise/fall swaps: the straight pairing must fit the bench better than the
# swapped one (mean of |error| / tolerance over the pair's figures), per pair,
# cell and corner, and the swapped file must fail
proc ::iffy::test::bench::fit {rows want pair} {
    set s 0.0; set n 0
    foreach r $rows {
        if {[dict get $r cell] ne $want || [dict get $r entry] ni $pair} continue
        set sim [dict get $r sim]; set lib [dict get $r lib]
        set s [expr {$s + [::iffy::bench::excess $sim $lib [dict get $r kind]]}]
        incr n
    }
    if {!$n} { error "no $pair figures of $want" }
    return [expr {$s / $n}]
}

foreach {name a b} {delay cell_rise cell_fall  transition rise_transition fall_transition
                    power rise_power fall_power  capacitance rise_capacitance fall_capacitance} {
    case bench_fault_swap_$name [list apply {{name a b} {
        # the two names exchanged: attributes (name :) or table groups (name ()
        set sep [expr {$name eq "capacitance" ? ":" : "("}]
        set m [list "$a $sep" "$b $sep" "$b $sep" "$a $sep"]
        set lam [list blk "string map [list $m] \$blk"]
        ::iffy::test::bench::caught swap_$name [list $a $b] $lam
        foreach corner $::iffy::tpl::ci_corners {
            foreach c [::iffy::catalog::logic] {
                set straight [::iffy::test::bench::fit [::iffy::test::bench::rows $corner] $c [list $a $b]]
                set f [::iffy::test::bench::plant bench_fault_swap_$name $corner $c $lam]
                set swapped [::iffy::test::bench::fit [::iffy::bench::check $f $corner] $c [list $a $b]]
                puts [format "    %s %-6s %s/%s: straight %.3f, swapped %.3f of the tolerance on average" $corner $c $a $b $straight $swapped]
                assert {$straight < $swapped} "$corner $c: the straight $a/$b fits the bench better than swapped ($straight vs $swapped)"
            }
        }
    }} $name $a $b]
}

case bench_fault_sense_swapped {
    ::iffy::test::bench::caught sense_swapped timing_sense \
        {b {string map {negative_unate positive_unate positive_unate negative_unate} $b}}
}

case bench_fault_wrong_function {
    # the output's function inverted
    ::iffy::test::bench::caught wrong_function function \
        {b {regsub {function : "([^"]*)"} $b {function : "!(\1)"}}}
}

case bench_fault_leakage_min_for_mean {
    # cell_leakage_power written as the smallest state instead of the mean
    ::iffy::test::bench::caught leakage_min_for_mean cell_leakage_power {b {
        set vals [regexp -all -inline {value : (-?[0-9.]+);} $b]
        set min [tcl::mathfunc::min {*}[lmap {- v} $vals {set v}]]
        regsub {cell_leakage_power : -?[0-9.]+;} $b "cell_leakage_power : [format %.8f $min];"
    }}
}

foreach entry $::iffy::test::bench::tables {
    case bench_fault_min_load_$entry [list apply {{entry} {
        # the smallest-load column written in every column (each row's value
        # at the smallest load repeated): the minimum over load where the
        # figure grows (or, for fall_power, falls) with load
        ::iffy::test::bench::caught min_load_$entry [list $entry] [list b [string map [list @E $entry] \
            {::iffy::test::bench::map_tables $b @E {row {lrepeat [llength $row] [lindex $row 0]}}}]]
    }} $entry]
}

foreach entry $::iffy::test::bench::tables {
    case bench_fault_last_load_$entry [list apply {{entry} {
        # the tables' outer region: the largest-load column (0.12 pF)
        # written with the figures of the column before it (0.064 pF)
        ::iffy::test::bench::caught last_load_$entry [list $entry] [list b [string map [list @E $entry] \
            {::iffy::test::bench::map_tables $b @E {row {lset row end [lindex $row end-1]; set row}}}]]
    }} $entry]
}

# --- leakage, the circuit's and not ngspice's gmin ----------------------------------
case bench_leakage_unmoved_by_gmin {
    # every static state the bench holds a leakage entry to was simulated at
    # the template's leakage gmin and again at a thousandth of it, and moved
    # no more than 1% (to the floor, where the tie's round-off sits): among
    # them inv_2 with A low at tt, whose committed figure must be that one
    lassign [::iffy::tpl::leak_gmins] g gf
    set floor [dict get $::iffy::bench::tolerance leakage abs]
    set n 0
    foreach corner $::iffy::tpl::ci_corners {
        foreach s [dict get [::iffy::bench::measured $corner] statics] {
            set p [dict get $s leakage]; set pf [dict get $s leakage_fine]
            set where "$corner [dict get $s cell] [::iffy::bench::state_name [dict get $s state]]"
            assert {[::iffy::tpl::gmin_unmoved $p $pf $floor]} "$where: $p nW at gmin $g, $pf nW at $gf"
            incr n
        }
    }
    set s [lindex [lmap s [dict get [::iffy::bench::measured tt] statics] {
        expr {[dict get $s cell] eq "inv_2" && [dict get $s state] eq {A 0} ? $s : [continue]}}] 0]
    set p [dict get $s leakage]; set pf [dict get $s leakage_fine]
    near $p $pf 0.01 0 "inv_2 with A low at tt: unchanged within 1% with gmin $gf"
    set lib [lindex [lmap r [::iffy::test::bench::rows tt] {expr {[dict get $r cell] eq "inv_2" && [dict get $r entry] eq "leakage_power" && [dict get $r what] eq "when !A" ? [dict get $r lib] : [continue]}}] 0]
    near $lib $pf 0.01 0 "the committed tt file holds inv_2's leakage with A low"
    puts [format "    %d states at both corners unmoved; inv_2 with A low at tt: %.6g nW at gmin %g, %.6g at %g, %.6g in the file" $n $p $g $pf $gf $lib]
}

case bench_leakage_default_gmin_refused {
    # the bench's static copies at tt run at ngspice's default gmin (1e-12 S)
    # and a thousandth of it: the bench refuses the figures (inv_2 with A low
    # reads eleven times its own leakage there); and a copy of the committed
    # tt file with that state written as the default gmin gives it fails the
    # bench in that entry alone
    set corner tt
    set dir [::iffy::kit::rundir bench_default_gmin]
    ::iffy::kit::spiceinit $dir
    set nets {}
    foreach c [::iffy::bench::cells] {
        dict set nets $c [::iffy::lvs::canonical [::iffy::lvs::extract $dir [list load [::iffy::catalog::full $c]] [::iffy::catalog::full $c]]]
    }
    set decks {}; set jobs {}
    foreach g {1e-12 1e-15} {
        set d [::iffy::bench::deck $dir static_$g [::iffy::bench::cells] $corner $nets $g 0]
        assert {[llength [dict get $d points]] == 0 && [regexp -line "^\\.options .*gmin=$g\$" [::iffy::kit::read_file [dict get $d deck]]]} "the static copies alone, at gmin $g"
        lappend decks $d
        lappend jobs [list $dir [file join $dir static_$g.log] ngspice -b [dict get $d deck]]
    }
    assert {[::iffy::kit::parallel $jobs] eq {0 0}} "ngspice ran both"
    lassign [lmap d $decks j $jobs {dict get [::iffy::bench::results $d [::iffy::bench::read_meas [lindex $j 1]]] statics}] coarse fine
    set rc [catch {::iffy::bench::leak_unmoved $coarse $fine} msg]
    assert {$rc == 1 && [string match "*inv_2 !A is*junction gmin*" $msg]} "the bench refuses its figures at the default gmin: $msg"
    puts "    $msg"
    set p [lindex [lmap s $coarse {expr {[dict get $s cell] eq "inv_2" && [dict get $s state] eq {A 0} ? [dict get $s leakage] : [continue]}}] 0]
    set lam [list b [string map [list @V [format %.8f $p]] {regsub {(leakage_power \(\) \{\s+value : )[0-9.]+(;\s+when : "!A";)} $b {\1@V\2}}]]
    lassign [::iffy::test::bench::failing [::iffy::test::bench::plant bench_default_gmin_lib $corner inv_2 $lam] $corner] rows bad
    assert {[llength $bad] == 1 && [dict get [lindex $bad 0] cell] eq "inv_2" && [dict get [lindex $bad 0] entry] eq "leakage_power" && [dict get [lindex $bad 0] what] eq "when !A"} \
        "the file with inv_2's A-low leakage at the default gmin ($p nW) fails there alone: [lmap r $bad {::iffy::bench::format_row $corner $r}]"
    puts "    [::iffy::bench::format_row $corner [lindex $bad 0]]"
}
