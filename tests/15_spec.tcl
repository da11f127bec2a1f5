# Stage 15: the spec (tests/cases/spec.tcl) against its sources, and every
# value the code uses against the spec: the template, the corners and their
# RC sets, every tolerance, the committed Liberty headers, the platform's
# supplies, the structures' SDC, derates, the CI budget. Loosening a limit in
# the code, or retyping a row of the spec, fails here.

source [file join [::iffy::kit::root] tests cases spec.tcl]

namespace eval ::iffy::test::spec {}

proc ::iffy::test::spec::mission {} {
    set f [file join [file dirname [::iffy::kit::root]] shared reference mission.txt]
    if {![file exists $f]} { error "no $f: clone the project with ../shared beside it" }
    return [::iffy::kit::read_file $f]
}

# Two lists of numbers equal element by element
proc ::iffy::test::spec::same {a b} {
    if {[llength $a] != [llength $b]} { return 0 }
    foreach x $a y $b { if {abs($x - $y) > 1e-9} { return 0 } }
    return 1
}

# A number of the spec in the code's units: um -> nm (integer)
proc ::iffy::test::spec::nm {name} { return [expr {round([::iffy::spec::get $name] * 1000)}] }

# What is wrong with spec row NAME (ROW) against its source, the mission's
# TEXT for a mission row: a list of problems, empty when it holds
proc ::iffy::test::spec::row_problems {name row text} {
    if {![dict exists $row value] || ![dict exists $row source]} { return [list "$name has no value or no source"] }
    set out {}
    switch -- [dict get $row source] {
        mission {
            set q [expr {[dict exists $row quote] ? [dict get $row quote] : ""}]
            if {$q eq "" || [string first $q $text] < 0} { lappend out "$name: '$q' is not in the mission" }
            # the value as written is in the quote (numbers and names alike)
            foreach v [dict get $row value] {
                if {![regexp "(^|\[^0-9.\])[string map {. \\.} $v](\[^0-9\]|$)" $q]} { lappend out "$name: $v is not what the mission says ('$q')" }
            }
        }
        kit {
            set f [::iffy::kit::path [dict get $row file]]
            if {![file exists $f]} { return [list "$name: the kit has no $f"] }
            set pats {}
            if {[dict exists $row pattern]} { lappend pats [dict get $row pattern] }
            if {[dict exists $row patterns]} { lappend pats {*}[dict get $row patterns] }
            if {[llength $pats]} {
                set body [::iffy::kit::read_file $f]
                foreach p $pats { if {![regexp -- $p $body]} { lappend out "$name: $f does not hold /$p/" } }
            }
        }
        spec {
            if {![dict exists $row why] || [string trim [dict get $row why]] eq ""} { lappend out "$name does not say why it holds" }
        }
        default { lappend out "$name: unknown source [dict get $row source]" }
    }
    return $out
}

case spec_rows_hold_their_sources {
    set text [::iffy::test::spec::mission]
    set n 0
    foreach name [::iffy::spec::names] {
        set row [dict get $::iffy::spec::rows $name]
        set p [::iffy::test::spec::row_problems $name $row $text]
        assert {$p eq {}} [join $p "; "]
        if {[dict get $row source] eq "mission"} { incr n }
    }
    assert {$n >= 15} "the mission's figures are all there ($n rows)"
    # planted rows, each wrong one way: every one is refused
    foreach {why row} {
        "a spec row without a why"   {value 16 source spec}
        "a spec row with an empty why" {value 16 source spec why " "}
        "a source the spec does not take" {value 16 source folklore why "set once"}
        "a quote not in the mission" {value 60 source mission quote "ends within 61 minutes"}
        "a value not in its quote"   {value 61 source mission quote "ends within 60 minutes"}
        "a kit pattern not in its file" {value 10 source kit file libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib pattern {violation_delay_degrade_pct : 11\.0+;}}
    } {
        set p [::iffy::test::spec::row_problems planted $row $text]
        assert {[llength $p]} "$why is refused"
        puts "    $why: [join $p {; }]"
    }
}

