# Stage 40: the library LEF. The committed views/iffy.lef equals the one
# `make cells` regenerates; every macro is the size of its cell's boundary on
# the template's site; every pin rect lies on drawn shapes of its layer on
# the net that carries the pin's label in the cell's GDS; every cell's
# Liberty area at each CI corner is its macro's SIZE, width x height.
# Planted faults in copies: a pin moved off its shape, a wrong SIZE and
# SITE, an area one written step off, a Liberty writer doubling every area.

namespace eval ::iffy::test::lef {}

proc ::iffy::test::lef::committed {} { return [file join [::iffy::kit::root] views iffy.lef] }
proc ::iffy::test::lef::regenerated {} { return [file join [::iffy::kit::build] lef iffy.lef] }

# "" when the two LEF files are equal, else the first differing line
proc ::iffy::test::lef::diff {a b} {
    if {![file exists $a]} { return "no $a" }
    if {![file exists $b]} { return "no $b" }
    set la [split [::iffy::kit::read_file $a] \n]
    set lb [split [::iffy::kit::read_file $b] \n]
    for {set i 0} {$i < max([llength $la], [llength $lb])} {incr i} {
        if {[lindex $la $i] ne [lindex $lb $i]} {
            return "line [expr {$i + 1}]: '[lindex $la $i]' vs '[lindex $lb $i]'"
        }
    }
    return ""
}

# Problems the pin/size check finds in LEF, as {macro problem ...} pairs.
proc ::iffy::test::lef::problems {job lef} {
    set out {}
    dict for {m d} [::iffy::klayout::lef_pins $job $lef] {
        foreach p [dict get $d problems] { lappend out $m $p }
    }
    return $out
}

# A copy of LEF (text) with every RECT of PIN in MACRO moved by DX, DY nm.
proc ::iffy::test::lef::move_pin {text macro pin dx {dy 0}} {
    set start [string first "MACRO $macro\n" $text]
    set pstart [string first "  PIN $pin\n" $text $start]
    set end [string first "END $macro\n" $text $start]
    set pend [string first "  END $pin\n" $text $pstart]
    if {$start < 0 || $pstart < 0 || $pstart > $end || $pend < 0} { error "no PIN $pin in MACRO $macro" }
    set body [string range $text $pstart $pend]
    set n 0
    set ux [expr {$dx / 1000.0}]; set uy [expr {$dy / 1000.0}]
    while {[regexp -indices {RECT ([-0-9.]+) ([-0-9.]+) ([-0-9.]+) ([-0-9.]+) ;} $body all]} {
        regexp {RECT ([-0-9.]+) ([-0-9.]+) ([-0-9.]+) ([-0-9.]+) ;} [string range $body {*}$all] -> a b c d
        set new [format "MOVED %.3f %.3f %.3f %.3f ;" [expr {$a + $ux}] [expr {$b + $uy}] [expr {$c + $ux}] [expr {$d + $uy}]]
        set body [string replace $body {*}$all $new]
        incr n
    }
    if {!$n} { error "PIN $pin has no RECT" }
    return [string replace $text $pstart $pend [string map {MOVED RECT} $body]]
}

case lef_committed_equals_regenerated {
    set rc [::iffy::kit::run [file join [::iffy::kit::build] make_cells_lef.log] make -C [::iffy::kit::root] cells]
    assert {$rc == 0} "make cells (see build/make_cells_lef.log)"
    set d [::iffy::test::lef::diff [::iffy::test::lef::committed] [::iffy::test::lef::regenerated]]
    assert {$d eq ""} "views/iffy.lef equals build/lef/iffy.lef: $d"
}

case lef_macros_and_pins_on_shapes {
    set r [::iffy::klayout::lef_pins lef_pins [::iffy::test::lef::committed]]
    set want {}
    foreach c [::iffy::catalog::names] { lappend want [::iffy::catalog::full $c] }
    assert {[lsort [dict keys $r]] eq [lsort $want]} "one MACRO per cell: [dict keys $r]"
    set bad {}
    dict for {m d} $r {
        puts "  $m: [dict get $d rects] pin rects checked"
        assert {[dict get $d rects] > 0} "$m has pin rects to check"
        foreach p [dict get $d problems] { lappend bad "$m: $p" }
    }
    assert {![llength $bad]} [join $bad "; "]
}

