# Stage 50: the kit's KLayout deck (feol, beol, offgrid on) on every cell
# between taps, on the abutment array and on two taps diagonal across a rail,
# and on li1 one grid step under its width and spacing rules (caught) and at
# them (clean); the XOR of diff, poly, li1 and met1
# against the kit's same-size cells; every GDS text's size. Each check has a
# planted fault beside it.

namespace eval ::iffy::test::kl {
    variable faults [file join [::iffy::kit::root] tests cases klayout faults.py]
    variable drc {}
}

proc ::iffy::test::kl::fault {log args} {
    variable faults
    set rc [::iffy::kit::run $log [::iffy::klayout::python] $faults {*}$args]
    if {$rc != 0} { error "faults.py [lindex $args 0] exited $rc, see $log" }
    return [string trim [::iffy::kit::read_file $log]]
}

# Two rows sharing one RAIL (VGND: the lower row flipped; VPWR: the upper),
# each cell placed as drawn in its row's orientation, a tap cell TAP (a full
# name, or a planted copy) in each with the one ending where the other
# begins, diagonal across the rail, inv_2 around them:
#   upper: inv_2 inv_2 TAP        lower: inv_2 TAP inv_2
proc ::iffy::test::kl::diagonal_taps_build {top rail tap} {
    set inv [::iffy::catalog::full inv_2]
    set wi [::iffy::catalog::width inv_2]
    set wt [::iffy::catalog::width [lindex [::iffy::catalog::of_kind tap] 0]]
    lassign [dict get {VGND {FS N} VPWR {N FS}} $rail] lo up
    set h $::iffy::tpl::height
    set s "::iffy::asm::new_top $top\n"
    foreach {c x y o} [list $inv 0 0 $lo  $tap $wi 0 $lo  $inv [expr {$wi + $wt}] 0 $lo \
                           $inv [expr {$wt - $wi}] $h $up  $inv $wt $h $up  $tap [expr {$wi + $wt}] $h $up] {
        append s "::iffy::asm::place $c $x $y $o\n"
    }
    return $s
}

# Magic Tcl making the tap cell's planted copy with rail bands BAND nm deep
# (tests/cases/faults/tap_rail_band.tcl); returns {build copy-name}.
proc ::iffy::test::kl::tap_band_copy {band} {
    set name fault_tap_band_$band
    set script [file join [::iffy::kit::root] tests cases faults tap_rail_band.tcl]
    set tap [::iffy::catalog::full [lindex [::iffy::catalog::of_kind tap] 0]]
    return [list "set ::fault_tap_band $band\n::iffy::asm::edited_copy $tap $name [list $script]\n" $name]
}

