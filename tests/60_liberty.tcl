# Stage 60: the views that come from simulation. Both CI corners are
# re-characterized (two processes, one ngspice thread each) and every
# committed Liberty figure must lie within 1% of the new one (or 0.5 ps; the
# limits in lib/liberty.tcl, pinned to the spec by tests/15_spec.tcl); a
# copy with one figure of each kind moved just past the limit must be caught
# and one just inside must not. OpenSTA and yosys-abc read each committed
# file cleanly, and a file that only draws a warning fails. The Verilog model
# regenerates to the committed file and agrees with ngspice on the extracted
# netlists over one vector file at tt and ss, sampled just before and just
# after each arc's delay, so models with wrong functions, or delays x2 or
# x0.5, are caught; the tie runs beside them and must hold its constants in
# both. (Every Liberty entry is held against an independent simulation by
# the bench, tests/65_bench.tcl.)

namespace eval ::iffy::test::lib {
    variable fresh {}        ;# corner -> freshly characterized Liberty (build/)
    variable spice {}        ;# corner -> ngspice vector samples
}

proc ::iffy::test::lib::vectors {} {
    return [file join [::iffy::kit::root] tests cases liberty vectors.txt]
}

proc ::iffy::test::lib::fresh {corner} {
    variable fresh
    if {![dict exists $fresh $corner]} {
        # this case ran alone: characterize now
        set fresh [::iffy::char::corners $::iffy::tpl::ci_corners]
    }
    return [dict get $fresh $corner]
}

case liberty_recharacterized_within_1pct {
    set t0 [clock milliseconds]
    set ::iffy::test::lib::fresh [::iffy::char::corners $::iffy::tpl::ci_corners]
    puts [format "    both corners characterized in %.1f s (wall)" [expr {([clock milliseconds] - $t0) / 1000.0}]]
    set msgs {}
    foreach corner $::iffy::tpl::ci_corners {
        set committed [::iffy::views::liberty $corner]
        assert {[file exists $committed]} "committed $committed exists"
        set bad [::iffy::liberty::compare $committed [::iffy::test::lib::fresh $corner]]
        if {[llength $bad]} { lappend msgs "$corner: [llength $bad] figures off: [join [lrange $bad 0 4] {; }]" }
    }
    assert {[llength $msgs] == 0} [join $msgs " | "]
}

# A copy of TEXT with one number changed: the K-th number after ANCHORS
# (each searched after the one before) passed through LAMBDA (one number in,
# one number out). Returns {text old new}.
proc ::iffy::test::lib::edit_number {text anchors k lambda} {
    set at 0
    foreach a $anchors {
        set at [string first $a $text $at]
        if {$at < 0} { error "no '$a' in the Liberty text" }
    }
    set re {-?[0-9]+\.[0-9]+(?:e-?[0-9]+)?}
    set all [regexp -all -inline -indices -start $at -- $re $text]
    if {$k >= [llength $all]} { error "fewer than [expr {$k + 1}] numbers after $anchors" }
    lassign [lindex $all $k] i j
    set old [string range $text $i $j]
    set new [apply $lambda $old]
    return [list [string replace $text $i $j $new] $old $new]
}