case lef_symmetry_is_the_templates {
    # every macro lets a placer orient it exactly as the template says (and
    # the abutment array covers): SYMMETRY X, flipped rows, no mirroring
    set text [::iffy::kit::read_file [::iffy::test::lef::committed]]
    set macros [regexp -all -inline {(?n)^MACRO (\S+)} $text]
    set syms [regexp -all -inline {(?n)^\s*SYMMETRY ([^;]*) ;} $text]
    assert {[llength $syms] == [llength $macros] && [llength $macros] == 2 * [llength [::iffy::catalog::names]]} \
        "one SYMMETRY per macro: [expr {[llength $syms] / 2}] for [expr {[llength $macros] / 2}]"
    foreach {- s} $syms {
        assert {[lsort $s] eq [lsort $::iffy::tpl::lef_symmetry]} "SYMMETRY $s, template $::iffy::tpl::lef_symmetry"
    }
}

case lef_fault_pin_moved {
    # the first signal input of the first logic cell, moved right by one site
    set cell [lindex [::iffy::catalog::logic] 0]
    set macro [::iffy::catalog::full $cell]
    set pin [lindex [::iffy::catalog::get $cell inputs] 0]
    set dir [::iffy::kit::rundir lef_fault_pin]
    set bad [file join $dir iffy.lef]
    ::iffy::kit::write_file $bad [::iffy::test::lef::move_pin \
        [::iffy::kit::read_file [::iffy::test::lef::committed]] $macro $pin $::iffy::tpl::site]
    assert {[::iffy::test::lef::diff $bad [::iffy::test::lef::regenerated]] ne ""} "the comparison with the regenerated LEF catches it"
    set p [::iffy::test::lef::problems lef_fault_pin_check $bad]
    puts "  caught: $p"
    assert {[llength $p] == 2 && [lindex $p 0] eq $macro && [string match "pin $pin *" [lindex $p 1]]} \
        "the pin check reports $macro pin $pin and nothing else: $p"
}

case lef_fault_pin_moved_one_grid_step {
    # every signal pin of every logic cell moved one 5 nm grid step, in each
    # of the four directions: the pin check reports each pin moved, and the
    # comparison with the regenerated LEF sees the change
    set g [::iffy::spec::get grid_nm]
    set pins {}
    foreach c [::iffy::catalog::active] {
        foreach p [concat [::iffy::catalog::get $c inputs] [::iffy::catalog::get $c outputs]] {
            lappend pins [::iffy::catalog::full $c] $p
        }
    }
    foreach {dir dx dy} [list right $g 0 left -$g 0 up 0 $g down 0 -$g] {
        set text [::iffy::kit::read_file [::iffy::test::lef::committed]]
        foreach {m p} $pins { set text [::iffy::test::lef::move_pin $text $m $p $dx $dy] }
        set d [::iffy::kit::rundir lef_fault_5nm_$dir]
        ::iffy::kit::write_file $d/iffy.lef $text
        assert {[::iffy::test::lef::diff $d/iffy.lef [::iffy::test::lef::regenerated]] ne ""} "moved $dir: the regenerated LEF differs"
        set found [::iffy::test::lef::problems lef_fault_5nm_check_$dir $d/iffy.lef]
        foreach {m p} $pins {
            set hit 0
            foreach {fm fp} $found { if {$fm eq $m && [string match "pin $p *" $fp]} { set hit 1 } }
            assert {$hit} "$m pin $p moved $g nm $dir is reported: $found"
        }
        foreach {fm fp} $found {
            assert {[regexp {^pin (\S+) } $fp -> fpin] && "$fm/$fpin" in [lmap {m p} $pins {string cat $m / $p}]} "only moved pins are reported: $fm $fp"
        }
        puts "    moved $g nm $dir: [expr {[llength $pins] / 2}] pins, each reported"
    }
}

