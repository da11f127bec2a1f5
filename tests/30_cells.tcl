# Stage 30: every cell, DRC in both rule sets and LVS; the abutment array;
# the planted layout faults that DRC and LVS must catch; input pins on
# transistor gates only.

foreach c [::iffy::catalog::names] {
    case drc_$c [list apply {{c} {
        set r [::iffy::drc::cell $c]
        assert {[::iffy::drc::clean $r]} "$c between taps: [::iffy::drc::line $r] [dict get $r full_rules]"
    }} $c]
    case lvs_$c [list apply {{c} {
        set r [expr {[::iffy::catalog::is_active $c] ? [::iffy::lvs::cell $c] : [::iffy::lvs::supply $c]}]
        assert {[dict get $r match]} "$c: [dict get $r verdict] (see [dict get $r report])"
        assert {![llength [dict get $r ports]]} [::iffy::lvs::ports_line $c [dict get $r ports]]
    }} $c]
}

case drc_lone_cell_fires_full_only {
    # a logic cell with no tap beside it: fast 0, full reports the tap rules
    set r [::iffy::drc::run drc_lone_inv_2 "::iffy::asm::new_top lone\n::iffy::asm::row iffy__inv_2"]
    assert {[dict get $r fast] == 0} "fast stays 0 without taps: [::iffy::drc::line $r]"
    set rules [::iffy::drc::rules $r full]
    assert {"nwell.4" in $rules && "LU.2" in $rules && "LU.3" in $rules} "full reports nwell.4, LU.2, LU.3: $rules"
}

# The cells diagonal at each corner across the shared rails of the array's
# ROWS ({KIND {{CELL ORIENT} ...}} bottom up), read from the cells' widths as
# placed, where the cells facing each other across the rail differ on both
# sides (so neither diagonal cell merges with a third of its kind):
# {rising {RAIL {{LOWER-LEFT UPPER-RIGHT} ...} ...} falling {RAIL
# {{UPPER-LEFT LOWER-RIGHT} ...} ...}}; RAIL counts the shared rails from
# the bottom.
proc ::iffy::test::array_diagonals {rows} {
    set breaks {}
    foreach r $rows {
        set x 0; set prev {}; set b {}
        foreach item [lindex $r 1] {
            if {$prev ne {}} { dict set b $x [list $prev $item] }
            set prev $item
            incr x [::iffy::catalog::width [string range [lindex $item 0] [string length $::iffy::tpl::prefix] end]]
        }
        lappend breaks $b
    }
    set rising {}; set falling {}
    for {set i 0} {$i < [llength $breaks] - 1} {incr i} {
        set lo [lindex $breaks $i]; set up [lindex $breaks $i+1]
        set rs {}; set fs {}
        dict for {x pair} $lo {
            if {![dict exists $up $x]} { continue }
            lassign $pair ll lr
            lassign [dict get $up $x] ul ur
            if {[lindex $ll 0] eq [lindex $ul 0] || [lindex $lr 0] eq [lindex $ur 0]} { continue }
            dict set rs [list $ll $ur] 1
            dict set fs [list $ul $lr] 1
        }
        lappend rising $i [dict keys $rs]; lappend falling $i [dict keys $fs]
    }
    return [list rising $rising falling $falling]
}

