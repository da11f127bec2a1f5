# Stage 75: the flip-flop bench (lib/bench_seq.tcl), an independent check of
# every Liberty entry of the catalog's flip-flops against ngspice on the
# extracted cell, driven by real gates. Each CI corner simulates once (one
# ngspice process per corner, side by side); the committed tt and ss files
# must pass it, and copies of them with planted faults must fail it, each in
# the entry planted: every entry type x2 and x0.5, the rise/fall swaps,
# setup written as hold, minimums written for maximums, a constraint moved
# just past its limit (and just inside it, which passes), the clear's delay
# halved. The verdict is the logic bench's (::iffy::bench::ok), constraints
# and pulse widths held to the delay tolerance.

namespace eval ::iffy::test::seqb {
    variable cell dfrtp_1
    # every entry type the bench checks on a flop
    variable entries {cell_rise cell_fall rise_transition fall_transition rise_power fall_power
                      rise_constraint fall_constraint rise_capacitance fall_capacitance capacitance
                      leakage_power cell_leakage_power function timing_type timing_sense}
    # table entries, each to be checked at a grid point and off the grid
    variable tables {cell_rise cell_fall rise_transition fall_transition rise_power fall_power rise_constraint fall_constraint}
    variable checked {}   ;# corner -> rows of the committed file
}

# --- the cheap parts: no simulation ---------------------------------------------

case seq_bench_shares_only_the_criterion {
    # nothing of characterization but the criterion's two figures: every
    # ::iffy::char name the bench's file uses is one of them
    set text [::iffy::kit::read_file [file join [::iffy::kit::root] lib bench_seq.tcl]]
    set used [lsort -unique [regexp -all -inline {::iffy::char::[A-Za-z_:]*[A-Za-z_]} $text]]
    assert {$used eq {::iffy::char::seq::degrade ::iffy::char::seq::resolution}} "the bench reads of characterization only the criterion: $used"
}

case seq_bench_interpolation {
    # one-index tables: linear inside, refused outside
    set t {index_1 {0.01 0.3 1.5} values {{0.1 0.4 1.6}} vars input_transition_time}
    near [::iffy::bench::seq::interpolate1 $t 0.155] 0.25 0 1e-12 "mid-segment"
    near [::iffy::bench::seq::interpolate1 $t 0.3] 0.4 0 1e-12 "at an index"
    assert {[catch {::iffy::bench::seq::interpolate1 $t 0.005}]} "below the table is refused"
    # a constraint table reads by its template's variables, either order
    set v {{0.0 1.0} {10.0 11.0}}
    set a [dict create index_1 {0.1 0.3} index_2 {0.1 0.3} values $v vars {related_pin_transition constrained_pin_transition}]
    set b [dict create index_1 {0.1 0.3} index_2 {0.1 0.3} values $v vars {constrained_pin_transition related_pin_transition}]
    set at {slew 0.3 pin_slew 0.1}
    near [::iffy::bench::seq::read_at $a $at] 10.0 0 1e-12 "clock slew on index_1"
    near [::iffy::bench::seq::read_at $b $at] 1.0 0 1e-12 "clock slew on index_2"
    assert {[::iffy::bench::seq::placement $a {slew 0.11 pin_slew 0.29}] eq "grid"} "within 10% of a segment: a grid point"
    assert {[::iffy::bench::seq::placement $a {slew 0.2 pin_slew 0.1}] eq "off"} "mid-segment: off the grid"
}

case seq_bench_ff_semantics {
    # the bench's reading of an ff group, on events a DFF with an
    # active-low clear goes through; wrong groups predict otherwise
    set ff {state {IQ IQ_N} clocked_on CLK next_state D clear !RESET_B}
    set ev {
        {CLK 1 D 1 RESET_B 1} CLK.r 0 1
        {CLK 0 D 1 RESET_B 1} CLK.f 1 1
        {CLK 1 D 0 RESET_B 1} CLK.r 1 0
        {CLK 0 D 1 RESET_B 0} RESET_B.f 1 0
        {CLK 1 D 1 RESET_B 0} CLK.r 0 0
    }
    foreach {pins edge q want} $ev {
        assert {[::iffy::bench::seq::ff_predict $ff IQ $pins $edge $q] == $want} "$edge at $pins from Q=$q gives $want"
    }
    foreach {k bad} {clocked_on !CLK next_state !D clear RESET_B} {
        set wrong $ff; dict set wrong $k $bad
        set differs 0
        foreach {pins edge q want} $ev { if {[::iffy::bench::seq::ff_predict $wrong IQ $pins $edge $q] != $want} { set differs 1 } }
        assert {$differs} "an ff group with $k '$bad' disagrees somewhere"
    }
    assert {[::iffy::bench::seq::ff_predict $ff IQ_N {CLK 1 D 1 RESET_B 1} CLK.r 0] == 0} "Q = IQ_N reads the other state variable"
}

case seq_bench_tolerances {
    # constraints and pulse widths are times: the delay's tolerance (the
    # mission's 5% or 2 ps); timing types exact
    foreach e {rise_constraint fall_constraint cell_rise cell_fall} {
        assert {[dict get $::iffy::bench::kind_of $e] eq "delay"} "$e is held to the delay tolerance"
    }
    assert {[dict get $::iffy::bench::tolerance delay rel] == [::iffy::spec::get resim_pct] / 100.0} "5%"
    assert {abs([dict get $::iffy::bench::tolerance delay abs] - [::iffy::spec::get resim_floor_ps] / 1000.0) < 1e-12} "2 ps"
    assert {[dict get $::iffy::bench::tolerance type exact] == 1 && [dict get $::iffy::bench::kind_of timing_type] eq "type"} "timing types exact"
    foreach e $::iffy::test::seqb::entries { assert {[dict exists $::iffy::bench::kind_of $e]} "$e has a kind" }
}