case spec_kit_values_in_their_files {
    # the kit rows' values are the ones their files give
    foreach c {tt ss ff} {
        set f [::iffy::spec::get vdd_${c}_v file]
        assert {[string match "*_[string map {. v} [format %.2f [::iffy::spec::get vdd_${c}_v]]].lib" $f]} "vdd_$c is the kit Liberty's supply: $f"
        set rc [::iffy::spec::get rc_$c]
        assert {[string match "*.$rc.calibre" [::iffy::spec::get rc_$c file]]} "rc_$c is the file's RC set"
    }
    set tech [::iffy::kit::read_file [::iffy::kit::path [::iffy::spec::get li1_width_um file]]]
    assert {[regexp {width \*li (\d+) } $tech -> w] && $w == [::iffy::test::spec::nm li1_width_um]} "li.1 width in Magic's tech"
    assert {[regexp {spacing \*locali,rli \*locali,rli,\*obsli (\d+) touching_ok} $tech -> s] && $s == [::iffy::test::spec::nm li1_spacing_um]} "li.3 spacing in Magic's tech"
}

case spec_template {
    set T ::iffy::tpl
    assert {[set ${T}::lu_limit] == [::iffy::test::spec::nm lu_limit_um]} "LU limit"
    assert {[set ${T}::height] == [::iffy::test::spec::nm row_height_um]} "row height"
    assert {[set ${T}::site] == [::iffy::test::spec::nm site_um]} "site"
    assert {[set ${T}::m1_pitch] == [::iffy::test::spec::nm met1_pitch_um]} "met1 pitch"
    assert {[set ${T}::tap_rail_band] == [::iffy::test::spec::nm tap_rail_band_um]} "the tap's implant band at the rails"
    assert {[set ${T}::gate_length] == [::iffy::test::spec::nm gate_length_um]} "gate length"
    assert {[set ${T}::nfet_wmin_stdc] == [::iffy::test::spec::nm nfet_wmin_stdc_um]} "nfet W under areaid.standardc"
    assert {[set ${T}::nfet_wmin] == [::iffy::test::spec::nm nfet_wmin_um]} "nfet W elsewhere"
    lassign [::iffy::spec::get devices] n p
    assert {[set ${T}::nfet] eq "[set ${T}::models]__$n" && [set ${T}::pfet] eq "[set ${T}::models]__$p"} "devices"
    assert {[set ${T}::lvs_property_tolerance] == [::iffy::spec::get lvs_property_tolerance]} "LVS property tolerance"
    # one grid step on the widest merged W the tolerance is said to cover (50 um) still fails
    assert {[::iffy::spec::get grid_nm] / 50000.0 > [set ${T}::lvs_property_tolerance]} "a grid step on 50 um exceeds the tolerance"
}

case spec_layers {
    # rails on met1, signal pins on li1, in the committed LEF
    assert {$::iffy::tpl::pin_layer eq [::iffy::spec::get pin_layer]} "the template's pin layer is the spec's"
    set lef [::iffy::kit::read_file [file join [::iffy::kit::root] views iffy.lef]]
    foreach c [::iffy::catalog::names] {
        set full [::iffy::catalog::full $c]
        regexp "MACRO $full\n(.*?)\nEND $full\n" $lef -> m
        foreach p {VPWR VGND} {
            assert {[regexp "PIN $p\n(.*?)END $p" $m -> body] && [string match "*LAYER [::iffy::spec::get rail_layer] ;*" $body]} "$c $p on met1"
        }
        if {![::iffy::catalog::is_active $c]} continue
        foreach p [concat [::iffy::catalog::get $c inputs] [::iffy::catalog::get $c outputs]] {
            regexp "PIN $p\n(.*?)END $p" $m -> body
            set layers [lsort -unique [regexp -all -inline {LAYER (\S+) ;} $body]]
            assert {[lsort -unique [lmap {a l} $layers {set l}]] eq [::iffy::spec::get pin_layer]} "$c $p on li1 only: $layers"
        }
    }
}