# What the array's ROWS lack of every ordered pair of cells (in each
# orientation SYMMETRY gives a row of its kind) side by side in each row and
# diagonal, both ways, across each shared rail (array_diagonals); {} when
# nothing.
proc ::iffy::test::array_lacks {rows {symmetry {}}} {
    set nodes {}
    foreach kind {N FS} {
        dict set nodes $kind {}
        foreach c [::iffy::catalog::names] { foreach o [::iffy::drc::orientations $kind $symmetry] {
            dict lappend nodes $kind [list [::iffy::catalog::full $c] $o]
        }}
    }
    set lacks {}
    foreach r $rows {
        lassign $r kind seq
        set have {}
        for {set i 0} {$i < [llength $seq] - 1} {incr i} { dict set have [lrange $seq $i $i+1] 1 }
        foreach x [dict get $nodes $kind] { foreach y [dict get $nodes $kind] {
            if {![dict exists $have [list $x $y]]} { lappend lacks "a row of kind $kind abuts $x $y" }
        }}
    }
    set d [array_diagonals $rows]
    for {set i 0} {$i < [llength $rows] - 1} {incr i} {
        set lo [dict get $nodes [lindex $rows $i 0]]; set up [dict get $nodes [lindex $rows $i+1 0]]
        foreach dir {rising falling} {
            set have {}
            foreach p [dict get $d $dir $i] { dict set have $p 1 }
            foreach a $lo { foreach b $up {
                set p [expr {$dir eq "rising" ? [list $a $b] : [list $b $a]}]
                if {![dict exists $have $p]} { lappend lacks "rail $i: $dir diagonal $p" }
            }}
        }
    }
    return $lacks
}

case drc_abutment_array {
    set a [::iffy::drc::array_layout abutment_array]
    # every ordered pair of cells, in every orientation a placer may give
    # each in a row of its kind (the template's LEF symmetry), stands side
    # by side in each row, and diagonal both ways across each shared rail
    set kinds [lmap r [dict get $a rows] { lindex $r 0 }]
    assert {$kinds eq {N FS N FS}} "four rows sharing rails, flipped in turn: $kinds"
    set lacks [::iffy::test::array_lacks [dict get $a rows]]
    assert {![llength $lacks]} "[llength $lacks] missing, first: [lrange $lacks 0 2]"
    set r [::iffy::drc::run drc_array [dict get $a build]]
    assert {[::iffy::drc::clean $r]} "abutment array: [::iffy::drc::line $r] [dict get $r fast_rules] [dict get $r full_rules]"
}

case abutment_array_check_planted {
    set rows [dict get [::iffy::drc::array_layout abutment_array] rows]
    # one inv_2 of the second row made conb_1 (as wide): what it stood
    # beside and diagonal to is lacking, and only that
    set inv [::iffy::catalog::full inv_2]
    set seq [lindex $rows 1 1]
    set i [lsearch -index 0 $seq $inv]
    lset seq $i 0 [::iffy::catalog::full conb_1]
    set lacks [::iffy::test::array_lacks [lreplace $rows 1 1 [list [lindex $rows 1 0] $seq]]]
    puts "  one inv_2 swapped: [llength $lacks] lacking, e.g. [lindex $lacks 0]"
    assert {[llength $lacks] > 0} "a swapped cell is noticed"
    foreach l $lacks { assert {[string first $inv $l] >= 0} "only pairs with inv_2 lack: $l" }
    # the second row the first one's sequence in its own orientation: every
    # pair still stands side by side, but at every corner of the rail the
    # two share the facing cells are the same, so no diagonal counts there
    set copy [lmap item [lindex $rows 0 1] { list [lindex $item 0] [lindex $rows 1 0] }]
    set lacks [::iffy::test::array_lacks [lreplace $rows 1 1 [list [lindex $rows 1 0] $copy]]]
    set kinds [lsort -unique [lmap l $lacks { lindex [regexp -inline {^rail \d+: \S+ diagonal} $l] 0 }]]
    puts "  second row a copy of the first: [llength $lacks] lacking: [join $kinds {, }]"
    assert {$kinds eq {{rail 0: falling diagonal} {rail 0: rising diagonal}}} \
        "only the diagonals across the rail the copy shares lack: $kinds"
    set n [llength [::iffy::catalog::names]]
    assert {[llength $lacks] == 2 * $n * $n} "every one of them, [expr {2 * $n * $n}]: [llength $lacks]"
}

# `tclsh iffy.tcl lvs CELL` on a copy of the project (lib/, cells/,
# iffy.tcl) whose cells/CELL.spice EDIT (a script, given the copy's folder)
# has changed, reading the cells built here: {rc output}
proc ::iffy::test::lvs_on_copy {job cell edit} {
    set dir [::iffy::test::project_copy $job {lib cells iffy.tcl}]
    apply $edit $dir
    return [::iffy::test::tclsh_on_copy $dir/lvs.log [file join $dir iffy.tcl] lvs $cell]
}

