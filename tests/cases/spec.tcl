# The spec as data: every figure the checks enforce, each with its source.
# tests/15_spec.tcl holds every value the code uses against these rows, and
# each row against its source, so a limit loosened in the code (or a row
# retyped here) fails CI.
#
#   source mission  QUOTE appears word for word in the mission (its reference copy)
#                   and holds the value as written there
#   source kit      FILE (under $PDK_ROOT/<kit>) exists and holds PATTERN
#                   (or each of PATTERNS), regular expressions holding the value
#   source spec     set by the specification where mission and kit are
#                   silent; WHY says what it must achieve and why it holds
#
# Values are in the units a designer writes them (um, V, C, %, ps, pJ).
namespace eval ::iffy::spec {
    variable rows {
        lu_limit_um {value 15.0 source mission quote "every N-diff within 15.0 um of a P-tap"}
        row_height_um {value 3.33 source mission quote "The template is 3.33 um high"}
        site_um {value 0.48 source mission quote "on a 0.48 um site"}
        met1_pitch_um {value 0.37 source mission quote "a 0.37 um met1 pitch"}
        rail_layer {value met1 source mission quote "Power rails are met1"}
        pin_layer {value li1 source mission quote "pins are li1"}
        devices {value {nfet_01v8 pfet_01v8} source mission quote "Devices are nfet_01v8 and pfet_01v8"}
        gate_length_um {value 0.15 source mission quote "at L 0.15 um"}
        nfet_wmin_stdc_um {value 0.36 source mission quote "W at least 0.36 um for nfets under areaid.standardc"}
        nfet_wmin_um {value 0.42 source mission quote "0.42 um otherwise"}
        ci_corners {value {tt ss} source mission quote "CI runs tt at 27 C and ss at 125 C"}
        temp_tt_c {value 27 source mission quote "tt at 27 C"}
        temp_ss_c {value 125 source mission quote "ss at 125 C"}
        temp_ff_c {value -40 source mission quote "make corners adds ff at -40 C"}
        liberty_regen_pct {value 1 source mission quote "each committed Liberty figure lies within 1% of it (or 0.5 ps)"}
        liberty_regen_floor_ps {value 0.5 source mission quote "within 1% of it (or 0.5 ps)"}
        resim_pct {value 5 source mission quote "within 5% or 2 ps of its table, whichever is larger"}
        resim_floor_ps {value 2 source mission quote "within 5% or 2 ps of its table, whichever is larger"}
        structure_prediction_pct {value 5 source mission quote "checked against ngspice on the extracted ring within 5%"}
        structure_target_pct {value 2 source spec
            why "a target beyond the mission's 5% gate: every routed structure's figure predicted from the Liberty within 2% of ngspice on its extraction at tt and ss, so that what STA reads off the library is what the silicon structure will show; the sign-off states it met or missed, and UNMET.md keeps a structure's row while it is missed"}
        ci_minutes {value 60 source mission quote "ends within 60 minutes"}
        ring_sdc {value {no clock} source spec
            why "the mission's ring oscillator runs free: its SDC states no clock, nothing for the flow to time or repair"}
        chain_sdc {value {no clock} source spec
            why "each stage of the flip-flop chain is clocked by the Q before it: there is no clock for the flow to time or build a tree for"}
        chain_input_transition_ns {value 0.15 source spec
            why "the edge at clk and reset_b (Liberty 20-80%): the reference slew of the flop bench and reports/flops.md, inside every table's grid"}
        chain_output_load_pf {value 0.010 source spec
            why "out feeds capture logic on the chip, not a pad: a stated 10 fF, inside buf_2's table (max 0.12 pF), so the prediction reads no extrapolation"}

        vdd_tt_v {value 1.80 source kit file libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
            pattern {voltage_map\("VPWR", 1\.80+\)}}
        vdd_ss_v {value 1.60 source kit file libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib
            pattern {voltage_map\("VPWR", 1\.60+\)}}
        vdd_ff_v {value 1.95 source kit file libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib
            pattern {voltage_map\("VPWR", 1\.950*\)}}
        nom_process {value 1.0 source kit file libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
            pattern {nom_process : 1\.0+;}}
        model_sections {value {tt ss ff} source kit file libs.tech/combined/sky130.lib.spice
            patterns {{(?n)^\.lib tt$} {(?n)^\.lib ss$} {(?n)^\.lib ff$}}}
        rc_tt {value nom source kit file libs.tech/openlane/rules.openrcx.sky130A.nom.calibre
            why "typical process with the nominal interconnect"}
        rc_ss {value max source kit file libs.tech/openlane/rules.openrcx.sky130A.max.calibre
            why "slow process with the largest interconnect RC"}
        rc_ff {value min source kit file libs.tech/openlane/rules.openrcx.sky130A.min.calibre
            why "fast process with the smallest interconnect RC"}
        li1_width_um {value 0.17 source kit file libs.tech/magic/sky130A.tech
            pattern {width \*li 170 "Local interconnect width < %d \(li\.1\)"}}
        li1_spacing_um {value 0.17 source kit file libs.tech/klayout/drc/sky130A_mr.drc
            pattern {li_outside_or_touching_areaidce\.space\(0\.17, euclidian\)\.output\("li\.3"}}
        tap_rail_band_um {value 0.38 source kit file libs.tech/klayout/drc/sky130A_mr.drc
            patterns {{width\(0\.38, euclidian\)\.output\("nsdm\.2"} {width\(0\.38, euclidian\)\.output\("psdm\.2"}}
            why "the depth of the logic cells' implant the tap cell keeps at each rail: at a row's outer rail the band stands alone and must hold the implant's width (nsdm.2 / psdm.2 in the kit's deck, 0.38 um), and two taps diagonal across a shared rail then hold their inverse implants twice that apart, past the 0.38 um spacing"}
        grid_nm {value 5 source kit file libs.tech/magic/sky130A.magicrc pattern {scalegrid 1 2}
            why "Magic's internal unit: half a 10 nm lambda"}

        lvs_property_tolerance {value 5e-5 source spec
            why "one device W one 5 nm grid step off must fail LVS: the kit's netgen setup allows 1% on W and L, which lets a 0.74 um finger pass at 0.745; 5e-5 of W catches a grid step on any merged W below 100 um, with a factor of 2 to spare at 50 um"}
        liberty_regen_energy_floor_pj {value 1e-5 source spec
            why "internal energies cross zero (fall_power), where 1% means nothing; 1e-5 pJ is 1.6% of the smallest switching energy on the grid (1/2 C V^2 of 0.5 fF at 1.6 V)"}
        liberty_regen_floors_other {value {} source spec
            why "capacitance and leakage have no floor: their smallest figures (1.9 fF, 0.59 pW) are far from zero, so 1% alone applies; a tie's leakage, under the operating point's resolution, is written as 0 and must stay 0"}
        max_transition {value {last slew index} source spec
            why "default_max_transition and every pin's max_transition are the slew grid's end: no table is read past its grid"}
        max_capacitance {value {last load index} source spec
            why "every output's max_capacitance is the load grid's end"}
        block_cap_pct {value 1 source spec
            why "the netlist that signs off a routed block (and feeds its prediction and ngspice run) holds every net's total capacitance within 1% of a flat extraction of the same GDS"}
        bench_transition {value {7 % 2 ps} source spec
            why "the bench (lib/bench.tcl) against the committed transitions: worst measured 5.5% (ss), 1.27x margin, far inside a factor of 2 and the rise/fall gap; the delay's floor, where the fastest edges (16-20 ps) leave the bench's time step good to 0.55 ps"}
        bench_energy {value {4 % 0.5 fJ} source spec
            why "worst measured 3.2% where |E| > 5 fJ, and 0.34 fJ near zero, where fall_power crosses zero and only a floor can compare"}
        bench_capacitance {value {1 % 0 pF} source spec
            why "pin capacitance by delay matching, on the bench's own deck and search: worst measured 0.51% (dfrtp_1's RESET_B falling at ss), twice under the limit; the rise/fall gap is larger on every pin (1.9% and up) but dfrtp_1's RESET_B at tt (0.14%), so a swap is caught wherever one can be seen; no floor: a pin's capacitance is never near zero"}
        leak_gmin {value {1e-21 S 1000 1 %} source spec
            why "every leakage figure (characterization, both benches, reports/flops.md) is run at ngspice gmin 1e-21 S and again at a thousandth of it, and is an error unless the two agree within 1%: a figure is the circuit's only once making gmin smaller no longer moves it. ngspice's default, 1e-12 S across each pn junction, passes 1.8 pA per reverse-biased junction at 1.8 V, and there inv_2 with A low at tt reads 11.9 times its own leakage (7.07 against 0.593 pW); at 1e-15 that state still moves 1.1% to 1e-18, and at ff -40 C 1e-18 still moves 0.8% to 1e-21"}
        leak_settled_pct {value 0.5 source spec
            why "a flop's state is held until its supply current, averaged over the hold's end (characterization: the last tenth; the flip-flop bench: the last quarter), lies within 0.5% of the stretch before: its stacked nodes drift by leakage alone, and a figure still moving is no DC figure. Half the 1% that regeneration and the bench allow; dfrtp_1 settles within 0.05% in both tools, the kit's hd dfrtp_1 within 0.13% in the bench's 1 ms hold (4.3% in 30 us)"}
        flops_report_regen {value {2 % 1 ps 0.5 fJ 0.2 pW 0.02 fF 0.5 %} source spec
            why "reports/flops.md is a comparison, regenerated by CI: each committed figure within 2% of the fresh one, or within the floor of its unit where a figure is small (an offset within a ps of zero; a leakage to 0.2 pW, twice the report's last digit and 1.1% of the smallest figure, the kit's hd dfrtp_1 at tt, so that a leakage 3.6 times off, as ngspice's default gmin gave it, cannot pass)"}
        bench_leakage {value {1 % 1 fW} source spec
            why "DC states of the same netlist and models, each at the leakage gmin, agree within 0.03% (logic cells) and 0.38% (dfrtp_1's held states); the floor is 5.7 times the round-off of the tie's state (0 in the file, 0.18 fW in the bench at tt) and 0.17% of the smallest real state (inv_2 with A low at tt, 0.59 pW), so 1% binds on every other state"}
        bench_drive_factor {value 4 source spec
            why "the flip-flop bench holds setup and hold of D to the committed tables also with a real gate straight on the pin, this many times stronger and weaker than the bench's last stage (inv_2): the master's gate kicks D as the clock closes it and how far D gives depends on the driver (setup of D rising moved 4.5 ps at 0.04 ns between inv_2 through a buffer and inv_2 on the pin), and a table must hold whatever drives the pin; four inv_2 in parallel stand for a drive-4 gate, and a one-finger inverter of the kit's smallest nfet for a gate far weaker than any of the library's"}
        constraint_degrade_pct {value 10 source kit file libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
            pattern {violation_delay_degrade_pct : 10\.0+;}
            why "the one criterion for every flip-flop constraint and pulse width: clock-to-Q may push out 10% past its value at a generous offset (the kit's own)"}
        constraint_grid_min {value 3 source kit file libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
            pattern {lu_table_template \("vio_3_3_1"\)}
            why "constraint tables at least 3 x 3 over the related and the constrained pin's slew, as the kit's"}
        constraint_resolution_ps {value 1 source spec
            why "every constraint is a passing offset with a failing one simulated no more than 1 ps below it"}
        constraint_search_runs {value 25 source spec
            why "a constraint point's search ends in fewer than 25 transients: a start at one end of the widest bracket (removal at 1.5 ns slews, 3.15 ns) with the boundary at the other and not one pushout read takes 24 (steps out doubling from 1 ps, halvings back to 1 ps); dfrtp_1's points take 2 to 13; one that reaches the bound is an error, never a value"}
        cap_slew_gap_ps {value 2 source spec
            why "a pin's driver delay and load are read at the nominal slew (0.15 ns) between runs of its driving gate no more than 2 ps from it (characterization: one either side, 2 ps apart at most; the bench: its last run within 2 ps), each interpolated linearly to the slew: over 2 ps the delay and the load are straight to far under the capacitance's 1%"}
        cap_search_runs {value 12 source spec
            why "the driving-gate loads of one pin's two edges are found within 12 runs (dfrtp_1 and the logic cells take 4 to 6 a pin); a pin still open then is an error, never a value"}
        cap_match_pct {value 0.1 source spec
            why "a pin's lumped capacitor (delay matching) is taken once a secant step moves it by no more than 0.1% of itself (characterization's search and the bench's alike): ten times under the regeneration limit and the bench's tolerance (1%), and above the runs' own noise (0.05% of a pin between a 5 ps and a 1 ps step)"}
        cap_match_runs {value 8 source spec
            why "characterization's lumped search closes both edges of a pin within 8 runs (the logic cells and dfrtp_1 take 3 or 4: the first at the pin's charge to its 50% point, then secant steps); a pin still open then is an error, never a value"}
        bench_cap_runs {value {4 3} source spec
            why "the bench's capacitance searches run a fixed count, 4 runs of the driver's load for the slew (two starts, two secant steps) and 3 of the lumped capacitor (none, one step along the delay's growth, one secant step), then must have closed (cap_slew_gap_ps, cap_match_pct): every pin of the library closes with the last slew run within 0.03 ps and the last lumped step within 0.06%"}
        settle_pct {value 2 source spec
            why "an output, or Q, read where a window ends (or where it must hold) counts as settled within 2% of VDD of its level: an edge still 2% from its rail has left at most 2% of its charge and a few ps of its delay unmeasured, and one further off makes the run an error (window too short), never a figure"}
        flop_area_sites {value 21 source spec
            why "dfrtp_1 at most 0.95 x the kit's hs dfrtp_1 (23 sites): a target, kept in UNMET.md while missed"}
        flop_clk_q_ratio {value 0.85 source spec
            why "CLK->Q rise and fall at most 0.85 x sky130_fd_sc_hd__dfrtp_1 on the same bench at tt and ss: a target, reported in reports/flops.md and kept in UNMET.md while missed"}
        flop_d_cap_ratio {value 1.2 source spec
            why "D's capacitance at most 1.2 x sky130_fd_sc_hd__dfrtp_1's on the same bench at tt and ss: D is one small inverter's gates, no heavier on its net than the kit's flop: a target, reported in reports/flops.md and kept in UNMET.md while missed"}
        flop_d_cap_spread_pct {value 10 source spec
            why "D's capacitance within 10% of itself with CLK high and low and across the bench's slews at tt and ss: a pin that is a gate is one capacitance whatever the clock does, which a Liberty can hold for any driver: a target, reported in reports/flops.md and kept in UNMET.md while missed"}
        flop_hold_max_ps {value 0 source spec
            why "hold of D, both edges, at most 0 ps at the reference point at tt and ss: a flop-to-flop path with no logic between then needs no hold buffer: a target, reported in reports/flops.md and kept in UNMET.md while missed"}
        flop_overhead_ratio {value 1.0 source spec
            why "setup plus CLK->Q of the same edge (the register's overhead, the worse edge) at most sky130_fd_sc_hs__dfrtp_1's on the same bench at tt and ss: the cycle a register costs no more than the fast kit flop's: a target, reported in reports/flops.md and kept in UNMET.md while missed"}
        flop_clear_ratio {value 1.2 source spec
            why "RESET_B->Q at most 1.2 x sky130_fd_sc_hd__dfrtp_1's on the same bench at tt and ss: the clear reaches Q through one pfet and the output inverter: a target, reported in reports/flops.md and kept in UNMET.md while missed"}
        tie_level_pct {value 1 source spec
            why "how far a tie output may sit from its rail, as a share of VDD, at the end of every supply ramp and while carrying tie_load_ua: a gate it drives 1% off its rail (18 mV tt, 16 mV ss) leaks at most 10^(18/90) = 1.6 times what it leaks at the rail (about 90 mV per decade below threshold at 27 C, more at 125 C); conb_1's worst is 0.26% (ss, 1 uA)"}
        tie_load_ua {value 1 source spec
            why "the DC current each tie output carries in its level test (HI sourcing it, LO sinking it): the gates a tie drives draw none, so it stands for a leak on the tied net; 57 times the largest supply current any cell of the library draws in any state (dfrtp_1 at ss 125 C: 28 nW at 1.6 V, 17.5 nA)"}
        tie_ramps_ns {value {0.01 1 1000} source spec
            why "the supply ramps from 0 V a tie must wake up through, every node starting at 0 V: abrupt (10 ps, the most charge coupled into its gates), a fast rail (1 ns) and a slow one (1 us, where leakage decides), each with the load grid's first and last capacitance (its max_capacitance) on every output"}
        tie_settle_ns {value 10 source spec
            why "a tie's levels are read 10 ns after its supply ramp ends: conb_1's HI, charging 0.12 pF after the abrupt ramp at ss, is 0.16% of VDD from its rail by then"}
        derates {value {} source spec
            why "no timing derate today; one that appears needs its row here"}
    }
}

proc ::iffy::spec::get {name {key value}} {
    variable rows
    if {![dict exists $rows $name]} { error "no spec row $name" }
    return [dict get $rows $name $key]
}

proc ::iffy::spec::names {} { variable rows; return [dict keys $rows] }