case seq_bench_deck_text {
    # the deck is the bench's own: the kit's model route, one flop, every
    # input given the edge of a chain of our gate through an ideal buffer
    # and an ammeter, a control
    # block of its own runs at the bench's options
    set dir [::iffy::kit::rundir seq_bench_deck_text]
    set x [::iffy::bench::seq::extracted $dir [list $::iffy::test::seqb::cell]]
    set drv [file normalize [dict get $x $::iffy::bench::driver net]]
    foreach corner $::iffy::tpl::ci_corners {
        set d [::iffy::bench::seq::deck $dir seq_$corner [file normalize [dict get $x $::iffy::test::seqb::cell net]] \
                   [::iffy::catalog::full $::iffy::test::seqb::cell] $corner $drv]
        set text [::iffy::kit::read_file [dict get $d deck]]
        set lib ".lib [::iffy::kit::path $::iffy::tpl::model_file] [::iffy::tpl::corner $corner section]"
        assert {[string first "\n$lib\n" $text] >= 0 && [string first "models_" $text] < 0} "$corner: models by '$lib'"
        assert {[regexp -all -line {^xdut } $text] == 1} "one flop"
        foreach n {clk d rb} {
            assert {[regexp -all -line "^x${n}_d\\d+ .*[::iffy::catalog::full $::iffy::bench::driver]\$" $text] == $::iffy::bench::driver_stages} "$n driven by $::iffy::bench::driver_stages gates"
            assert {[regexp -line "^bbuf_$n ${n}_buf 0 v = v\\(${n}_drv\\)\$" $text] && [regexp -line "^vam_$n ${n}_buf $n 0\$" $text]} "$n through an ideal buffer and an ammeter"
        }
        assert {[regexp -line "^option $::iffy::bench::options\$" $text]} "the bench's options"
        # every transient at the bench's steps (the leakage holds: a longer
        # maximum, said why; run at the leakage gmin and at a thousandth of it)
        set trans [regexp -all -inline -line {^tran .*$} $text]
        set other [lmap t $trans {expr {[lindex $t 1] eq $::iffy::bench::tstep && [lindex $t 4] eq $::iffy::bench::tmax ? [continue] : $t}}]
        assert {[llength $trans] > 20 && [llength $other] == 2} "every run at tstep $::iffy::bench::tstep tmax $::iffy::bench::tmax but the two leakage runs: $other"
        lassign [::iffy::tpl::leak_gmins] g gf
        assert {[regexp -all -line "^option abstol=\\S+ gmin=$g\$" $text] == 1 && [regexp -all -line "^option abstol=\\S+ gmin=$gf\$" $text] == 1} "the leakage runs at gmin $g and $gf"
        # the criterion: the deadline is (1 + degrade) x the generous delay, the search ends at the resolution
        assert {[string first "[expr {1 + $::iffy::char::seq::degrade}] * dref" $text] >= 0} "deadline from ::iffy::char::seq::degrade"
        assert {[string first "hi - lo gt [expr {$::iffy::char::seq::resolution * 1e-9}]" $text] >= 0} "searches end at ::iffy::char::seq::resolution"
    }
}

case seq_bench_drive_check_deck_text {
    # the drive check's decks: D driven straight by the gate (no buffer, no
    # ammeter), the strong gate drive_factor of our inv_2 in parallel, the
    # weak one of the kit's devices; CLK and RESET_B as in the bench; D's
    # calibration samples scaled by the gate's strength; a search of each of
    # the four constraints at the report's point, each after D's drive is
    # calibrated in its own state
    set dir [::iffy::kit::rundir seq_bench_drive_check_deck_text]
    set x [::iffy::bench::seq::extracted $dir [list $::iffy::test::seqb::cell]]
    set drv [file normalize [dict get $x $::iffy::bench::driver net]]
    set inv [::iffy::catalog::full $::iffy::bench::driver]
    set k $::iffy::bench::driver_stages
    foreach corner $::iffy::tpl::ci_corners {
        foreach gate $::iffy::bench::seq::drive_gates {
            set d [::iffy::bench::seq::drive_deck $dir drive_${gate}_$corner [file normalize [dict get $x $::iffy::test::seqb::cell net]] \
                       [::iffy::catalog::full $::iffy::test::seqb::cell] $corner $drv $gate]
            set text [::iffy::kit::read_file [dict get $d deck]]
            assert {![regexp -line {^(bbuf|vam)_d } $text] && [regexp -line {^cd_d d 0 } $text]} "$corner $gate: D's extra capacitance on the pin, no buffer or ammeter"
            foreach n {clk rb} {
                assert {[regexp -line "^bbuf_$n ${n}_buf 0 v = v\\(${n}_drv\\)\$" $text] && [regexp -line "^vam_$n ${n}_buf $n 0\$" $text]} "$corner $gate: $n as in the bench"
            }
            set last [regexp -all -inline -line "^xd_d$k\\S* .*\$" $text]
            if {$gate eq "strong"} {
                assert {[llength $last] == $::iffy::bench::seq::drive_factor} "$corner: $::iffy::bench::seq::drive_factor gates on D: $last"
                foreach l $last { assert {[lindex $l end] eq $inv && [lsearch -exact $l d] >= 0 && [lsearch -exact $l d_c[expr {$k - 1}]] >= 0} "$corner: $l is $inv from the chain onto the pin" }
            } else {
                assert {[llength $last] == 1 && [lrange [lindex $last 0] 1 2] eq [list d_c[expr {$k - 1}] d] && [lindex $last 0 end] eq "iffy_bench_weak"} "$corner: the weak gate from the chain onto the pin: $last"
                set body [regexp -inline {\.subckt iffy_bench_weak [^\n]*\n(.*?)\.ends} $text]
                set devs [lsort [lmap l [split [string trim [lindex $body 1]] \n] {lindex $l 5}]]
                assert {$devs eq {sky130_fd_pr__nfet_01v8 sky130_fd_pr__pfet_01v8}} "$corner: the weak gate is one nfet and one pfet of the kit: $devs"
            }
            # calibration: D's samples are the gate's strength x the bench's
            set f [::iffy::bench::seq::drive_strength $gate]
            set cds [lmap l [regexp -all -inline -line {^alter cd_d = [0-9.e+-]+$} $text] {lindex $l end}]
            set want [lmap c $::iffy::bench::seq::cal_caps {expr {max($f * $c, 1e-9) * 1e-12}}]
            assert {[llength $cds] == [llength $want]} "$corner $gate: one calibration run per sample ($cds)"
            foreach a $cds b $want { near $a $b 1e-5 0 "$corner $gate: D's calibration sample" }
            set clks [lmap l [regexp -all -inline -line {^alter cd_clk = [0-9.e+-]+$} $text] {lindex $l end}]
            foreach a $clks c $::iffy::bench::seq::cal_caps { near $a [expr {max($c, 1e-9) * 1e-12}] 1e-5 0 "$corner $gate: CLK's calibration sample as the bench's" }
            foreach name $::iffy::bench::seq::drive_constraints {
                assert {[string first "IFB dcal ${name}_$gate " $text] >= 0 && [string first "IFB con ${name}_$gate " $text] > [string first "IFB dcal ${name}_$gate " $text]} "$corner $gate: $name calibrated, then searched"
                assert {[dict get $d searches ${name}_$gate sc] == [lindex $::iffy::bench::seq::report_point 0] && [dict get $d searches ${name}_$gate sp] == [lindex $::iffy::bench::seq::report_point 1]} "$corner $gate: $name at the report's point"
            }
            assert {[regexp -line "^option $::iffy::bench::options\$" $text]} "$corner $gate: the bench's options"
        }
    }
}