case lvs_ports_swapped_in_subckt_line {
    # two ports exchanged in a schematic's .subckt line, the device lines
    # untouched: Netgen, pairing pins by name, still matches; lvs fails on
    # the port order. dfrtp_1's D and RESET_B (the fixture patch), buf_2's
    # A and X.
    set cases [list \
        dfrtp_1 {{dir} { ::iffy::test::apply_fixture_patch $dir dfrtp_1_ports_swapped.patch }} {D RESET_B} \
        buf_2 {{dir} {
            set f [file join $dir cells buf_2.spice]
            set t [::iffy::kit::read_file $f]
            set line [lindex [regexp -inline -line {^\.subckt iffy__buf_2 .*$} $t] 0]
            ::iffy::kit::write_file $f [string map [list $line [string map {" A X " " X A "} $line]] $t]
        }} {A X}]
    foreach {cell edit pair} $cases {
        lassign [::iffy::test::lvs_on_copy lvs_ports_$cell $cell $edit] rc out
        puts "  $cell, [join $pair { and }] exchanged: exit $rc; [join [lmap l [split [string trim $out] \n] { expr {[string match FAIL* $l] || [string match *match:* $l] ? $l : [continue]} }] {; }]"
        assert {$rc == 1} "$cell with [join $pair { and }] exchanged: lvs exits 1 ($rc): $out"
        assert {[regexp {(?n)^match: Circuits match uniquely} $out]} "Netgen alone still matches: $out"
        # the swapped order named: the library's with the pair exchanged
        set want [::iffy::catalog::ports $cell]
        lassign [lmap p $pair { lsearch $want $p }] i j
        set swapped [lreplace [lreplace $want $i $i [lindex $want $j]] $j $j [lindex $want $i]]
        assert {[string first "FAIL $cell port order: the schematic's .subckt ports are {$swapped}" $out] >= 0} "the swapped order is named: $out"
    }
    # the layout's side, on extractions written here: its signals in
    # another order, and a port missing
    set dir [::iffy::kit::rundir lvs_ports_layout]
    set want [::iffy::catalog::signals dfrtp_1]
    foreach {name ports expect} [list \
        reordered [concat VGND VPWR VPB VNB [lreplace $want 0 1 [lindex $want 1] [lindex $want 0]]] "*the layout's signal ports are in the order*" \
        missing [concat VGND VPWR VPB VNB [lrange $want 0 end-1]] "*the layout's ports are*"] {
        set f [file join $dir $name.spice]
        ::iffy::kit::write_file $f ".subckt iffy__dfrtp_1 $ports\n.ends\n"
        set p [::iffy::lvs::port_problems dfrtp_1 $f]
        assert {[llength $p] == 1 && [string match $expect [lindex $p 0]]} "layout $name: $p"
    }
    set f [file join $dir supplies_first.spice]
    ::iffy::kit::write_file $f ".subckt iffy__dfrtp_1 VGND VPWR VPB VNB $want\n.ends\n"
    assert {![llength [::iffy::lvs::port_problems dfrtp_1 $f]]} "the rails first, as Magic numbers them, pass"
    # and the library's order itself: each cell's schematic, Verilog module
    # and extraction agree with it (lvs_* above; the Verilog here)
    set v [::iffy::kit::read_file [::iffy::views::verilog]]
    foreach c [::iffy::catalog::names] {
        set full [::iffy::catalog::full $c]
        assert {[regexp "module $full \\((\[^)\]*)\\);" $v -> ports]} "$full has a module"
        set ports [string map {, ""} $ports]
        assert {$ports eq [::iffy::catalog::signals $c]} "$full's Verilog ports ($ports) in the library's order ([::iffy::catalog::signals $c])"
    }
}