case spec_corners_and_rc {
    assert {$::iffy::tpl::ci_corners eq [::iffy::spec::get ci_corners]} "CI corners"
    foreach c {tt ss ff} {
        assert {[::iffy::tpl::corner $c temp] == [::iffy::spec::get temp_${c}_c]} "$c temperature"
        assert {abs([::iffy::tpl::corner $c vdd] - [::iffy::spec::get vdd_${c}_v]) < 1e-9} "$c supply"
        assert {[::iffy::tpl::corner $c section] eq $c && $c in [::iffy::spec::get model_sections]} "$c model section"
        assert {[::iffy::tpl::corner $c rc] eq [::iffy::spec::get rc_$c]} "$c pairs with RC [::iffy::spec::get rc_$c]"
        assert {[::iffy::tpl::rc_rules $c] eq [::iffy::spec::get rc_$c file]} "$c RC rule file"
        assert {[file exists [::iffy::kit::path [::iffy::tpl::rc_rules $c]]]} "$c RC rule file exists"
    }
    assert {[lsort [dict keys $::iffy::tpl::corners]] eq [lsort {tt ss ff}]} "no corner without a spec row: [dict keys $::iffy::tpl::corners]"
    # make corners adds ff at its temperature
    set mk [::iffy::kit::read_file [file join [::iffy::kit::root] Makefile]]
    assert {[regexp {(?n)^corners:.*\n\t.*char all -corner ff -temp (\S+)} $mk -> t] && $t == [::iffy::spec::get temp_ff_c]} "make corners runs ff at -40"
}

case spec_tolerances {
    # Liberty regeneration: 1% or 0.5 ps; floors only where the spec has them
    assert {$::iffy::liberty::rel == [::iffy::spec::get liberty_regen_pct] / 100.0} "regeneration 1%"
    assert {abs([dict get $::iffy::liberty::floor time] - [::iffy::spec::get liberty_regen_floor_ps] / 1000.0) < 1e-12} "regeneration floor 0.5 ps (in ns)"
    assert {[dict get $::iffy::liberty::floor energy] == [::iffy::spec::get liberty_regen_energy_floor_pj]} "energy floor"
    foreach k {cap power} {
        assert {[dict get $::iffy::liberty::floor $k] == 0} "no $k floor (spec: [::iffy::spec::get liberty_regen_floors_other why])"
    }
    assert {[lsort [dict keys $::iffy::liberty::floor]] eq {cap energy power time}} "no other figure kind: [dict keys $::iffy::liberty::floor]"
    # structure prediction 5%, and the 2% target
    assert {$::iffy::struct::tolerance == [::iffy::spec::get structure_prediction_pct] / 100.0} "structure prediction 5%"
    assert {abs($::iffy::struct::target - [::iffy::spec::get structure_target_pct] / 100.0) < 1e-12} "structure target [expr {$::iffy::struct::target * 100}]% is the spec's [::iffy::spec::get structure_target_pct]%"
    assert {$::iffy::struct::cap_tolerance == [::iffy::spec::get block_cap_pct] / 100.0} "block capacitance per net 1%"
}

case spec_flop_characterization {
    # the one constraint criterion, its resolution and the constraint grid
    assert {abs($::iffy::char::seq::degrade - [::iffy::spec::get constraint_degrade_pct] / 100.0) < 1e-12} \
        "constraint criterion: [expr {$::iffy::char::seq::degrade * 100}]% pushout is the kit's [::iffy::spec::get constraint_degrade_pct]%"
    assert {abs($::iffy::char::seq::resolution - [::iffy::spec::get constraint_resolution_ps] / 1000.0) < 1e-12} \
        "constraint resolution [expr {$::iffy::char::seq::resolution * 1000}] ps is the spec's [::iffy::spec::get constraint_resolution_ps] ps"
    assert {$::iffy::char::seq::search_runs == [::iffy::spec::get constraint_search_runs]} \
        "a constraint search's bound, $::iffy::char::seq::search_runs runs, is the spec's [::iffy::spec::get constraint_search_runs]"
    foreach v {::iffy::char::settle_frac ::iffy::bench::settle_frac} {
        assert {abs([set $v] - [::iffy::spec::get settle_pct] / 100.0) < 1e-12} "$v [expr {[set $v] * 100}]% is the spec's [::iffy::spec::get settle_pct]%"
    }
    set cs $::iffy::char::seq::con_slews
    assert {[llength $cs] >= [::iffy::spec::get constraint_grid_min]} "at least [::iffy::spec::get constraint_grid_min] constraint slews: $cs"
    assert {[lindex $cs end] == [lindex $::iffy::char::slews end] && [lindex $cs 0] == [lindex $::iffy::char::slews 0]} \
        "the constraint grid spans the slews a pin accepts: $cs"
    # every committed constraint table is that grid, both ways
    foreach corner $::iffy::tpl::ci_corners {
        set L [::iffy::liberty::read [::iffy::views::liberty $corner]]
        set n 0
        foreach c [::iffy::liberty::children $L cell] {
            foreach p [::iffy::liberty::children $c pin] {
                foreach t [::iffy::liberty::children $p timing] {
                    foreach k {rise_constraint fall_constraint} {
                        foreach tab [::iffy::liberty::children $t $k] {
                            set what "$corner [lindex $c 1 0] [lindex $p 1 0] [::iffy::liberty::attr $t timing_type] $k"
                            set i1 [::iffy::liberty::nums [lindex [::iffy::liberty::cattr $tab index_1] 0]]
                            assert {[::iffy::test::spec::same $i1 $cs]} "$what index_1 $i1"
                            if {[::iffy::liberty::attr $t timing_type] ne "min_pulse_width"} {
                                set i2 [::iffy::liberty::nums [lindex [::iffy::liberty::cattr $tab index_2] 0]]
                                assert {[::iffy::test::spec::same $i2 $cs] && [llength [::iffy::liberty::cattr $tab values]] == [llength $cs]} "$what index_2 $i2 and its rows"
                            }
                            incr n
                        }
                    }
                }
            }
        }
        assert {$n >= 9} "$corner: the flop's constraint tables are there ($n)"
    }
}

