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
        leakage          nW  "mean of the twelve states (each held until settled)" 3
        {D capacitance}  fF  "charge to the pin's 50% over VDD/2, mean of both edges, CLK low" 3
        {CLK capacitance} fF "the same, Q holding" 3
    }
    # the spec's targets (tests/cases/spec.tcl holds them as
    # flop_clk_q_ratio and flop_area_sites): CLK->Q at most 0.85 x hd's, rise
    # and fall, tt and ss; at most 21 sites (0.95 x hs dfrtp_1's 23). And the
    # UNMET.md row each keeps while missed.
    variable clk_q_target 0.85
    variable area_sites_target 21
    variable unmet_rows {
        clk_q "dfrtp_1 clock-to-Q against sky130_fd_sc_hd__dfrtp_1"
        area  "dfrtp_1 area against sky130_fd_sc_hs__dfrtp_1"
    }
    # ratios are printed unless the denominator is this close to zero (in
    # the row's unit): a ratio to an offset within 2 ps of zero says nothing
    variable ratio_floor {ps 2.0 fJ 0 nW 0 fF 0 um^2 0}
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
        {CLK capacitance} [expr {[dict get $caps CLK] * 1e3}] \
        slews [list [dict get $g q_rise slew] [dict get $g clear slew]]]
}

# Simulate and gather: {corner {iffy F hd F hs F} ...} plus sites and seconds
proc ::iffy::report::flops::gather {} {
    variable cell; variable kit
    set dir [::iffy::kit::rundir flops_report_extract]
    set x [::iffy::bench::seq::extracted $dir {}]
    set drv [file normalize [dict get $x $::iffy::bench::driver net]]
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

# The targets from the figures: {clk_q {met 0|1 text ..} area {..}}
proc ::iffy::report::flops::targets {G} {
    variable clk_q_target; variable area_sites_target
    set lim $clk_q_target
    set worst 0.0; set where ""
    foreach corner $::iffy::tpl::ci_corners {
        foreach k {{CLK->Q rise} {CLK->Q fall}} {
            set q [expr {[dict get $G corners $corner iffy $k] / [dict get $G corners $corner hd $k]}]
            if {$q > $worst} { set worst $q; set where "$k at $corner" }
        }
    }
    set sites [dict get $G sites iffy]
    set max $area_sites_target
    return [dict create \
        clk_q [dict create met [expr {$worst <= $lim}] limit $lim value [format %.3f $worst] where $where] \
        area [dict create met [expr {$sites <= $max}] limit $max value $sites where "[dict get $G sites hs] sites in hs"]]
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
    append s "CI regenerates it and holds this file's figures to the fresh ones within 2% (or 1 ps, 0.5 fJ, 0.05 nW,\n"
    append s "0.02 fF where a figure is small).\n\n"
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
    append s "\n## Targets (the spec's flop_clk_q_ratio and flop_area_sites)\n\n| target | limit | measured | verdict |\n|---|---|---|---|\n"
    append s "| CLK->Q iffy/hd, rise and fall, tt and ss | at most [dict get $T clk_q limit] | worst [dict get $T clk_q value] ([dict get $T clk_q where]) | [expr {[dict get $T clk_q met] ? "met" : "missed"}] |\n"
    append s "| area in sites (0.95 x hs dfrtp_1's 23) | at most [dict get $T area limit] | [dict get $T area value] | [expr {[dict get $T area met] ? "met" : "missed"}] |\n"
    foreach corner $::iffy::tpl::ci_corners {
        set r {}
        foreach k {{CLK->Q rise} {CLK->Q fall}} {
            lappend r [format %.3f [expr {[dict get $G corners $corner iffy $k] / [dict get $G corners $corner hd $k]}]]
        }
        append s "\nCLK->Q iffy/hd at $corner: rise [lindex $r 0], fall [lindex $r 1] (target at most [dict get $T clk_q limit]).\n"
    }
    append s "\nSites: iffy [dict get $G sites iffy], hd [dict get $G sites hd] (0.46 um), hs [dict get $G sites hs]; target at most [dict get $T area limit].\n"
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