# --- planted faults, each on a copy -----------------------------------------
proc ::iffy::test::fault_copy {src fault} {
    set script [file join [::iffy::kit::root] tests cases faults $fault.tcl]
    return "::iffy::asm::edited_copy [::iffy::catalog::full $src] fault_$fault [list $script]"
}

case fault_spacing_cut_inv_2 {
    set build "[::iffy::test::fault_copy inv_2 inv_2_spacing]\n[::iffy::drc::between_taps top fault_inv_2_spacing]"
    set r [::iffy::drc::run fault_inv_2_spacing $build]
    assert {[dict get $r fast] > 0 && [dict get $r full] > 0} "spacing cut caught in both styles: [::iffy::drc::line $r]"
    assert {"li.3" in [::iffy::drc::rules $r fast]} "as li.3: [dict get $r fast_rules]"
}

# li1 rules just past and just at their limits. A row [tap fill x4 tap]
# (the fill holds no li1) with li1 drawn in the open middle: CASE width, one
# strip W wide; CASE spacing, two strips at the rule's width, GAP apart.
# Widths and gaps come from the spec (tests/cases/spec.tcl: the kit's li.1
# and li.3), one grid step under, and exactly at.
proc ::iffy::test::li1_rule_build {top case size} {
    set tap [::iffy::catalog::full [lindex [::iffy::catalog::of_kind tap] 0]]
    set fill [::iffy::catalog::full [lindex [::iffy::catalog::of_kind fill] 0]]
    set w [expr {round([::iffy::spec::get li1_width_um] * 1000)}]
    set s "::iffy::asm::new_top $top\n::iffy::asm::row [list [list $tap $fill $fill $fill $fill $tap]]\n"
    switch -- $case {
        width   { append s "::iffy::lay::paint locali 960 1000 [expr {960 + $size}] 2000\n" }
        spacing {
            append s "::iffy::lay::paint locali 720 1000 [expr {720 + $w}] 2000\n"
            set x [expr {720 + $w + $size}]
            append s "::iffy::lay::paint locali $x 1000 [expr {$x + $w}] 2000\n"
        }
    }
    return $s
}

# {name case size rule verdict}: one grid step under each rule, and at it
proc ::iffy::test::li1_rule_cases {} {
    set g [::iffy::spec::get grid_nm]
    set w [expr {round([::iffy::spec::get li1_width_um] * 1000)}]
    set sp [expr {round([::iffy::spec::get li1_spacing_um] * 1000)}]
    return [list \
        li1_width_past   width   [expr {$w - $g}]  li.1 fail \
        li1_width_at     width   $w                li.1 pass \
        li1_spacing_past spacing [expr {$sp - $g}] li.3 fail \
        li1_spacing_at   spacing $sp               li.3 pass]
}

foreach {name kind size rule verdict} [::iffy::test::li1_rule_cases] {
    case drc_$name [list apply {{name kind size rule verdict} {
        set r [::iffy::drc::run drc_$name [::iffy::test::li1_rule_build $name $kind $size]]
        puts "    $name ($kind [expr {$size / 1000.0}] um): [::iffy::drc::line $r] [dict get $r fast_rules]"
        if {$verdict eq "fail"} {
            foreach style {fast full} {
                assert {[dict get $r $style] > 0 && [::iffy::drc::rules $r $style] eq [list $rule]} \
                    "$kind one grid step under the rule fires $rule alone in drc($style): [dict get $r ${style}_rules]"
            }
            # what `drc` prints says what its totals count: they are not the rule boxes' sum
            set lines [::iffy::drc::rule_lines $r]
            assert {[string match "fast rules (error boxes, overlapping): $rule *" [lindex $lines 0]] \
                    && [string match "*the totals are Magic's 'drc count total'*not the sum of the boxes*" [lindex $lines end]]} \
                "the rule lines name $rule and say what the totals count: $lines"
        } else {
            assert {[::iffy::drc::clean $r]} "$kind at the rule is clean: [::iffy::drc::line $r] [dict get $r full_rules]"
            assert {[::iffy::drc::rule_lines $r] eq {}} "a clean result prints no rule lines"
        }
    }} $name $kind $size $rule $verdict]
}