case spec_pin_capacitance {
    # delay matching's searches, in characterization (lib/char.tcl) and on
    # the bench (lib/bench.tcl): where each reads the slew, when its lumped
    # capacitor counts as found, and its bounds
    set gap [expr {[::iffy::spec::get cap_slew_gap_ps] / 1000.0}]
    foreach v {::iffy::char::cap_slew_gap ::iffy::bench::cap_slew_close} {
        assert {abs([set $v] - $gap) < 1e-12} "$v [expr {[set $v] * 1000}] ps is the spec's [::iffy::spec::get cap_slew_gap_ps] ps"
    }
    foreach v {::iffy::char::cap_match_res ::iffy::bench::cap_close} {
        assert {abs([set $v] - [::iffy::spec::get cap_match_pct] / 100.0) < 1e-12} "$v [expr {[set $v] * 100}]% is the spec's [::iffy::spec::get cap_match_pct]%"
    }
    assert {$::iffy::char::cap_runs == [::iffy::spec::get cap_search_runs]} "characterization's slew search bound $::iffy::char::cap_runs is the spec's [::iffy::spec::get cap_search_runs]"
    assert {$::iffy::char::cap_match_runs == [::iffy::spec::get cap_match_runs]} "characterization's lumped search bound $::iffy::char::cap_match_runs is the spec's [::iffy::spec::get cap_match_runs]"
    assert {[list $::iffy::bench::cap_slew_runs $::iffy::bench::cap_match_runs] eq [::iffy::spec::get bench_cap_runs]} \
        "the bench's searches run $::iffy::bench::cap_slew_runs and $::iffy::bench::cap_match_runs times: the spec's [::iffy::spec::get bench_cap_runs]"
}

case spec_tie {
    # the tie test's limit and conditions (lib/tie.tcl)
    assert {abs($::iffy::tie::level - [::iffy::spec::get tie_level_pct] / 100.0) < 1e-12} "tie level: $::iffy::tie::level is [::iffy::spec::get tie_level_pct]% of VDD"
    assert {abs($::iffy::tie::load - [::iffy::spec::get tie_load_ua] * 1e-6) < 1e-15} "tie load: $::iffy::tie::load A is [::iffy::spec::get tie_load_ua] uA"
    assert {[::iffy::test::spec::same $::iffy::tie::ramps [::iffy::spec::get tie_ramps_ns]]} "tie ramps: $::iffy::tie::ramps ns"
    assert {abs($::iffy::tie::settle - [::iffy::spec::get tie_settle_ns]) < 1e-12} "tie settle: $::iffy::tie::settle ns"
}

