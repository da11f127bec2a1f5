# Every figure the README states in a unit of time, capacitance, power,
# energy or current (ns ps fF pF nW pW fW fJ pJ pA), outside its table of
# gates (whose limits tests/15_spec.tcl pins to the spec), with where it
# comes from. tests/17_readme.tcl finds each fragment in the README, word
# for word, and reads its figures against their source:
#
#   library SCRIPT  the library as it is now: SCRIPT reads the figures from
#                   what the command that measures them wrote (the committed
#                   Liberty, remade by `tclsh iffy.tcl views` and held to it
#                   by CI; reports/flops.md, remade by `tclsh iffy.tcl report
#                   flops` and held to it likewise)
#   setting SCRIPT  a setting or limit: SCRIPT reads it from the code or
#                   the spec that holds it
#   history ON      measured on something else (an earlier drawing, a study
#                   of a method): the sentence says so, holding ON
#
# SCRIPT returns the fragment's figures in order, in the units written; a
# figure holds when it is the source's value rounded as written. A figure
# of the README in none of these fragments fails the check.
namespace eval ::iffy::readme {
    variable figures {
        {"the library's reference slew, 0.15 ns 20-80%" setting {nom slew}}
        {"every output carries the nominal load (0.008 pF)" setting {nom load}}
        {"two runs no more than 2 ps either side of the slew" setting {ps $::iffy::char::cap_slew_gap}}
        {"at 0.15 ns on inv_2 it comes within 0.6%" history "on inv_2"}
        {"within 1% (or 0.5 ps for times, 1e-5 pJ for energies" setting {
            list [::iffy::spec::get liberty_regen_floor_ps] [::iffy::spec::get liberty_regen_energy_floor_pj]}}
        {"over 10 ps, 1 ns and 1 us with the load grid's first and last capacitance on both outputs, and 10 ns after" setting {
            lassign [::iffy::spec::get tie_ramps_ns] a b
            list [ps $a] $b [::iffy::spec::get tie_settle_ns]}}
        {"setup of D rising at 0.15 ns read 24 ps on the logic cells' stretched edge, 11 ps on a linear ramp, 21.7 ps on a gate's edge of that slew, 21.9 ps on the bench" history "the earlier dfrtp_1"}
        {"the cell as drawn reads 60.7 ps at (0.15, 0.15) in the tt Liberty" library {
            ps [::iffy::liberty::constraint [lib tt] iffy__dfrtp_1 D CLK setup_rising rise_constraint 0.15 0.15]}}
        {"after the clear alone setup of D rising read 2.6 ps less" history "the earlier dfrtp_1"}
        {"0.42 against 0.32 ns at tt" history "the earlier dfrtp_1"}
        {"0.203 ns against 0.202 ns at the nominal point at tt" library {
            lmap w {!CLK CLK} { ::iffy::liberty::delay [lib tt] iffy__dfrtp_1 Q RESET_B clear cell_fall [nom slew] [nom load] $w }}}
        {"0.01, 0.04, 0.15, 0.55 and 1.5 ns" setting {lindex $::iffy::char::seq::con_slews end}}
        {"the kit's 3 x 3 read 9-15 ps off" history "the earlier dfrtp_1"}
        {"pin capacitances by delay matching at 0.15 ns as every cell's" setting {nom slew}}
        {"after 5 ns the supply drew up to 25 times its DC current" history "the earlier dfrtp_1"}
        {"The tables' runs take 5 ps as their maximum step" setting {ps $::iffy::char::seq::table_tmax}}
        {"against the same runs at 1 ps every delay, transition and internal energy lay within the regeneration limit (10 ps left 30 past it" history "the earlier dfrtp_1"}
        {"each window lasts the input edge's span, 0.5 ns and 60 ns/pF of load" setting {
            list $::iffy::char::window_floor $::iffy::char::window_per_pf}}
        {"no more than the 1 ps resolution below it" setting {ps $::iffy::char::seq::resolution}}
        {"`chgtol 1e-17`, 50 ps maximum step" setting {ps $::iffy::char::seq::tmax}}
        {"at 1e-16 a slow point of hold moved 4 ps, at 1e-17 by 0.1 ps" history "the earlier dfrtp_1"}
        {"the edge at clk and reset_b (0.15 ns) and the load on out (0.010 pF)" setting {
            list $::iffy::chain::input_transition $::iffy::chain::output_load}}
        {"one linear clk ramp of the stated transition; 15 ps step" setting {ps $::iffy::chain::tstep}}
        {"against 2 ps, +0.37% at tt" history "the earlier dfrtp_1"}
        {"at 1.8 V it passes 1.8 pA through each" setting {
            expr {1e-12 * [::iffy::tpl::corner tt vdd] * 1e12}}}
        {"inv_2's own leakage with A low (0.33 pA at tt)" library {
            expr {[leakage tt iffy__inv_2 !A] * 1e3 / [::iffy::tpl::corner tt vdd]}}}
        {"which it read as 7.07 pW" history "inv_2"}
        {"11.9 times the circuit's 0.593 pW" library {expr {[leakage tt iffy__inv_2 !A] * 1e3}}}
        {"the benches down to their 1 fW floor" setting {lindex [::iffy::spec::get bench_leakage] 2}}
        {"4 near the pin-capacitance condition (0.15 ns, 0.008 pF)" setting {
            list [dict get $::iffy::bench::cap_condition slew] [dict get $::iffy::bench::cap_condition load]}}
        {"a load in the last interval (0.064 to 0.12 pF) and at a slew past 0.55 ns, and past 0.9 ns rising" setting {
            list [lindex $::iffy::char::loads end] [lindex $::iffy::char::slews end-2] [lindex $::iffy::char::slews end-1]}}
        {"a rising input passes 0.9 ns at both" setting {lindex $::iffy::char::slews end-1}}
        {"CLK past 0.9 ns and RESET_B past 0.55 ns" setting {list [lindex $::iffy::char::slews end-1] [lindex $::iffy::char::slews end-2]}}
        {"reads delay and load at 0.15 ns through the last two" setting {dict get $::iffy::bench::cap_condition slew}}
        {"a search whose last slew run lies more than 2 ps off" setting {ps $::iffy::bench::cap_slew_close}}
        {"(1 ps maximum step on the lumped circuit" setting {ps [lindex $::iffy::bench::cap_tmax 1]}}
        {"at 5 ps dfrtp_1's CLK rise read 0.4% low" history "dfrtp_1"}
        {"delays at the mission's max(5%, 2 ps)" setting {::iffy::spec::get resim_floor_ps}}
        {"moved setup by 4.5 ps at 0.04 ns" history "the earlier dfrtp_1"}
        {"constrained slews kept at or under 0.3 ns" setting {
            set m [::tcl::mathfunc::max {*}[lmap {k p} $::iffy::bench::seq::con_points { lindex $p 1 }]]
            expr {$m <= 0.3 ? 0.3 : $m}}}
        {"which leaks 18 pW at tt" library {expr {[flops tt leakage hd] * 1e3}}}
        {"set by ramps into the state characterization measures it in, Q at 0.008 pF" setting {set ::iffy::bench::seq::con_load}}
        {"(constraints and pulse widths as delays: 5% or 2 ps)" setting {::iffy::spec::get resim_floor_ps}}
        {"+-2.1 ps of the bench's figure (fails) and x1.049/x0.951 or +-1.9 ps" setting {
            set f [::iffy::spec::get resim_floor_ps]
            list [expr {$f * 1.05}] [expr {$f * 0.95}]}}
        {"(0.15, 0.15) and Q at 0.008 pF, setup and hold of D" setting {set ::iffy::bench::seq::con_load}}
        {"D's capacitance calibrated to 0.15 ns at the pin" setting {dict get $::iffy::bench::cap_condition slew}}
        {"at CLK slew 0.15 ns, Q load 0.008 pF and constrained slews 0.15 ns" setting {
            lassign $::iffy::bench::seq::report_point c d
            list $c $::iffy::bench::seq::con_load $d}}
        {"within 2% (or 1 ps, 0.5 fJ, 0.2 pW, 0.02 fF" setting {
            set f $::iffy::report::flops::regen_floor
            list [dict get $f ps] [dict get $f fJ] [expr {[dict get $f nW] * 1e3}] [dict get $f fF]}}
        {"hd's at ngspice's default gmin, 0.063 nW at tt" history "default gmin"}
        {"the bench's slews (0.04, 0.15, 0.3 ns), hold of D (both edges) at most 0 ps" setting {
            set g30 [lsearch -inline -exact -index 0 [lmap {t l p} $::iffy::bench::seq::grid_runs { list $t $p }] g30]
            list [dict get [lindex $g30 1] D.r] [::iffy::spec::get flop_hold_max_ps]}}
    }
}