# The numbers of one values(...) table after ANCHORS (table name last)
proc ::iffy::test::lib::table_numbers {text anchors} {
    set at 0
    foreach a [concat $anchors values(] { set at [string first $a $text $at] }
    set end [string first ");" $text $at]
    return [regexp -all -inline {\-?[0-9]+\.[0-9]+} [string range $text $at $end]]
}

# Compare a copy of the committed Liberty of CORNER (one number edited) with
# the committed file, both ways. Returns the discrepancies found.
proc ::iffy::test::lib::drift {corner text} {
    set dir [::iffy::kit::rundir liberty_drift_$corner]
    set f [file join $dir drifted.lib]
    ::iffy::kit::write_file $f $text
    set committed [::iffy::views::liberty $corner]
    return [concat [::iffy::liberty::compare $f $committed] [::iffy::liberty::compare $committed $f]]
}

# Where each figure kind of the regeneration check is tried: anchors in the
# committed Liberty and the kind the comparison files it under.
namespace eval ::iffy::test::lib {
    variable drift_sites {
        delay       {kind time   anchors {{cell ("iffy__inv_2")} {cell_rise (} values(}}
        transition  {kind time   anchors {{cell ("iffy__inv_2")} {rise_transition (} values(}}
        energy      {kind energy anchors {{cell ("iffy__inv_2")} {rise_power (} values(}}
        capacitance {kind cap    anchors {{cell ("iffy__inv_2")} {pin ("A")} {rise_capacitance :}}}
        leakage     {kind power  anchors {{cell ("iffy__inv_2")} {leakage_power ()} {value :}}}
        clock_to_q  {kind time   anchors {{cell ("iffy__dfrtp_1")} {timing_type : rising_edge} {cell_rise (} values(}}
        setup       {kind time   anchors {{cell ("iffy__dfrtp_1")} {timing_type : setup_rising} {rise_constraint (} values(}}
        removal     {kind time   anchors {{cell ("iffy__dfrtp_1")} {timing_type : removal_rising} {rise_constraint (} values(}}
        pulse_width {kind time   anchors {{cell ("iffy__dfrtp_1")} {timing_type : min_pulse_width} {rise_constraint (} values(}}
        clock_energy {kind energy anchors {{cell ("iffy__dfrtp_1")} {pin ("CLK")} {rise_power (} values(}}
        flop_leakage {kind power anchors {{cell ("iffy__dfrtp_1")} {leakage_power ()} {value :}}}
    }
}

foreach corner $::iffy::tpl::ci_corners {
    case liberty_regen_just_past_limit_$corner [list apply {{corner} {
        set text [::iffy::kit::read_file [::iffy::views::liberty $corner]]
        set rel $::iffy::liberty::rel
        dict for {name site} $::iffy::test::lib::drift_sites {
            set kind [dict get $site kind]
            set floor [dict get $::iffy::liberty::floor $kind]
            # the first figure of this kind where the relative limit binds
            # for every factor tried (its 0.9% lies above the floor)
            set anchors [dict get $site anchors]
            set k 0
            while {1} {
                lassign [::iffy::test::lib::edit_number $text $anchors $k {x {set x}}] - v
                if {0.009 * abs($v) > 1.5 * $floor} break
                incr k
            }
            foreach f {1.011 0.989 1.009 0.991} {
                lassign [::iffy::test::lib::edit_number $text $anchors $k [list x "format %.10g \[expr {\$x * $f}\]"]] t old new
                set bad [::iffy::test::lib::drift $corner $t]
                if {abs($f - 1) > $rel} {
                    assert {[llength $bad] == 2 && [string match "*($kind)" [lindex $bad 0]]} "$corner $name x$f ($old -> $new) is caught both ways: $bad"
                    # and it would pass were the limit loosened to 2%
                    set ::iffy::liberty::rel 0.02
                    set loose [::iffy::test::lib::drift $corner $t]
                    set ::iffy::liberty::rel $rel
                    assert {$loose eq {}} "$corner $name x$f passes at 2%: the case pins 1%"
                } else {
                    assert {$bad eq {}} "$corner $name x$f ($old -> $new) is within 1%: $bad"
                }
            }
            puts [format "    %s %-11s %s: x1.011 and x0.989 caught, x1.009 and x0.991 pass" $corner $name $old]
        }
        # the floors, where 1% of a figure is less than the floor: time 0.5 ps
        # (the mission's), energy (figures crossing zero)
        set tried {}
        foreach {name anchors} {delay {{cell ("iffy__inv_2")} {cell_rise (}}
                                transition {{cell ("iffy__inv_2")} {rise_transition (}}
                                energy {{cell ("iffy__inv_2")} {fall_power (}}
                                setup {{cell ("iffy__dfrtp_1")} {timing_type : setup_rising} {rise_constraint (}}
                                removal {{cell ("iffy__dfrtp_1")} {timing_type : removal_rising} {rise_constraint (}}} {
            set kind [dict get $::iffy::test::lib::drift_sites $name kind]
            set floor [dict get $::iffy::liberty::floor $kind]
            set k [lsearch -exact -index 0 [lmap x [::iffy::test::lib::table_numbers $text $anchors] {list [expr {$rel * abs($x) < 0.8 * $floor}]}] 1]
            if {$k < 0} continue
            foreach {d verdict} [list [expr {1.02 * $floor}] caught [expr {0.98 * $floor}] passes [expr {-1.02 * $floor}] caught [expr {-0.98 * $floor}] passes] {
                lassign [::iffy::test::lib::edit_number $text [concat $anchors values(] $k [list x "format %.10g \[expr {\$x + $d}\]"]] t old new
                set bad [::iffy::test::lib::drift $corner $t]
                if {$verdict eq "caught"} {
                    assert {[llength $bad] == 2} "$corner $name $old -> $new (floor [expr {$floor}]) is caught: $bad"
                } else {
                    assert {$bad eq {}} "$corner $name $old -> $new is within the floor: $bad"
                }
            }
            lappend tried $name
            puts [format "    %s %-11s %s: +/-1.02 x floor caught, +/-0.98 x floor passes (1%% of it is under the floor)" $corner $name $old]
        }
        assert {"delay" in $tried || "transition" in $tried} "$corner: the 0.5 ps floor was tried on a time where it binds: $tried"
        assert {"setup" in $tried || "removal" in $tried} "$corner: the 0.5 ps floor was tried on a constraint near zero: $tried"
    }} $corner]
}

foreach corner $::iffy::tpl::ci_corners {
    case liberty_read_by_sta_and_abc_$corner [list apply {{corner} {
        set f [::iffy::views::liberty $corner]
        set r [::iffy::liberty::tools_read $f [::iffy::kit::rundir liberty_read_$corner]]
        assert {[dict get $r ok]} "$f: [join [dict get $r problems] {; }]"
    }} $corner]
}

case liberty_read_catches_bad_function {
    set tt [lindex $::iffy::tpl::ci_corners 0]
    set text [::iffy::kit::read_file [::iffy::views::liberty $tt]]
    set n [regsub {function : "\(!A\)"} $text {function : "(!A|"} text]
    assert {$n == 1} "planted a broken function"
    set dir [::iffy::kit::rundir liberty_read_bad]
    set f [file join $dir bad.lib]
    ::iffy::kit::write_file $f $text
    set r [::iffy::liberty::tools_read $f $dir]
    assert {![dict get $r ok]} "a broken function is caught"
    assert {[lsearch -glob [dict get $r problems] sta:*] >= 0} "OpenSTA names it: [dict get $r problems]"
    assert {[lsearch -glob [dict get $r problems] yosys-abc:*] >= 0} "yosys-abc names it: [dict get $r problems]"
}

case liberty_read_abc_gate_set_notice {
    # yosys-abc's notice that the library holds no two-input AND, NAND, OR
    # or NOR speaks of the gate set: it is accepted only while the file holds
    # none, it stops once the file holds one, and where it is not accepted it
    # is a problem; a library ABC will not map with is one too
    set notice $::iffy::liberty::abc_gate_set_notice
    assert {[::iffy::liberty::abc_problems $notice 0] eq {}} "the notice passes on a file without those gates"
    assert {[llength [::iffy::liberty::abc_problems $notice 1]] == 1} "the notice fails on a file with one"
    assert {[llength [::iffy::liberty::abc_problems "Library with only 2 cell classes cannot be used." 0]] == 1} "a library ABC will not use fails"
    set tt [lindex $::iffy::tpl::ci_corners 0]
    set committed [::iffy::views::liberty $tt]
    assert {![::iffy::liberty::has_two_input_gate $committed]} "the committed library has no two-input AND/NAND/OR/NOR yet"
    # a copy with inv_2 made a two-input gate of each kind: ABC's notice goes
    set text [::iffy::kit::read_file $committed]
    set a [string first {cell ("iffy__inv_2")} $text]
    set b [string first "\n    cell (" $text [expr {$a + 1}]]
    set blk [string range $text $a $b]
    set pa [string first {pin ("A")} $blk]; set pe [string first {pin ("Y")} $blk]
    set pinb [string map {{pin ("A")} {pin ("B")}} [string range $blk $pa [expr {$pe - 1}]]]
    set dir [::iffy::kit::rundir liberty_read_gates]
    foreach {name fn} {nand2 {!(A&B)} nor2 {!(A|B)} and2 {(A&B)} or2 {(A|B)}} {
        # inv_2's block renamed, its function replaced and a pin B (A's twin) put before Y
        set g [string map [list iffy__inv_2 iffy__${name}_t {"(!A)"} "\"($fn)\""] $blk]
        set py [string first {pin ("Y")} $g]
        set g "[string range $g 0 [expr {$py - 1}]]$pinb[string range $g $py end]"
        set f [file join $dir $name.lib]
        ::iffy::kit::write_file $f [string replace $text $b $b "$g\n"]
        assert {[::iffy::liberty::has_two_input_gate $f]} "$name: the copy holds a two-input gate"
        set log [file join $dir $name.abc.log]
        assert {[::iffy::kit::run $log yosys-abc -c "read_lib -v [list $f]"] == 0} "$name: yosys-abc reads it"
        assert {[string first $notice [::iffy::kit::read_file $log]] < 0} "$name: ABC drops its notice: [::iffy::kit::read_file $log]"
    }
}

case char_leak_resolution {
    # a supply current under the operating point's resolution is written as
    # 0, one at it is kept: on both sides of zero
    set vdd 1.8
    set res $::iffy::char::leak_resolution
    foreach {i want} [list [expr {0.99 * $res}] 0 [expr {-0.99 * $res}] 0 [expr {1.01 * $res}] 1 [expr {-1.01 * $res}] 1] {
        set p [expr {$i * $vdd}]
        set nw [::iffy::char::leak_nw $p $vdd]
        assert {$want ? abs($nw - $p * 1e9) < 1e-12 * abs($p * 1e9) : $nw == 0} "$i A at $vdd V: [expr {$want ? {kept} : {zero}}] ($nw nW)"
    }
    # far under the smallest leakage any other cell has in a committed file
    set least {}
    foreach corner $::iffy::tpl::ci_corners {
        foreach cg [::iffy::liberty::children [::iffy::liberty::read [::iffy::views::liberty $corner]] cell] {
            foreach lp [::iffy::liberty::children $cg leakage_power] {
                set v [::iffy::liberty::attr $lp value]
                if {$v > 0} { lappend least [expr {$v * 1e-9 / [::iffy::tpl::corner $corner vdd]}] }
            }
        }
    }
    set least [tcl::mathfunc::min {*}$least]
    assert {$res < $least / 100} "the resolution $res A stays a hundred times under the smallest leakage of any other cell, $least A"
}

# The committed figure of inv_2's leakage with A low at CORNER (nW)
proc ::iffy::test::lib::inv_2_low_leakage {corner} {
    set L [::iffy::liberty::read [::iffy::views::liberty $corner]]
    foreach lp [::iffy::liberty::children [::iffy::liberty::child $L cell [::iffy::catalog::full inv_2]] leakage_power] {
        if {[::iffy::liberty::attr $lp when] eq "!A"} { return [::iffy::liberty::attr $lp value] }
    }
    error "no leakage of inv_2 with A low in the $corner file"
}

case leak_gmin_verdict {
    # a leakage figure counts only once a thousandth of its gmin has not
    # moved it by more than 1% (lib/template.tcl): characterization's
    # (leak_figure) and the benches' (bench::unmoved) verdicts, around the
    # committed tt figure of inv_2 with A low: x1.011 and x0.989 of the
    # figure at the smaller gmin are refused, x1.009 and x0.991 taken; under
    # the bench's floor (the solver's round-off, where the tie sits) +-1.05 x
    # the floor is refused, +-0.95 x taken
    lassign [::iffy::tpl::leak_gmins] g gf
    set fine [::iffy::test::lib::inv_2_low_leakage tt]
    set moved $::iffy::tpl::leak_gmin_moved
    foreach {f ok} [list [expr {1 + 1.1 * $moved}] 0 [expr {1 - 1.1 * $moved}] 0 [expr {1 + 0.9 * $moved}] 1 [expr {1 - 0.9 * $moved}] 1] {
        set p [expr {$fine * $f}]
        assert {[::iffy::tpl::gmin_unmoved $p $fine] == $ok} "$p nW against $fine nW at the smaller gmin (x[format %.3f $f])"
        set rc [catch {::iffy::char::leak_figure inv_2 A=0 [dict create $g $p $gf $fine]} msg]
        assert {$rc == !$ok} "characterization [expr {$ok ? "takes" : "refuses"}] x[format %.3f $f]: $msg"
        if {$ok} { assert {$msg == $p} "characterization's figure is the one at the leakage gmin: $msg" }
        set rc [catch {::iffy::bench::unmoved "inv_2 !A" $p $fine} msg]
        assert {$rc == !$ok} "the bench [expr {$ok ? "takes" : "refuses"}] x[format %.3f $f]: $msg"
    }
    set floor [dict get $::iffy::bench::tolerance leakage abs]
    set roundoff [expr {0.18 * $floor}]
    foreach {d ok} {1.05 0 -1.05 0 0.95 1 -0.95 1} {
        set rc [catch {::iffy::bench::unmoved "conb_1" [expr {$roundoff + $d * $floor}] $roundoff} msg]
        assert {$rc == !$ok} "the bench [expr {$ok ? "takes" : "refuses"}] a tie's [format %+.2f $d] x the floor: $msg"
    }
    assert {![catch {::iffy::char::leak_figure conb_1 {} [dict create $g 0.0 $gf 0.0]}]} "characterization takes a tie's 0 at both gmins"
    assert {[catch {::iffy::char::leak_figure inv_2 A=0 [dict create $g $fine]}]} "a state without its run at the smaller gmin is an error"
}

case leak_settled_verdict {
    # a held state's leakage counts once the end of its hold is within 0.5%
    # of the stretch before, in characterization (leak_settled_ok on the
    # hold's tenths) and in the flip-flop bench (on its quarters): 1.01 x the
    # limit off either way is still moving, 0.99 x has settled; on a real
    # figure, dfrtp_1's committed mean at tt
    set L [::iffy::liberty::read [::iffy::views::liberty tt]]
    set p [::iffy::liberty::attr [::iffy::liberty::child $L cell [::iffy::catalog::full dfrtp_1]] cell_leakage_power]
    foreach {tool lim} [list ::iffy::char::seq $::iffy::char::seq::leak_settled ::iffy::bench::seq $::iffy::bench::seq::leak_settled] {
        foreach {f ok} {1.01 0 -1.01 0 0.99 1 -0.99 1} {
            set before [expr {$p * (1 + $f * $lim)}]
            assert {[${tool}::leak_settled_ok $p $before] == $ok} "$tool: $p after [format %.6g $before] ([format %+.2f $f] x the limit) [expr {$ok ? "has settled" : "is still moving"}]"
        }
    }
}

case leak_gmin_refused_on_inv_2 {
    # on the real circuit: inv_2's operating points at tt, in characterization's
    # own lines (leakage_lines) and reading (leak_results). At the template's
    # gmin its figure is taken and is the committed one; with the gmin planted
    # at ngspice's default (1e-12 S), and at 1e-15 S (where A low still moves
    # 1.1% at a thousandth of it), characterization refuses to write one.
    set corner tt
    set vdd [::iffy::tpl::corner $corner vdd]; set temp [::iffy::tpl::corner $corner temp]
    set dir [::iffy::kit::rundir leak_gmin_inv_2]
    set models [::iffy::char::models $dir $corner]
    set net [dict get [::iffy::char::extract $dir inv_2] inv_2]
    set h [::iffy::kit::spice_open $dir leak]
    set saved $::iffy::tpl::leak_gmin
    try {
        set cir [::iffy::char::circuit $dir inv_2 $net $models $vdd $temp]
        foreach g [list $saved 1e-12 1e-15] {
            set ::iffy::tpl::leak_gmin $g
            set r [::iffy::kit::spice_do $h [concat [list "source $cir"] [::iffy::char::leakage_lines inv_2 $vdd]]]
            set rc [catch {::iffy::char::leak_results $r $vdd} msg]
            if {$g == $saved} {
                assert {$rc == 0} "at the template's gmin $g the figures are taken: $msg"
                set want [::iffy::test::lib::inv_2_low_leakage $corner]
                near [dict get $msg inv_2 A=0] $want 0.01 0 "inv_2 with A low at $g S is the committed figure"
                puts "    gmin $g S: inv_2 with A low [dict get $msg inv_2 A=0] nW (committed $want), taken"
            } else {
                assert {$rc == 1 && [string match "*inv_2 in state 'A=0'*junction gmin*" $msg]} "at gmin $g S inv_2 with A low is refused: $msg"
                puts "    gmin $g S: $msg"
            }
        }
    } finally {
        set ::iffy::tpl::leak_gmin $saved
        ::iffy::kit::spice_close $h
    }
}

case liberty_read_catches_warning_only {
    # a table naming a template the file does not define: OpenSTA warns and
    # exits 0, yosys-abc says nothing; a warning alone must fail the read
    set tt [lindex $::iffy::tpl::ci_corners 0]
    set text [::iffy::kit::read_file [::iffy::views::liberty $tt]]
    assert {[regsub {cell_rise \("delay_9x9"\)} $text {cell_rise ("delay_undefined")} text] == 1} "planted an undefined template"
    set dir [::iffy::kit::rundir liberty_read_warn]
    set f [file join $dir warn.lib]
    ::iffy::kit::write_file $f $text
    set r [::iffy::liberty::tools_read $f $dir]
    assert {![dict get $r ok]} "a file that only draws warnings fails"
    set p [dict get $r problems]
    assert {[llength $p] > 0 && [lsearch -glob -not $p {sta: Warning *}] < 0} "only OpenSTA's warnings are the problems: $p"
}

case verilog_regenerated_equals_committed {
    set dir [::iffy::kit::rundir verilog_regen]
    set lib [::iffy::views::liberty [::iffy::views::verilog_corner]]
    set v [::iffy::views::write_verilog $lib [file join $dir iffy.v]]
    set committed [::iffy::views::verilog]
    assert {[file exists $committed]} "committed $committed exists"
    assert {[::iffy::kit::read_file $v] eq [::iffy::kit::read_file $committed]} \
        "views/iffy.v equals the one generated from $lib (tclsh iffy.tcl views)"
    # the delays come from the Liberty file: inv_2's rise delay at the
    # nominal point is the table's, and halving that figure halves it
    lassign $::iffy::char::nominal ni nj
    set t [::iffy::liberty::timing_table [::iffy::liberty::read $lib] iffy__inv_2 Y A cell_rise]
    set want [lindex [dict get $t values] $ni $nj]
    assert {[regexp "\\(A => Y\\) = \\([format %.3f $want]," [::iffy::kit::read_file $committed]]} "inv_2 rise delay is the table's $want"
    set k [expr {$ni * [llength [dict get $t index_2]] + $nj}]
    lassign [::iffy::test::lib::edit_number [::iffy::kit::read_file $lib] {{cell ("iffy__inv_2")} {cell_rise (} values(} $k \
                 {x {format %.6f [expr {$x / 2}]}}] text old new
    assert {$old == $want} "the figure halved is the nominal point's ($old)"
    ::iffy::kit::write_file [file join $dir half.lib] $text
    set v2 [::iffy::kit::read_file [::iffy::views::write_verilog [file join $dir half.lib] [file join $dir iffy_half.v]]]
    assert {[regexp "\\(A => Y\\) = \\([format %.3f $new]," $v2]} "Verilog follows its Liberty: the halved $new"
}

# Verilator's lint of a design TOP (file, module top_all) reading the model
# file V, as a user's build reads it: {rc output warnings}
proc ::iffy::test::lib::verilator_lint {dir top v} {
    set log [file join $dir lint.log]
    set rc [::iffy::kit::run $log verilator --lint-only --top-module top_all $top $v]
    set out [::iffy::kit::read_file $log]
    return [list $rc $out [regexp -all -line {^%(Warning|Error)} $out]]
}

case verilog_model_lints_clean {
    # the committed model as one file, read by Verilator beside a design
    # that instantiates cells of it by name: the fixture design, and one
    # written here instantiating every cell of the catalog with signals;
    # exit 0 and no warning. Planted: the guard taken off one logic cell's
    # specify block (SPECIFYIGN, exit 1).
    set v [::iffy::views::verilog]
    set dir [::iffy::kit::rundir verilog_lint]
    set top [file join $dir top_every.v]
    set t "`timescale 1ns / 1ps\nmodule top_all;\n"
    foreach c [::iffy::catalog::names] {
        set sig [::iffy::catalog::signals $c]
        if {![llength $sig]} continue
        set ins [::iffy::catalog::get $c inputs]
        set conn {}
        foreach p $sig {
            append t "    [expr {$p in $ins ? "reg" : "wire"}] ${c}_$p;\n"
            lappend conn ".$p\(${c}_$p\)"
        }
        append t "    [::iffy::catalog::full $c] u_$c ([join $conn {, }]);\n"
    }
    ::iffy::kit::write_file $top "${t}endmodule\n"
    foreach {name design} [list fixture [file join [::iffy::kit::root] tests fixtures verilator_top_all.v] every $top] {
        file mkdir [file join $dir $name]
        lassign [::iffy::test::lib::verilator_lint [file join $dir $name] $design $v] rc out warn
        puts "  $name design: exit $rc, $warn warnings"
        assert {$rc == 0 && $warn == 0} "verilator --lint-only on $name design with [file tail $v]: exit $rc: [string range $out 0 600]"
    }
    set text [::iffy::kit::read_file $v]
    set i [string first "module [::iffy::catalog::full [lindex [::iffy::catalog::logic] 0]] " $text]
    set g [string first "`ifndef VERILATOR\n    specify" $text $i]
    set e [string first "`endif\n" $text $g]
    assert {$i >= 0 && $g > $i && $e > $g} "the first logic cell's specify block is guarded"
    set bad [string replace [string replace $text $e [expr {$e + 6}] ""] $g [expr {$g + 17}] ""]
    set f [file join $dir unguarded iffy.v]
    ::iffy::kit::write_file $f $bad
    lassign [::iffy::test::lib::verilator_lint [file join $dir unguarded] $top $f] rc out warn
    puts "  one specify block unguarded: exit $rc, [lindex [regexp -inline -line {^%Warning-\S+} $out] 0]"
    assert {$rc != 0 && [regexp {%Warning-SPECIFYIGN} $out]} "an unguarded specify block fails the lint: exit $rc: [string range $out 0 400]"
}

# Compare Icarus samples with ngspice samples; returns the disagreements.
proc ::iffy::test::lib::disagreements {icarus spice} {
    set bad {}
    set n 0
    dict for {c outs} $spice {
        dict for {o samples} $outs {
            if {![dict exists $icarus $c $o]} { lappend bad "$c.$o: not in the Verilog run"; continue }
            set iv [dict get $icarus $c $o]
            if {[llength $iv] != [llength $samples]} { lappend bad "$c.$o: [llength $iv] vs [llength $samples] samples"; continue }
            foreach a $iv b $samples {
                lassign $a k s lv; lassign $b k2 s2 ls volts
                incr n
                if {$k != $k2 || $s != $s2 || $lv ne $ls} {
                    lappend bad "$c.$o row $k sample $s: Verilog $lv, ngspice $ls ([format %.3f $volts] V)"
                }
            }
        }
    }
    if {$n == 0} { lappend bad "no samples compared" }
    return $bad
}

# The Verilog model whose delays are CORNER's: the committed one at the
# first CI corner, else one generated from that corner's committed Liberty.
proc ::iffy::test::lib::model {corner} {
    if {$corner eq [::iffy::views::verilog_corner]} { return [::iffy::views::verilog] }
    set dir [::iffy::kit::rundir verilog_$corner]
    return [::iffy::views::write_verilog [::iffy::views::liberty $corner] [file join $dir iffy_$corner.v]]
}

proc ::iffy::test::lib::spice {corner} {
    variable spice
    if {![dict exists $spice $corner]} {
        dict set spice $corner [::iffy::views::vectors_ngspice $corner [vectors]]
    }
    return [dict get $spice $corner]
}

# --- every specify delay and limit of a model against its Liberty -------------
# What is wrong with the specify blocks of Verilog TEXT against Liberty LIB
# (parsed), read at the point the model's header states (which must be the
# library's nominal point): each delay (combinational, clock edge, clear or
# preset under its condition) and each timing check's limit ($setuphold,
# $recrem, $width) against its table, as written (three decimals); every
# line of a specify block read; every delay and constraint table of the
# Liberty met by one. Returns {problems {...} checked N}.
proc ::iffy::test::lib::specify_problems {text lib} {
    set out {}
    set num {(-?[0-9]+\.[0-9]+|-?[0-9]+)}
    if {![regexp {input slew ([0-9.]+) ns, load ([0-9.]+) pF} $text -> slew load]} {
        return [list problems [list "the model's header states no slew and load"] checked 0]
    }
    lassign [::iffy::char::nominal_point] ns nl
    if {abs($slew - $ns) > 1e-9 || abs($load - $nl) > 1e-12} { lappend out "the header's point ($slew ns, $load pF) is not the nominal ($ns, $nl)" }
    set covered {}
    set checked 0
    # compare WRITTEN with the table's VALUE (ns); KEY marks the table met
    set cmp {{what written value key} {
        upvar out out covered covered checked checked
        incr checked
        dict set covered $key 1
        if {abs($value - $written) > 0.0005 + 1e-9} { lappend out "$what: $written, the Liberty's [format %.4f $value]" }
    }}
    foreach chunk [lrange [split [string map [list endmodule \x01] $text] \x01] 0 end-1] {
        if {![regexp {module (\S+) \(} $chunk -> cell]} continue
        set body [string range $chunk [string first "module $cell" $chunk] end]
        foreach {- spec} [regexp -all -inline {specify\n(.*?)endspecify} $body] {
            foreach line [split [string trim $spec] \n] {
                set line [string trim $line]
                if {$line eq ""} continue
                if {[regexp "^\\((\\w+) => (\\w+)\\) = \\($num, $num\\);$" $line -> a y r f]} {
                    foreach kind {cell_rise cell_fall} w [list $r $f] {
                        set v [::iffy::liberty::delay $lib $cell $y $a combinational $kind $slew $load]
                        apply $cmp "$cell ($a => $y) $kind" $w $v [list $cell $y $a combinational {} $kind]
                    }
                } elseif {[regexp "^\\((posedge|negedge) (\\w+) => \\((\\w+) : \\w+\\)\\) = \\($num, $num\\);$" $line -> e c q r f]} {
                    set type [expr {$e eq "posedge" ? "rising_edge" : "falling_edge"}]
                    foreach kind {cell_rise cell_fall} w [list $r $f] {
                        set v [::iffy::liberty::delay $lib $cell $q $c $type $kind $slew $load]
                        apply $cmp "$cell ($e $c => $q) $kind" $w $v [list $cell $q $c $type {} $kind]
                    }
                } elseif {[regexp "^if \\((\[^)\]*)\\) \\((posedge|negedge) (\\w+) => \\((\\w+) \[+-\]?: \\w+\\)\\) = \\($num\\);$" $line -> cond e c q d]} {
                    set when [string map {~ ! && & " " ""} $cond]
                    set t [::iffy::liberty::timing $lib $cell $q $c [lindex {clear preset} [expr {[::iffy::liberty::timings $lib $cell $q $c preset $when] ne {}}]] $when]
                    set type [::iffy::liberty::attr $t timing_type]
                    set kind [expr {$type eq "clear" ? "cell_fall" : "cell_rise"}]
                    set v [::iffy::liberty::delay $lib $cell $q $c $type $kind $slew $load $when]
                    apply $cmp "$cell if ($cond) ($e $c => $q) $kind" $d $v [list $cell $q $c $type $when $kind]
                } elseif {[regexp "^\\\$(setuphold|recrem)\\((posedge|negedge) (\\w+)(?: &&& \\w+)?, (posedge|negedge) (\\w+)(?: &&& \\w+)?, $num, $num, \\w+\\);$" $line -> check e1 p1 e2 p2 lim1 lim2]} {
                    # $setuphold names the clock first, $recrem the constrained pin
                    if {$check eq "setuphold"} {
                        lassign [list $e1 $p1 $e2 $p2 setup hold] ce c de d t1 t2
                    } else {
                        lassign [list $e2 $p2 $e1 $p1 recovery removal] ce c de d t1 t2
                    }
                    set sfx [expr {$ce eq "posedge" ? "rising" : "falling"}]
                    set kind [expr {$de eq "posedge" ? "rise_constraint" : "fall_constraint"}]
                    foreach type [list ${t1}_$sfx ${t2}_$sfx] w [list $lim1 $lim2] {
                        set v [::iffy::liberty::constraint $lib $cell $d $c $type $kind $slew $slew]
                        apply $cmp "$cell \$$check $de $d $ce $c $type" $w $v [list $cell $d $c $type {} $kind]
                    }
                } elseif {[regexp "^\\\$width\\((posedge|negedge) (\\w+)(?: &&& \\w+)?, $num, $num, \\w+\\);$" $line -> e p w -]} {
                    set kind [expr {$e eq "posedge" ? "rise_constraint" : "fall_constraint"}]
                    set tab [::iffy::liberty::table_of [::iffy::liberty::timing $lib $cell $p $p min_pulse_width] $kind $lib]
                    set v [::iffy::liberty::lookup1 $tab $slew]
                    apply $cmp "$cell \$width $e $p" $w $v [list $cell $p $p min_pulse_width {} $kind]
                } else {
                    lappend out "$cell: a specify line not read: $line"
                }
            }
        }
    }
    # every delay and constraint table of the Liberty is met
    foreach c [::iffy::liberty::children $lib cell] {
        set cell [::iffy::liberty::unq [lindex $c 1 0]]
        foreach p [::iffy::liberty::children $c pin] {
            set pin [::iffy::liberty::unq [lindex $p 1 0]]
            foreach t [::iffy::liberty::children $p timing] {
                set rel [::iffy::liberty::unq [::iffy::liberty::attr $t related_pin]]
                set type [::iffy::liberty::attr $t timing_type combinational]
                set when [::iffy::liberty::unq [::iffy::liberty::attr $t when {}]]
                if {$type in {clear preset}} { set key [list $cell $pin $rel $type $when] } else { set key [list $cell $pin $rel $type {}] }
                foreach kind {cell_rise cell_fall rise_constraint fall_constraint} {
                    if {[catch {::iffy::liberty::child2 $t $kind}]} continue
                    if {![dict exists $covered [concat $key $kind]]} { lappend out "$cell: no specify entry for $pin $type $kind against $rel[expr {$when ne {} ? " when $when" : ""}]" }
                }
            }
        }
    }
    return [list problems $out checked $checked]
}

foreach corner $::iffy::tpl::ci_corners {
    case verilog_specify_is_the_liberty_$corner [list apply {{corner} {
        # the model of this corner (the committed one at tt, else generated
        # from the corner's Liberty): every delay and limit, each cell,
        # arc and edge
        set r [::iffy::test::lib::specify_problems [::iffy::kit::read_file [::iffy::test::lib::model $corner]] \
                   [::iffy::liberty::read [::iffy::views::liberty $corner]]]
        puts "  $corner: [dict get $r checked] figures checked"
        assert {[dict get $r checked] > 0 && ![llength [dict get $r problems]]} [join [dict get $r problems] "; "]
    }} $corner]
}

case verilog_specify_one_step_off {
    # each figure of the committed model's specify blocks one written step
    # (0.001 ns) above and below, in a copy: that figure alone is reported
    set text [::iffy::kit::read_file [::iffy::views::verilog]]
    set lib [::iffy::liberty::read [::iffy::views::liberty [::iffy::views::verilog_corner]]]
    set n 0
    set at 0
    while {[regexp -start $at -indices {specify\n.*?endspecify} $text span]} {
        lassign $span a b
        foreach m [regexp -all -inline -indices -- {-?[0-9]+\.[0-9]{3}} [string range $text $a $b]] {
            lassign $m ma mb
            set ma [expr {$a + $ma}]; set mb [expr {$a + $mb}]
            set old [string range $text $ma $mb]
            foreach step {0.001 -0.001} {
                set new [format %.3f [expr {$old + $step}]]
                set r [::iffy::test::lib::specify_problems [string replace $text $ma $mb $new] $lib]
                set p [dict get $r problems]
                assert {[llength $p] == 1 && [string match "*: $new, the Liberty's*" [lindex $p 0]]} "$old made $new at $ma: $p"
            }
            incr n
        }
        set at [expr {$b + 1}]
    }
    puts "  $n figures, each one step above and below, caught alone"
    assert {$n >= 17} "every figure of the specify blocks was moved ($n)"
}

case verilog_specify_terms_planted {
    set text [::iffy::kit::read_file [::iffy::views::verilog]]
    set lib [::iffy::liberty::read [::iffy::views::liberty [::iffy::views::verilog_corner]]]
    # buf_2's arc left out: its two tables are met by nothing
    regexp {\n( *\(A => X\) = [^\n]*)\n} $text -> line
    set p [dict get [::iffy::test::lib::specify_problems [string map [list "$line\n" ""] $text] $lib] problems]
    puts "  arc left out: $p"
    assert {[llength $p] == 2 && [string match "iffy__buf_2: no specify entry for X combinational cell_rise against A" [lindex $p 0]]
            && [string match "iffy__buf_2: no specify entry for X combinational cell_fall against A" [lindex $p 1]]} "both of buf_2's tables unmet: $p"
    # the same arc in a form the check does not read (a full connection)
    set p [dict get [::iffy::test::lib::specify_problems [string map [list $line [string map {=> *>} $line]] $text] $lib] problems]
    assert {[llength $p] == 3 && [string match "iffy__buf_2: a specify line not read: *" [lindex $p 0]]} "the line not read, and its tables unmet: $p"
    # the header's point off the nominal (the next load of the grid)
    set p [dict get [::iffy::test::lib::specify_problems [regsub {load ([0-9.]+) pF} $text {load 0.016 pF}] $lib] problems]
    assert {[string match "the header's point *is not the nominal*" [lindex $p 0]]} "the header's point is refused: [lindex $p 0]"
}

case verilog_specify_fall_from_previous_slew {
    # the Verilog writer made to take each logic cell's fall delay one slew
    # index below the nominal point (the fixture patch, git apply) on a copy
    # of lib/, the model written again by it from the committed Liberty: the
    # check names every logic cell's fall delay, and nothing else
    set dir [::iffy::test::project_copy verilog_fall_patch lib verilog_fall_from_previous_slew.patch]
    set lib [::iffy::views::liberty [::iffy::views::verilog_corner]]
    ::iffy::kit::write_file $dir/write.tcl "source [list $dir/lib/iffy.tcl]\n::iffy::views::write_verilog [list $lib] [list $dir/iffy.v]\n"
    lassign [::iffy::test::tclsh_on_copy $dir/write.log $dir/write.tcl] rc out
    assert {$rc == 0} "the copy wrote its model: $out"
    set r [::iffy::test::lib::specify_problems [::iffy::kit::read_file $dir/iffy.v] [::iffy::liberty::read $lib]]
    set p [dict get $r problems]
    puts "  [join $p {; }]"
    set logic [lmap c [::iffy::catalog::logic] { ::iffy::catalog::full $c }]
    set named [lsort -unique [lmap x $p { lindex $x 0 }]]
    foreach x $p { assert {[string match "* cell_fall: *" $x]} "only fall delays: $x" }
    assert {[llength $p] == [llength $named] && $named eq [lsort $logic]} "one fall delay per logic cell, each named: $named ($logic)"
}

foreach corner $::iffy::tpl::ci_corners {
    case verilog_matches_ngspice_$corner [list apply {{corner} {
        set vec [::iffy::test::lib::vectors]
        set spice [::iffy::test::lib::spice $corner]
        set icarus [::iffy::views::vectors_icarus [::iffy::test::lib::model $corner] $vec [::iffy::views::liberty $corner]]
        assert {[lsort [dict keys $spice]] eq [lsort [concat [::iffy::catalog::logic] [::iffy::catalog::of_kind tie]]]} "every logic cell driven, every tie beside them: [dict keys $spice]"
        set bad [::iffy::test::lib::disagreements $icarus $spice]
        assert {[llength $bad] == 0} "$corner: [join [lrange $bad 0 4] {; }]"
        # settled samples swing to within 10% of a rail (a logic level, not a mid-rail stall)
        set vdd [::iffy::tpl::corner $corner vdd]
        set last [expr {[llength [dict get [::iffy::views::read_vectors $vec] sample]] - 1}]
        dict for {c outs} $spice { dict for {o samples} $outs { foreach x $samples {
            lassign $x k s l v
            if {$s == $last} { assert {min($v, $vdd - $v) < 0.1 * $vdd} "$c.$o row $k settles to a rail: $v V" }
        }}}
    }} $corner]

    case verilog_vectors_catch_wrong_models_$corner [list apply {{corner} {
        set vec [::iffy::test::lib::vectors]
        set lib [::iffy::views::liberty $corner]
        set spice [::iffy::test::lib::spice $corner]
        set text [::iffy::kit::read_file [::iffy::test::lib::model $corner]]
        set dir [::iffy::kit::rundir verilog_wrong_$corner]
        # an inverter that does not invert
        set f [file join $dir inverted.v]
        assert {[regsub {assign Y = ~A;} $text {assign Y = A;} t1] == 1} "planted an inverted function"
        ::iffy::kit::write_file $f $t1
        assert {[llength [::iffy::test::lib::disagreements [::iffy::views::vectors_icarus $f $vec $lib verilog_wrong_inv] $spice]] > 0} \
            "a wrong function is caught"
        # a tie whose constants are swapped: caught in its outputs, at every sample
        set f [file join $dir tie_swapped.v]
        assert {[regsub {assign HI = 1'b1;\n    assign LO = 1'b0;} $text "assign HI = 1'b0;\n    assign LO = 1'b1;" t3] == 1} "planted swapped tie constants"
        ::iffy::kit::write_file $f $t3
        set bad [::iffy::test::lib::disagreements [::iffy::views::vectors_icarus $f $vec $lib verilog_wrong_tie] $spice]
        set n [llength [dict get $spice conb_1 HI]]
        assert {[llength $bad] == 2 * $n && [lsearch -not -glob $bad {conb_1.*}] < 0} "swapped tie constants are caught at all $n samples of both outputs, nowhere else: [lrange $bad 0 2]"
        # every delay x2 and x0.5: the samples at 1.35 and 0.75 of the
        # table's delay see the model switch too late, or too early
        set samples [dict get [::iffy::views::read_vectors $vec] sample]
        foreach {factor where} [list 2.0 [lsearch -exact $samples 1.35d] 0.5 [lsearch -exact $samples 0.75d]] {
            set n 0
            set t2 [regsub -all {= \(([0-9.]+), ([0-9.]+)\);} $text "= (\[format %.4f \[expr {\\1 * $factor}\]\], \[format %.4f \[expr {\\2 * $factor}\]\]);"]
            set t2 [subst -novariables -nobackslashes $t2]
            assert {$t2 ne $text} "planted delays x$factor"
            set f [file join $dir delays_x$factor.v]
            ::iffy::kit::write_file $f $t2
            set bad [::iffy::test::lib::disagreements [::iffy::views::vectors_icarus $f $vec $lib verilog_wrong_x$factor] $spice]
            set cells {}
            foreach b $bad {
                assert {[string match "* sample $where:*" $b]} "x$factor differs only at sample $where ([lindex $samples $where]): $b"
                lappend cells [lindex [split $b .] 0]
            }
            assert {[lsort -unique $cells] eq [lsort [::iffy::catalog::logic]]} "delays x$factor caught in every cell: $bad"
        }
    }} $corner]
}


# --- the flop characterization's own checks, no simulation ---------------------

# A constraint's stand-in: passes from the boundary B (ns) up, with the
# reading g a pushout's logarithm makes (falling, bending away from B) where
# the flop would have switched, none further below
proc ::iffy::test::lib::fake_probe {b x} {
    set ok [expr {$x >= $b}]
    set u [expr {($x - $b) * 1e3}]
    set g [expr {$u > -25 ? log(1.0 + 0.4 * exp(-0.06 * $u)) - log(1.4) - 0.002 * $u : ""}]
    return [list $ok $g]
}

# A run bound held both ways: SCRIPT (run in the caller) closes with the
# bound variable VAR at PASS and is an error saying PATTERN at FAIL, one run
# fewer; VAR is put back whatever happens.
proc ::iffy::test::lib::bound_both_ways {var pass fail pattern script} {
    set saved [set $var]
    try {
        set $var $pass
        set rc [catch {uplevel 1 $script} msg]
        set $var $fail
        set rc2 [catch {uplevel 1 $script} msg2]
    } finally {
        set $var $saved
    }
    assert {$rc == 0} "a bound of $pass: a value ($msg)"
    assert {$rc2 == 1 && [string match $pattern $msg2]} "a bound of $fail: an error saying $pattern ($msg2)"
}

case char_seq_search_sound {
    # a search ends on a passing run and a failing one no more than the
    # resolution below it, both simulated, in fewer runs than its bound;
    # anything else is an error, never a value
    set res $::iffy::char::seq::resolution
    set bound $::iffy::char::seq::search_runs
    foreach {b guess hint} {0.0213 0.030 -60.0  0.0213 "" ""  -0.1127 -0.09 -20.0  0.1502 0.1501 -60.0} {
        set r [::iffy::char::seq::search [list ::iffy::test::lib::fake_probe $b] -0.3 0.3 $guess $hint fake]
        set v [dict get $r value]
        assert {$v >= $b && $v - $b <= $res} "boundary $b from '$guess': $v within a resolution above it"
        set n [llength [dict get $r runs]]
        assert {$n < $bound} "closed in $n runs, under the bound $bound"
        puts [format "    boundary %.4f ns from %s: %.4f ns in %d runs" $b [expr {$guess eq "" ? "nothing" : $guess}] $v $n]
    }
    # the worst start: at one end of the widest bracket any constraint
    # point has, the boundary just inside the other, no run giving a
    # reading (a pass and fail alone, as removal's); it closes under the bound
    set wide {}
    foreach kind {setup_r setup_f hold_r hold_f recovery removal mpw_clk_high mpw_clk_low mpw_reset_low} {
        foreach sc $::iffy::char::seq::con_slews { foreach sp $::iffy::char::seq::con_slews {
            lassign [::iffy::char::seq::bracket $kind $sc $sp] lo hi
            if {$wide eq {} || $hi - $lo > [lindex $wide 1] - [lindex $wide 0]} { set wide [list $lo $hi "$kind at $sc/$sp ns"] }
        }}
    }
    lassign $wide lo hi what
    foreach {b guess} [list [expr {$hi - 0.3 * $res}] $lo [expr {$lo + 0.3 * $res}] $hi] {
        set probe [list apply {{b x} { list [expr {$x >= $b}] "" }} $b]
        set r [::iffy::char::seq::search $probe $lo $hi $guess "" worst]
        set n [llength [dict get $r runs]]
        assert {$n < $bound && [dict get $r value] - $b <= $res} "$what ([format %.3f [expr {$hi - $lo}]] ns): from $guess to $b ns in $n runs, under $bound"
        puts [format "    the widest bracket, %s: from one end to the other in %d runs" $what $n]
    }
    # the bound, both ways: a search that needs N runs passes under a bound
    # of N + 1 and is an error under N
    set r [::iffy::char::seq::search [list ::iffy::test::lib::fake_probe 0.0213] -0.3 0.3 "" "" fake]
    set n [llength [dict get $r runs]]
    ::iffy::test::lib::bound_both_ways ::iffy::char::seq::search_runs [expr {$n + 1}] $n "*reached its bound*" {
        ::iffy::char::seq::search [list ::iffy::test::lib::fake_probe 0.0213] -0.3 0.3 "" "" fake
    }
    # a boundary outside the bracket ends without a pair: an error
    foreach {b why} {-0.5 "no run failed" 0.5 "no run passed"} {
        assert {[catch {::iffy::char::seq::search [list ::iffy::test::lib::fake_probe $b] -0.3 0.3 0.0 "" fake} msg]} "boundary at $b ns: $why is an error"
        assert {[string match "*$why*" $msg]} "boundary at $b ns says $why: $msg"
    }
    # the rule on records, each way it can fail
    set good [dict create value 0.0215 runs {{0.03 1 -0.5} {0.0209 0 0.03} {0.0215 1 -0.01}} slope ""]
    ::iffy::char::seq::sound $good good
    # the pair at the resolution, and just inside it, counts; just past it, not
    foreach gap {1.0 0.99} {
        set f [expr {0.0215 - $gap * $res}]
        ::iffy::char::seq::sound [dict create value 0.0215 runs [list {0.03 1 -0.5} [list $f 0 0.03] {0.0215 1 -0.01}] slope ""] "$gap resolution"
    }
    set f [expr {0.0215 - 1.01 * $res}]
    foreach {why runs value} [list \
            "more than the resolution" [list {0.03 1 -0.5} [list $f 0 0.03] {0.0215 1 -0.01}] 0.0215 \
            "no run failed" {{0.03 1 -0.5} {0.0215 1 -0.01}} 0.0215 \
            "no run passed" {{0.0204 0 0.03} {0.0209 0 0.01}} "" \
            "not monotonic" {{0.03 1 -0.5} {0.0209 0 0.03} {0.0215 1 -0.01} {0.025 0 0.2}} 0.0215 \
            "not the smallest passing" {{0.03 1 -0.5} {0.0209 0 0.03} {0.0215 1 -0.01}} 0.03 \
            "reached its bound" [lrepeat $bound {0.03 1 -0.5}] 0.03] {
        set bad [dict create value $value runs $runs slope ""]
        assert {[catch {::iffy::char::seq::sound $bad planted} msg]} "$why is an error"
        assert {[string match "*$why*" $msg]} "the error says $why: $msg"
        puts "    $why: $msg"
    }
    # and the Liberty's reader of a table applies it
    set con [dict create setup_rising [dict create rise_constraint [dict create 0 [dict create 0 $good]]]]
    assert {[::iffy::char::seq::con_value $con c setup_rising rise_constraint 0 0] == 0.0215} "a sound search's value"
    dict set con setup_rising rise_constraint 0 0 runs {{0.03 1 -0.5} {0.0215 1 -0.01}}
    assert {[catch {::iffy::char::seq::con_value $con c setup_rising rise_constraint 0 0}]} "an unsound one is an error"
}

case char_capacitance_search {
    # the driver loads whose runs bracket the nominal slew within the gap,
    # for each edge; a slew that never reaches it is an error at the bound
    set sn [lindex [::iffy::char::nominal_point] 0]
    set gap $::iffy::char::cap_slew_gap
    set probe {apply {{c} { list [list [expr {0.02 + 2.9 * $c}] [expr {0.03 + 2.4 * $c}] -1e-15] [list [expr {0.03 + 2.1 * $c + 3 * $c * $c}] [expr {0.03 + 1.4 * $c}] 1e-15] }}}
    set r [::iffy::char::cap_search $probe $sn fake]
    foreach k {1 2} {
        lassign [dict get $r $k] c0 e0 c1 e1
        set s0 [lindex $e0 0]; set s1 [lindex $e1 0]
        assert {$s0 <= $sn && $sn < $s1 && $s1 - $s0 <= $gap} "edge $k: $s0 and $s1 ns either side of $sn ns within [expr {$gap * 1e3}] ps"
        # what the pair says at the slew: the load and the delay, linear between the two
        set t [::iffy::char::cap_target [dict get $r $k] $sn]
        near [expr {$k == 1 ? 0.02 + 2.9 * [dict get $t cd] : 0.03 + 2.1 * [dict get $t cd] + 3 * [dict get $t cd] ** 2}] $sn 0 1e-6 "edge $k: the load read at the slew gives it"
    }
    puts "    both edges bracketed in [dict get $r runs] runs"
    set rc [catch {::iffy::char::cap_search {apply {{c} { list {0.01 0.01 0} {0.01 0.01 0} }}} $sn flat} msg]
    assert {$rc == 1 && [string match "*after*runs*" $msg]} "a slew that never reaches $sn ns: $msg"
    # the bound, both ways: the search above, needing N runs, closes under
    # a bound of N and is an error under N - 1
    set n [dict get $r runs]
    ::iffy::test::lib::bound_both_ways ::iffy::char::cap_runs $n [expr {$n - 1}] "*after [expr {$n - 1}] runs*" {
        ::iffy::char::cap_search $probe $sn fake
    }
    # the pair the delay is read between: either side of the slew, within
    # the gap; just past each limit it is refused
    foreach {s0 s1 ok why} [list \
            [expr {$sn - 0.5 * $gap}] [expr {$sn + 0.5 * $gap}] 1 "the gap, either side" \
            [expr {$sn - 0.49 * $gap}] [expr {$sn + 0.5 * $gap}] 1 "1% inside the gap" \
            [expr {$sn - 0.51 * $gap}] [expr {$sn + 0.5 * $gap}] 0 "1% past the gap" \
            $sn [expr {$sn + 0.5 * $gap}] 1 "the lower run at the slew" \
            [expr {$sn - 0.5 * $gap}] $sn 0 "the upper run at the slew, not above it" \
            [expr {$sn + 0.01 * $gap}] [expr {$sn + 0.5 * $gap}] 0 "both above the slew" \
            [expr {$sn - 0.5 * $gap}] [expr {$sn - 0.01 * $gap}] 0 "both below the slew"] {
        assert {[::iffy::char::cap_pair $s0 $s1 $sn] == $ok} "$why ($s0, $s1 ns): [expr {$ok ? "taken" : "refused"}]"
    }
}

# A fake lumped circuit: the driver's delay (ns) for lumped capacitors CS
# (pF), straight in each with a bend, {K1 K2} its slopes (ns/pF)
proc ::iffy::test::lib::fake_lump {ks cs} {
    return [lmap k $ks c $cs {expr {0.1 + $k * $c + 30.0 * $c * $c}}]
}

case char_capacitance_match {
    # the lumped capacitor that gives each edge its target delay, found by
    # secant from the pin's charge; closed only by a step under the
    # resolution, within the bound, else an error
    set ks {2.4 1.4}
    set want {0.0041 0.0035}
    set targets {}
    foreach k {1 2} kk $ks c $want {
        dict set targets $k [dict create delay [expr {0.1 + $kk * $c + 30.0 * $c * $c}] slope [expr {$kk * 1.05}] start [expr {$c * 0.95}]]
    }
    set probe [list ::iffy::test::lib::fake_lump $ks]
    set r [::iffy::char::match_search $probe $targets fake]
    set res $::iffy::char::cap_match_res
    foreach k {1 2} c $want {
        near [dict get $r $k] $c $res 0 "edge $k: $c pF within the resolution"
    }
    set n [dict get $r runs]
    puts "    both edges matched in $n runs"
    # the bound, both ways
    set bound $::iffy::char::cap_match_runs
    ::iffy::test::lib::bound_both_ways ::iffy::char::cap_match_runs $n [expr {$n - 1}] "*after [expr {$n - 1}] runs*" {
        ::iffy::char::match_search $probe $targets fake
    }
    # the closing step, at the resolution's edges: with the slope exact the
    # first run's estimate is the capacitor itself, so one run closes a
    # search started 0.99 x the resolution from it and not one started
    # 1.01 x from it
    foreach {f closes} {0.99 1 1.01 0} {
        set t {}
        foreach k {1 2} c $want kk $ks { dict set t $k [dict create delay [expr {0.1 + $kk * $c}] slope $kk start [expr {$c * (1 - $f * $res)}]] }
        set ::iffy::char::cap_match_runs 1
        set rc [catch {::iffy::char::match_search [list apply {{ks cs} {lmap k $ks c $cs {expr {0.1 + $k * $c}}}} $ks] $t fake} msg]
        set ::iffy::char::cap_match_runs $bound
        assert {($rc == 0) == $closes} "started [expr {$f}] x the resolution off: [expr {$closes ? "closes" : "does not close"}] in one run ($msg)"
    }
    # a delay that does not grow with the load is an error
    assert {[catch {::iffy::char::match_search {apply {{cs} {list 0.1 0.1}}} $targets fake} msg] && [string match "*does not grow*" $msg]} "a flat delay: $msg"
}

case char_settled_edges {
    # a level read where a window ends counts as settled within settle_pct
    # of VDD of its rail, either way; just past it, not
    set fr $::iffy::char::settle_frac
    foreach vdd {1.8 1.6} {
        foreach level [list 0 $vdd] {
            foreach sign {1 -1} {
                foreach {k ok} {0.99 1 1.01 0} {
                    set v [expr {$level + $sign * $k * $fr * $vdd}]
                    assert {[::iffy::char::settled $v $level $vdd] == $ok} "$v V against $level V at $vdd V: [expr {$ok ? "settled" : "not settled"}]"
                }
            }
        }
    }
}

# The transients a cost record R accounts, summed over cells and kinds, and
# the transients its session's ngspice log shows it ran: {sum logged}
proc ::iffy::test::lib::runs_logged {R} {
    set sum 0
    dict for {cell kinds} [dict get $R cost] { dict for {kind k} $kinds { incr sum [dict get $k runs] } }
    set log [::iffy::kit::read_file [dict get $R log]]
    return [list $sum [regexp -all -line {^Initial Transient Solution$} $log]]
}

# The differences between a regenerated cost report's counts FRESH and the
# committed ones COMMITTED (::iffy::report::cost::counts), one line each
proc ::iffy::test::lib::count_diff {fresh committed} {
    set diff {}
    dict for {k v} $fresh {
        if {![dict exists $committed $k] || [dict get $committed $k] ne $v} { lappend diff "$k: [expr {[dict exists $committed $k] ? [dict get $committed $k] : {missing}}] committed, $v now" }
    }
    dict for {k v} $committed { if {![dict exists $fresh $k]} { lappend diff "$k: no longer reported" } }
    return $diff
}

case char_progress_and_cost {
    # the characterization said what it was doing as it went (cell, kind,
    # points done of total) and left its cost beside each Liberty
    foreach corner $::iffy::tpl::ci_corners {
        set log [file join [::iffy::kit::build] run char_corner_$corner char.log]
        assert {[file exists $log]} "the $corner characterization's log: $log"
        set text [::iffy::kit::read_file $log]
        foreach pat {{char *: dfrtp_1 clock-to-Q: 9/81 grid points*} {char *: dfrtp_1 clock-to-Q: 81/81 grid points*}
                     {char *: dfrtp_1 setup_rising rise_constraint: 25 points in * runs*(table 1 of 6)}
                     {char *: dfrtp_1 leakage: 12 states*} {char *: dfrtp_1 pin capacitance: 3 pins in * runs*}} {
            assert {[llength [lsearch -all -glob [split $text \n] "  $pat"]] == 1} "$corner says '$pat'"
        }
        set R [::iffy::report::cost::record $corner]
        foreach kind {clock-to-Q clear {clock power} leakage {pin capacitance}} {
            assert {[dict get $R cost dfrtp_1 $kind runs] > 0} "$corner records the runs of $kind"
        }
        # every logic cell's pins too, each in its own runs
        foreach c [::iffy::catalog::logic] {
            set np [llength [::iffy::catalog::get $c inputs]]
            assert {[llength [lsearch -all -glob [split $text \n] "  char *: $c pin capacitance: $np pins in * runs*"]] == 1} "$corner says $c's pin capacitance"
            assert {[dict get $R cost $c "pin capacitance" runs] > 0 && [dict get $R cost $c "pin capacitance" points] == 2 * $np} "$corner records $c's pin capacitance runs, two points a pin"
        }
        assert {[dict get $R cost dfrtp_1 clock-to-Q runs] == 81 && [dict get $R cost dfrtp_1 clear runs] == 162} "one run per clock-to-Q point, two per clear point"
        # the transients accounted are the ones ngspice ran (its own log:
        # one initial transient solution per transient; the logic cells'
        # leakage states are operating points, not transients)
        lassign [::iffy::test::lib::runs_logged $R] sum logged
        assert {$sum == $logged} "$corner: $sum transients accounted, $logged in ngspice's log"
        puts "    $corner: $sum transients, each in ngspice's log"
        # one kind's count one off, either way: caught
        foreach d {1 -1} {
            set P $R
            dict set P cost dfrtp_1 clear runs [expr {[dict get $R cost dfrtp_1 clear runs] + $d}]
            lassign [::iffy::test::lib::runs_logged $P] sum logged
            assert {$sum != $logged} "$corner: the clear's runs planted [expr {$d > 0 ? "one over" : "one under"}] disagree with the log"
        }
    }
}

case char_cost_report_regenerated {
    # reports/char_cost.md, written again from this run's characterization,
    # holds the committed transient and point counts (the seconds are the
    # machine's)
    set f [file join [::iffy::kit::rundir char_cost_report] char_cost.md]
    ::iffy::report::cost::write $f
    set fresh [::iffy::report::cost::counts [::iffy::kit::read_file $f]]
    set committed [::iffy::report::cost::counts [::iffy::kit::read_file [::iffy::report::cost::path]]]
    assert {[dict size $fresh] > 30} "the report's rows read back ([dict size $fresh])"
    set diff [::iffy::test::lib::count_diff $fresh $committed]
    assert {$diff eq {}} "reports/char_cost.md holds this run's counts (tclsh iffy.tcl report cost): [join [lrange $diff 0 5] {; }]"
    # a committed count one off either way, a row missing or extra, a
    # projection one off: each caught
    set k dfrtp_1|clear|[lindex $::iffy::tpl::ci_corners 0]
    set row [dict get $fresh $k]
    set proj [dict get $fresh projection|dfrtp_1]
    foreach {why planted} [list \
            "runs one over"   [dict replace $fresh $k [dict replace $row runs [expr {[dict get $row runs] + 1}]]] \
            "runs one under"  [dict replace $fresh $k [dict replace $row runs [expr {[dict get $row runs] - 1}]]] \
            "points one over" [dict replace $fresh $k [dict replace $row points [expr {[dict get $row points] + 1}]]] \
            "a row missing"   [dict remove $fresh $k] \
            "a row this run does not report" [dict replace $fresh dfrtp_1|preset|[lindex $::iffy::tpl::ci_corners 0] $row] \
            "the projection one under" [dict replace $fresh projection|dfrtp_1 [expr {$proj - 1}]]] {
        assert {[llength [::iffy::test::lib::count_diff $fresh $planted]]} "$why is caught"
    }
}

case liberty_table_rows_fit_indices {
    # a table whose rows do not fit its indices is an error to every reader:
    # one row or one value too many or too few fails, the exact shape reads
    set good {timing () { cell_rise ("t") { index_1("0.1, 0.2"); index_2("1, 2, 3"); values("1, 2, 3", "4, 5, 6"); } }}
    set dir [::iffy::kit::rundir liberty_table_shape]
    foreach {tag body verdict} [list \
            exact $good ok \
            row_more [string map {{"4, 5, 6")} {"4, 5, 6", "7, 8, 9")}} $good] error \
            row_less [string map {{, "4, 5, 6")} {)}} $good] error \
            value_more [string map {{"4, 5, 6"} {"4, 5, 6, 7"}} $good] error \
            value_less [string map {{"4, 5, 6"} {"4, 5"}} $good] error] {
        assert {$body ne $good || $tag eq "exact"} "$tag is planted"
        ::iffy::kit::write_file $dir/$tag.lib "library (x) { cell (c) { pin (y) { $body } } }\n"
        set t [lindex [::iffy::liberty::children [lindex [::iffy::liberty::children [lindex [::iffy::liberty::children [::iffy::liberty::read $dir/$tag.lib] cell] 0] pin] 0] timing] 0]
        set rc [catch {::iffy::liberty::table_of $t cell_rise} msg]
        assert {($verdict eq "ok") == ($rc == 0)} "$tag: $verdict ($msg)"
    }
}

# --- each signal pin's supplies: its pg_pins and its transistors ---------------------
namespace eval ::iffy::test::lib {
    variable extracted {}    ;# full cell name -> its extracted netlist
}

# Every cell with signal pins, extracted as sign-off does (cached)
proc ::iffy::test::lib::extractions {} {
    variable extracted
    if {![dict size $extracted]} {
        set dir [::iffy::kit::rundir liberty_supplies_extract]
        foreach c [::iffy::catalog::names] {
            if {![llength [::iffy::catalog::signals $c]]} continue
            set full [::iffy::catalog::full $c]
            dict set extracted $full [::iffy::lvs::extract $dir [list load $full] $full]
        }
    }
    return $extracted
}

# The supply ports of cell C, as the catalog orders its ports (after its signals)
proc ::iffy::test::lib::supplies {c} {
    return [lrange [::iffy::catalog::ports $c] [llength [::iffy::catalog::signals $c]] end]
}

# TEXT with ATTR of pin PIN of CELL (a full name) given VALUE, or left out
# when VALUE is {}: the first such line after the pin group's head
proc ::iffy::test::lib::with_related {text cell pin attr value} {
    set a [string first "cell (\"$cell\")" $text]
    set p [string first "pin (\"$pin\") \{" $text $a]
    set next [string first "cell (\"" $text [expr {$a + 1}]]
    if {$a < 0 || $p < 0 || ($next >= 0 && $p > $next)} { error "no pin $pin in cell $cell" }
    if {![regexp -start $p -indices "\n\\s*$attr : \"\[^\"\]*\";" $text span]} { error "no $attr in $cell $pin" }
    lassign $span s e
    set line [expr {$value eq {} ? "" : [regsub {"[^"]*"} [string range $text $s $e] "\"$value\""]}]
    return [string replace $text $s $e $line]
}

case liberty_supply_pins {
    # each signal pin's related_power_pin and related_ground_pin: a pg_pin
    # of the cell of type primary_power / primary_ground, and the rail its
    # transistors reach that way in the extraction, at tt and ss
    set nets [::iffy::test::lib::extractions]
    foreach c [::iffy::catalog::names] {
        set full [::iffy::catalog::full $c]
        if {![dict exists $nets $full]} continue
        set r [::iffy::lvs::pin_supplies [dict get $nets $full] $full [::iffy::catalog::signals $c] [::iffy::test::lib::supplies $c]]
        puts "  $c: [join [lmap {p d} $r {format "%s up %s down %s" $p [dict get $d power] [dict get $d ground]}] {; }]"
    }
    foreach corner $::iffy::tpl::ci_corners {
        set p [::iffy::liberty::supply_problems [::iffy::views::liberty $corner] $nets]
        assert {![llength $p]} "$corner: [join $p {; }]"
    }
}

# TEXT with a pg_pin NAME of TYPE added to CELL, before its first pin
proc ::iffy::test::lib::with_pg_pin {text cell name type} {
    set a [string first "cell (\"$cell\")" $text]
    set p [string first "        pin (\"" $text $a]
    if {$a < 0 || $p < 0} { error "no pin in cell $cell" }
    return [string replace $text $p $p "        pg_pin (\"$name\") \{\n            pg_type : \"$type\";\n            voltage_name : \"$name\";\n        \}\n "]
}

case liberty_supply_pins_planted {
    # every output of a logic cell and a flip-flop naming VGND its power and
    # VPWR its ground (as a writer with the two swapped writes them), at tt
    # and ss: both lines of each fail. Then, at tt, each line of each signal
    # pin alone, one item past each term: naming the other primary rail, the
    # pin's bulk, nothing, and a primary pg_pin of its kind that the layout
    # lacks (its transistors reach another): that line alone fails; the same
    # pg_pin named where no transistor pulls that way (the tie's HI has no
    # pull-down, its LO no pull-up) passes
    set nets [::iffy::test::lib::extractions]
    set dir [::iffy::kit::rundir liberty_supply_pins_planted]
    set outs {}
    foreach c [concat [::iffy::catalog::logic] [::iffy::catalog::of_kind seq]] {
        foreach o [::iffy::catalog::get $c outputs] { lappend outs [::iffy::catalog::full $c] $o }
    }
    foreach corner $::iffy::tpl::ci_corners {
        set text [::iffy::kit::read_file [::iffy::views::liberty $corner]]
        foreach {full o} $outs {
            set text [::iffy::test::lib::with_related $text $full $o related_power_pin VGND]
            set text [::iffy::test::lib::with_related $text $full $o related_ground_pin VPWR]
        }
        set f [file join $dir swapped_$corner.lib]
        ::iffy::kit::write_file $f $text
        set p [::iffy::liberty::supply_problems $f $nets]
        puts "  $corner, every output swapped: [llength $p] problems"
        assert {[llength $p] == [llength $outs]} "$corner: both lines of each of [expr {[llength $outs] / 2}] outputs: $p"
        foreach {full o} $outs {
            foreach a {related_power_pin related_ground_pin} {
                assert {[llength [lsearch -all -glob $p "$full $o: $a *"]] == 1} "$corner: $full $o $a reported: $p"
            }
        }
    }
    set corner [lindex $::iffy::tpl::ci_corners 0]
    set base [::iffy::kit::read_file [::iffy::views::liberty $corner]]
    set n 0
    foreach c [::iffy::catalog::names] {
        set full [::iffy::catalog::full $c]
        if {![dict exists $nets $full]} continue
        set reach [::iffy::lvs::pin_supplies [dict get $nets $full] $full [::iffy::catalog::signals $c] [::iffy::test::lib::supplies $c]]
        foreach pin [::iffy::catalog::signals $c] {
            foreach {a type other bulk side} {related_power_pin primary_power VGND VPB power related_ground_pin primary_ground VPWR VNB ground} {
                foreach v [list $other $bulk {} VX] {
                    set text [expr {$v eq "VX" ? [::iffy::test::lib::with_pg_pin $base $full VX $type] : $base}]
                    set f [file join $dir one.lib]
                    ::iffy::kit::write_file $f [::iffy::test::lib::with_related $text $full $pin $a $v]
                    set p [::iffy::liberty::supply_problems $f $nets]
                    if {$v eq "VX" && ![llength [dict get $reach $pin $side]]} {
                        assert {![llength $p]} "$full $pin $a VX, no transistor pulling that way: passes ($p)"
                        puts "  $full $pin $a VX: no transistor pulls that way, passes"
                        continue
                    }
                    assert {[llength $p] == 1 && [string match "$full $pin: *$a*" [lindex $p 0]]} "$full $pin $a '$v': that line alone fails: $p"
                    incr n
                }
            }
        }
    }
    puts "  $corner: $n single lines planted, each failing alone"
}
