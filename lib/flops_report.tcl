# reports/flops.md: the library's flip-flop beside the kit's, on the bench
# of lib/bench_seq.tcl. A comparison, not a gate: it says where dfrtp_1
# stands against sky130_fd_sc_hd__dfrtp_1 (the kit) and sky130_fd_sc_hs__
# dfrtp_1 (the flow's hs platform), and whether the spec's targets are met
# (UNMET.md keeps a row for each target missed). Each kit cell is read from
# its library's GDS in Magic with the kit's magicrc, extracted with every
# parasitic capacitance as our cells are (::iffy::asm::extract_netlist),
# and run on the same bench, with the same models and drivers, at every CI
# corner: the runs at the reference point below.
namespace eval ::iffy::report::flops {
    variable cell dfrtp_1
    # the kit cells: library, GDS and LEF (for the area), the folder the
    # paths hang under (the kit's, or the flow's)
    variable kit {
        hd {cell sky130_fd_sc_hd__dfrtp_1 root pdk gds libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds
            lef libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef site 0.46}
        hs {cell sky130_fd_sc_hs__dfrtp_1 root flow gds platforms/sky130hs/gds/sky130_fd_sc_hs.gds
            lef platforms/sky130hs/lef/sky130_fd_sc_hs_merged.lef site 0.48}
    }
    # The rows, in order: name, unit, how it is taken from the bench's
    # results at the reference point (CLK slew 0.15 ns rising, Q load
    # 0.008 pF, D and RESET_B slews 0.15 ns), printed digits.
    variable rows {
        area            um^2 "the cell's footprint (LEF SIZE; ours from the template)" 2
        {CLK->Q rise}    ps  "clock 50% to Q 50%, Q rising" 1
        {CLK->Q fall}    ps  "clock 50% to Q 50%, Q falling" 1
        {setup D rise}   ps  "smallest D-rise-to-clock offset under the constraint criterion" 1
        {setup D fall}   ps  "the same, D falling" 1
        {hold D rise}    ps  "smallest clock-to-D-rise offset under the criterion" 1
        {hold D fall}    ps  "the same, D falling" 1
        recovery         ps  "smallest RESET_B-rise-to-clock offset" 1
        removal          ps  "smallest clock-to-RESET_B-rise offset that leaves Q low" 1
        {RESET_B->Q}     ps  "RESET_B 50% falling to Q 50% falling, CLK low" 1
        {energy per CLK->Q transition} fJ "supply energy of a clock edge that moves Q, less 1/2 C V^2 of the load; mean of Q rising and falling" 2
        {CLK energy, Q holds} fJ "supply energy of a clock edge that leaves Q as it is; mean of rising and falling edges, Q low and high" 2
        leakage          nW  "mean of the twelve states (each held until settled; unmoved by a thousandth of its gmin)" 4
        {D capacitance}  fF  "charge to the pin's 50% over VDD/2, mean of both edges, CLK low (the same measure for the three cells)" 3
        {D capacitance, CLK high} fF "the same, CLK high (the master closed)" 3
        {D capacitance spread} % "largest over smallest, less 1, of D's charge per edge: CLK low at the runs' slews (0.04, 0.15, 0.3 ns rising; 0.15 falling) and CLK high at 0.15; the worse edge" 1
        {CLK capacitance} fF "the same as D's, Q holding" 3
        overhead         ps  "the register's overhead: setup plus CLK->Q of the same edge (D rising: Q rising), the worse edge" 1
    }
    # the spec's targets (tests/cases/spec.tcl holds each, named beside it):
    # CLK->Q at most 0.85 x hd's, rise and fall (flop_clk_q_ratio); at most
    # 21 sites, 0.95 x hs dfrtp_1's 23 (flop_area_sites); D's capacitance at
    # most 1.2 x hd's (flop_d_cap_ratio) and within 10% of itself across the
    # clock's state and the slews (flop_d_cap_spread_pct); hold of D, both
    # edges, at most 0 ps (flop_hold_max_ps); the overhead at most hs's
    # (flop_overhead_ratio); RESET_B->Q at most 1.2 x hd's
    # (flop_clear_ratio); each at tt and ss. And the UNMET.md row each keeps
    # while missed.
    variable clk_q_target 0.85
    variable area_sites_target 21
    variable d_cap_target 1.2
    variable d_spread_target 10
    variable hold_target 0
    variable overhead_target 1.0
    variable clear_target 1.2
    variable unmet_rows {
        clk_q    "dfrtp_1 clock-to-Q against sky130_fd_sc_hd__dfrtp_1"
        area     "dfrtp_1 area against sky130_fd_sc_hs__dfrtp_1"
        d_cap    "dfrtp_1 D capacitance against sky130_fd_sc_hd__dfrtp_1"
        d_spread "dfrtp_1 D capacitance across clock state and slew"
        hold     "dfrtp_1 hold of D"
        overhead "dfrtp_1 register overhead against sky130_fd_sc_hs__dfrtp_1"
        clear    "dfrtp_1 RESET_B->Q against sky130_fd_sc_hd__dfrtp_1"
    }
    # CI holds the committed report to a fresh one: every figure within
    # REGEN_REL of the fresh one, or within the floor of its unit where a
    # figure is small (an offset near zero; a leakage to 0.2 pW, twice the
    # report's last digit and 1.1% of the smallest, the kit's hd dfrtp_1 at
    # tt): the bench's figures move a little between machines
    variable regen_rel 0.02
    variable regen_floor {ps 1.0 fJ 0.5 nW 0.0002 fF 0.02 um^2 0 % 0.5}
    # ratios are printed unless the denominator is this close to zero (in
    # the row's unit): a ratio to an offset within 2 ps of zero says nothing
    variable ratio_floor {ps 2.0 fJ 0 nW 0 fF 0 um^2 0 % 0.5}
    # the arc runs D's spread is read from: the run per edge at CLK low
    # (the grid runs' slews), and per edge the run that also moves D with
    # CLK high
    variable spread_runs {g04 rise g15 rise g30 rise g15f fall}
    variable hi_runs {rise g15 fall g15f}
}

