# Stage 62: the tie cells' stated DC and transient test (lib/tie.tcl), the
# mission's test for cells with no logic, on the Magic extraction with its
# parasitic caps at tt and ss: supply ramps from 0 V end with every output
# within the stated level of its rail, and so does each output carrying the
# stated DC load. The level verdict is held just past and just inside its
# limit on both sides of both rails; the mission-style planted fault, HI and
# LO swapped on a layout copy, fails LVS and this test. (The tie's leakage
# is held to the bench's own simulation in tests/65_bench.tcl, its Verilog
# model to ngspice in tests/60_liberty.tcl.)

namespace eval ::iffy::test::tie {}

proc ::iffy::test::tie::cells {} { return [::iffy::catalog::of_kind tie] }

case tie_catalog {
    # the tie kind: transistors and signal pins (the LVS, pin and device
    # checks take it), constant outputs, no input and so no timing arc
    assert {[llength [::iffy::test::tie::cells]] > 0} "the catalog has a tie"
    foreach c [::iffy::test::tie::cells] {
        assert {$c in [::iffy::catalog::active]} "$c is among the cells with transistors and pins"
        assert {$c ni [::iffy::catalog::logic]} "$c has no combinational arc"
        assert {[::iffy::catalog::get $c inputs] eq {}} "$c has no input"
        dict for {o fn} [::iffy::catalog::get $c function] { assert {$fn in {0 1}} "$c $o is a constant: $fn" }
    }
}

case tie_deck_text {
    # the deck is the test's own: the kit's model route, every ramp from 0 V
    # (the supply's PWL starts at 0, uic, the outputs held at 0 V at the
    # start), a load current per output pulling it from its rail
    set dir [::iffy::kit::rundir tie_deck_text]
    foreach c [::iffy::test::tie::cells] {
        set full [::iffy::catalog::full $c]
        set net [::iffy::lvs::canonical [::iffy::lvs::extract $dir [list load $full] $full]]
        foreach corner $::iffy::tpl::ci_corners {
            set text [::iffy::kit::read_file [::iffy::tie::deck $dir $c $corner $net]]
            set vdd [::iffy::tpl::corner $corner vdd]
            assert {[string first "\n.lib [::iffy::kit::path $::iffy::tpl::model_file] [::iffy::tpl::corner $corner section]\n" $text] >= 0} "$corner: the kit's .lib route"
            assert {[string first "models_" $text] < 0} "$corner: no characterization model file"
            set trans [regexp -all -line -inline {^tran .*$} $text]
            assert {[llength $trans] == 2 * [llength $::iffy::tie::ramps]} "$corner: a transient per ramp and load: $trans"
            foreach t $trans { assert {[lindex $t end] eq "uic"} "$corner: '$t' starts from the initial conditions" }
            set ramps [regexp -all -line -inline {^alter @vdd\[pwl\] = \[ 0 0 \S+ \S+ \]$} $text]
            assert {[llength $ramps] == [llength $trans]} "$corner: every ramp starts at 0 V: $ramps"
            foreach o [::iffy::catalog::get $c outputs] {
                set n [string tolower $o]
                assert {[regexp -line "^\\.ic .*v\\($n\\)=0( |\$)" $text]} "$corner: $o starts at 0 V"
                set src [expr {[::iffy::tie::rail $c $o $vdd] > 0 ? "il_$n $n 0 0" : "il_$n vpwr $n 0"}]
                assert {[regexp -line "^$src\$" $text]} "$corner: $o's load pulls it from its rail ($src)"
            }
        }
    }
}

foreach corner $::iffy::tpl::ci_corners {
    case tie_supply_ramp_$corner [list apply {{corner} {
        set r [::iffy::tie::measured $corner]
        set rows [lmap x [::iffy::tie::rows $r] {expr {[dict get $x test] eq "ramp" ? $x : [continue]}}]
        foreach x $rows { puts "    [::iffy::tie::format_row $corner [dict get $r vdd] $x]" }
        foreach c [::iffy::test::tie::cells] {
            set mine [lmap x $rows {expr {[dict get $x cell] eq $c ? $x : [continue]}}]
            assert {[llength $mine] == 2 * [llength $::iffy::tie::ramps] * [llength [::iffy::catalog::get $c outputs]]} "$corner $c: every ramp, both loads, every output"
        }
        set bad [lmap x $rows {expr {[dict get $x ok] ? [continue] : [::iffy::tie::format_row $corner [dict get $r vdd] $x]}}]
        assert {![llength $bad]} [join $bad { | }]
    }} $corner]

    case tie_dc_load_$corner [list apply {{corner} {
        set r [::iffy::tie::measured $corner]
        set vdd [dict get $r vdd]
        set rows [lmap x [::iffy::tie::rows $r] {expr {[dict get $x test] eq "dc" ? $x : [continue]}}]
        foreach x $rows { puts "    [::iffy::tie::format_row $corner $vdd $x]" }
        dict for {c d} [dict get $r cells] {
            lassign [dict get $d dc] free loaded
            assert {[dict get $free current] == 0 && abs([dict get $loaded current] - $::iffy::tie::load) < 1e-15} "$corner $c: unloaded, then the stated load"
            foreach o [::iffy::catalog::get $c outputs] {
                # the load reaches the output and pulls it away from its rail
                set rl [::iffy::tie::rail $c $o $vdd]
                assert {abs([dict get $loaded $o] - $rl) > abs([dict get $free $o] - $rl)} "$corner $c $o: the load moves it off its rail ([dict get $free $o] -> [dict get $loaded $o] V)"
            }
        }
        set bad [lmap x $rows {expr {[dict get $x ok] ? [continue] : [::iffy::tie::format_row $corner $vdd $x]}}]
        assert {![llength $bad]} [join $bad { | }]
    }} $corner]
}