case spec_bench_tolerances {
    # the bench's verdicts (lib/bench.tcl): delays at the mission's re-simulation
    # figure, every other kind at its spec row; every kind pinned, none unlisted
    set T $::iffy::bench::tolerance
    # each row: {percent % floor unit}, the floor in the bench's own unit
    set scale {ps 0.001 fJ 0.001 fW 1e-6 pF 1}
    set want [list delay [list [::iffy::spec::get resim_pct] % [::iffy::spec::get resim_floor_ps] ps]]
    foreach kind {transition energy capacitance leakage} { lappend want $kind [::iffy::spec::get bench_$kind] }
    set units {delay ns transition ns energy pJ capacitance pF leakage nW}
    foreach {kind row} $want {
        lassign $row pct - floor unit
        set t [dict get $T $kind]
        assert {abs([dict get $t rel] - $pct / 100.0) < 1e-12} "bench $kind: [dict get $t rel] is $pct%"
        set f [expr {$floor * [dict get $scale $unit]}]
        assert {abs([dict get $t abs] - $f) < 1e-12 && [dict get $t unit] eq [dict get $units $kind]} \
            "bench $kind floor: [dict get $t abs] [dict get $t unit] is $floor $unit"
    }
    foreach kind {sense function type} { assert {[dict get $T $kind exact] == 1} "bench $kind is exact" }
    set kinds [concat [dict keys $want] sense function type]
    assert {[lsort [dict keys $T]] eq [lsort $kinds]} "no bench kind without a spec row: [dict keys $T]"
}

case spec_leak_gmin {
    # the gmin every leakage run takes, the step down that must not move a
    # figure, and how far it may move (lib/template.tcl)
    lassign [::iffy::spec::get leak_gmin] g - step pct -
    assert {$::iffy::tpl::leak_gmin == $g} "leakage gmin $::iffy::tpl::leak_gmin S is the spec's $g S"
    assert {$::iffy::tpl::leak_gmin_step == $step} "the gmin step $::iffy::tpl::leak_gmin_step is the spec's $step"
    assert {abs($::iffy::tpl::leak_gmin_moved - $pct / 100.0) < 1e-12} "a figure may move [expr {$::iffy::tpl::leak_gmin_moved * 100}]%: the spec's $pct%"
    assert {[::iffy::tpl::leak_gmins] eq [list $g [expr {$g / double($step)}]]} "the runs' gmins: [::iffy::tpl::leak_gmins]"
}

case spec_leak_settled {
    # a held state's leakage counts once it has settled (both tools' figure)
    foreach v {::iffy::char::seq::leak_settled ::iffy::bench::seq::leak_settled} {
        assert {abs([set $v] - [::iffy::spec::get leak_settled_pct] / 100.0) < 1e-12} "$v [expr {[set $v] * 100}]% is the spec's [::iffy::spec::get leak_settled_pct]%"
    }
}

case spec_flops_report_regen {
    # reports/flops.md against its regeneration (lib/flops_report.tcl)
    set row [::iffy::spec::get flops_report_regen]
    lassign $row pct
    assert {abs($::iffy::report::flops::regen_rel - $pct / 100.0) < 1e-12} "the report's 2%: [expr {$::iffy::report::flops::regen_rel * 100}]%"
    # the floors, in the report's units
    set want {}
    foreach {v u} [lrange $row 2 end] {
        switch -- $u { pW { dict set want nW [expr {$v / 1000.0}] } default { dict set want $u $v } }
    }
    dict set want um^2 0
    set F $::iffy::report::flops::regen_floor
    assert {[lsort [dict keys $F]] eq [lsort [dict keys $want]]} "a floor for every unit and no other: [dict keys $F]"
    dict for {u v} $want { assert {abs([dict get $F $u] - $v) < 1e-12} "the report's floor in $u: [dict get $F $u], the spec's $v" }
}

case spec_bench_drive_check {
    # the flop bench's drive check (lib/bench_seq.tcl): its gates' strength
    # against the bench's last stage, both ways
    assert {$::iffy::bench::seq::drive_factor == [::iffy::spec::get bench_drive_factor]} \
        "drive check gates $::iffy::bench::seq::drive_factor x inv_2 either way: the spec's [::iffy::spec::get bench_drive_factor]"
    foreach {g f} [list strong [::iffy::spec::get bench_drive_factor] weak [expr {1.0 / [::iffy::spec::get bench_drive_factor]}]] {
        assert {abs([::iffy::bench::seq::drive_strength $g] - $f) < 1e-12} "the $g gate is $f x inv_2"
    }
}