# All deck runs of this stage in one batch (the deck's start-up dominates on
# small layouts): each cell between taps, the abutment array, the copy of
# inv_2-between-taps with one li1 strap narrowed below li.1, taps diagonal
# across a rail and the planted taps beside them.
proc ::iffy::test::kl::drc_all {} {
    variable drc
    if {[dict size $drc]} { return $drc }
    set runs {}
    foreach c [::iffy::catalog::names] {
        lappend runs [list $c [::iffy::drc::assembly_gds klgds_$c [::iffy::drc::cell_build $c]] drc_$c]
    }
    set a [::iffy::drc::array_layout abutment_array]
    lappend runs [list array [::iffy::drc::assembly_gds klgds_array [dict get $a build]] abutment_array]
    # the array as a placer free to mirror cells in x would fill it
    set m [::iffy::drc::array_layout abutment_array {X Y}]
    lappend runs [list array_mirrored [::iffy::drc::assembly_gds klgds_array_mirrored [dict get $m build]] abutment_array]
    # planted: li1 narrowed to 0.14 um (li.1 asks 0.17 um) in the inv_2 copy
    set src [lindex [lsearch -inline -index 0 $runs inv_2] 1]
    set dir [::iffy::kit::rundir klgds_fault_li1]
    set bad [file join $dir drc_inv_2.gds]
    puts "  [fault $dir/fault.log narrow $src $bad [::iffy::catalog::full inv_2] 67/20 140]"
    lappend runs [list fault_li1 $bad drc_inv_2]
    # two tap cells diagonal across a shared rail of each kind; the same
    # with a planted tap whose inverse implants run to the rails (band 0);
    # and three taps abutted whose bands are one grid step short
    set tap [::iffy::catalog::full [lindex [::iffy::catalog::of_kind tap] 0]]
    lassign [tap_band_copy 0] none none_cell
    set narrow_band [expr {$::iffy::tpl::tap_rail_band - 5}]
    lassign [tap_band_copy $narrow_band] narrow narrow_cell
    foreach rail {VGND VPWR} {
        set top diagonal_taps_$rail
        lappend runs [list $top [::iffy::drc::assembly_gds klgds_$top [diagonal_taps_build $top $rail $tap]] $top]
        set top diagonal_band0_$rail
        lappend runs [list $top [::iffy::drc::assembly_gds klgds_$top "$none[diagonal_taps_build $top $rail $none_cell]"] $top]
    }
    # the abutment array with that tap in every tap's place
    set a [::iffy::drc::array_layout abutment_array]
    set build [string map [list "$tap " "$none_cell "] [dict get $a build]]
    lappend runs [list array_band0 [::iffy::drc::assembly_gds klgds_array_band0 "$none$build"] abutment_array]
    set top tap_band_narrow
    lappend runs [list $top [::iffy::drc::assembly_gds klgds_$top \
        "${narrow}::iffy::asm::new_top $top\n::iffy::asm::row [list [list $narrow_cell $narrow_cell $narrow_cell]]"] $top]
    # li1 width and spacing one grid step under the kit's rule, and at it
    foreach {name kind size rule verdict} [::iffy::test::li1_rule_cases] {
        lappend runs [list $name [::iffy::drc::assembly_gds klgds_$name [::iffy::test::li1_rule_build $name $kind $size]] $name]
    }
    set t0 [clock milliseconds]
    foreach r $runs res [::iffy::klayout::drc_batch $runs] { dict set drc [lindex $r 0] $res }
    puts [format "  %d deck runs in %.1f s (%d at a time)" [llength $runs] \
              [expr {([clock milliseconds] - $t0) / 1000.0}] [::iffy::kit::jobs]]
    return $drc
}

proc ::iffy::test::kl::show {r} {
    return "total [dict get $r total] [dict get $r rules] (pins copied [dict get $r pins_copied])"
}

foreach c [concat [::iffy::catalog::names] array] {
    case klayout_drc_$c [list apply {{c} {
        set r [dict get [::iffy::test::kl::drc_all] $c]
        puts "  klayout $c: [::iffy::test::kl::show $r]"
        assert {[dict get $r total] == 0} "kit deck on $c: [::iffy::test::kl::show $r], see [dict get $r report]"
    }} $c]
}

foreach rail {VGND VPWR} {
    case klayout_diagonal_taps_$rail [list apply {{rail} {
        # two tap cells meet at one corner across a shared rail: clean, as
        # the kit's own cells are in that placement; a tap whose inverse
        # implants run to the rails meets the other's corner to corner
        set all [::iffy::test::kl::drc_all]
        set r [dict get $all diagonal_taps_$rail]
        set bad [dict get $all diagonal_band0_$rail]
        puts "  klayout taps diagonal across $rail: [::iffy::test::kl::show $r]; planted without rail bands: [::iffy::test::kl::show $bad]"
        assert {[dict get $r total] == 0} "taps diagonal across $rail: [::iffy::test::kl::show $r], see [dict get $r report]"
        assert {[dict get $bad total] > 0 && [lsort [dict keys [dict get $bad rules]]] eq {nsdm.1 nsdm.2 psdm.1 psdm.2}} \
            "a tap without rail bands fails the implants' spacing and width alone: [::iffy::test::kl::show $bad]"
    }} $rail]
}