case tie_level_verdict_edges {
    # the level limit on both sides of each rail: 1.01 x the limit away
    # fails, 0.99 x passes, at each corner's supply
    foreach corner $::iffy::tpl::ci_corners {
        set vdd [::iffy::tpl::corner $corner vdd]
        set lim [expr {$::iffy::tie::level * $vdd}]
        foreach rail [list $vdd 0.0] {
            foreach {f want} {1.01 0 -1.01 0 0.99 1 -0.99 1} {
                set v [expr {$rail + $f * $lim}]
                assert {[::iffy::tie::level_ok $v $rail $vdd] == $want} "$corner: $v V against the rail $rail must [expr {$want ? "pass" : "fail"}]"
            }
        }
        puts [format "    %s: %.1f mV off a rail fails at 1.01 x, passes at 0.99 x, either side" $corner [expr {$lim * 1e3}]]
    }
}

case tie_fault_hi_lo_swapped {
    # a layout copy with the two output labels exchanged: LVS against the
    # hand-written schematic fails, and its extraction, run through this
    # test at both corners, sits on the wrong rails
    set cell conb_1
    set full [::iffy::catalog::full $cell]
    set r [::iffy::test::lvs_fault $cell conb_1_hi_lo_swapped]
    set mag [dict get $r mag]
    set orig [::iffy::kit::read_file [file join [::iffy::kit::build] mag $full.mag]]
    assert {[regexp {flabel locali ([-0-9 ]+) 0 FreeSans \d+ 0 0 0 HI\n} $orig -> hi0] && [regexp {flabel locali ([-0-9 ]+) 0 FreeSans \d+ 0 0 0 LO\n} $mag -> lo1] && $lo1 eq $hi0} "the copy's LO label sits where HI was"
    assert {![dict get $r match]} "LVS catches HI and LO swapped: [dict get $r verdict]"
    puts "    LVS: [dict get $r verdict]"
    set res [::iffy::tie::simulate $::iffy::tpl::ci_corners [list $cell [dict get $r as_cell]] tie_fault_swapped]
    foreach corner $::iffy::tpl::ci_corners {
        set r [dict get $res $corner]
        set rows [lmap x [::iffy::tie::rows $r] {expr {[dict get $x test] eq "dc" && [dict get $x what] ne "0 uA" ? $x : [continue]}}]
        assert {[llength $rows] == [llength [::iffy::catalog::get $cell outputs]]} "$corner: the loaded DC point of every output"
        foreach x $rows {
            puts "    [::iffy::tie::format_row $corner [dict get $r vdd] $x]"
            assert {![dict get $x ok]} "$corner: the swapped copy's [dict get $x out] fails the DC test"
        }
        set ramp [lmap x [::iffy::tie::rows $r] {expr {[dict get $x test] eq "ramp" && [dict get $x ok] ? $x : [continue]}}]
        assert {![llength $ramp]} "$corner: every ramp of the swapped copy fails too ([llength $ramp] pass)"
    }
}

case tie_platform_names_the_tie {
    # the flow's constants: the generated iffy.mk names the tie's HI and LO,
    # and the platform hands them to synthesis as its tie cells
    set dir [::iffy::kit::rundir tie_platform]
    ::iffy::route::platform $dir
    set mk [::iffy::kit::read_file [file join $dir iffy.mk]]
    foreach {k v} {TIEHI 1 TIELO 0} {
        set want [::iffy::catalog::tie_port $v]
        lassign $want full pin
        set short [string range $full [string length $::iffy::tpl::prefix] end]
        assert {[::iffy::catalog::get $short kind] eq "tie" && [dict get [::iffy::catalog::get $short function] $pin] eq $v} "$want is a tie output of $v"
        assert {[regexp -line "^IFFY_$k = (.*)\$" $mk -> got] && $got eq $want} "iffy.mk: IFFY_$k = $want"
    }
    set cfg [::iffy::kit::read_file [file join [::iffy::kit::root] platform config.mk]]
    foreach k {TIEHI TIELO} {
        assert {[regexp -line "^export ${k}_CELL_AND_PORT = \\\$\\(IFFY_$k\\)\$" $cfg]} "config.mk exports ${k}_CELL_AND_PORT from iffy.mk"
    }
}
