# The flip-flop report's judged worst values (lib/flops_report.tcl) on
# figures given directly, no simulation: the register overhead's worse
# edge, D's capacitance spread (largest over smallest, the worse edge) and
# each target's worst over the CI corners and its rows. The inputs are
# unequal and the worst one is put in every place in turn (each edge, each
# run, each corner and row), so a min taken for a max, an edge paired with
# the other's, or an item left out gives a problem. Each check returns its
# problems, {} when the report's code judges as the report states it.
# Sourced by tests/75_seq_bench.tcl, and run on copies of lib/ with a
# planted fault, which must give problems.
namespace eval ::iffy::test::worst {
    # the spread's runs of D: per edge, the runs at CLK low and the one
    # with CLK high (hi), as ::iffy::report::flops::figures reads them
    variable spread_items {rise g04 rise g15 rise g30 rise hi fall g15f fall hi}
    # each target's rows and the kit cell its figures are divided by
    # ({} where the figure is judged itself)
    variable target_rows {
        clk_q    {{{CLK->Q rise} {CLK->Q fall}} hd}
        d_cap    {{{D capacitance}} hd}
        d_spread {{{D capacitance spread}} {}}
        hold     {{{hold D rise} {hold D fall}} {}}
        overhead {{overhead} hs}
        clear    {{{RESET_B->Q}} hd}
    }
}

# Bench results as ::iffy::bench::seq::results gives them, holding what
# ::iffy::report::flops::figures reads: CLK->Q delays Q_RISE and Q_FALL and
# setups SETUP_R and SETUP_F (ns) at the report's point, and D's charge per
# spread item CHARGE ({rise {g04 C g15 C g30 C hi C} fall {g15f C hi C}},
# pF); every other figure a fixed value.
proc ::iffy::test::worst::results {q_rise q_fall setup_r setup_f charge} {
    set load [dict get $::iffy::bench::cap_condition load]
    set key [::iffy::bench::seq::report_key]
    set r [dict create vdd 1.8 leak {{leakage 1.0} {leakage 3.0}} cons {} arcs {}]
    foreach {name x} [list setup_r $setup_r setup_f $setup_f hold_r -0.01 hold_f -0.02 recovery 0.05 removal 0.03] {
        dict set r cons $name [dict create point $key name $name x $x]
    }
    foreach {tag slew} {g04 0.04 g15 0.15 g30 0.3 g15f 0.15} {
        set rise [dict get $charge rise [expr {$tag eq "g15f" ? "g15" : $tag}]]
        set fall [dict get $charge fall g15f]
        set a [dict create load $load]
        foreach {fig c} [list clk_rise 0.002 clk_fall 0.002 d_rise $rise d_fall $fall] {
            dict set a $fig [dict create slew $slew cap $c energy 0.001]
        }
        dict set a d_rise_hi [dict create cap [dict get $charge rise hi]]
        dict set a d_fall_hi [dict create cap [dict get $charge fall hi]]
        dict set a q_rise [dict create delay $q_rise slew 0.05 energy 0.002]
        dict set a q_fall [dict create delay $q_fall slew 0.05 energy 0.002]
        dict set a clear [dict create delay 0.2 slew 0.05]
        dict set r arcs $tag $a
    }
    return $r
}

# The overhead, setup plus CLK->Q of the same edge, is the worse edge's:
# the rise edge the worse, then the fall edge, with the two edges' setups
# and delays such that a sum across edges, or the better edge, differs
proc ::iffy::test::worst::overhead_problems {} {
    set charge {rise {g04 0.002 g15 0.002 g30 0.002 hi 0.002} fall {g15f 0.002 hi 0.002}}
    set out {}
    foreach {q_rise q_fall setup_r setup_f} {0.250 0.300 0.080 0.010  0.300 0.250 0.010 0.080} {
        set F [::iffy::report::flops::figures [results $q_rise $q_fall $setup_r $setup_f $charge] 1.0]
        set r [expr {($setup_r + $q_rise) * 1e3}]; set f [expr {($setup_f + $q_fall) * 1e3}]
        set want [expr {max($r, $f)}]
        if {abs([dict get $F overhead] - $want) > 1e-6} {
            lappend out [format "overhead %.1f ps where the worse edge gives %.1f ps (rise %.1f, fall %.1f)" [dict get $F overhead] $want $r $f]
        }
    }
    return $out
}

# D's spread is the largest of the runs' charges over the smallest, less 1,
# the worse edge: each run in turn the largest (x1.1) and the smallest
# (x0.9) of its edge; then both edges spread, the rise edge the wider, and
# the fall edge
proc ::iffy::test::worst::spread_problems {} {
    variable spread_items
    set base 0.002
    set plants {}
    foreach {edge item} $spread_items {
        foreach f {1.1 0.9} { lappend plants [list [list $edge $item $f]] [expr {$f > 1 ? $f - 1 : 1 / $f - 1}] }
    }
    foreach {a b} {1.06 1.09  1.09 1.06} {
        lappend plants [list [list rise g30 $a] [list fall hi $b]] [expr {max($a, $b) - 1}]
    }
    set out {}
    foreach {plant want} $plants {
        set charge [dict create rise {g04 0 g15 0 g30 0 hi 0} fall {g15f 0 hi 0}]
        foreach {edge item} $spread_items { dict set charge $edge $item $base }
        foreach p $plant {
            lassign $p edge item f
            dict set charge $edge $item [expr {$base * $f}]
        }
        set F [::iffy::report::flops::figures [results 0.3 0.3 0.05 0.05 $charge] 1.0]
        if {abs([dict get $F {D capacitance spread}] - $want * 100.0) > 1e-6} {
            lappend out [format "spread %.3f%% where {%s} gives %.3f%%" [dict get $F {D capacitance spread}] $plant [expr {$want * 100.0}]]
        }
    }
    return $out
}