case klayout_array_holds_diagonal_taps {
    # the abutment array places taps diagonal across its shared rails: with
    # a tap whose inverse implants run to the rails it fails as the two
    # rows above do
    set r [dict get [::iffy::test::kl::drc_all] array_band0]
    puts "  klayout array with that tap: [::iffy::test::kl::show $r]"
    assert {[dict get $r total] > 0 && [lsort [dict keys [dict get $r rules]]] eq {nsdm.1 nsdm.2 psdm.1 psdm.2}} \
        "the array with taps lacking rail bands fails the implants' spacing and width alone: [::iffy::test::kl::show $r]"
}

case klayout_tap_rail_band_narrow {
    # the rail band one grid step short of the template's depth is too
    # narrow where it stands alone (three such taps abutted); at the depth
    # every cell between taps and the array are clean (klayout_drc_*)
    set r [dict get [::iffy::test::kl::drc_all] tap_band_narrow]
    puts "  klayout tap with its rail bands [expr {$::iffy::tpl::tap_rail_band - 5}] nm deep: [::iffy::test::kl::show $r]"
    assert {[dict get $r total] > 0 && [lsort [dict keys [dict get $r rules]]] eq {nsdm.2 psdm.2}} \
        "the narrowed band fails the implants' width alone: [::iffy::test::kl::show $r]"
}

case klayout_mirrored_abutment {
    # The template lets a placer mirror cells in x (LEF SYMMETRY Y) exactly
    # when every pair, either way round, passes the kit's deck: while the
    # array with mirrored cells fails, the LEF must forbid mirroring.
    set r [dict get [::iffy::test::kl::drc_all] array_mirrored]
    puts "  klayout array, cells mirrored too: [::iffy::test::kl::show $r]"
    assert {[llength [::iffy::drc::orientations N {X Y}]] == 2} "the mirrored array holds N and FN"
    if {"Y" in $::iffy::tpl::lef_symmetry} {
        assert {[dict get $r total] == 0} "cells may be mirrored, yet mirrored they fail the deck: [::iffy::test::kl::show $r]"
    } else {
        assert {[dict get $r total] > 0} "mirrored cells pass the deck: let the LEF allow mirroring (lef_symmetry X Y)"
    }
}

case klayout_drc_fault_li1_narrowed {
    set all [::iffy::test::kl::drc_all]
    set good [dict get $all inv_2]
    set bad [dict get $all fault_li1]
    puts "  klayout fault_li1: [::iffy::test::kl::show $bad]"
    set n_good [expr {[dict exists $good rules li.1] ? [dict get $good rules li.1] : 0}]
    assert {[dict exists $bad rules li.1] && [dict get $bad rules li.1] > $n_good} \
        "the deck reports the narrowed li1 as li.1: [::iffy::test::kl::show $bad]"
    assert {[dict get $bad total] > [dict get $good total]} "the fault raises the total"
}

foreach {name kind size rule verdict} [::iffy::test::li1_rule_cases] {
    case klayout_$name [list apply {{name kind size rule verdict} {
        set r [dict get [::iffy::test::kl::drc_all] $name]
        puts "    klayout $name ($kind [expr {$size / 1000.0}] um): [::iffy::test::kl::show $r]"
        if {$verdict eq "fail"} {
            assert {[dict get $r total] > 0 && [dict keys [dict get $r rules]] eq [list $rule]} \
                "$kind one grid step under the rule: the deck reports $rule alone: [::iffy::test::kl::show $r]"
        } else {
            assert {[dict get $r total] == 0} "$kind at the rule: the deck is clean: [::iffy::test::kl::show $r]"
        }
    }} $name $kind $size $rule $verdict]
}