case seq_bench_capacitance_deck_text {
    # the flop's pins' capacitances on the bench's own delay-matching deck:
    # per input and edge a flop, its pin driven straight by the chain (no
    # buffer: what the pin does to its driver is the figure), its other
    # pins by ramps into the pin's state, Q at the capacitance condition's
    # load; the lumped circuit holds chains and capacitors alone
    set cell $::iffy::test::seqb::cell
    set dir [::iffy::kit::rundir seq_bench_capacitance_deck_text]
    set x [::iffy::bench::seq::extracted $dir [list $cell]]
    set nets [dict create $cell [file normalize [dict get $x $cell net]] $::iffy::bench::driver [file normalize [dict get $x $::iffy::bench::driver net]]]
    foreach corner $::iffy::tpl::ci_corners {
        set probes [::iffy::bench::seq::cap_probes $cell [dict get $nets $cell] [dict get $x $cell subckt] [::iffy::tpl::corner $corner vdd]]
        assert {[llength $probes] == 2 * [llength [::iffy::catalog::get $cell inputs]]} "$corner: a probe per input and edge"
        set d [::iffy::bench::cap_deck $dir cap_$corner $corner $nets $probes]
        set text [::iffy::kit::read_file [dict get $d deck]]
        set lump [::iffy::kit::read_file [file join $dir cap_${corner}_lump.cir]]
        assert {![regexp -line {^(bbuf|vam)_} $text]} "$corner: no buffer, no ammeter"
        foreach p $probes {
            set id [dict get $p id]
            assert {[regexp -line "^x${id}_dut .*${id}_a_in .*[dict get $x $cell subckt]\$" $text]} "$corner [dict get $p pin] [dict get $p edge]: the pin on the chain's last net"
            assert {[regexp -line "^cl_${id}_q ${id}_q 0 [format %.6gp [dict get $::iffy::bench::cap_condition load]]\$" $text]} "$corner $id: Q at the condition's load"
            set ramps [regexp -all -line "^vst_${id}_" $text]
            assert {$ramps == [llength [::iffy::catalog::get $cell inputs]] - 1} "$corner $id: the other pins by ramps ($ramps)"
        }
        assert {[regexp -all -line {_dut } $lump] == 0 && [regexp -all -line {^cc_f\d+ } $lump] == [llength $probes]} "$corner: the lumped circuit, chains and capacitors alone"
    }
}

# --- the simulation ---------------------------------------------------------------

proc ::iffy::test::seqb::rows {corner} {
    variable checked; variable cell
    if {![dict exists $checked $corner]} {
        dict set checked $corner [::iffy::bench::seq::check [::iffy::views::liberty $corner] $corner $cell]
    }
    return [dict get $checked $corner]
}

proc ::iffy::test::seqb::key {r} { return [join [list [dict get $r group] [dict get $r entry] [dict get $r what] [dict get $r at]] |] }

foreach corner $::iffy::tpl::ci_corners {
    case seq_bench_$corner [list apply {{corner} {
        set cell $::iffy::test::seqb::cell
        set t0 [clock milliseconds]
        set m [::iffy::bench::seq::measured $cell $corner]
        puts [format "    %s simulated: %d arc runs, %d constraint searches, %d leakage states; %d ngspice process(es) for every flop and corner, %.1f s wall side by side (this case %.1f s)" \
                  $corner [dict size [dict get $m arcs]] [dict size [dict get $m cons]] [llength [dict get $m leak]] \
                  [dict get $m processes] [dict get $m seconds] [expr {([clock milliseconds] - $t0) / 1000.0}]]
        set rows [::iffy::test::seqb::rows $corner]
        foreach r $rows { puts "    [::iffy::bench::seq::format_row $corner $r]" }
        # every entry type checked; every table entry at a grid point and off it
        set mine [lsort -unique [lmap r $rows {dict get $r entry}]]
        foreach e $::iffy::test::seqb::entries { assert {$e in $mine} "$corner: $e checked" }
        set groups {
            CLK->Q {cell_rise cell_fall rise_transition fall_transition rise_power fall_power}
            {RESET_B->Q CLK=0} {cell_fall fall_transition fall_power}
            {RESET_B->Q CLK=1} {cell_fall fall_transition fall_power}
            {CLK power} {rise_power fall_power}
            {setup_rising D} {rise_constraint fall_constraint}
            {hold_rising D} {rise_constraint fall_constraint}
            {recovery_rising RESET_B} rise_constraint
            {removal_rising RESET_B} rise_constraint
            {min_pulse_width CLK} {rise_constraint fall_constraint}
            {min_pulse_width RESET_B} fall_constraint
        }
        dict for {g es} $groups {
            foreach e $es {
                foreach p {grid off} {
                    set n [llength [lmap r $rows {expr {[dict get $r group] eq $g && [dict get $r entry] eq $e && [string match "*($p)" [dict get $r what]] ? 1 : [continue]}}]]
                    assert {$n > 0} "$corner: $g $e read at a point $p the grid"
                }
            }
        }
        assert {[llength [lsearch -all -exact [lmap r $rows {dict get $r entry}] leakage_power]] == 12} "$corner: the twelve states' leakage"
        # the tables' outer region: Q's load in the last interval, and the
        # related pin's slew past the third index from the end (0.55 ns),
        # the clock's past the second (0.9 ns), for every arc and Q edge
        set t [::iffy::liberty::timing_table [::iffy::liberty::read [::iffy::views::liberty $corner]] [::iffy::catalog::full $cell] Q CLK cell_rise]
        set i1 [dict get $t index_1]; set i2 [dict get $t index_2]
        foreach {g e far} [list CLK->Q cell_rise [lindex $i1 end-1] CLK->Q cell_fall [lindex $i1 end-1] \
                              {RESET_B->Q CLK=0} cell_fall [lindex $i1 end-2] {RESET_B->Q CLK=1} cell_fall [lindex $i1 end-2]] {
            set at [lmap r $rows {expr {[dict get $r group] eq $g && [dict get $r entry] eq $e ? [dict get $r at] : [continue]}}]
            set loads [lmap a $at {dict get $a load}]; set slews [lmap a $at {dict get $a slew}]
            assert {[tcl::mathfunc::max {*}$loads] > [lindex $i2 end-1]} "$corner $g $e: a load past [lindex $i2 end-1] pF ([tcl::mathfunc::max {*}$loads])"
            assert {[tcl::mathfunc::max {*}$slews] > $far} "$corner $g $e: a slew past $far ns ([tcl::mathfunc::max {*}$slews])"
            puts [format "    %s %s %s: slews to %.3f ns, loads to %.3f pF" $corner $g $e [tcl::mathfunc::max {*}$slews] [tcl::mathfunc::max {*}$loads]]
        }
        # worst per entry type
        set worst {}
        foreach r $rows {
            dict with r {
                set f [::iffy::bench::excess $sim $lib $kind]
                if {$f eq ""} continue
                if {![dict exists $worst $entry] || $f > [lindex [dict get $worst $entry] 0]} {
                    dict set worst $entry [list $f [expr {$sim != 0 ? 100.0 * abs($lib - $sim) / abs($sim) : 0}] [expr {abs($lib - $sim)}] "$group $what"]
                }
            }
        }
        dict for {e w} $worst {
            lassign $w f pct err where
            puts [format "    %s worst %-18s %8.2f%% (%.3g, %s): %.2f of its tolerance" $corner $e $pct $err $where $f]
        }
        # the drive check: a row per gate and constraint (above), what it cost
        set drows [lmap r $rows {expr {[string match "* gate on D*" [dict get $r what]] ? $r : [continue]}}]
        assert {[llength $drows] == [llength $::iffy::bench::seq::drive_gates] * [llength $::iffy::bench::seq::drive_constraints]} "$corner: the drive check's rows ([llength $drows])"
        puts [format "    %s drive check: %s transients (an ngspice process per gate)" $corner \
                  [join [lmap g $::iffy::bench::seq::drive_gates {format "%s %d" $g [dict get $m drive $g runs]}] ", "]]
        set bad [lmap r $rows {expr {[dict get $r ok] ? [continue] : [::iffy::bench::seq::format_row $corner $r]}}]
        assert {[llength $bad] == 0} "[llength $bad] of [llength $rows] figures off: [join [lrange $bad 0 5] { | }]"
    }} $corner]
}