proc ::iffy::report::flops::path {} { return [file join [::iffy::kit::root] reports flops.md] }

proc ::iffy::report::flops::kit_path {key what} {
    variable kit
    set rel [dict get $kit $key $what]
    if {[dict get $kit $key root] eq "pdk"} { return [::iffy::kit::path $rel] }
    if {![info exists ::env(FLOW_HOME)] || $::env(FLOW_HOME) eq ""} { error "FLOW_HOME is not set: no sky130_fd_sc_hs to compare with" }
    return [file join $::env(FLOW_HOME) $rel]
}

# A kit cell from its GDS, extracted as our cells are; returns the netlist
proc ::iffy::report::flops::extract_kit {dir key} {
    variable kit
    set cell [dict get $kit $key cell]
    set gds [kit_path $key gds]
    if {![file exists $gds]} { error "no $gds" }
    set out [file join $dir $cell.spice]
    ::iffy::kit::magic $dir "gds readonly true\ngds read [list $gds]\nload $cell\n::iffy::asm::extract_netlist [list $out]"
    if {![file exists $out]} { error "extraction of $cell wrote no $out" }
    return [::iffy::lvs::canonical $out]
}

# Area (um^2) and sites of a kit cell from its LEF's SIZE
proc ::iffy::report::flops::kit_area {key} {
    variable kit
    set cell [dict get $kit $key cell]
    set in 0
    foreach line [split [::iffy::kit::read_file [kit_path $key lef]] \n] {
        if {[regexp {^\s*MACRO\s+(\S+)\s*$} $line -> m]} { set in [expr {$m eq $cell}]; continue }
        if {$in && [regexp {^\s*SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)} $line -> w h]} {
            return [list [expr {$w * $h}] [expr {round($w / [dict get $kit $key site])}]]
        }
    }
    error "no SIZE of $cell in its LEF"
}