case lef_fault_size_and_site {
    set macro [::iffy::catalog::full [lindex [::iffy::catalog::logic] 0]]
    set text [::iffy::kit::read_file [::iffy::test::lef::committed]]
    set start [string first "MACRO $macro\n" $text]
    set dir [::iffy::kit::rundir lef_fault_size]
    # SIZE one site wider than the boundary, and a site of another name
    regexp -start $start -indices {SIZE ([0-9.]+) BY} $text -> wi
    set w [string range $text {*}$wi]
    set t1 [string replace $text {*}$wi [format %.3f [expr {$w + $::iffy::tpl::site / 1000.0}]]]
    regexp -start $start -indices "SITE ($::iffy::tpl::site_name) ;" $text -> si
    set t2 [string replace $text {*}$si unit]
    ::iffy::kit::write_file $dir/size.lef $t1
    ::iffy::kit::write_file $dir/site.lef $t2
    set p [::iffy::test::lef::problems lef_fault_size_check $dir/size.lef]
    assert {[llength $p] == 2 && [string match "SIZE * is not the boundary *" [lindex $p 1]]} "wider SIZE caught: $p"
    set p [::iffy::test::lef::problems lef_fault_site_check $dir/site.lef]
    assert {[llength $p] == 2 && [string match "SITE unit is not *" [lindex $p 1]]} "other SITE caught: $p"
}

case lef_signal_pins_on_pin_layer_alone {
    # Magic writes a port with every shape of its net; the build keeps a
    # signal pin's pin-layer (li1) shapes and moves the rest to OBS, a power
    # pin as it is. On a LEF as Magic writes it: a signal pin with a met1
    # run, a power pin on met1 and li1, with and without an OBS section.
    namespace eval ::iffy::lay {}
    source [file join [::iffy::kit::root] lib magic layout.tcl]
    set dir [::iffy::kit::rundir lef_signal_pins_on_pin_layer_alone]
    set pin "  PIN A\n    DIRECTION INPUT ;\n    USE SIGNAL ;\n    PORT\n      LAYER li1 ;\n        RECT 0.1 0.1 0.3 0.5 ;\n      LAYER met1 ;\n        RECT 0.1 0.2 2.0 0.3 ;\n    END\n  END A\n"
    set pwr "  PIN VPWR\n    DIRECTION INOUT ;\n    USE POWER ;\n    PORT\n      LAYER met1 ;\n        RECT 0.0 3.1 2.4 3.5 ;\n      LAYER li1 ;\n        RECT 0.0 3.2 2.4 3.4 ;\n    END\n  END VPWR\n"
    foreach obs [list "  OBS\n      LAYER li1 ;\n        RECT 1.0 1.0 1.2 1.5 ;\n  END\n" ""] {
        set f [file join $dir t.lef]
        ::iffy::kit::write_file $f "MACRO t\n$pin$pwr${obs}END t\n"
        ::iffy::lay::signal_pins_on_pin_layer $f
        set t [::iffy::kit::read_file $f]
        set a ""; set p ""; set o ""
        regexp "PIN A\n(.*?)END A" $t -> a
        regexp "PIN VPWR\n(.*?)END VPWR" $t -> p
        regexp "\n  OBS\n(.*?)\n  END\nEND t" $t -> o
        assert {![string match "*met1*" $a] && [string match "*LAYER li1 ;\n        RECT 0.1 0.1 0.3 0.5*" $a]} "A keeps its li1 alone: $t"
        assert {[string match "*LAYER met1*LAYER li1*" $p]} "VPWR keeps both layers: $t"
        assert {[string match "*LAYER met1 ;\n        RECT 0.1 0.2 2.0 0.3 ;*" $o]} "A's met1 run is an obstruction: $t"
        if {$obs ne ""} { assert {[string match "*RECT 1.0 1.0 1.2 1.5*" $o]} "the OBS it had stays: $t" }
    }
    # the committed dfrtp_1: RESET_B's met1 among the obstructions, its pin li1
    set lef [::iffy::kit::read_file [::iffy::test::lef::committed]]
    set rb ""; set obs ""
    regexp "MACRO iffy__dfrtp_1\n.*?PIN RESET_B\n(.*?)END RESET_B.*?\n  OBS\n(.*?)\n  END\nEND iffy__dfrtp_1" $lef -> rb obs
    assert {$rb ne "" && ![string match "*met1*" $rb] && [string match "*LAYER met1*" $obs]} "RESET_B on li1, the met1 that joins its gates an obstruction"
}