case seq_bench_one_process_per_corner {
    set n 0
    foreach corner $::iffy::tpl::ci_corners {
        set m [::iffy::bench::seq::measured $::iffy::test::seqb::cell $corner]
        incr n
    }
    set per [expr {1 + [llength $::iffy::bench::seq::drive_gates] + 1}]
    assert {[dict get $m processes] == [llength [::iffy::catalog::of_kind seq]] * $n * $per} "one ngspice process per flop and corner, one per drive-check gate and one for the capacitance deck, all in one batch ([dict get $m processes])"
    puts [format "    the flop bench at %s: %.1f s wall on %d slot(s)" [join $::iffy::tpl::ci_corners {, }] [dict get $m seconds] [::iffy::kit::jobs]]
}

# --- the verdict at its edges, around real constraint figures ----------------------
case seq_bench_verdict_constraints {
    # the mission's pattern on the bench's own constraints: x1.051 and x0.949
    # fail, x1.049 and x0.951 pass where 5% binds; +-2.1 ps fail and +-1.9 ps
    # pass where the 2 ps floor does
    set figs {}
    foreach corner $::iffy::tpl::ci_corners {
        foreach r [::iffy::test::seqb::rows $corner] {
            if {[dict get $r entry] in {rise_constraint fall_constraint}} { lappend figs [dict get $r sim] }
        }
    }
    set big [lindex [lsort -real -command {apply {{a b} {expr {abs($a) < abs($b) ? -1 : abs($a) > abs($b)}}}} $figs] end]
    set small [lindex [lsort -real -command {apply {{a b} {expr {abs($a) < abs($b) ? -1 : abs($a) > abs($b)}}}} $figs] 0]
    assert {0.05 * abs($big) > 0.0024 && 0.05 * abs($small) < 0.0018} "real constraints on both sides of the floor: $big, $small ns"
    foreach {f want} {1.051 0 0.949 0 1.049 1 0.951 1} {
        assert {[::iffy::bench::ok $big [expr {$big * $f}] delay] == $want} "constraint $big x$f"
    }
    foreach {d want} {0.0021 0 -0.0021 0 0.0019 1 -0.0019 1} {
        assert {[::iffy::bench::ok $small [expr {$small + $d}] delay] == $want} "constraint $small [format %+.1f [expr {$d * 1000}]] ps"
    }
    puts "    constraints: sim $big ns (5% binds) and $small ns (2 ps binds)"
}

# --- planted faults, each in a copy of a committed Liberty in a run folder ----------
# index of the "}" closing the "{" at or after OPEN in TEXT
proc ::iffy::test::seqb::brace_end {text open} {
    set i [string first "\{" $text $open]
    set depth 0
    for {set k $i} {$k < [string length $text]} {incr k} {
        switch -- [string index $text $k] {
            "\{" { incr depth }
            "\}" { incr depth -1; if {$depth == 0} { return $k } }
        }
    }
    error "unbalanced braces"
}

# span {a b} of the timing group of PIN whose timing_type is TYPE, in BLOCK
proc ::iffy::test::seqb::timing_span {block pin type} {
    set p [string first "pin (\"$pin\")" $block]
    if {$p < 0} { error "no pin $pin" }
    set pe [brace_end $block $p]
    set m [string first "timing_type : $type;" $block $p]
    if {$m < 0 || $m > $pe} { error "no $type timing on $pin" }
    set a [string last "timing () \{" $block $m]
    return [list $a [brace_end $block $a]]
}

proc ::iffy::test::seqb::in_span {block span lambda} {
    lassign $span a b
    return [string replace $block $a $b [apply $lambda [string range $block $a $b]]]
}

# A copy of CORNER's committed Liberty with the flop's block passed through
# LAMBDA; the copy must differ
proc ::iffy::test::seqb::plant {job corner lambda} {
    return [::iffy::test::bench::plant $job $corner $::iffy::test::seqb::cell $lambda]
}

# The verdicts of a planted FILE against the committed one at CORNER:
# {new changed rows}: rows that passed and now fail, rows whose verdict
# changed at all
proc ::iffy::test::seqb::diff {file corner} {
    set base {}
    foreach r [rows $corner] { dict set base [key $r] [dict get $r ok] }
    set new {}; set changed {}
    set rows [::iffy::bench::seq::check $file $corner $::iffy::test::seqb::cell]
    foreach r $rows {
        set k [key $r]
        set was [expr {[dict exists $base $k] ? [dict get $base $k] : 1}]
        if {$was != [dict get $r ok]} { lappend changed $r }
        if {$was && ![dict get $r ok]} { lappend new $r }
    }
    return [list $new $changed $rows]
}

# Plant LAMBDA at every CI corner: the bench must fail rows of ENTRIES (in
# GROUPS, when given) that the committed file passes, and change no verdict
# elsewhere. A plant whose entries already fail everywhere cannot be shown.
proc ::iffy::test::seqb::caught {name entries lambda {groups {}}} {
    set shown 0
    foreach corner $::iffy::tpl::ci_corners {
        set f [plant seq_bench_fault_$name $corner $lambda]
        lassign [diff $f $corner] new changed rows
        foreach r $changed {
            assert {[dict get $r entry] in $entries && ($groups eq {} || [dict get $r group] in $groups)} \
                "$name at $corner: only $entries [expr {$groups eq {} ? {} : "of $groups "}]may change, not [::iffy::bench::seq::format_row $corner $r]"
        }
        set mine [lmap r [rows $corner] {expr {[dict get $r entry] in $entries && ($groups eq {} || [dict get $r group] in $groups) ? $r : [continue]}}]
        set passing [llength [lmap r $mine {expr {[dict get $r ok] ? 1 : [continue]}}]]
        puts [format "    %-30s %s caught: %3d of %3d figures that passed now fail (%d of them failed already)" $name $corner [llength $new] $passing [expr {[llength $mine] - $passing}]]
        if {$passing} {
            assert {[llength $new] > 0} "$name at $corner: the bench passed it"
            incr shown
        }
    }
    assert {$shown > 0} "$name: no corner where the committed file passes [join $entries /] [join $groups /]: the plant cannot be shown caught"
}

foreach entry {cell_rise cell_fall rise_transition fall_transition rise_power fall_power rise_constraint fall_constraint} {
    foreach {how f} {double 2.0 half 0.5} {
        case seq_bench_fault_${how}_$entry [list apply {{entry f how} {
            ::iffy::test::seqb::caught ${how}_$entry [list $entry] [list b [string map [list @E $entry @F $f] {::iffy::test::bench::scale_tables $b @E @F}]]
        }} $entry $f $how]
    }
}