case klayout_pins_copied_to_drawn {
    # a GDS whose pins stand on datatype 16 only, as the router writes them:
    # the copy the deck reads has them on 20 again
    set dir [::iffy::kit::rundir kl_pins16]
    set src [file join [::iffy::kit::build] gds [::iffy::catalog::full inv_2].gds]
    set bare [file join $dir bare.gds]
    puts "  [::iffy::test::kl::fault $dir/fault.log drop_drawn_pins $src $bare]"
    set out [::iffy::klayout::checks $dir/pins.log pins $bare $dir/fixed.gds]
    assert {[regexp {pins_copied (\d+)} $out -> n] && $n > 0} "pins copied from 16 to 20: $out"
    set out [::iffy::klayout::checks $dir/pins2.log pins $src $dir/same.gds]
    assert {[regexp {pins_copied 0} $out]} "nothing to copy where 20 already covers 16: $out"
    # and the repaired copy is covered: a second pass finds nothing to add
    set out [::iffy::klayout::checks $dir/pins3.log pins $dir/fixed.gds $dir/fixed2.gds]
    assert {[regexp {pins_copied 0} $out]} "repaired copy has its pins on 20: $out"
}

# --- pin labels carry a text size -------------------------------------------

# The "Invalid text magnification" lines Magic prints reading GDS_FILES back
# (each file must be read, "Library name: ..." once per file: a file Magic
# never read says nothing)
proc ::iffy::test::kl::magic_reads {job gds_files} {
    set dir [::iffy::kit::rundir $job]
    ::iffy::kit::magic $dir "gds readonly true\n[join [lmap g $gds_files { list gds read [file normalize $g] }] \n]"
    set log [split [::iffy::kit::read_file [file join $dir magic.log]] \n]
    set read [llength [lsearch -all $log "Library name: *"]]
    if {$read != [llength $gds_files]} { error "Magic read $read of [llength $gds_files] GDS files, see $dir/magic.log" }
    return [lsearch -all -inline $log "*Invalid text magnification*"]
}

case gds_pin_labels_sized {
    # every text of every built cell's GDS has a size (magnification) above 0,
    # and Magic reads each back without "Invalid text magnification"
    set files [lmap c [::iffy::catalog::names] { file join [::iffy::kit::build] gds [::iffy::catalog::full $c].gds }]
    set bad {}
    dict for {f d} [::iffy::klayout::text_sizes gds_texts $files] {
        puts "  [file tail $f]: [dict get $d texts] texts, sizes [dict get $d sizes] nm"
        if {[dict get $d texts] == 0} { lappend bad "[file tail $f] holds no text" }
        foreach t [dict get $d zero] { lappend bad "[file tail $f]: [join $t { }] has size 0" }
    }
    assert {![llength $bad]} [join $bad {; }]
    set lines [::iffy::test::kl::magic_reads gds_texts_magic $files]
    assert {![llength $lines]} "Magic reads the GDS back with: [join $lines { | }]"
}

case gds_fault_label_size_0 {
    # a copy of inv_2 whose A label was written with size 0: A and only A is
    # reported, and Magic reading it back says so too
    set top fault_inv_2_label_size_0
    set gds [::iffy::drc::assembly_gds gds_fault_label_size_0 [::iffy::test::fault_copy inv_2 inv_2_label_size_0]]
    set d [dict get [::iffy::klayout::text_sizes gds_fault_texts [list $gds]] [file normalize $gds]]
    puts "  $top: [dict get $d texts] texts, sizes [dict get $d sizes] nm, zero [dict get $d zero]"
    assert {[dict get $d zero] eq [list [list $top 67/5 A]]} "A on li1 alone has size 0: [dict get $d zero]"
    set lines [::iffy::test::kl::magic_reads gds_fault_texts_magic [list $gds]]
    puts "  magic: [join $lines { | }]"
    assert {[llength $lines] == 1 && [string match "*\"$top\"*magnification 0*" [lindex $lines 0]]} "Magic reports the one label: $lines"
}

# --- XOR against the kit ----------------------------------------------------