# The report's figures of one cell at one corner from the bench's results R
# (::iffy::bench::seq::results), in the rows' units
proc ::iffy::report::flops::figures {r area} {
    set vdd [dict get $r vdd]
    set g [dict get $r arcs g15]
    set load [dict get $g load]
    set hcv2 [expr {0.5 * $load * $vdd * $vdd}]
    set ck_r [dict get $g clk_rise energy]; set ck_f [dict get $g clk_fall energy]
    # (q_rise/q_fall energies are net of the clock's own: add it back)
    set e_q [expr {([dict get $g q_rise energy] + [dict get $g q_fall energy]) / 2.0 + $ck_r}]
    set con {}
    dict for {tag c} [dict get $r cons] {
        if {[dict get $c point] eq [::iffy::bench::seq::report_key]} { dict set con [dict get $c name] [dict get $c x] }
    }
    # pin capacitances at 0.15 ns, as the bench reads them
    set caps {}
    foreach {pin rf} {CLK {clk_rise clk_fall} D {d_rise d_fall}} {
        set m {}
        foreach fig $rf {
            set xs {}
            dict for {tag a} [dict get $r arcs] {
                if {abs([dict get $a load] - [dict get $::iffy::bench::cap_condition load]) < 1e-12} {
                    lappend xs [list [dict get $a $fig slew] [dict get $a $fig cap]]
                }
            }
            lappend m [lindex [::iffy::bench::cap_at [lsort -real -index 0 $xs] [dict get $::iffy::bench::cap_condition slew] "$pin $fig"] 0]
        }
        dict set caps $pin [expr {([lindex $m 0] + [lindex $m 1]) / 2.0}]
    }
    # D's charge in both clock states and at every run's slew (the arc runs
    # at the capacitance condition's load), per edge
    set d_hi {}
    set spread 0.0
    foreach {edge lo_fig hi_fig} {rise d_rise d_rise_hi fall d_fall d_fall_hi} {
        set xs {}
        dict for {tag a} [dict get $r arcs] {
            if {abs([dict get $a load] - [dict get $::iffy::bench::cap_condition load]) > 1e-12} continue
            set s_lo [dict get $a $lo_fig slew]
            if {[dict exists $::iffy::report::flops::spread_runs $tag] && [dict get $::iffy::report::flops::spread_runs $tag] eq $edge} {
                lappend xs [dict get $a $lo_fig cap]
            }
            if {$tag eq [dict get $::iffy::report::flops::hi_runs $edge]} {
                lappend xs [dict get $a $hi_fig cap]
                lappend d_hi [dict get $a $hi_fig cap]
            }
        }
        if {[llength $xs] < 2} { error "flops report: D's $edge charge in [llength $xs] runs" }
        set spread [expr {max($spread, [::tcl::mathfunc::max {*}$xs] / [::tcl::mathfunc::min {*}$xs] - 1.0)}]
    }
    set leak 0.0
    foreach s [dict get $r leak] { set leak [expr {$leak + [dict get $s leakage]}] }
    set leak [expr {$leak / [llength [dict get $r leak]]}]
    return [dict create \
        area $area \
        {CLK->Q rise} [expr {[dict get $g q_rise delay] * 1e3}] \
        {CLK->Q fall} [expr {[dict get $g q_fall delay] * 1e3}] \
        {setup D rise} [expr {[dict get $con setup_r] * 1e3}] \
        {setup D fall} [expr {[dict get $con setup_f] * 1e3}] \
        {hold D rise} [expr {[dict get $con hold_r] * 1e3}] \
        {hold D fall} [expr {[dict get $con hold_f] * 1e3}] \
        recovery [expr {[dict get $con recovery] * 1e3}] \
        removal [expr {[dict get $con removal] * 1e3}] \
        {RESET_B->Q} [expr {[dict get $g clear delay] * 1e3}] \
        {energy per CLK->Q transition} [expr {$e_q * 1e3}] \
        {CLK energy, Q holds} [expr {($ck_r + $ck_f) / 2.0 * 1e3}] \
        leakage $leak \
        {D capacitance} [expr {[dict get $caps D] * 1e3}] \
        {D capacitance, CLK high} [expr {([lindex $d_hi 0] + [lindex $d_hi 1]) / 2.0 * 1e3}] \
        {D capacitance spread} [expr {$spread * 100.0}] \
        {CLK capacitance} [expr {[dict get $caps CLK] * 1e3}] \
        overhead [expr {max([dict get $con setup_r] + [dict get $g q_rise delay], [dict get $con setup_f] + [dict get $g q_fall delay]) * 1e3}] \
        slews [list [dict get $g q_rise slew] [dict get $g clear slew]]]
}