foreach entry {capacitance rise_capacitance fall_capacitance cell_leakage_power leakage_power} {
    foreach {how f} {double 2.0 half 0.5} {
        case seq_bench_fault_${how}_$entry [list apply {{entry f how} {
            set attr [expr {$entry eq "leakage_power" ? "value" : $entry}]
            ::iffy::test::seqb::caught ${how}_$entry [list $entry] [list b [string map [list @A $attr @F $f] {::iffy::test::bench::scale_attr $b @A @F}]]
        }} $entry $f $how]
    }
}

foreach {name a b} {delay cell_rise cell_fall  transition rise_transition fall_transition  power rise_power fall_power
                    constraint rise_constraint fall_constraint  capacitance rise_capacitance fall_capacitance} {
    case seq_bench_fault_swap_$name [list apply {{name a b} {
        set sep [expr {$name eq "capacitance" ? ":" : "("}]
        set lam [list blk "string map [list [list "$a $sep" "$b $sep" "$b $sep" "$a $sep"]] \$blk"]
        ::iffy::test::seqb::caught swap_$name [list $a $b] $lam
    }} $name $a $b]
}

case seq_bench_fault_setup_as_hold {
    # the setup_rising and hold_rising tables exchanged
    ::iffy::test::seqb::caught setup_as_hold {rise_constraint fall_constraint} \
        {b {string map {"timing_type : setup_rising;" "timing_type : hold_rising;" "timing_type : hold_rising;" "timing_type : setup_rising;"} $b}} \
        {"setup_rising D" "hold_rising D"}
}

# The bench's group of the first clear arc in FILE (the one timing_span
# plants in): its `when` read at CLK low or high
proc ::iffy::test::seqb::clear_group {file} {
    set L [::iffy::bench::seq::liberty_flop $file [::iffy::catalog::full $::iffy::test::seqb::cell]]
    set t [lindex [::iffy::bench::seq::timings_of $L Q RESET_B clear] 0]
    foreach c {0 1} {
        if {[::iffy::bench::seq::holds [dict get $t when] [list CLK $c D 1 RESET_B 1 Q 1]]} { return "RESET_B->Q CLK=$c" }
    }
    error "the first clear arc holds at no CLK level"
}

case seq_bench_fault_clear_delay_halved {
    ::iffy::test::seqb::caught clear_delay_halved cell_fall \
        {b {::iffy::test::seqb::in_span $b [::iffy::test::seqb::timing_span $b Q clear] {g {::iffy::test::bench::scale_tables $g cell_fall 0.5}}}} \
        [list [::iffy::test::seqb::clear_group [::iffy::views::liberty [lindex $::iffy::tpl::ci_corners 0]]]]
}

case seq_bench_fault_leakage_min_for_mean {
    ::iffy::test::seqb::caught leakage_min_for_mean cell_leakage_power {b {
        set vals [regexp -all -inline {value : (-?[0-9.]+);} $b]
        set min [tcl::mathfunc::min {*}[lmap {- v} $vals {set v}]]
        regsub {cell_leakage_power : -?[0-9.]+;} $b "cell_leakage_power : [format %.8f $min];"
    }}
}

foreach entry {cell_rise cell_fall rise_transition fall_transition rise_power fall_power rise_constraint fall_constraint} {
    case seq_bench_fault_min_column_$entry [list apply {{entry} {
        # each row's first value (smallest load, or smallest constrained
        # slew; a one-index table's smallest slew) in every column
        ::iffy::test::seqb::caught min_column_$entry [list $entry] [list b [string map [list @E $entry] \
            {::iffy::test::bench::map_tables $b @E {row {lrepeat [llength $row] [lindex $row 0]}}}]]
    }} $entry]
}

foreach {entry template} {cell_rise delay_9x9 cell_fall delay_9x9 rise_transition delay_9x9 fall_transition delay_9x9
                          rise_power energy_9x9 fall_power energy_9x9} {
    case seq_bench_fault_last_load_$entry [list apply {{entry template} {
        # the tables' outer region: the largest-load column (0.12 pF) of
        # Q's tables written with the figures of the column before it
        ::iffy::test::seqb::caught last_load_$entry [list $entry] [list b [string map [list @E $entry @T $template] \
            {::iffy::test::bench::map_tables $b @E {row {lset row end [lindex $row end-1]; set row}} @T}]]
    }} $entry $template]
}