case spec_liberty_headers {
    foreach corner $::iffy::tpl::ci_corners {
        set f [::iffy::views::liberty $corner]
        set L [::iffy::liberty::read $f]
        set vdd [::iffy::spec::get vdd_${corner}_v]; set temp [::iffy::spec::get temp_${corner}_c]
        set tag [string range [::iffy::char::libname $corner $temp] [string length $::iffy::tpl::prefix] end]
        assert {[lindex $L 1 0] eq "$::iffy::tpl::prefix$tag"} "$corner library name"
        assert {abs([::iffy::liberty::attr $L nom_voltage] - $vdd) < 1e-9} "$corner nom_voltage"
        assert {abs([::iffy::liberty::attr $L nom_temperature] - $temp) < 1e-9} "$corner nom_temperature"
        assert {abs([::iffy::liberty::attr $L nom_process] - [::iffy::spec::get nom_process]) < 1e-9} "$corner nom_process"
        assert {[::iffy::liberty::attr $L default_operating_conditions] eq $tag} "$corner default operating conditions"
        set oc [::iffy::liberty::child $L operating_conditions $tag]
        assert {abs([::iffy::liberty::attr $oc voltage] - $vdd) < 1e-9 && abs([::iffy::liberty::attr $oc temperature] - $temp) < 1e-9 \
                && abs([::iffy::liberty::attr $oc process] - [::iffy::spec::get nom_process]) < 1e-9} "$corner operating conditions"
        set vm {}
        foreach it [lindex $L 2] { if {[lrange $it 0 1] eq {cattr voltage_map}} { dict set vm {*}[lindex $it 2] } }
        assert {[lsort [dict keys $vm]] eq {VGND VNB VPB VPWR}} "$corner voltage_map names: $vm"
        foreach {n v} [list VPWR $vdd VPB $vdd VGND 0 VNB 0] {
            assert {abs([dict get $vm $n] - $v) < 1e-9} "$corner voltage_map $n = $v"
        }
        # the grid's ends bound every table
        set slew_end [lindex $::iffy::char::slews end]; set load_end [lindex $::iffy::char::loads end]
        assert {abs([::iffy::liberty::attr $L default_max_transition] - $slew_end) < 1e-9} "$corner default_max_transition is the last slew"
        foreach cell [::iffy::liberty::children $L cell] {
            foreach pin [::iffy::liberty::children $cell pin] {
                assert {abs([::iffy::liberty::attr $pin max_transition] - $slew_end) < 1e-9} "$corner [lindex $cell 1 0]/[lindex $pin 1 0] max_transition"
                if {[::iffy::liberty::attr $pin direction] eq "output"} {
                    assert {abs([::iffy::liberty::attr $pin max_capacitance] - $load_end) < 1e-9} "$corner [lindex $cell 1 0]/[lindex $pin 1 0] max_capacitance"
                }
            }
        }
        foreach t {lu_table_template power_lut_template} {
            foreach g [::iffy::liberty::children $L $t] {
                # a slew index ends at the last slew, a load index at the last load
                foreach k {1 2} {
                    set idx [::iffy::liberty::cattr $g index_$k {}]
                    if {$idx eq {}} continue
                    set end [expr {[::iffy::liberty::attr $g variable_$k] eq "total_output_net_capacitance" ? $load_end : $slew_end}]
                    set i [::iffy::liberty::nums [lindex $idx 0]]
                    assert {abs([lindex $i end] - $end) < 1e-9} "$corner $t [lindex $g 1 0] index_$k ends at the grid's end ($i)"
                }
            }
        }
    }
}

case spec_platform_supplies {
    set mk [::iffy::kit::read_file [file join [::iffy::kit::root] platform config.mk]]
    # the flow times the block at the first CI corner
    set c [lindex $::iffy::tpl::ci_corners 0]
    assert {[regexp {(?n)^export PWR_NETS_VOLTAGES \??= VPWR (\S+)$} $mk -> v] && abs($v - [::iffy::spec::get vdd_${c}_v]) < 1e-9} "platform VPWR is the $c supply"
    assert {[regexp {(?n)^export GND_NETS_VOLTAGES \??= VGND (\S+)$} $mk -> g] && $g == 0} "platform VGND is 0"
}