# Simulate and gather: {corner {iffy F hd F hs F} ...} plus sites and seconds
proc ::iffy::report::flops::gather {} {
    variable cell; variable kit
    set dir [::iffy::kit::rundir flops_report_extract]
    set drv [file normalize [dict get [::iffy::bench::seq::nets] $::iffy::bench::driver net]]
    set jobs {}
    foreach key [dict keys $kit] {
        set net [file normalize [extract_kit $dir $key]]
        foreach corner $::iffy::tpl::ci_corners {
            lappend jobs "$key $corner" [dict create net $net subckt [dict get $kit $key cell] corner $corner drv $drv what report]
        }
    }
    set t0 [clock milliseconds]
    # ours: the session's bench results (simulated now with every flop and corner if none yet)
    set ours {}
    foreach corner $::iffy::tpl::ci_corners { dict set ours $corner [::iffy::bench::seq::measured $cell $corner] }
    set res [::iffy::bench::seq::run_jobs $jobs]
    set seconds [expr {([clock milliseconds] - $t0) / 1000.0}]
    set a_iffy [expr {[::iffy::catalog::width $cell] * $::iffy::tpl::height / 1.0e6}]
    set sites [dict create iffy [expr {[::iffy::catalog::width $cell] / $::iffy::tpl::site}]]
    set areas [dict create iffy $a_iffy]
    foreach key [dict keys $kit] {
        lassign [kit_area $key] a n
        dict set areas $key $a; dict set sites $key $n
    }
    set out [dict create sites $sites seconds $seconds corners {}]
    foreach corner $::iffy::tpl::ci_corners {
        dict set out corners $corner iffy [figures [dict get $ours $corner] [dict get $areas iffy]]
        foreach key [dict keys $kit] {
            dict set out corners $corner $key [figures [dict get $res "$key $corner"] [dict get $areas $key]]
        }
    }
    return $out
}

proc ::iffy::report::flops::fmt {v digits} { return [format %.${digits}f $v] }

# The ratio a/b as printed, or "-" where b is too close to zero for UNIT
proc ::iffy::report::flops::ratio {a b unit} {
    variable ratio_floor
    if {abs($b) <= [dict get $ratio_floor $unit]} { return - }
    return [format %.3f [expr {$a / $b}]]
}