# LVS of a faulted copy of CELL against CELL's own schematic
proc ::iffy::test::lvs_fault {cell fault} {
    set dir [::iffy::kit::rundir fault_$fault]
    set lay [::iffy::lvs::extract $dir [fault_copy $cell $fault] fault_$fault]
    set mag [::iffy::kit::read_file [file join $dir fault_$fault.mag]]
    set r [::iffy::lvs::compare $dir $lay fault_$fault [::iffy::lvs::schematic $cell] [::iffy::catalog::full $cell]]
    # the copy's extraction under the cell's own name, for the simulations
    # that take the cell by name (as_cell)
    set full [::iffy::catalog::full $cell]
    set named [file join $dir as_cell $full.spice]
    file mkdir [file dirname $named]
    ::iffy::kit::write_file $named [string map [list fault_$fault $full] [::iffy::kit::read_file $lay]]
    return [list mag $mag as_cell $named {*}$r]
}

case fault_contact_removed_inv_2 {
    set r [::iffy::test::lvs_fault inv_2 inv_2_contact]
    assert {[string first "<< polycont >>" [dict get $r mag]] < 0} "the copy has no poly contact left"
    assert {![dict get $r match]} "LVS catches the removed contact: [dict get $r verdict]"
}

case fault_inner_node_cut_buf_2 {
    set r [::iffy::test::lvs_fault buf_2 buf_2_inner_cut]
    assert {![dict get $r match]} "LVS catches the cut inner node: [dict get $r verdict]"
}

# LVS of CELL's extraction against a copy of its schematic passed through
# LAMBDA (schematic text in, text out). Returns the comparison.
proc ::iffy::test::lvs_schematic_fault {cell job lambda} {
    set dir [::iffy::kit::rundir $job]
    set full [::iffy::catalog::full $cell]
    set lay [::iffy::lvs::extract $dir [list load $full] $full]
    set text [::iffy::kit::read_file [::iffy::lvs::schematic $cell]]
    set new [apply $lambda $text]
    if {$new eq $text} { error "$job: the schematic copy is unchanged" }
    ::iffy::kit::write_file [file join $dir sch.spice] $new
    return [::iffy::lvs::compare $dir $lay $full [file join $dir sch.spice] $full]
}

case lvs_fault_width_one_grid_step {
    # one nfet finger of inv_2 one 5 nm grid step wider, then narrower: a
    # property-only difference, which the kit's 1% tolerance would let pass
    set g [expr {[::iffy::spec::get grid_nm] / 1000.0}]
    foreach {tag dw} [list wider $g narrower -$g] {
        set lambda [list t [string map [list @DW@ $dw] {
            regsub {(\nXN1 [^\n]*w=)([0-9.]+)} $t "\\1[format %.3f [expr {0.74 + @DW@}]]" t
            return $t
        }]]
        set r [::iffy::test::lvs_schematic_fault inv_2 lvs_fault_w_$tag $lambda]
        assert {![dict get $r match] && [dict get $r property_errors]} "XN1 W one step $tag is a property error: [dict get $r verdict] (see [dict get $r report])"
        puts "    XN1 one grid step $tag: [dict get $r verdict], property errors"
    }
    # and the case bites only through the template's tolerance: at the kit's 1% it passes
    set tol $::iffy::tpl::lvs_property_tolerance
    set ::iffy::tpl::lvs_property_tolerance 0.01
    set r [::iffy::test::lvs_schematic_fault inv_2 lvs_fault_w_loose [list t {
        regsub {(\nXN1 [^\n]*w=)([0-9.]+)} $t {\10.745} t; return $t
    }]]
    set ::iffy::tpl::lvs_property_tolerance $tol
    assert {[dict get $r match]} "at 1% the one-step W passes (so the tolerance is what catches it): [dict get $r verdict]"
}