# Figures that meet every target with room, the kit's different at each
# corner and row (so a row divided by the other's kit figure shows): ours at
# 0.5 x hd's and hs's delays, capacitance and overhead; hold and spread
# unequal across corners and rows; 20 sites
proc ::iffy::test::worst::met_figures {} {
    set G [dict create sites {iffy 20 hd 20 hs 23} corners {}]
    set i 0
    foreach corner $::iffy::tpl::ci_corners {
        set s [expr {1.0 + 0.25 * $i}]
        foreach k {hd hs} {
            set t [expr {$s * ($k eq "hs" ? 1.1 : 1.0)}]
            dict set G corners $corner $k [dict create {CLK->Q rise} [expr {400.0 * $t}] {CLK->Q fall} [expr {460.0 * $t}] \
                {D capacitance} [expr {2.0 * $t}] {D capacitance spread} 5.0 {hold D rise} -50.0 {hold D fall} -50.0 \
                overhead [expr {500.0 * $t}] {RESET_B->Q} [expr {300.0 * $t}]]
        }
        set F {}
        foreach {row den} {{CLK->Q rise} hd {CLK->Q fall} hd {D capacitance} hd overhead hs {RESET_B->Q} hd} {
            dict set F $row [expr {0.5 * [dict get $G corners $corner $den $row]}]
        }
        dict set F {D capacitance spread} [expr {5.0 - $i}]
        dict set F {hold D rise} [expr {-10.0 - 2 * $i}]
        dict set F {hold D fall} [expr {-11.0 - 2 * $i}]
        dict set G corners $corner iffy $F
        incr i
    }
    return $G
}

# The figure of ours that makes target KEY's judged value V at CORNER's ROW
proc ::iffy::test::worst::figure_for {G key corner row v} {
    variable target_rows
    set den [lindex [dict get $target_rows $key] 1]
    return [expr {$den eq {} ? $v : $v * [dict get $G corners $corner $den $row]}]
}

# Each target's worst over corners and rows: one figure at each corner and
# row in turn made the worst of all (met, between the rest and the limit)
# is the one stated, its value and where; moved just past the limit (x1.001
# of a ratio, +0.01 points of spread, +0.1 ps of hold) that target alone
# is missed, just inside (x0.999, -0.01, -0.1) every target is met. The
# area (one figure) just past and inside its sites.
proc ::iffy::test::worst::target_problems {} {
    variable target_rows
    set limit [dict create clk_q $::iffy::report::flops::clk_q_target d_cap $::iffy::report::flops::d_cap_target \
                   d_spread $::iffy::report::flops::d_spread_target hold $::iffy::report::flops::hold_target \
                   overhead $::iffy::report::flops::overhead_target clear $::iffy::report::flops::clear_target]
    set out {}
    set T0 [::iffy::report::flops::targets [met_figures]]
    dict for {key t} $T0 { if {![dict get $t met]} { lappend out "$key missed on the met figures" } }
    dict for {key spec} $target_rows {
        lassign $spec rows den
        set L [dict get $limit $key]
        if {$den eq {}} {
            set steps [expr {$key eq "hold" ? 0.1 : 0.01}]
            set cases [list worst [expr {$L - 3.0}] 1 past [expr {$L + $steps}] 0 inside [expr {$L - $steps}] 1]
        } else {
            set cases [list worst [expr {$L * 0.9}] 1 past [expr {$L * 1.001}] 0 inside [expr {$L * 0.999}] 1]
        }
        foreach corner $::iffy::tpl::ci_corners {
            foreach row $rows {
                foreach {what v want} $cases {
                    set G [met_figures]
                    dict set G corners $corner iffy $row [figure_for $G $key $corner $row $v]
                    set T [::iffy::report::flops::targets $G]
                    dict for {k t} $T {
                        set expect [expr {$k eq $key ? $want : 1}]
                        if {[dict get $t met] != $expect} {
                            lappend out "$key, $row at $corner $what ([format %.4f $v]): $k [expr {[dict get $t met] ? "met" : "missed"}]"
                        }
                    }
                    if {$what ne "worst"} continue
                    set value [dict get $T $key value]
                    set digits [expr {$den eq {} ? 0.051 : 0.00051}]
                    if {![regexp {^worst (-?[0-9.]+)%?( ps)? \((.*)\)$} $value -> got - at]
                        || abs($got - $v) > $digits || $at ne "$row at $corner"} {
                        lappend out "$key, $row at $corner the worst ([format %.3f $v]): stated '$value'"
                    }
                }
            }
        }
    }
    foreach {sites want} [list [expr {$::iffy::report::flops::area_sites_target + 1}] 0 $::iffy::report::flops::area_sites_target 1] {
        set G [met_figures]
        dict set G sites iffy $sites
        dict for {k t} [::iffy::report::flops::targets $G] {
            if {[dict get $t met] != ($k eq "area" ? $want : 1)} { lappend out "area at $sites sites: $k [expr {[dict get $t met] ? "met" : "missed"}]" }
        }
    }
    return $out
}