case xor_no_kit_cell_equal {
    set gds {}
    foreach c [::iffy::catalog::names] {
        lappend gds [file join [::iffy::kit::build] gds [::iffy::catalog::full $c].gds]
    }
    set x [::iffy::klayout::xor xor_cells $gds]
    dict for {lib d} [dict get $x libs] {
        puts "  kit $lib: [dict get $d cells] cells, heights [dict get $d heights] nm, sized by [dict get $d sized_by], unsized {[dict get $d unsized]}"
        assert {[llength [dict get $d unsized]] == 0} "every $lib cell has a size: [dict get $d unsized]"
    }
    set bad {}
    dict for {cell d} [dict get $x cells] {
        puts "  xor $cell ([dict get $d width] x [dict get $d height], [dict get $d sized_by], transistors [dict get $d transistors]): compared [dict get $d compared] x 4 orientations; most layers equal [dict get $d most_layers_equal]; closest [dict get $d closest]"
        set v [::iffy::klayout::xor_verdict $d]
        if {$v ne ""} { lappend bad "$cell $v" }
    }
    assert {![llength $bad]} "XOR against the kit: [join $bad {; }]"
}

case xor_fault_kit_cell_is_equal {
    # a kit cell copied under one of our names must be reported equal: hs
    # inv_2 as drawn, hs buf_2 mirrored (FN), and hd inv_2 (the hd library
    # is searched too, though none of our 3.33 um cells has an hd size); and
    # a copy changed on one layer alone, whichever, or on both metals where
    # the kit's transistors stay; a tap (no transistors) changed on one
    # metal. The li1 square and the met1 square on inv_2 each leave a copy
    # equal on diffusion, poly and the other metal.
    set dir [::iffy::kit::rundir xor_fault_src]
    set libs [::iffy::klayout::kit_libraries]
    set name [::iffy::catalog::full inv_2]
    set inv sky130_fd_sc_hs__inv_2
    set tap sky130_fd_sc_hs__tapvpwrvgnd_1
    set li1 67/20:600,1400,770,1570
    set met1 68/20:500,1300,800,1600
    foreach {tag lib kitcell orient boxes} [list \
            n        hs $inv N {} \
            fn       hs sky130_fd_sc_hs__buf_2 FN {} \
            hd       hd sky130_fd_sc_hd__inv_2 N {} \
            li1add   hs $inv N [list $li1] \
            met1add  hs $inv N [list $met1] \
            diffadd  hs $inv N {65/20:150,1110,300,1200} \
            polyadd  hs $inv N {66/20:1100,1400,1200,1500} \
            metals   hs $inv N [list $li1 $met1] \
            tap_li1  hs $tap N {67/20:90,1105,390,1300} \
            tap_met1 hs $tap N {68/20:100,1500,380,1800}] {
        file mkdir $dir/$tag
        puts "  $tag: [::iffy::test::kl::fault $dir/$tag.log kit_copy [dict get $libs $lib] $kitcell $dir/$tag/$name.gds $name $orient {*}$boxes]"
        set d [dict get [::iffy::klayout::xor xor_fault_$tag [list $dir/$tag/$name.gds]] cells $name]
        puts "    most layers equal [dict get $d most_layers_equal]; closest [dict get $d closest]"
        assert {"$kitcell:$orient" in [dict get $d equal]} "$tag: $kitcell ($orient) under our name is equal: [dict get $d equal]"
        assert {[string match "equal to*" [::iffy::klayout::xor_verdict $d]]} "$tag: and fails the verdict"
    }
}

case xor_fault_no_same_size_cell {
    # a cell no kit cell matches in size is compared with nothing: that must
    # not count as a pass
    set dir [::iffy::kit::rundir xor_fault_size]
    set name [::iffy::catalog::full inv_2]
    puts "  [::iffy::test::kl::fault $dir/f.log stretch [file join [::iffy::kit::build] gds $name.gds] $dir/$name.gds $name]"
    set d [dict get [::iffy::klayout::xor xor_fault_size_run [list $dir/$name.gds]] cells $name]
    assert {[::iffy::klayout::xor_verdict $d] eq "compared with no kit cell of its size"} \
        "compared [dict get $d compared]: [::iffy::klayout::xor_verdict $d]"
}