case lvs_fault_pins_swapped {
    # buf_2's input and output exchanged in the schematic: the same devices,
    # the pins on the wrong nets
    set r [::iffy::test::lvs_schematic_fault buf_2 lvs_fault_pins [list t {
        # device lines only: the .subckt line keeps its pin order
        set out {}
        foreach line [split $t \n] {
            if {[string match X* $line]} { set line [string map {" A " " X " " X " " A "} $line] }
            lappend out $line
        }
        return [join $out \n]
    }]]
    assert {![dict get $r match]} "A and X swapped fail LVS: [dict get $r verdict] (see [dict get $r report])"
    puts "    buf_2 A<->X: [dict get $r verdict]"
}

case fault_uncontacted_tap {
    set build "[::iffy::test::fault_copy tapvpwrvgnd_1 tap_uncontacted]\n[::iffy::drc::between_taps top iffy__inv_2 fault_tap_uncontacted]"
    set r [::iffy::drc::run fault_tap_uncontacted $build]
    set mag [::iffy::kit::read_file [file join [::iffy::kit::build] run fault_tap_uncontacted fault_tap_uncontacted.mag]]
    assert {[string first "<< nsubdiffcont >>" $mag] < 0} "the copy's N-tap has no contact"
    assert {[dict get $r fast] == 0} "fast DRC is blind to it: [::iffy::drc::line $r]"
    set rules [::iffy::drc::rules $r full]
    assert {"nwell.4" in $rules && "LU.3" in $rules} "full DRC reports nwell.4 and LU.3: $rules"
    assert {"licon.16" ni $rules} "licon.16 cannot fire in Magic's tech file (if it ever does, update the docs)"
}

# --- input pins drive gates only (::iffy::lvs::input_terminals) -------------
case gates_only_every_cell {
    # every cell with transistors, on its extraction: each input pin on
    # transistor gates only; every offending cell and pin is listed
    set bad {}; set checked {}; set n 0
    foreach c [::iffy::catalog::active] {
        set full [::iffy::catalog::full $c]
        set net [::iffy::lvs::extract [::iffy::kit::rundir gates_only_$c] [list load $full] $full]
        set inputs [::iffy::catalog::get $c inputs]
        set f [::iffy::lvs::input_terminals $net $full $inputs]
        lappend checked "$c ([llength $inputs] inputs)"
        incr n [llength $inputs]
        if {[dict size $f]} { lappend bad [::iffy::lvs::input_line $c $f] }
    }
    puts "    checked: [join $checked {, }]"
    assert {$n > 0} "some input was checked"
    assert {![llength $bad]} "[llength $bad] cell(s) with an input on more than gates: [join $bad { | }]"
}

case gates_only_fault_dfrtp_1_d_on_transmission_gate {
    # the flip-flop's earlier schematic: D on the master's transmission gate
    # (XN3, XP3 drains); CLK and RESET_B reach gates only
    set sch [file join [::iffy::kit::root] tests cases faults dfrtp_1_d_on_transmission_gate.spice]
    set f [::iffy::lvs::input_terminals $sch iffy__dfrtp_1 [::iffy::catalog::get dfrtp_1 inputs]]
    puts "    [::iffy::lvs::input_line dfrtp_1 $f]"
    assert {[dict keys $f] eq {D}} "D and only D is named: [dict keys $f]"
    assert {[lsort [dict get $f D]] eq {{XN3 drain} {XP3 drain}}} "D's non-gate terminals: [dict get $f D]"
}

# A two-input NAND in the form ext2spice writes (parameters, a "+"
# continuation, parasitic capacitors), its device lines passed through MAP.
proc ::iffy::test::nand2 {{map {}}} {
    set s [string map $map {* nand2: Y = !(A & B)
.subckt nand2 A B Y VGND VNB VPB VPWR
XN1 Y A mid VNB sky130_fd_pr__nfet_01v8 ad=0.1 pd=1.0
+ as=0.1 ps=1.0 w=0.64 l=0.15
XN2 mid B VGND VNB sky130_fd_pr__nfet_01v8 w=0.64 l=0.15
XP1 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XP2 VPWR B Y VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
C0 A Y 0.1f
C1 B mid 0.1f
.ends
}]
    return [::iffy::test::spice_file $s]
}