case spec_structure_sdc {
    # the ring states no clock (nor any other timing: nothing for the flow to
    # repair); every structure kind the command line builds has its SDC here
    set sdc [::iffy::route::sdc ro]
    assert {[::iffy::spec::get ring_sdc] eq "no clock"} "the spec's ring SDC"
    set cmds [lsearch -all -inline -not -regexp [split [string trim $sdc] \n] {^\s*(#|$)}]
    assert {$cmds eq {}} "the ring's SDC states nothing but comments: $cmds"
    assert {![regexp {create_clock|create_generated_clock|set_timing_derate} $sdc]} "no clock, no derate"
    # the chain: no clock, its input edge and its output load as the spec's
    set sdc [::iffy::route::sdc chain]
    assert {[::iffy::spec::get chain_sdc] eq "no clock"} "the spec's chain SDC"
    assert {![regexp {create_clock|create_generated_clock|set_timing_derate} $sdc]} "the chain's SDC: no clock, no derate"
    set cmds [lsearch -all -inline -not -regexp [split [string trim $sdc] \n] {^\s*(#|$)}]
    assert {[llength $cmds] == 2} "the chain's SDC states two things: $cmds"
    assert {[regexp {^set_input_transition (\S+) \[get_ports \{clk reset_b\}\]$} [lindex $cmds 0] -> t]} "input edge: [lindex $cmds 0]"
    assert {$t == [::iffy::spec::get chain_input_transition_ns]} "input transition $t ns"
    assert {[regexp {^set_load (\S+) \[get_ports out\]$} [lindex $cmds 1] -> c]} "output load: [lindex $cmds 1]"
    assert {$c == [::iffy::spec::get chain_output_load_pf]} "output load $c pF"
    # the prediction and the simulation use what the SDC states
    assert {abs([::iffy::chain::edge] - $t * 1e-9) < 1e-15 && abs([::iffy::chain::load] - $c * 1e-12) < 1e-18} "the chain's figure at the SDC's edge and load"
    # the time unit and capacitance unit the SDC is read in are the Liberty's
    foreach corner $::iffy::tpl::ci_corners {
        set lib [::iffy::liberty::read [::iffy::route::liberty $corner]]
        assert {[::iffy::struct::lib_units $lib] eq {time 1e-9 cap 1e-12}} "$corner Liberty in ns and pF"
    }
    foreach kind [dict keys $::iffy::route::kinds] {
        assert {![catch {::iffy::route::sdc $kind}]} "structure kind $kind has its SDC"
    }
    assert {[catch {::iffy::route::sdc nokind}]} "a structure kind without an SDC is an error, not an empty file"
}

case spec_no_derates {
    # no timing derate anywhere the flow or the checks read one, unless the
    # spec has a row for it
    set spec_derates [::iffy::spec::get derates]
    set found {}
    foreach f [concat [glob -directory [file join [::iffy::kit::root] platform] *] \
                      [glob -directory [file join [::iffy::kit::root] lib] *.tcl]] {
        foreach line [split [::iffy::kit::read_file $f] \n] {
            if {[regexp {^\s*#} $line]} continue
            if {[regexp {set_timing_derate|TIMING_DERATE} $line]} { lappend found "[file tail $f]: [string trim $line]" }
        }
    }
    assert {[llength $found] == [llength $spec_derates]} "derates without a spec row: $found"
}

case spec_ci_budget {
    set ci [::iffy::kit::read_file [file join [::iffy::kit::root] .ci run]]
    assert {[regexp {(?n)^budget_minutes=(\d+)} $ci -> m] && $m == [::iffy::spec::get ci_minutes]} ".ci/run's budget is the mission's 60 minutes"
}

case unmet_tells_the_truth {
    # UNMET.md's cell rows against the catalog and the mission's lists: the
    # count present, each missing cell named, none present named missing
    set text [::iffy::test::spec::mission]
    set unmet [::iffy::kit::read_file [file join [::iffy::kit::root] UNMET.md]]
    assert {[regexp {Cells: ([^\n]*)} $text -> first]} "the mission lists the first release's cells"
    set first [regexp -all -inline {[a-z0-9]+_[0-9]+} $first]
    assert {[regexp {The full core adds these cells: ([^\n]*)} $text -> core]} "the mission lists the full core"
    set core [regexp -all -inline {[a-z0-9]+_[0-9]+} $core]
    assert {[llength $first] == 5 && [llength $core] == 17} "5 first-release cells, 17 more in the core: $first / $core"
    set have [::iffy::catalog::names]
    foreach {row list} [list "first-release cells" $first "full core cells" $core] {
        set present [lmap c $list {expr {$c in $have ? $c : [continue]}}]
        set missing [lmap c $list {expr {$c in $have ? [continue] : $c}}]
        set line [lsearch -inline [split $unmet \n] "| $row |*"]
        if {![llength $missing]} {
            assert {$line eq ""} "every one of the $row is in; UNMET.md must drop its row: $line"
            continue
        }
        assert {$line ne ""} "UNMET.md has a row for the $row ([llength $missing] missing)"
        set measured [string trim [lindex [split $line |] 3]]
        assert {[string match "[llength $present] of [llength $list]; missing *" $measured]} "$row: '[llength $present] of [llength $list]' in: $measured"
        regexp {missing (.*)$} $measured -> named
        assert {[lsort [regexp -all -inline {[a-z0-9]+_[0-9]+} $named]] eq [lsort $missing]} "$row: the missing named are $missing: $named"
    }
    # the structures wait on their cells
    foreach {row needs} {"NAND-enabled ring oscillator" nand2_1 "64-stage dfrtp shift chain*" dfrtp_1 "addressable dfbbp array*" dfbbp_1} {
        set line [lsearch -inline [split $unmet \n] "| $row |*"]
        if {$needs ni $have} { assert {$line ne ""} "UNMET.md lists the $row (no $needs yet)" }
    }
    # the planted faults and phase-2 items not built yet: a row each, named
    # as the mission names it, for as long as what it needs is missing (a
    # structure is built once `struct` takes its kind)
    regexp {struct kinds: ([^"]*)"} [info body ::iffy::cli::cmd_struct] -> kinds
    set kinds [lmap k [split $kinds ,] {string trim $k}]
    set seq [::iffy::catalog::of_kind seq]
    foreach {quote row built} [list \
            "The tap cell is removed from the array" "planted fault: the tap cell removed from the array" [expr {"array" in $kinds}] \
            "The master-latch feedback node is cut in dfbbp_1" "planted fault: dfbbp_1's master-latch feedback node cut" [expr {"dfbbp_1" in $have}]] {
        assert {[string first $quote $text] >= 0} "the mission plants: $quote"
        set line [lsearch -inline [split $unmet \n] "| $row |*"]
        if {!$built} { assert {$line ne ""} "UNMET.md lists '$row' while it is not built" }
    }
    assert {[regexp {Phase 2: ([^.]*)\.} $text -> p2]} "the mission lists phase 2"
    set items [lmap x [split [string map {", and " ", "} $p2] ,] {regsub -all {^a |\s+for the shuttle$} [string trim $x] ""}]
    assert {[llength $items] == 4} "four phase-2 items: $items"
    set rows [lmap l [split $unmet \n] {expr {[regexp {^\| phase 2: ([^|]*?) \|} $l -> r] ? $r : [continue]}}]
    foreach item $items {
        switch -- $item {
            "scan variants"      { set built [llength [lsearch -all -glob $seq sdf*]] }
            "drive-4 flops"      { set built [llength [lsearch -all -glob $seq *_4]] }
            "hvt leakage arrays" { set built [llength [lsearch -all -glob $kinds *hvt*]] }
            "tap-spacing sweep structure" { set built [llength [lsearch -all -glob $kinds *sweep*]] }
            default { error "phase 2 names '$item', which this test does not know how to find built" }
        }
        if {!$built} { assert {$item in $rows} "UNMET.md lists phase 2's $item while it is not built" }
    }
    foreach r $rows { assert {$r in $items} "UNMET.md's phase-2 row '$r' is one of the mission's: $items" }
    # corners: the template's against the kit's model sections
    set secs [regexp -all -inline -line {^\.lib (\S+)$} [::iffy::kit::read_file [::iffy::kit::path $::iffy::tpl::model_file]]]
    # (mc and the *_mm sections are Monte Carlo statistics, not corners)
    set secs [lmap {- s} $secs {expr {[string match *_mm $s] || $s eq "mc" ? [continue] : $s}}]
    set beyond [lmap s $secs {expr {$s in [dict keys $::iffy::tpl::corners] ? [continue] : $s}}]
    if {[llength $beyond]} {
        set line [lsearch -inline [split $unmet \n] "| corners |*"]
        assert {$line ne ""} "UNMET.md lists the corners not characterized: $beyond"
        foreach s $beyond { assert {[string match "*$s*" [lindex [split $line |] 3]]} "corner $s named in: $line" }
    }
}