# The targets from the figures G: {KEY {label L limit X value V where W
# met 0|1} ...} in report order, each judged at every CI corner (its worst)
proc ::iffy::report::flops::targets {G} {
    variable clk_q_target; variable area_sites_target; variable d_cap_target
    variable d_spread_target; variable hold_target; variable overhead_target
    variable clear_target
    set corners $::iffy::tpl::ci_corners
    # the worst of a figure over corners and rows: {value where}
    set worst {apply {{G corners rows how} {
        set w {}; set at ""
        foreach corner $corners {
            foreach k $rows {
                set v [{*}$how [dict get $G corners $corner] $k]
                if {$w eq {} || $v > $w} { set w $v; set at "$k at $corner" }
            }
        }
        return [list $w $at]
    }}}
    set to_hd {apply {{F k} { expr {[dict get $F iffy $k] / [dict get $F hd $k]} }}}
    set to_hs {apply {{F k} { expr {[dict get $F iffy $k] / [dict get $F hs $k]} }}}
    set own {apply {{F k} { dict get $F iffy $k }}}
    set T {}
    lassign [{*}$worst $G $corners {{CLK->Q rise} {CLK->Q fall}} $to_hd] v at
    dict set T clk_q [dict create label "CLK->Q iffy/hd, rise and fall, tt and ss" limit "at most $clk_q_target" \
        value "worst [format %.3f $v] ($at)" met [expr {$v <= $clk_q_target}]]
    set sites [dict get $G sites iffy]
    dict set T area [dict create label "area in sites (0.95 x hs dfrtp_1's 23)" limit "at most $area_sites_target" \
        value $sites met [expr {$sites <= $area_sites_target}]]
    lassign [{*}$worst $G $corners {{D capacitance}} $to_hd] v at
    dict set T d_cap [dict create label "D capacitance iffy/hd, tt and ss" limit "at most $d_cap_target" \
        value "worst [format %.3f $v] ($at)" met [expr {$v <= $d_cap_target}]]
    lassign [{*}$worst $G $corners {{D capacitance spread}} $own] v at
    dict set T d_spread [dict create label "D capacitance spread over CLK high and low and the slews, tt and ss" limit "at most $d_spread_target%" \
        value "worst [format %.1f $v]% ($at)" met [expr {$v <= $d_spread_target}]]
    lassign [{*}$worst $G $corners {{hold D rise} {hold D fall}} $own] v at
    dict set T hold [dict create label "hold of D, rise and fall, tt and ss" limit "at most $hold_target ps" \
        value "worst [format %.1f $v] ps ($at)" met [expr {$v <= $hold_target}]]
    lassign [{*}$worst $G $corners {overhead} $to_hs] v at
    dict set T overhead [dict create label "overhead (setup + CLK->Q, worse edge) iffy/hs, tt and ss" limit "at most $overhead_target" \
        value "worst [format %.3f $v] ($at)" met [expr {$v <= $overhead_target}]]
    lassign [{*}$worst $G $corners {{RESET_B->Q}} $to_hd] v at
    dict set T clear [dict create label "RESET_B->Q iffy/hd, tt and ss" limit "at most $clear_target" \
        value "worst [format %.3f $v] ($at)" met [expr {$v <= $clear_target}]]
    return $T
}