# TEXT written to a file of its own under build/run; returns its path
proc ::iffy::test::spice_file {text} {
    variable spice_files
    set n [incr spice_files]
    set f [file join [::iffy::kit::rundir gates_only_netlist_$n] netlist.spice]
    ::iffy::kit::write_file $f $text
    return $f
}

case gates_only_just_inside_and_one_past {
    # just inside: both inputs on gates only (their parasitic capacitors
    # are wiring, not terminals): nothing reported
    set f [::iffy::lvs::input_terminals [::iffy::test::nand2] nand2 {A B}]
    assert {$f eq {}} "the NAND's inputs reach gates only: $f"
    # one device past: XN2's drain moved from mid onto B; A stays clean
    set f [::iffy::lvs::input_terminals [::iffy::test::nand2 {"XN2 mid B" "XN2 B B"}] nand2 {A B}]
    puts "    [::iffy::lvs::input_line nand2 $f]"
    assert {[dict keys $f] eq {B} && [dict get $f B] eq {{XN2 drain}}} "B alone, on XN2's drain: $f"
    # and a source, and a bulk, each on A alone
    foreach {map want} {{"XP1 Y A VPWR" "XP1 Y A A"} {XP1 source} {"XN1 Y A mid VNB" "XN1 Y A mid A"} {XN1 bulk}} {
        set f [::iffy::lvs::input_terminals [::iffy::test::nand2 [list {*}$map]] nand2 {A B}]
        assert {[dict keys $f] eq {A} && [dict get $f A] eq [list $want]} "A alone, on $want: $f"
    }
}

case gates_only_never_vacuous {
    # no transistor, an input not among the pins, an input on no device, a
    # subcircuit not in the file: each is an error, never an empty (passing) result
    set cases [list \
        "no transistor"         [::iffy::test::spice_file ".subckt nand2 A B Y\nC0 A Y 0.1f\nC1 B Y 0.1f\n.ends\n"] nand2 {A B} "*no transistor*" \
        "input not a pin"       [::iffy::test::nand2] nand2 {A C}   "*input C is not a pin*" \
        "input on no device"    [::iffy::test::nand2 {"Y VGND VNB VPB VPWR" "Y VGND VNB VPB VPWR Z"}] nand2 {A Z} "*input Z*reaches no transistor*" \
        "no such subcircuit"    [::iffy::test::nand2] nand3 {A B}   "*no .subckt nand3*"]
    foreach {what file cell inputs want} $cases {
        set rc [catch {::iffy::lvs::input_terminals $file $cell $inputs} msg opts]
        assert {$rc == 1 && [dict get $opts -errorcode] eq "IFFY_CHECK" && [string match $want $msg]} "$what is a failed check: $rc $msg"
    }
}

case gates_only_lvs_fails_on_planted_layout {
    # `lvs inv_2` on a build whose inv_2 has A also on an extra nfet's
    # source: exit 1 and one line naming the cell, the pin and the device
    set dir [::iffy::kit::rundir gates_only_planted]
    ::iffy::kit::magic $dir [::iffy::test::fault_copy inv_2 inv_2_a_on_source]
    set b [file join $dir build]
    file mkdir $b/mag
    foreach m [glob [file join [::iffy::kit::build] mag *.mag]] { file copy $m $b/mag }
    file copy -force [file join $dir fault_inv_2_a_on_source.mag] $b/mag/iffy__inv_2.mag
    ::iffy::test::with_env [list IFFY_BUILD $b] { lassign [::iffy::test::cli lvs inv_2] rc out }
    puts "    [join [split $out \n] "\n    "]"
    set lines [lsearch -all -inline [split $out \n] FAIL*]
    assert {$rc == 1 && [llength $lines] == 1} "lvs exits 1 with one FAIL line: $rc $out"
    assert {[regexp {^FAIL inv_2: input A reaches X\d+ source \(} [lindex $lines 0]]} "naming inv_2, A and the extra nfet's source: [lindex $lines 0]"
}
