# Stage 70: the flip-flops' views. The Verilog model of every seq cell is
# generated from its Liberty (the ff group, the delay and constraint tables)
# and held to it; one vector file (tests/cases/liberty/seq_vectors.txt)
# drives Icarus on the model and ngspice on the cell's netlist at tt and ss
# and every sample must agree; a model that ignores the reset, one clocked
# on the falling edge and one generated from a Liberty whose ff group lost
# its clear must each disagree. Verilator lints the model clean; OpenSTA
# times a flop-to-flop path with the Liberty's setup and hold figures at the
# slews it reports; yosys maps an asynchronously reset flop onto the cell.

namespace eval ::iffy::test::seq {
    variable spice {}        ;# corner -> ngspice vector samples
}

proc ::iffy::test::seq::cells {} { return [::iffy::catalog::of_kind seq] }

proc ::iffy::test::seq::vectors {} {
    return [file join [::iffy::kit::root] tests cases liberty seq_vectors.txt]
}

proc ::iffy::test::seq::lib {corner} { return [::iffy::views::seq_liberty $corner] }

# The Verilog model whose figures are CORNER's: the committed views/iffy.v
# at the Verilog corner; else one generated from the corner's Liberty.
proc ::iffy::test::seq::model {corner} {
    set lib [lib $corner]
    if {$corner eq [::iffy::views::verilog_corner]} {
        return [::iffy::views::verilog]
    }
    set dir [::iffy::kit::rundir seq_verilog_$corner]
    return [::iffy::views::write_verilog $lib [file join $dir iffy_$corner.v]]
}

proc ::iffy::test::seq::spice {corner} {
    variable spice
    if {![dict exists $spice $corner]} {
        dict set spice $corner [::iffy::views::vectors_ngspice $corner [vectors] \
            -lib [lib $corner] -job seq_vectors_ngspice_$corner]
    }
    return [dict get $spice $corner]
}

# module NAME's text (from `celldefine, or module, to its end) in Verilog TEXT
proc ::iffy::test::seq::module_text {text name} {
    set a [string first "\nmodule $name " $text]
    if {$a < 0} { error "no module $name" }
    incr a
    set b [expr {[string first "\nendmodule\n" $text $a] + [string length "\nendmodule\n"] - 1}]
    if {[string range $text $a-12 $a-1] eq "`celldefine\n"} {
        incr a -12
        if {[string range $text $b+1 $b+15] eq "`endcelldefine\n"} { incr b 15 }
    }
    return [string range $text $a $b]
}

# every module of Verilog TEXT: {name text ...}
proc ::iffy::test::seq::modules {text} {
    set out {}
    foreach name [regexp -all -inline -line {^module (\S+)} $text] {
        if {[string match module* $name]} continue
        dict set out $name [module_text $text $name]
    }
    return $out
}

# --- editing a Liberty's text (planted copies) ------------------------------------
# The span {first last} of the group whose header starts at index AT
proc ::iffy::test::seq::span {text at} {
    set depth 0
    for {set i [string first "\{" $text $at]} {$i < [string length $text]} {incr i} {
        switch -- [string index $text $i] {
            "\{" { incr depth }
            "\}" { if {[incr depth -1] == 0} { return [list $at $i] } }
        }
    }
    error "unbalanced group at $at"
}

# Spans of the groups "TYPE (ARG)" directly or deeper inside span IN
proc ::iffy::test::seq::groups {text in type {arg {}}} {
    lassign $in a b
    set re [expr {$arg eq "" ? "\\m$type\\s*\\(\[^)\]*\\)\\s*\\\{" : "\\m$type\\s*\\(\\s*\"?$arg\"?\\s*\\)\\s*\\\{"}]
    set out {}
    foreach m [regexp -all -inline -indices -start $a -- $re $text] {
        if {[lindex $m 0] > $b} break
        lappend out [span $text [lindex $m 0]]
    }
    return $out
}