proc ::iffy::report::flops::text {G} {
    variable rows; variable cell; variable kit
    set hd [dict get $kit hd cell]; set hs [dict get $kit hs cell]
    set s "# Flip-flops beside the kit\n\n"
    append s "A comparison, not a gate: [::iffy::catalog::full $cell] beside $hd (the kit's GDS) and $hs (the flow's\n"
    append s "sky130hs GDS). Each cell is extracted by Magic with every parasitic capacitance (the kit's magicrc; the kit\n"
    append s "cells read from their GDS) and run on the flip-flop bench of `lib/bench_seq.tcl`: the same deck, models\n"
    append s "(`$::iffy::tpl::model_file`), drivers (two of our inv_2 per input, extra capacitance on the last net for\n"
    append s "the wanted slew, calibrated per cell and pin, their edge given to the pin through an ideal buffer) and\n"
    append s "constraint criterion (clock-to-Q pushed out at most\n"
    append s "[expr {round($::iffy::char::seq::degrade * 100)}]% past its value at a generous offset, found to [expr {$::iffy::char::seq::resolution * 1000}] ps). Made by `tclsh iffy.tcl report flops`;\n"
    append s "CI regenerates it and holds this file's figures to the fresh ones within [regen_limits].\n\n"
    lassign $::iffy::bench::seq::report_point rsc rsp
    append s "Reference point: CLK slew $rsc ns (its rising edge, 20-80%), Q load 0.008 pF, D and RESET_B slews\n"
    append s "$rsp ns; delays and offsets 50% to 50% at the pins; constraints as Liberty states them (setup: D before\n"
    append s "the clock edge; hold and removal: after it; negative is the other side). Areas from each cell's LEF\n"
    append s "(ours: its width on the template's height).\n"
    foreach corner $::iffy::tpl::ci_corners {
        append s "\n## $corner ([::iffy::tpl::corner $corner temp] C, [format %.2f [::iffy::tpl::corner $corner vdd]] V)\n\n"
        append s "| figure | unit | iffy dfrtp_1 | hd dfrtp_1 | hs dfrtp_1 | iffy/hd | iffy/hs |\n"
        append s "|---|---|---|---|---|---|---|\n"
        foreach {name unit why digits} $rows {
            set v {}
            foreach k {iffy hd hs} { lappend v [dict get $G corners $corner $k $name] }
            lassign $v a b c
            append s "| $name | $unit | [fmt $a $digits] | [fmt $b $digits] | [fmt $c $digits] | [ratio [fmt $a $digits] [fmt $b $digits] $unit] | [ratio [fmt $a $digits] [fmt $c $digits] $unit] |\n"
        }
    }
    append s "\nWhat each row is:\n\n"
    foreach {name unit why digits} $rows { append s "- $name: $why\n" }
    set T [targets $G]
    append s "\n## Targets (the spec's flop_clk_q_ratio, flop_area_sites, flop_d_cap_ratio, flop_d_cap_spread_pct,\nflop_hold_max_ps, flop_overhead_ratio and flop_clear_ratio)\n\n| target | limit | measured | verdict |\n|---|---|---|---|\n"
    dict for {key t} $T {
        append s "| [dict get $t label] | [dict get $t limit] | [dict get $t value] | [expr {[dict get $t met] ? "met" : "missed"}] |\n"
    }
    append s "\nSites: iffy [dict get $G sites iffy], hd [dict get $G sites hd] (0.46 um), hs [dict get $G sites hs].\n"
    append s "UNMET.md keeps a row for each target missed and none for a target met.\n"
    return $s
}

# Write the report to OUT (default reports/flops.md); returns the figures
proc ::iffy::report::flops::write {{out {}}} {
    if {$out eq {}} { set out [path] }
    set G [gather]
    ::iffy::kit::write_file $out [text $G]
    return $G
}

# The comparison's limits as the report states them: "2% (or 1 ps, ...)"
proc ::iffy::report::flops::regen_limits {} {
    variable regen_rel; variable regen_floor
    set floors {}
    dict for {unit f} $regen_floor {
        if {$f == 0} continue
        switch -- $unit {
            nW      { lappend floors "[format %g [expr {$f * 1000}]] pW" }
            %       { lappend floors "$f points of a %" }
            default { lappend floors "[format %g $f] $unit" }
        }
    }
    return "[format %g [expr {$regen_rel * 100}]]% (or [join $floors {, }] where a figure is small)"
}

# The figures of report C (parsed) off those of the fresh report P by more
# than the comparison allows: each "corner row cell: committed A, fresh B"
proc ::iffy::report::flops::regen_off {C P} {
    variable regen_rel; variable regen_floor
    set out {}
    foreach corner [dict keys $P] {
        dict for {name r} [dict get $P $corner] {
            set floor [dict get $regen_floor [dict get $r unit]]
            foreach k {iffy hd hs} {
                set a [dict get $C $corner $name $k]; set b [dict get $r $k]
                if {abs($a - $b) > max($regen_rel * abs($b), $floor)} { lappend out "$corner $name $k: committed $a, fresh $b" }
            }
        }
    }
    return $out
}

# Parse a report's text: {corner {row {unit u iffy x hd x hs x r_hd r r_hs r}}}
proc ::iffy::report::flops::parse {text} {
    set out {}
    foreach {heading f} [::iffy::kit::md_rows $text] {
        if {![regexp {^(\S+) \(} $heading -> corner]} continue
        if {[llength $f] != 7 || [lindex $f 0] eq "figure"} continue
        lassign $f name unit a b c rb rc
        dict set out $corner $name [dict create unit $unit iffy $a hd $b hs $c r_hd $rb r_hs $rc]
    }
    return $out
}