# --- the Liberty's area is the layout's ------------------------------------------
proc ::iffy::test::lef::liberty {corner} {
    return [file join [::iffy::kit::root] views $::iffy::tpl::prefix[::iffy::tpl::corner_tag $corner].lib]
}

# The area line of cell FULL in Liberty TEXT: {LINES INDEX AREA}
proc ::iffy::test::lef::area_line {text full} {
    set lines [split $text \n]
    set i [lsearch -exact $lines "    cell (\"$full\") [format %c 123]"]
    if {$i < 0 || ![regexp {^\s*area : ([0-9.]+);$} [lindex $lines $i+1] -> a]} { error "no area line of $full" }
    return [list $lines [expr {$i + 1}] $a]
}

# TEXT with cell FULL's area written as A
proc ::iffy::test::lef::with_area {text full a} {
    lassign [area_line $text $full] lines i
    lset lines $i "        area : $a;"
    return [join $lines \n]
}

foreach corner $::iffy::tpl::ci_corners {
    case liberty_area_is_the_layouts_$corner [list apply {{corner} {
        set p [::iffy::liberty::area_problems [::iffy::test::lef::liberty $corner] [::iffy::test::lef::committed]]
        assert {![llength $p]} [join $p "; "]
    }} $corner]
}

case liberty_area_one_step_off {
    # each cell's area one written step (0.0001 um^2) above and below the
    # layout's, in a copy: that cell alone is reported
    set text [::iffy::kit::read_file [::iffy::test::lef::liberty tt]]
    set dir [::iffy::kit::rundir liberty_area_step]
    foreach cell [::iffy::catalog::names] {
        set full [::iffy::catalog::full $cell]
        set a [lindex [::iffy::test::lef::area_line $text $full] 2]
        foreach step {0.0001 -0.0001} {
            set b [format %.4f [expr {$a + $step}]]
            set f [file join $dir $cell$step.lib]
            ::iffy::kit::write_file $f [::iffy::test::lef::with_area $text $full $b]
            set p [::iffy::liberty::area_problems $f [::iffy::test::lef::committed]]
            assert {[llength $p] == 1 && [string match "$full: area $b,*" [lindex $p 0]]} "$full at $b: $p"
        }
    }
}

case liberty_area_writer_doubled {
    # the writer's area proc made to double every area (the fixture patch,
    # git apply) on a copy of lib/; the committed Liberty files given the
    # areas that writer gives (as it would write them again): the check
    # reports every cell at every corner
    set dir [::iffy::test::project_copy liberty_area_x2 lib liberty_area_x2.patch]
    ::iffy::kit::write_file $dir/areas.tcl "source [list $dir/lib/iffy.tcl]\nforeach c \[::iffy::catalog::names\] { puts \"\$c \[::iffy::liberty::area \$c\]\" }\n"
    lassign [::iffy::test::tclsh_on_copy $dir/areas.log $dir/areas.tcl] rc out
    assert {$rc == 0} "the copy's writer gave its areas: $out"
    set n [llength [::iffy::catalog::names]]
    foreach corner $::iffy::tpl::ci_corners {
        set text [::iffy::kit::read_file [::iffy::test::lef::liberty $corner]]
        foreach {cell area} $out { set text [::iffy::test::lef::with_area $text [::iffy::catalog::full $cell] $area] }
        set f [file join $dir [file tail [::iffy::test::lef::liberty $corner]]]
        ::iffy::kit::write_file $f $text
        set p [::iffy::liberty::area_problems $f [::iffy::test::lef::committed]]
        if {$corner eq [lindex $::iffy::tpl::ci_corners 0]} { puts "  $corner: [join $p {; }]" }
        assert {[llength $p] == $n} "$corner: every cell's area reported: $p"
        foreach pr $p { assert {[string match "*: area *, the layout's *" $pr]} "$corner names the area: $pr" }
    }
}