# A copy of Liberty TEXT with every number of the KIND tables (values only)
# of CELL pin PIN's timing groups related to RELATED of timing_type TYPE
# passed through LAMBDA; the number of tables changed must be NWANT.
proc ::iffy::test::seq::edit_tables {text cell pin related type kinds lambda nwant} {
    set c [lindex [groups $text [list 0 [string length $text]] cell $cell] 0]
    set p [lindex [groups $text $c pin $pin] 0]
    set edits {}
    foreach t [groups $text $p timing] {
        set body [string range $text {*}$t]
        if {![regexp "related_pin\\s*:\\s*\"?$related\"?\\s*;" $body]} continue
        if {![regexp "timing_type\\s*:\\s*\"?$type\"?\\s*;" $body]} continue
        foreach k $kinds {
            foreach g [groups $text $t $k] {
                set v [string first values( $text [lindex $g 0]]
                lappend edits [list $v [string first ")" $text $v]]
            }
        }
    }
    if {[llength $edits] != $nwant} { error "$cell $pin $type ($related) [join $kinds /]: [llength $edits] tables, want $nwant" }
    # from the end, so earlier indices stay valid
    foreach e [lsort -integer -decreasing -index 0 $edits] {
        lassign $e a b
        set vals [string range $text $a $b]
        set new [regsub -all {\-?[0-9]+\.[0-9]+(?:e-?[0-9]+)?} $vals {[apply $lambda &]}]
        set text [string replace $text $a $b [subst -novariables -nobackslashes $new]]
    }
    return $text
}

# A copy of Liberty TEXT without attribute ATTR of CELL's ff group
proc ::iffy::test::seq::drop_ff {text cell attr} {
    set c [lindex [groups $text [list 0 [string length $text]] cell $cell] 0]
    lassign [lindex [groups $text $c ff] 0] a b
    set ff [string range $text $a $b]
    if {[regsub -line "^\\s*$attr\\s*:\[^\n\]*\n" $ff {} ff2] != 1} { error "no $attr in the ff group of $cell" }
    return [string replace $text $a $b $ff2]
}

# Icarus samples against ngspice samples (the logic tests' comparison)
proc ::iffy::test::seq::disagreements {icarus spice} {
    return [::iffy::test::lib::disagreements $icarus $spice]
}

# The rows at which ICARUS first disagrees with SPICE, per cell.output
proc ::iffy::test::seq::first_bad_row {icarus spice} {
    set first {}
    foreach b [disagreements $icarus $spice] {
        if {[regexp {^(\S+) row (\d+) sample} $b -> co k]} {
            if {![dict exists $first $co] || $k < [dict get $first $co]} { dict set first $co $k }
        }
    }
    return $first
}

# --- the Liberty and the model -----------------------------------------------------

case seq_constraint_lookup_axes {
    # a constraint is read by its template's variables, whichever index holds
    # the related pin's slew: a 2x2 table that differs along each axis
    set L [list library x [list \
        {group lu_table_template {t_rc} {{attr variable_1 related_pin_transition} {attr variable_2 constrained_pin_transition}}} \
        {group lu_table_template {t_cr} {{attr variable_1 constrained_pin_transition} {attr variable_2 related_pin_transition}}} \
        {group lu_table_template {t_r} {{attr variable_1 related_pin_transition}}}]]
    foreach {tpl want} {t_rc 0.31 t_cr 0.13} {
        set lt [lindex $L 2]
        lappend lt [list group cell c [list [list group pin D [list [list group timing {} [list \
            {attr related_pin CLK} {attr timing_type setup_rising} \
            [list group rise_constraint $tpl {{cattr index_1 {{0.0, 1.0}}} {cattr index_2 {{0.0, 1.0}}} {cattr values {{0.0, 0.1} {1.0, 1.1}}}}]]]]]]]
        set L2 [lreplace $L 2 2 $lt]
        # value = index_1 + index_2 / 10: related 0.3, constrained 0.1 give
        # 0.31 with the related slew on index_1, 0.13 on index_2
        set got [::iffy::liberty::constraint $L2 c D CLK setup_rising rise_constraint 0.3 0.1]
        near $got $want 0 1e-12 "template $tpl: related slew read on its own axis"
    }
    set lt [lindex $L 2]
    lappend lt [list group cell c [list [list group pin CLK [list [list group timing {} [list \
        {attr related_pin CLK} {attr timing_type min_pulse_width} \
        [list group fall_constraint t_r {{cattr index_1 {{0.0, 1.0, 2.0}}} {cattr values {{0.2, 0.4, 1.0}}}}]]]]]]]
    set L3 [lreplace $L 2 2 $lt]
    near [::iffy::liberty::constraint $L3 c CLK CLK min_pulse_width fall_constraint 1.5 1.5] 0.7 0 1e-12 "1-D pulse width between points"
    near [::iffy::liberty::constraint $L3 c CLK CLK min_pulse_width fall_constraint 3.0 3.0] 1.6 0 1e-12 "1-D pulse width past the last point extends its segment"
}

case seq_liberty_ff_is_the_catalogs {
    # the ff group, outputs' functions and clock pin of every seq cell in each
    # corner's Liberty are what the catalog says the cell computes
    foreach corner $::iffy::tpl::ci_corners {
        set L [::iffy::liberty::read [::iffy::test::seq::lib $corner]]
        foreach c [::iffy::test::seq::cells] {
            set full [::iffy::catalog::full $c]
            set want [::iffy::catalog::get $c ff]
            set got [::iffy::liberty::ff $L $full]
            assert {[lsort -stride 2 $got] eq [lsort -stride 2 $want]} "$corner $full ff: Liberty {$got}, catalog {$want}"
            dict for {o fn} [::iffy::catalog::get $c function] {
                set lfn [::iffy::liberty::attr [::iffy::liberty::child [::iffy::liberty::child $L cell $full] pin $o] function]
                assert {[string trim $lfn ()] eq $fn} "$corner $full $o function '$lfn', catalog '$fn'"
            }
            set ck [::iffy::liberty::child [::iffy::liberty::child $L cell $full] pin [dict get $want clocked_on]]
            assert {[::iffy::liberty::attr $ck clock false] eq "true"} "$corner $full: the clock pin says clock : true"
        }
    }
}

case seq_verilog_from_liberty {
    set corner [::iffy::views::verilog_corner]
    set lib [::iffy::test::seq::lib $corner]
    set dir [::iffy::kit::rundir seq_verilog_regen]
    set gen [::iffy::kit::read_file [::iffy::views::write_verilog $lib [file join $dir iffy.v]]]
    set committed [::iffy::kit::read_file [::iffy::views::verilog]]
    set gm [::iffy::test::seq::modules $gen]; set cm [::iffy::test::seq::modules $committed]
    set seqfull [lmap c [::iffy::test::seq::cells] {::iffy::catalog::full $c}]
    # the committed model is the regeneration of the committed Liberty
    assert {$gen eq $committed} "views/iffy.v equals the one generated from $lib (tclsh iffy.tcl views)"
    assert {[llength $seqfull] > 0 && [lsort [lmap f $seqfull {expr {[dict exists $cm $f] ? $f : [continue]}}]] eq [lsort $seqfull]} "every flip-flop has its module: [dict keys $cm]"
    # every figure of each flip-flop's model is its Liberty's at the nominal
    # point, in the scheme the cell's catalog entry implies
    set L [::iffy::liberty::read $lib]
    lassign [::iffy::char::nominal_point] slew load
    foreach c [::iffy::test::seq::cells] {
        set full [::iffy::catalog::full $c]
        set m [dict get $gm $full]
        set ff [::iffy::catalog::get $c ff]
        set ck [dict get $ff clocked_on]
        regexp {^!?(\S+)$} [dict get $ff clear] -> rst
        set f3 {{x} {format %.3f $x}}
        set want {}
        foreach o [::iffy::catalog::get $c outputs] {
            set r [apply $f3 [::iffy::liberty::lookup [::iffy::liberty::timing_table $L $full $o $ck cell_rise] $slew $load]]
            set f [apply $f3 [::iffy::liberty::lookup [::iffy::liberty::timing_table $L $full $o $ck cell_fall] $slew $load]]
            lappend want "(posedge $ck => ($o : $ck)) = ($r, $f);"
            # the clear: one path per state it depends on (its when)
            set groups [::iffy::liberty::timings $L $full $o $rst clear]
            assert {[llength $groups] >= 1} "$full $o has a clear arc from $rst"
            foreach t $groups {
                set when [::iffy::liberty::attr $t when {}]
                set cf [apply $f3 [::iffy::liberty::delay $L $full $o $rst clear cell_fall $slew $load $when]]
                set cond [expr {$when eq "" ? "" : "if ([::iffy::views::vexpr $when]) "}]
                lappend want "$cond\(negedge $rst => ($o +: $rst)) = ($cf);"
            }
        }
        set con {{args} {format %.3f [::iffy::liberty::constraint {*}$args]}}
        foreach p [dict get $ff next_state] {
            foreach e {posedge negedge} k {rise_constraint fall_constraint} {
                set su [apply $con $L $full $p $ck setup_rising $k $slew $slew]
                set ho [apply $con $L $full $p $ck hold_rising $k $slew $slew]
                lappend want "\$setuphold(posedge $ck &&& no_async, $e $p, $su, $ho, notifier);"
            }
        }
        set rec [apply $con $L $full $rst $ck recovery_rising rise_constraint $slew $slew]
        set rem [apply $con $L $full $rst $ck removal_rising rise_constraint $slew $slew]
        lappend want "\$recrem(posedge $rst, posedge $ck, $rec, $rem, notifier);"
        foreach e {posedge negedge} k {rise_constraint fall_constraint} {
            lappend want "\$width($e $ck &&& no_async, [apply $con $L $full $ck $ck min_pulse_width $k $slew $slew], 0, notifier);"
        }
        lappend want "\$width(negedge $rst, [apply $con $L $full $rst $rst min_pulse_width fall_constraint $slew $slew], 0, notifier);"
        foreach w $want {
            assert {[string first "        $w\n" $m] >= 0} "$full model holds '$w'"
        }
        set lines [regexp -all -inline -line {^\s+(?:\(|\$|if ).*;$} [lindex [regexp -inline {specify\n(.*)endspecify} $m] 1]]
        assert {[llength $lines] == [llength $want]} "$full specify holds exactly those [llength $want] lines: $lines"
        foreach w {"wire clear = ~RESET_B;" "always @(posedge clocked_on or posedge clear)" "if (clear) IQ <= 1'b0;"
                   "else IQ <= next_state;" "wire next_state = D;" "wire clocked_on = CLK;" "always @(notifier) IQ <= 1'bx;"} {
            assert {[string first $w $m] >= 0} "$full behaviour: '$w'"
        }
        # the model follows its Liberty: the clock's rise delay halved and the
        # setup of D rising doubled in a copy come out halved and doubled
        set text [::iffy::kit::read_file $lib]
        set text [::iffy::test::seq::edit_tables $text $full Q $ck rising_edge cell_rise {x {format %.10f [expr {$x / 2}]}} 1]
        set text [::iffy::test::seq::edit_tables $text $full D $ck setup_rising rise_constraint {x {format %.10f [expr {$x * 2}]}} 1]
        ::iffy::kit::write_file [file join $dir planted.lib] $text
        set L2 [::iffy::liberty::read [file join $dir planted.lib]]
        set m2 [::iffy::test::seq::module_text [::iffy::views::verilog_text [file join $dir planted.lib]] $full]
        set r2 [::iffy::liberty::lookup [::iffy::liberty::timing_table $L2 $full Q $ck cell_rise] $slew $load]
        set r1 [::iffy::liberty::lookup [::iffy::liberty::timing_table $L $full Q $ck cell_rise] $slew $load]
        near $r2 [expr {$r1 / 2}] 1e-6 0 "the planted copy halves the clock's rise delay"
        assert {[string first "(posedge $ck => (Q : $ck)) = ([apply $f3 $r2]," $m2] >= 0} "halved rise delay [apply $f3 $r2] in the model"
        set s2 [apply $con $L2 $full D $ck setup_rising rise_constraint $slew $slew]
        assert {[string first "posedge D, $s2," $m2] >= 0} "doubled setup $s2 in the model"
    }
}

case seq_verilator_lint_clean {
    set corner [::iffy::views::verilog_corner]
    set text [::iffy::kit::read_file [::iffy::test::seq::model $corner]]
    set dir [::iffy::kit::rundir seq_verilator]
    foreach c [::iffy::test::seq::cells] {
        set full [::iffy::catalog::full $c]
        set m [::iffy::test::seq::module_text $text $full]
        # one module per file, named after it (Verilator's DECLFILENAME)
        foreach {tag body} [list clean $m unused [string map [list "    reg IQ;\n" "    reg IQ;\n    wire spare = D;\n"] $m]] {
            set sub [file join $dir $tag]
            set f [file join $sub $full.v]
            ::iffy::kit::write_file $f "`timescale 1ns / 1ps\n$body"
            set log [file join $sub lint.log]
            set rc [::iffy::kit::run $log verilator --lint-only -Wall --top-module $full $f]
            set out [::iffy::kit::read_file $log]
            set warn [regexp -all -line {^%(Warning|Error)} $out]
            if {$tag eq "clean"} {
                assert {$rc == 0 && $warn == 0} "$full lints clean under verilator -Wall (exit $rc): [string range $out 0 600]"
            } else {
                assert {$body ne $m} "planted an unused wire"
                assert {$rc != 0 && [string match *UNUSED* $out]} "the lint catches an unused wire (exit $rc)"
            }
        }
    }
}

case seq_notifier_makes_state_x {
    # Icarus runs no timing checks (it says so and ignores them), so the
    # notifier is toggled by hand here: every toggle makes the state X, and
    # the next clock edge or reset makes it known again
    set corner [::iffy::views::verilog_corner]
    set v [::iffy::test::seq::model $corner]
    set dir [::iffy::kit::rundir seq_notifier]
    foreach c [::iffy::test::seq::cells] {
        set full [::iffy::catalog::full $c]
        set tb "`timescale 1ns / 1ps\nmodule tb;\n    reg D, CLK, RESET_B;\n    wire Q;\n"
        append tb "    $full u (.D(D), .CLK(CLK), .RESET_B(RESET_B), .Q(Q));\n"
        append tb "    initial begin\n        D = 1; CLK = 0; RESET_B = 0;\n"
        append tb "        #5 RESET_B = 1;\n        #5 CLK = 1;\n        #5 \$display(\"N %b\", Q);\n"
        append tb "        u.notifier = 1'b0;\n        #5 \$display(\"N %b\", Q);\n"
        append tb "        D = 0; CLK = 0;\n        #5 CLK = 1;\n        #5 \$display(\"N %b\", Q);\n"
        append tb "        u.notifier = ~u.notifier;\n        #5 \$display(\"N %b\", Q);\n"
        append tb "        RESET_B = 0;\n        #5 \$display(\"N %b\", Q);\n        \$finish;\n    end\nendmodule\n"
        ::iffy::kit::write_file [file join $dir tb.v] $tb
        set log [file join $dir iverilog.log]
        set rc [::iffy::kit::run $log iverilog -gspecify -o [file join $dir tb.vvp] [file join $dir tb.v] $v]
        assert {$rc == 0} "iverilog compiles: [::iffy::kit::read_file $log]"
        set log [file join $dir vvp.log]
        set rc [::iffy::kit::run $log vvp -n [file join $dir tb.vvp]]
        assert {$rc == 0} "vvp runs, see $log"
        set got [regexp -all -inline -line {^N (\S+)$} [::iffy::kit::read_file $log]]
        set got [lmap {- x} $got {set x}]
        assert {$got eq {1 x 0 x 0}} "$full: loaded 1, notifier -> x, clock -> 0, notifier -> x, reset -> 0: got $got"
    }
}

# --- the vectors -------------------------------------------------------------------

case seq_vectors_keep_the_constraints {
    set vec [::iffy::views::read_vectors [::iffy::test::seq::vectors]]
    foreach corner $::iffy::tpl::ci_corners {
        set L [::iffy::liberty::read [::iffy::test::seq::lib $corner]]
        foreach c [::iffy::test::seq::cells] {
            assert {$c in [::iffy::views::vector_cells $vec]} "$c is driven by the vectors"
            set bad [::iffy::views::seq_vector_problems $vec $L $c]
            assert {$bad eq {}} "$corner $c: the vectors break the Liberty's constraints: [join [lrange $bad 0 3] {; }]"
            # the check can fail: the same rows 0.01 ns apart break every
            # limit above three rows' time (a negative hold or recovery,
            # as the kit's, no spacing breaks)
            set fast [dict replace $vec period 0.01]
            set bad [::iffy::views::seq_vector_problems $fast $L $c]
            lassign [::iffy::char::nominal_point] slew
            set full [::iffy::catalog::full $c]
            set n 0
            foreach p [::iffy::catalog::get $c inputs] {
                foreach t [::iffy::liberty::timings $L $full $p] {
                    set type [::iffy::liberty::attr $t timing_type]
                    foreach kind {rise_constraint fall_constraint} {
                        if {![llength [::iffy::liberty::children $t $kind]]} continue
                        set lim [::iffy::liberty::constraint $L $full $p [::iffy::liberty::attr $t related_pin] $type $kind $slew $slew]
                        if {$lim <= 0.03} continue
                        assert {[lsearch -glob $bad "$p *< $type $lim"] >= 0} "$corner $c: rows 0.01 ns apart break $p $type $kind ($lim ns): [lrange $bad 0 3]"
                        incr n
                    }
                }
            }
            assert {$n >= 5} "$corner $c: $n constraints tried on rows too close"
            # what the rows do, by the Liberty's ff group: loads of 1 and of 0,
            # a clear that drops Q, a clear held over a rising clock edge,
            # a release between clock edges, clock edges and D changes that
            # leave Q alone
            set tr [::iffy::views::seq_trace $vec $L $c]
            set seen {}
            set ff [::iffy::catalog::get $c ff]
            set ck [dict get $ff clocked_on]
            regexp {^!?(\S+)$} [dict get $ff clear] -> rst
            set rows [dict get $vec rows]; set pins [dict get $vec pins]
            for {set k 1} {$k < [llength $tr]} {incr k} {
                set r [lindex $tr $k]
                lassign [dict get $r out Q] - b - a
                set ckv [lindex $rows $k [lsearch $pins $ck]]
                set rv [lindex $rows $k [lsearch $pins $rst]]
                set what [dict get $r changed]/[dict get $r cause]
                if {$what eq "$ck/clock"} {
                    lappend seen load$a
                } elseif {$what eq "$rst/clear" && $b == 1 && $a == 0} {
                    lappend seen clear_drops_q_ck_[expr {$ckv ? {high} : {low}}]
                } elseif {$what eq "$ck/clear" && $ckv} {
                    lappend seen clear_over_edge
                } elseif {$what eq "$rst/" && !$ckv} {
                    lappend seen release_ck_low
                } elseif {$what eq "$ck/"} {
                    lappend seen ck_[expr {$ckv ? {rise} : {fall}}]_holds
                } elseif {$what eq "D/"} {
                    lappend seen d_holds
                }
            }
            foreach w {load0 load1 clear_drops_q_ck_high clear_drops_q_ck_low clear_over_edge release_ck_low ck_fall_holds d_holds} {
                assert {$w in $seen} "$corner $c: the vectors do '$w' ([lsort -unique $seen])"
            }
        }
    }
}

foreach corner $::iffy::tpl::ci_corners {
    case seq_verilog_matches_ngspice_$corner [list apply {{corner} {
        set vec [::iffy::test::seq::vectors]
        set lib [::iffy::test::seq::lib $corner]
        set spice [::iffy::test::seq::spice $corner]
        set icarus [::iffy::views::vectors_icarus [::iffy::test::seq::model $corner] $vec $lib seq_vectors_icarus_$corner]
        assert {[lsort [dict keys $spice]] eq [lsort [::iffy::test::seq::cells]]} "every seq cell driven: [dict keys $spice]"
        set bad [::iffy::test::seq::disagreements $icarus $spice]
        assert {[llength $bad] == 0} "$corner: [llength $bad] disagreements: [join [lrange $bad 0 4] {; }]"
        # every row sampled, each delay-relative sample placed by a Liberty
        # delay, and the settled samples at a rail (a logic level, not a stall)
        # and each settled level the one the Liberty's ff group gives
        set v [::iffy::views::read_vectors $vec]
        set L [::iffy::liberty::read $lib]
        set ns [llength [dict get $v sample]]
        set vdd [::iffy::tpl::corner $corner vdd]
        dict for {c outs} $spice {
            set tr [::iffy::views::seq_trace $v $L $c]
            dict for {o samples} $outs {
                assert {[llength $samples] == ([llength [dict get $v rows]] - 1) * $ns + 1} "$c.$o: every row sampled ([llength $samples])"
                foreach x $samples {
                    lassign $x k s l volts
                    if {$s != $ns - 1} continue
                    assert {min($volts, $vdd - $volts) < 0.1 * $vdd} "$c.$o row $k settles to a rail: $volts V"
                    set want [dict get [lindex $tr $k] out $o after]
                    assert {$l eq $want} "$c.$o row $k settles at $l, the Liberty's ff group says $want"
                }
            }
        }
    }} $corner]

    case seq_vectors_catch_wrong_models_$corner [list apply {{corner} {
        set vec [::iffy::test::seq::vectors]
        set lib [::iffy::test::seq::lib $corner]
        set L [::iffy::liberty::read $lib]
        set spice [::iffy::test::seq::spice $corner]
        set text [::iffy::kit::read_file [::iffy::test::seq::model $corner]]
        set dir [::iffy::kit::rundir seq_wrong_$corner]
        set v [::iffy::views::read_vectors $vec]
        foreach c [::iffy::test::seq::cells] {
            set full [::iffy::catalog::full $c]
            set tr [::iffy::views::seq_trace $v $L $c]
            # a model that ignores the reset, one clocked on the falling edge
            set wrong {}
            assert {[regsub {wire clear = ~RESET_B;} $text {wire clear = 1'b0;} t] == 1} "planted: reset ignored"
            dict set wrong reset_ignored [list $t clear]
            assert {[regsub {always @\(posedge clocked_on} $text {always @(negedge clocked_on} t] == 1} "planted: falling edge"
            dict set wrong falling_edge [list $t ""]
            # a model regenerated from a copy of the Liberty whose ff group lost
            # its clear
            set nolib [file join $dir no_clear.lib]
            ::iffy::kit::write_file $nolib [::iffy::test::seq::drop_ff [::iffy::kit::read_file $lib] $full clear]
            set t [::iffy::kit::read_file [::iffy::views::write_verilog $nolib [file join $dir no_clear.v]]]
            assert {[string first "wire clear" [::iffy::test::seq::module_text $t $full]] < 0} "the model from the clear-less Liberty has no clear"
            dict set wrong liberty_without_clear [list $t clear]
            dict for {name tc} $wrong {
                lassign $tc t cause
                set f [file join $dir $name.v]
                ::iffy::kit::write_file $f $t
                # samples placed by the right Liberty: only the model differs
                set icarus [::iffy::views::vectors_icarus $f $vec $lib seq_wrong_${name}_$corner]
                set first [::iffy::test::seq::first_bad_row $icarus $spice]
                assert {[dict exists $first $c.Q]} "$corner $name is caught: [lrange [::iffy::test::seq::disagreements $icarus $spice] 0 2]"
                # ... first where the fault acts: a clear, or a clock edge
                set k [dict get $first $c.Q]
                set r [lindex $tr $k]
                if {$cause eq "clear"} {
                    assert {[dict get $r cause] eq "clear"} "$corner $name first disagrees at row $k, where the clear acts ($r)"
                } else {
                    assert {[dict get $r changed] eq [dict get [::iffy::catalog::get $c ff] clocked_on]} "$corner $name first disagrees at row $k, a clock edge ($r)"
                }
                puts "    $corner $name: caught, first at row $k"
            }
        }
    }} $corner]
}

# --- the tools on the Liberty ---------------------------------------------------------

# OpenSTA on two flops in a row (Q of f1 into D of f2), clocked: the setup
# (max) and hold (min) checks at f2/D, D rising and falling. Returns
# {check {rise|fall} {lib VALUE clk_slew S d_slew S} ...}; raises on a
# warning or error in the log.
proc ::iffy::test::seq::sta_checks {lib dir cell} {
    set full [::iffy::catalog::full $cell]
    ::iffy::kit::write_file [file join $dir two_flops.v] [join [list \
        "module two_flops (clk, rst_n, d, q);" \
        "    input clk, rst_n, d;" "    output q;" "    wire n1;" \
        "    $full f1 (.D(d), .CLK(clk), .RESET_B(rst_n), .Q(n1));" \
        "    $full f2 (.D(n1), .CLK(clk), .RESET_B(rst_n), .Q(q));" \
        "endmodule" ""] \n]
    # the clock's slew differs from the one f1 gives f2/D, so a table read
    # along the wrong axis shows
    set s [list "read_liberty [list $lib]" "read_verilog two_flops.v" "link_design two_flops" \
        "create_clock -name clk -period 5 \[get_ports clk\]" \
        "set_clock_transition 0.3 \[get_clocks clk\]" \
        "set_input_transition 0.15 \[get_ports {d rst_n}\]" \
        "set_input_delay 0.5 -clock clk \[get_ports {d rst_n}\]" \
        "set_output_delay 0.5 -clock clk \[get_ports q\]" \
        "set_load 0.008 \[get_ports q\]"]
    foreach {pd dir_} {max rise max fall min rise min fall} {
        lappend s "puts \"IFFY-CHECK $pd $dir_\"" "report_checks -path_delay $pd -${dir_}_to f2/D -fields {slew cap} -digits 6"
    }
    ::iffy::kit::write_file [file join $dir sta.tcl] "[join $s \n]\nexit 0\n"
    set log [file join $dir sta.log]
    set here [pwd]; cd $dir
    set rc [::iffy::kit::run $log sta -no_init -exit sta.tcl]
    cd $here
    set text [::iffy::kit::read_file $log]
    if {$rc != 0 || [regexp -line -nocase {^.*(warning|error).*$} $text bad]} { error "sta (exit $rc): [expr {[info exists bad] ? $bad : {}}], see $log" }
    set out {}
    foreach part [lrange [split [string map [list "IFFY-CHECK " \x01] $text] \x01] 1 end] {
        if {![regexp {^(max|min) (rise|fall)\n} $part -> pd d]} { error "sta report: no check header in '[string range $part 0 40]'" }
        set check [expr {$pd eq "max" ? "setup" : "hold"}]
        set n {-?[0-9]+\.[0-9]+}
        if {![regexp -line "^\\s+($n)\\s+$n\\s+$n\\s+(\[v^\])\\s+f2/D " $part -> dslew arrow]} { error "no f2/D line in the $pd $d report" }
        if {$arrow ne [expr {$d eq "rise" ? "^" : "v"}]} { error "the $pd $d report ends with D going $arrow" }
        # the capture edge: the clock line after the data arrival
        set req [string range $part [string first "data arrival time" $part] end]
        if {![regexp -line "^\\s+($n)\\s+$n\\s+$n\\s+clock clk \\(rise edge\\)" $req -> ckslew]} { error "no capture clock slew in the $pd $d report" }
        if {![regexp -line "^\\s+($n)\\s+$n\\s+library $check time" $part -> inc]} { error "no library $check time in the $pd $d report" }
        # required time = edge - setup, or edge + hold
        dict set out $check $d [list lib [expr {$check eq "setup" ? -$inc : $inc}] clk_slew $ckslew d_slew $dslew]
    }
    return $out
}

foreach corner $::iffy::tpl::ci_corners {
    case seq_sta_setup_hold_$corner [list apply {{corner} {
        set lib [::iffy::test::seq::lib $corner]
        set dir [::iffy::kit::rundir seq_sta_$corner]
        set r [::iffy::liberty::tools_read $lib [file join $dir read]]
        assert {[dict get $r ok]} "OpenSTA and yosys-abc read $lib: [join [dict get $r problems] {; }]"
        foreach c [::iffy::test::seq::cells] {
            set full [::iffy::catalog::full $c]
            set L [::iffy::liberty::read $lib]
            set got [::iffy::test::seq::sta_checks $lib [file join $dir ok] $c]
            # a copy whose D setup and hold tables are doubled: the reported
            # times double with them (the figures come from the file)
            set text [::iffy::kit::read_file $lib]
            foreach t {setup_rising hold_rising} {
                set text [::iffy::test::seq::edit_tables $text $full D CLK $t {rise_constraint fall_constraint} {x {format %.10f [expr {$x * 2}]}} 2]
            }
            set x2 [file join $dir x2 x2.lib]
            ::iffy::kit::write_file $x2 $text
            set got2 [::iffy::test::seq::sta_checks $x2 [file join $dir x2] $c]
            foreach check {setup hold} {
                foreach d {rise fall} {
                    set g [dict get $got $check $d]
                    set want [::iffy::liberty::constraint $L $full D CLK ${check}_rising ${d}_constraint [dict get $g clk_slew] [dict get $g d_slew]]
                    near [dict get $g lib] $want 0 2e-6 "$corner $check D $d: OpenSTA's library $check time is the table's at CLK [dict get $g clk_slew], D [dict get $g d_slew] ns"
                    assert {[dict get $g clk_slew] != [dict get $g d_slew]} "the two slews differ, so the axes are tested"
                    set g2 [dict get $got2 $check $d]
                    near [dict get $g2 lib] [expr {2 * [dict get $g lib]}] 0 4e-6 "$corner $check D $d: doubled tables, doubled time"
                    puts [format "    %s %-5s D %-4s %9.6f ns at CLK %.6f, D %.6f ns" $corner $check $d [dict get $g lib] [dict get $g clk_slew] [dict get $g d_slew]]
                }
            }
        }
    }} $corner]
}

case seq_yosys_maps_async_reset_flop {
    set lib [::iffy::test::seq::lib [::iffy::views::verilog_corner]]
    set dir [::iffy::kit::rundir seq_dfflibmap]
    ::iffy::kit::write_file [file join $dir ff.v] [join {
        "module ff_rst (clk, rst_n, d, q);"
        "    input clk, rst_n, d;"
        "    output reg q;"
        "    always @(posedge clk or negedge rst_n)"
        "        if (!rst_n) q <= 1'b0;"
        "        else q <= d;"
        "endmodule" ""} \n]
    set nolib [file join $dir no_clear.lib]
    set full [::iffy::catalog::full dfrtp_1]
    ::iffy::kit::write_file $nolib [::iffy::test::seq::drop_ff [::iffy::kit::read_file $lib] $full clear]
    foreach {tag l} [list ok $lib no_clear $nolib] {
        set stat [file join $dir stat_$tag.txt]
        set log [file join $dir yosys_$tag.log]
        set rc [::iffy::kit::run $log yosys -p "read_verilog [file join $dir ff.v]; synth -top ff_rst; dfflibmap -liberty [list $l]; tee -o [list $stat] stat"]
        set text [expr {[file exists $stat] ? [::iffy::kit::read_file $stat] : ""}]
        set n 0
        regexp -line "^\\s+(\\d+)\\s+$full\\s*$" $text -> n
        if {$tag eq "ok"} {
            assert {$rc == 0} "yosys runs (exit $rc), see $log"
            assert {$n == 1} "one $full in the mapped design: $text"
            assert {![string match {*$_DFF*} $text] && ![regexp {\$_(S)?DFF} $text]} "no generic flip-flop is left: $text"
            assert {[regexp -line {^\s+1 cells$} $text]} "the design is that one cell: $text"
        } else {
            # without its clear the cell cannot hold an asynchronous reset
            assert {$n == 0} "a Liberty without the clear maps nothing onto $full ($text)"
            assert {$rc != 0 || [regexp {\$_DFF_PN0_} $text]} "it leaves the reset flop unmapped (exit $rc)"
        }
    }
}

# --- the mission's planted fault: D and RESET_B swapped on dfrtp_1 ----------------

case seq_fault_d_reset_swapped {
    # a layout copy with the two pins' labels exchanged: LVS against the
    # hand-written schematic fails, and its extraction run on the vectors
    # disagrees with the model at both corners
    set cell dfrtp_1
    set full [::iffy::catalog::full $cell]
    set r [::iffy::test::lvs_fault $cell dfrtp_1_d_reset_swapped]
    set mag [dict get $r mag]
    assert {[regexp {flabel locali ([-0-9 ]+) 0 FreeSans \d+ 0 0 0 D\n} $mag -> dbox] && [regexp {flabel locali ([-0-9 ]+) 0 FreeSans \d+ 0 0 0 RESET_B\n} $mag -> rbox]} "the copy still has pins D and RESET_B"
    set orig [::iffy::kit::read_file [file join [::iffy::kit::build] mag $full.mag]]
    assert {[regexp {flabel locali ([-0-9 ]+) 0 FreeSans \d+ 0 0 0 D\n} $orig -> d0] && $rbox eq $d0 && $dbox ne $d0} "the copy's RESET_B label sits where D was"
    assert {![dict get $r match]} "LVS catches D and RESET_B swapped: [dict get $r verdict]"
    puts "    LVS: [dict get $r verdict]"
    # the copy's extraction, named as the cell, through the vectors
    set net [dict get $r as_cell]
    foreach corner $::iffy::tpl::ci_corners {
        set vec [::iffy::test::seq::vectors]
        set lib [::iffy::test::seq::lib $corner]
        set spice [::iffy::views::vectors_ngspice $corner $vec -lib $lib -nets [list $cell $net] -job seq_fault_swapped_$corner]
        set icarus [::iffy::views::vectors_icarus [::iffy::test::seq::model $corner] $vec $lib seq_fault_swapped_icarus_$corner]
        set bad [::iffy::test::seq::disagreements $icarus $spice]
        assert {[llength $bad] > 0} "$corner: the swapped copy disagrees with the model"
        puts "    $corner: [llength $bad] samples disagree, first [lindex $bad 0]"
    }
}