# every table ENTRY of BLOCK with its first row (the smallest index_1: input
# or clock slew) in every row
proc ::iffy::test::seqb::first_row {block entry} {
    set out ""; set pos 0; set n 0
    while {[set t [string first "$entry (" $block $pos]] >= 0} {
        set v [string first "values(" $block $t]
        set e [string first ");" $block $v]
        set rows [regexp -all -inline {"[^"]*"} [string range $block [expr {$v + 7}] [expr {$e - 1}]]]
        append out [string range $block $pos [expr {$v + 6}]] [join [lrepeat [llength $rows] [lindex $rows 0]] ", \\\n                           "]
        set pos $e
        incr n
    }
    if {!$n} { error "no $entry table" }
    return $out[string range $block $pos end]
}

# (not Q's transitions nor its rise energy: they do not depend on the
# clock's slew, their rows agree within 0.5%, so a first row copied into
# every row is no fault)
foreach entry {cell_rise cell_fall fall_power rise_constraint fall_constraint} {
    case seq_bench_fault_min_row_$entry [list apply {{entry} {
        ::iffy::test::seqb::caught min_row_$entry [list $entry] [list b [string map [list @E $entry] {::iffy::test::seqb::first_row $b @E}]]
    }} $entry]
}

# A copy of CORNER's Liberty in which the table behind constraint row R reads
# TARGET at R's point: the entry with the largest weight there moved by what
# it takes (the bench's interpolation is linear in each entry).
proc ::iffy::test::seqb::plant_reading {job corner r target} {
    set cell $::iffy::test::seqb::cell
    lassign [dict get $r group] type pin
    set rel [expr {$type eq "min_pulse_width" ? $pin : "CLK"}]
    set L [::iffy::bench::seq::liberty_flop [::iffy::views::liberty $corner] [::iffy::catalog::full $cell]]
    set t [::iffy::bench::seq::table $L [::iffy::bench::seq::timing_of $L $pin $rel $type] [dict get $r entry]]
    set at [dict get $r at]
    set reading [::iffy::bench::seq::read_at $t $at]
    # the weights of the bracketing entries along each index
    set ws {}
    set k 0
    foreach v [dict get $t vars] {
        incr k
        set x [dict get $at [expr {$v eq "constrained_pin_transition" ? "pin_slew" : "slew"}]]
        set xs [dict get $t index_$k]
        set i [::iffy::bench::bracket $xs $x index]
        set u [expr {($x - [lindex $xs $i]) / double([lindex $xs $i+1] - [lindex $xs $i])}]
        lappend ws [expr {$u < 0.5 ? [list $i [expr {1 - $u}]] : [list [expr {$i + 1}] $u]}]
    }
    set w 1.0; set idx {}
    foreach p $ws { lassign $p i wi; lappend idx $i; set w [expr {$w * $wi}] }
    set delta [expr {($target - $reading) / $w}]
    lassign $idx ri ci
    if {$ci eq ""} { set ci $ri; set ri 0 }
    set lam [list b "::iffy::test::seqb::move_in \$b [list $pin $type [dict get $r entry] $ri $ci $delta]"]
    return [plant $job $corner $lam]
}

proc ::iffy::test::seqb::move_in {b pin type entry ri ci delta} {
    lassign [timing_span $b $pin $type] x y
    return [string replace $b $x $y [move_entry [string range $b $x $y] $entry $ri $ci $delta]]
}

# table ENTRY in group text G with its value at row RI, column CI moved by DELTA
proc ::iffy::test::seqb::move_entry {g entry ri ci delta} {
    set t [string first "$entry (" $g]
    set v [string first "values(" $g $t]
    set e [string first ");" $g $v]
    set rows [regexp -all -inline {"[^"]*"} [string range $g [expr {$v + 7}] [expr {$e - 1}]]]
    set new {}
    set k 0
    foreach row $rows {
        set nums [lmap x [split [string trim $row \"] ,] {string trim $x}]
        if {$k == $ri} { lset nums $ci [format %.6f [expr {[lindex $nums $ci] + $delta}]] }
        lappend new "\"[join $nums {, }]\""
        incr k
    }
    return [string replace $g [expr {$v + 7}] [expr {$e - 1}] [join $new ", \\\n                           "]]
}

case seq_bench_fault_constraint_at_its_limit {
    # a constraint the committed file passes, moved just past the bench's
    # limit on each side (x1.051 / x0.949, or +-2.1 ps where the 2 ps floor
    # binds), must fail in that figure; just inside (x1.049 / x0.951,
    # +-1.9 ps) it must pass; nothing outside that table may change
    set done {}
    foreach corner $::iffy::tpl::ci_corners {
        foreach r [::iffy::test::seqb::rows $corner] {
            if {[dict get $r entry] ni {rise_constraint fall_constraint} || ![dict get $r ok]} continue
            set sim [dict get $r sim]
            set floor [expr {0.05 * abs($sim) < 0.002}]
            if {[dict exists $done $floor]} continue
            dict set done $floor 1
            set cases [expr {$floor ? [list [expr {$sim + 0.0021}] 0 [expr {$sim - 0.0021}] 0 [expr {$sim + 0.0019}] 1 [expr {$sim - 0.0019}] 1] \
                                    : [list [expr {$sim * 1.051}] 0 [expr {$sim * 0.949}] 0 [expr {$sim * 1.049}] 1 [expr {$sim * 0.951}] 1]}]
            foreach {target want} $cases {
                set f [::iffy::test::seqb::plant_reading seq_bench_fault_limit $corner $r $target]
                lassign [::iffy::test::seqb::diff $f $corner] new changed rows
                set me [lsearch -inline -exact -index 0 [lmap x $rows {list [::iffy::test::seqb::key $x] $x}] [::iffy::test::seqb::key $r]]
                set got [lindex $me 1]
                near [dict get $got lib] $target 0 2e-6 "the planted table reads [format %.6f $target] at [dict get $r what]"
                assert {[dict get $got ok] == $want} "$corner [dict get $r group] [dict get $r what]: sim $sim, Liberty [format %.6f $target] must [expr {$want ? "pass" : "fail"}]"
                foreach c $changed {
                    assert {[dict get $c group] eq [dict get $r group] && [dict get $c entry] eq [dict get $r entry]} "only that table's figures change: [::iffy::bench::seq::format_row $corner $c]"
                }
            }
            puts [format "    %s %s %s: sim %.4f ns, %s" $corner [dict get $r group] [dict get $r what] $sim \
                      [expr {$floor ? "+-2.1 ps fail, +-1.9 ps pass" : "x1.051 / x0.949 fail, x1.049 / x0.951 pass"}]]
        }
    }
    assert {[dict size $done] == 2} "a constraint the committed file passes where 5% binds and one where 2 ps does ([dict keys $done])"
}

# --- the drive check at its limit ---------------------------------------------------
# The figures just past the bench's limit around SIM (x1.051 / x0.949, or
# +-2.1 ps where the 2 ps floor binds) and just inside (x1.049 / x0.951,
# +-1.9 ps): {target pass ...}
proc ::iffy::test::seqb::limit_cases {sim} {
    if {0.05 * abs($sim) < 0.002} {
        return [list [expr {$sim + 0.0021}] 0 [expr {$sim - 0.0021}] 0 [expr {$sim + 0.0019}] 1 [expr {$sim - 0.0019}] 1]
    }
    return [list [expr {$sim * 1.051}] 0 [expr {$sim * 0.949}] 0 [expr {$sim * 1.049}] 1 [expr {$sim * 0.951}] 1]
}

# table T with every entry moved by DELTA
proc ::iffy::test::seqb::shifted {t delta} {
    dict set t values [lmap row [dict get $t values] {lmap v $row {expr {$v + $delta}}}]
    return $t
}

# The drive check's comparison at CORNER fed, for each figure, the committed
# table moved to read that figure itself, and for figure KEY ({GATE NAME})
# moved to read TARGET instead: its rows
proc ::iffy::test::seqb::drive_plant {corner key target} {
    set cell $::iffy::test::seqb::cell
    set m [::iffy::bench::seq::measured $cell $corner]
    set L [::iffy::bench::seq::liberty_flop [::iffy::views::liberty $corner] [::iffy::catalog::full $cell]]
    set tables {}
    foreach gate $::iffy::bench::seq::drive_gates {
        foreach name $::iffy::bench::seq::drive_constraints {
            set c [dict get $m drive $gate cons ${name}_$gate]
            set def [dict get $::iffy::bench::seq::constraints $name]
            set t [::iffy::bench::seq::table $L [::iffy::bench::seq::timing_of $L D CLK [dict get $def type]] [dict get $def table]]
            set reading [::iffy::bench::seq::read_at $t [dict create slew [dict get $c ref_slew] pin_slew [dict get $c con_slew]]]
            set want [expr {[list $gate $name] eq $key ? $target : [dict get $c x]}]
            dict set tables [list $gate $name] [shifted $t [expr {$want - $reading}]]
        }
    }
    return [::iffy::bench::seq::drive_rows $cell $L $m $tables]
}

case seq_bench_drive_check_at_its_limit {
    # the comparison fed tables that read every drive-check figure exactly
    # but one, moved just past the bench's limit: that one fails, named by
    # its gate and constraint, and the other seven pass; moved just inside,
    # all eight pass. Each of the eight in turn, at each CI corner.
    set n [expr {[llength $::iffy::bench::seq::drive_gates] * [llength $::iffy::bench::seq::drive_constraints]}]
    foreach corner $::iffy::tpl::ci_corners {
        set m [::iffy::bench::seq::measured $::iffy::test::seqb::cell $corner]
        foreach gate $::iffy::bench::seq::drive_gates {
            foreach name $::iffy::bench::seq::drive_constraints {
                set sim [dict get $m drive $gate cons ${name}_$gate x]
                foreach {target want} [::iffy::test::seqb::limit_cases $sim] {
                    set rows [::iffy::test::seqb::drive_plant $corner [list $gate $name] $target]
                    assert {[llength $rows] == $n} "$corner: the comparison gives $n rows ([llength $rows])"
                    set me [lsearch -inline -glob -index 1 [lmap r $rows {list $r [dict get $r what]}] "$name $gate gate on D*"]
                    near [dict get [lindex $me 0] lib] $target 0 1e-9 "$corner $name $gate: the table reads [format %.6f $target]"
                    set failed [lmap r $rows {expr {[dict get $r ok] ? [continue] : [dict get $r what]}}]
                    set what [format "%s %s %s: sim %.6f ns, table %.6f" $corner $gate $name $sim $target]
                    if {$want} {
                        assert {$failed eq {}} "$what must pass with the rest: $failed"
                    } else {
                        assert {[llength $failed] == 1 && [string match "$name $gate gate on D*" [lindex $failed 0]]} "$what must fail alone: $failed"
                    }
                }
                puts [format "    %s %-6s %-7s sim %8.4f ns: %s" $corner $gate $name $sim \
                          [expr {0.05 * abs($sim) < 0.002 ? "+-2.1 ps fails alone, +-1.9 ps passes" : "x1.051 / x0.949 fails alone, x1.049 / x0.951 passes"}]]
            }
        }
        # a gate not simulated fails its four rows, never passes them
        set gate [lindex $::iffy::bench::seq::drive_gates end]
        set L [::iffy::bench::seq::liberty_flop [::iffy::views::liberty $corner] [::iffy::catalog::full $::iffy::test::seqb::cell]]
        set rows [::iffy::bench::seq::drive_rows $::iffy::test::seqb::cell $L [dict remove $m drive]]
        assert {[llength $rows] == $n && ![llength [lmap r $rows {expr {[dict get $r ok] ? 1 : [continue]}}]]} "$corner: no drive figures, every row fails"
        set rows [::iffy::bench::seq::drive_rows $::iffy::test::seqb::cell $L [dict set m drive [dict remove [dict get $m drive] $gate]]]
        set failed [lmap r $rows {expr {[dict get $r ok] ? [continue] : [dict get $r what]}}]
        assert {[llength $failed] >= [llength $::iffy::bench::seq::drive_constraints] && [llength [lsearch -all -glob $failed "* $gate gate on D*"]] == [llength $::iffy::bench::seq::drive_constraints]} \
            "$corner: the $gate gate not simulated fails its rows: $failed"
    }
}

case seq_bench_fault_drive_check_at_its_limit {
    # through the whole check, on a copy of the committed file: the table
    # behind a drive-check figure the file passes (the first, per corner)
    # moved to read just past the limit at its point fails that figure,
    # just inside passes it; no row of another table changes
    set shown 0
    foreach corner $::iffy::tpl::ci_corners {
        set r [lindex [lmap x [::iffy::test::seqb::rows $corner] {expr {[string match "* gate on D*" [dict get $x what]] && [dict get $x ok] ? $x : [continue]}}] 0]
        if {$r eq ""} { puts "    $corner: the committed file passes no drive-check figure"; continue }
        set sim [dict get $r sim]
        foreach {target want} [::iffy::test::seqb::limit_cases $sim] {
            set f [::iffy::test::seqb::plant_reading seq_bench_fault_drive_check $corner $r $target]
            lassign [::iffy::test::seqb::diff $f $corner] new changed rows
            set got [lindex [lsearch -inline -exact -index 0 [lmap x $rows {list [::iffy::test::seqb::key $x] $x}] [::iffy::test::seqb::key $r]] 1]
            near [dict get $got lib] $target 0 2e-6 "the planted table reads [format %.6f $target] at [dict get $r what]"
            assert {[dict get $got ok] == $want} "$corner [dict get $r group] [dict get $r what]: sim $sim, Liberty [format %.6f $target] must [expr {$want ? "pass" : "fail"}]"
            foreach c $changed {
                assert {[dict get $c group] eq [dict get $r group] && [dict get $c entry] eq [dict get $r entry]} "only that table's figures change: [::iffy::bench::seq::format_row $corner $c]"
            }
            if {!$want} { puts "    $corner [format %.6f $target]: [join [lmap c $changed {::iffy::bench::seq::format_row $corner $c}] "\n        "]" }
        }
        incr shown
    }
    assert {$shown > 0} "a drive-check figure the committed file passes, at some corner"
}

# --- reports/flops.md: dfrtp_1 beside the kit's, on the same bench ------------------
source [file join [file dirname [info script]] flops_worst.tcl]
namespace eval ::iffy::test::seqb {
    variable fresh {}
}

case seq_flops_targets_are_the_spec {
    foreach {var row} {clk_q_target flop_clk_q_ratio area_sites_target flop_area_sites d_cap_target flop_d_cap_ratio
                       d_spread_target flop_d_cap_spread_pct hold_target flop_hold_max_ps overhead_target flop_overhead_ratio
                       clear_target flop_clear_ratio} {
        assert {[set ::iffy::report::flops::$var] == [::iffy::spec::get $row]} "$var is the spec's $row ([::iffy::spec::get $row])"
    }
    assert {[lsort [dict keys $::iffy::report::flops::unmet_rows]] eq [lsort [dict keys [::iffy::report::flops::targets [::iffy::test::worst::met_figures]]]]} "an UNMET.md row for every target"
    assert {[lsort [concat area [dict keys $::iffy::test::worst::target_rows]]] eq [lsort [dict keys $::iffy::report::flops::unmet_rows]]} "the worst-value checks hold every target"
}

# The report's judged worst values on figures given directly
# (tests/flops_worst.tcl): the overhead's worse edge, D's spread, each
# target's worst over corners and rows, each with the worst in every place
case seq_flops_overhead_worse_edge {
    set p [::iffy::test::worst::overhead_problems]
    assert {![llength $p]} [join $p "; "]
}

case seq_flops_spread_largest_over_smallest {
    set p [::iffy::test::worst::spread_problems]
    assert {![llength $p]} [join $p "; "]
}

case seq_flops_targets_at_their_limits {
    set p [::iffy::test::worst::target_problems]
    assert {![llength $p]} "[llength $p] problems: [join [lrange $p 0 9] {; }]"
}

case seq_flops_worst_values_planted {
    # the report's code with the overhead taken from the better edge, and
    # with each target's worst read at the last corner alone (patches on
    # copies of lib/): the checks above find each, and only the one
    set checks {overhead_problems spread_problems target_problems}
    foreach {patch fails} {flops_overhead_better_edge.patch overhead_problems flops_worst_last_corner.patch target_problems} {
        set dir [::iffy::test::project_copy [file rootname $patch] lib $patch]
        set script [file join $dir worst.tcl]
        ::iffy::kit::write_file $script [string map [list LIB [list [file join $dir lib iffy.tcl]] \
            CHECKS [list [file join [::iffy::kit::root] tests flops_worst.tcl]] NAMES [list $checks]] {
            source LIB
            source CHECKS
            foreach c NAMES { puts "$c [llength [::iffy::test::worst::$c]]" }
        }]
        lassign [::iffy::test::tclsh_on_copy $dir/worst.log $script] rc out
        assert {$rc == 0} "the checks ran on the copy: $out"
        puts "    $patch: [join [split [string trim $out] \n] {, }] problems"
        foreach c $checks {
            set n [lindex [lsearch -inline -index 0 [split $out \n] $c] 1]
            assert {[string is integer -strict $n]} "$c counted on the copy: $out"
            assert {($n > 0) == ($c eq $fails)} "$patch: $c gives $n problems"
        }
    }
}

# The fresh report: the command run in this session (its bench results
# shared with the cases above), into a run folder
proc ::iffy::test::seqb::fresh {} {
    variable fresh
    if {$fresh eq {}} {
        set f [file join [::iffy::kit::rundir seq_flops_report] flops.md]
        set t0 [clock milliseconds]
        set rc [::iffy::cli::main [list report flops $f]]
        if {$rc != 0} { error "report flops exited $rc" }
        puts [format "    report flops: %.1f s" [expr {([clock milliseconds] - $t0) / 1000.0}]]
        set fresh [::iffy::kit::read_file $f]
    }
    return $fresh
}

case seq_flops_report_fresh {
    set text [::iffy::test::seqb::fresh]
    puts [join [lmap l [split $text \n] {string cat "    " $l}] \n]
    set P [::iffy::report::flops::parse $text]
    assert {[lsort [dict keys $P]] eq [lsort $::iffy::tpl::ci_corners]} "a table per CI corner: [dict keys $P]"
    foreach {name unit why digits} $::iffy::report::flops::rows {
        foreach corner $::iffy::tpl::ci_corners {
            assert {[dict exists $P $corner $name]} "$corner: a row $name"
            set r [dict get $P $corner $name]
            assert {[dict get $r unit] eq $unit} "$corner $name in $unit"
            foreach k {iffy hd hs} { assert {[string is double -strict [dict get $r $k]]} "$corner $name: a number for $k ([dict get $r $k])" }
            foreach {rk k} {r_hd hd r_hs hs} {
                set a [dict get $r iffy]; set b [dict get $r $k]; set q [dict get $r $rk]
                if {$q eq "-"} {
                    assert {abs($b) <= [dict get $::iffy::report::flops::ratio_floor $unit]} "$corner $name: a ratio is left out only where $k's figure is near zero ($b)"
                } else {
                    assert {[string is double -strict $q] && abs($q - $a / $b) <= 0.0006} "$corner $name: iffy/$k $q is $a / $b"
                }
            }
        }
    }
    assert {[string match "*comparison, not a gate*" $text] && [string match "*Magic*" $text] && [string match "*$::iffy::tpl::model_file*" $text]} "says how it was made and that it is no gate"
}

case seq_flops_report_committed {
    # the committed report holds the same rows, its figures within 2% (or
    # the floors) of the fresh ones: the bench's figures move a little
    # between machines
    set P [::iffy::report::flops::parse [::iffy::test::seqb::fresh]]
    set f [::iffy::report::flops::path]
    assert {[file exists $f]} "reports/flops.md is committed"
    set C [::iffy::report::flops::parse [::iffy::kit::read_file $f]]
    assert {[lsort [dict keys $C]] eq [lsort [dict keys $P]]} "the same corners"
    foreach corner [dict keys $P] {
        assert {[lsort [dict keys [dict get $C $corner]]] eq [lsort [dict keys [dict get $P $corner]]]} "$corner: the same rows"
    }
    set off [::iffy::report::flops::regen_off $C $P]
    assert {![llength $off]} [join $off "; "]
    assert {[string first "within [::iffy::report::flops::regen_limits]." [::iffy::kit::read_file $f]] >= 0} "the report states the comparison's limits: [::iffy::report::flops::regen_limits]"
}

case seq_flops_report_leakage_planted {
    # each cell's leakage in the committed report, at each corner, moved just
    # past the comparison (x1.021, x0.979 of the fresh figure, the relative
    # part binding on every one) fails there alone, just inside (x1.019,
    # x0.981) passes; and the kit's hd dfrtp_1 written as ngspice's default
    # gmin gave it at tt (0.063 nW) fails
    set P [::iffy::report::flops::parse [::iffy::test::seqb::fresh]]
    set C [::iffy::report::flops::parse [::iffy::kit::read_file [::iffy::report::flops::path]]]
    set rel $::iffy::report::flops::regen_rel
    foreach corner [dict keys $P] {
        foreach k {iffy hd hs} {
            set b [dict get $P $corner leakage $k]
            assert {$rel * $b > [dict get $::iffy::report::flops::regen_floor nW]} "$corner $k: 2% of its leakage, $b nW, lies over the floor"
            foreach {f ok} [list [expr {1 + 1.05 * $rel}] 0 [expr {1 - 1.05 * $rel}] 0 [expr {1 + 0.95 * $rel}] 1 [expr {1 - 0.95 * $rel}] 1] {
                set X $P
                dict set X $corner leakage $k [expr {$b * $f}]
                set off [::iffy::report::flops::regen_off $X $P]
                if {$ok} {
                    assert {![llength $off]} "$corner $k leakage x[format %.3f $f] passes: $off"
                } else {
                    assert {[llength $off] == 1 && [string match "$corner leakage $k:*" [lindex $off 0]]} "$corner $k leakage x[format %.3f $f] fails there alone: $off"
                }
            }
        }
    }
    set X $C
    dict set X tt leakage hd 0.063
    set off [::iffy::report::flops::regen_off $X $P]
    assert {[lsearch -glob $off "tt leakage hd:*"] >= 0} "hd's leakage at the default gmin (0.063 nW) fails: $off"
    puts "    [join $off {; }]"
}

case seq_flops_unmet_agrees {
    # a row in UNMET.md for each target the report finds missed, none for
    # one it finds met
    set text [::iffy::test::seqb::fresh]
    set unmet [::iffy::kit::read_file [file join [::iffy::kit::root] UNMET.md]]
    set T [::iffy::report::flops::targets [::iffy::test::worst::met_figures]]
    dict for {key t} $T {
        set line [lsearch -inline -glob [split $text \n] "| [string map {* \\* ? \\? [ \\[ ] \\]} [dict get $t label]] |*"]
        assert {$line ne ""} "the report states the $key target"
        set verdict [string trim [lindex [split $line |] 4]]
        assert {$verdict in {met missed}} "$key: met or missed ($verdict)"
        set row [dict get $::iffy::report::flops::unmet_rows $key]
        set has [expr {[lsearch -glob [split $unmet \n] "| $row |*"] >= 0}]
        assert {$has == ($verdict eq "missed")} "$key $verdict: UNMET.md [expr {$has ? "has" : "has no"}] row '$row'"
    }
}
