# The tie cells' own test, the mission's "stated DC or transient test" for a
# cell with no logic: on each tie's Magic extraction with parasitic caps, at
# every CI corner,
#   - supply ramps: VPWR ramps from 0 V (every node starts at 0 V) to the
#     corner's supply over each of RAMPS, each output loaded by the load
#     grid's first and last capacitance (the outputs' max_capacitance); every
#     output must sit within LEVEL of its rail SETTLE after the ramp's end;
#   - DC under load: at the operating point, each output carrying LOAD (HI
#     sourcing it to VGND, LO sinking it from VPWR) must sit within LEVEL of
#     its rail (and without it, for reference).
# The deck is this file's own (the kit's `.lib` route, `.control` runs); it
# shares with characterization only the extraction and the load grid's ends.
namespace eval ::iffy::tie {
    # LEVEL: how far from its rail a tie output may sit, as a fraction of the
    # supply (tests/cases/spec.tcl, tie_level_pct)
    variable level 0.01
    # LOAD (A) each output carries in the DC test (tie_load_ua)
    variable load 1e-6
    # RAMPS (ns): the supply's 0-to-VDD times, abrupt to slow (tie_ramps_ns);
    # SETTLE (ns): when after the ramp's end the levels are read (tie_settle_ns)
    variable ramps {0.01 1 1000}
    variable settle 10.0
    # Simulated results per corner for the session
    variable measured {}
}

# An output's rail: the supply for function 1, ground for 0
proc ::iffy::tie::rail {cell out vdd} {
    set fn [dict get [::iffy::catalog::get $cell function] $out]
    switch -- $fn {
        1 { return $vdd }
        0 { return 0.0 }
    }
    error "$cell $out: a tie output's function is 1 or 0, not '$fn'"
}

# THE verdict: is level V (volts) within LEVEL x VDD of RAIL?
proc ::iffy::tie::level_ok {v rail vdd} {
    variable level
    return [expr {abs($v - $rail) <= $level * $vdd}]
}

proc ::iffy::tie::ns {x} { return [format %.6gn $x] }

# The deck of tie CELL (its extraction NETLIST) at CORNER, written into DIR.
# Every output has a load capacitor cl_OUT and a load current source il_OUT
# that pulls it away from its rail: from the output to ground for a 1, from
# VPWR into it for a 0.
proc ::iffy::tie::deck {dir cell corner netlist} {
    variable ramps; variable settle; variable load
    set vdd [::iffy::tpl::corner $corner vdd]
    set temp [::iffy::tpl::corner $corner temp]
    set full [::iffy::catalog::full $cell]
    set outs [::iffy::catalog::get $cell outputs]
    set s "* iffy-taps tie check: $full at $corner ($vdd V, $temp C), written by lib/tie.tcl\n"
    append s ".lib [::iffy::kit::path $::iffy::tpl::model_file] [::iffy::tpl::corner $corner section]\n"
    append s ".include $netlist\n.temp $temp\n"
    append s "vdd vpwr 0 pwl(0 0 1n $vdd)\n"
    set conn {}
    foreach p [::iffy::lvs::subckt_pins $netlist $full] {
        switch -- $p {
            VPWR - VPB { lappend conn vpwr }
            VGND - VNB { lappend conn 0 }
            default {
                if {$p ni $outs} { error "$full: pin $p is no output of the tie" }
                lappend conn [string tolower $p]
            }
        }
    }
    foreach o $outs {
        set n [string tolower $o]
        if {$n ni $conn} { error "$full extraction has no pin $o" }
        append s "cl_$n $n 0 1f\n"
        if {[rail $cell $o $vdd] > 0} { append s "il_$n $n 0 0\n" } else { append s "il_$n vpwr $n 0\n" }
    }
    append s "xdut $conn $full\n"
    # the ramps start from 0 V everywhere: the supply's PWL starts at 0, every
    # transient runs with uic, and the outputs are held to 0 V at its start
    append s ".ic [join [lmap o $outs {string cat "v(" [string tolower $o] ")=0"}] { }]\n"
    append s ".control\nset noaskquit\n"
    lassign [list [lindex $::iffy::char::loads 0] [lindex $::iffy::char::loads end]] cfirst clast
    foreach ramp $ramps {
        foreach c [list $cfirst $clast] {
            set tend [expr {$ramp + $settle}]
            set tmax [expr {min($ramp / 10.0, 0.1)}]
            append s "alter @vdd\[pwl\] = \[ 0 0 [ns $ramp] $vdd \]\n"
            foreach o $outs { append s "alter cl_[string tolower $o] = [format %.6gp $c]\n" }
            append s "tran [ns $tmax] [ns $tend] 0 [ns $tmax] uic\n"
            set echo "echo \"IFFY ramp $ramp $c"
            foreach o $outs {
                set n [string tolower $o]
                append s "meas tran ${n}_end find v($n) at=[ns $tend]\n"
                append echo " $o \$&${n}_end"
            }
            append s "$echo\"\ndestroy all\n"
        }
    }
    # DC: unloaded, then each output carrying LOAD
    append s "alter @vdd\[pwl\] = \[ 0 $vdd 1 $vdd \]\n"
    foreach i [list 0 $load] {
        foreach o $outs { append s "alter il_[string tolower $o] = $i\n" }
        append s "op\n"
        set echo "echo \"IFFY dc $i"
        foreach o $outs {
            set n [string tolower $o]
            append s "let dc_$n = v($n)\n"
            append echo " $o \$&dc_$n"
        }
        append s "$echo\"\ndestroy all\n"
    }
    append s "quit\n.endc\n.end\n"
    set path [file join $dir tie_${cell}_$corner.sp]
    ::iffy::kit::write_file $path $s
    return $path
}

# Simulate every tie at CORNERS, one ngspice process per cell and corner
# side by side. NETS (optional) {cell netlist}: netlists to run in place of
# the extraction. Returns corner -> {vdd V cells {CELL {ramps {{ramp R load
# C OUT {v0 v1} ...} ...} dc {{current I OUT v ...} ...}}}}.
proc ::iffy::tie::simulate {corners {nets {}} {job tie}} {
    set cells [::iffy::catalog::of_kind tie]
    set xdir [::iffy::kit::rundir ${job}_extract]
    foreach c $cells {
        if {[dict exists $nets $c]} continue
        set full [::iffy::catalog::full $c]
        dict set nets $c [::iffy::lvs::canonical [::iffy::lvs::extract $xdir [list load $full] $full]]
    }
    set jobs {}; set runs {}
    foreach corner $corners {
        foreach c $cells {
            set dir [::iffy::kit::rundir ${job}_${c}_$corner]
            ::iffy::kit::spiceinit $dir
            set deck [deck $dir $c $corner [dict get $nets $c]]
            set log [file join $dir [file rootname [file tail $deck]].log]
            lappend jobs [list $dir $log ngspice -b $deck]
            lappend runs [list $corner $c $log]
        }
    }
    set out {}
    foreach r $runs rc [::iffy::kit::parallel $jobs] {
        lassign $r corner c log
        if {$rc != 0} { error "tie: ngspice exited $rc, see $log" }
        set vdd [::iffy::tpl::corner $corner vdd]
        set ramps {}; set dc {}
        foreach line [split [::iffy::kit::read_file $log] \n] {
            if {![string match "IFFY *" $line]} continue
            switch -- [lindex $line 1] {
                ramp {
                    set e [dict create ramp [lindex $line 2] load [lindex $line 3]]
                    foreach {o v} [lrange $line 4 end] {
                        dict set e $o [::iffy::char::number $v "$c $o after a [lindex $line 2] ns ramp"]
                    }
                    lappend ramps $e
                }
                dc {
                    set e [dict create current [lindex $line 2]]
                    foreach {o v} [lrange $line 3 end] { dict set e $o [::iffy::char::number $v "$c $o at DC"] }
                    lappend dc $e
                }
            }
        }
        if {[llength $ramps] != 2 * [llength $::iffy::tie::ramps] || [llength $dc] != 2} {
            error "tie: $c at $corner gave [llength $ramps] ramps and [llength $dc] DC points, see $log"
        }
        dict set out $corner vdd $vdd
        dict set out $corner cells $c [dict create ramps $ramps dc $dc]
    }
    return $out
}

# The CI corners' results, simulated once per session
proc ::iffy::tie::measured {corner} {
    variable measured
    if {![dict exists $measured $corner]} {
        dict for {k v} [simulate [lsort -unique [concat $::iffy::tpl::ci_corners $corner]]] { dict set measured $k $v }
    }
    return [dict get $measured $corner]
}

# The verdict rows of one corner's results R: {cell C test ramp|dc what ..
# out O v V rail R ok 0|1}, one per output per ramp end and per DC point
# (the unloaded one reported, the loaded one judged).
proc ::iffy::tie::rows {r} {
    set vdd [dict get $r vdd]
    set out {}
    dict for {c d} [dict get $r cells] {
        foreach e [dict get $d ramps] {
            set what [format "%g ns ramp, %g pF" [dict get $e ramp] [dict get $e load]]
            foreach o [::iffy::catalog::get $c outputs] {
                set v [dict get $e $o]
                set rl [rail $c $o $vdd]
                lappend out [dict create cell $c test ramp what $what out $o v $v rail $rl ok [level_ok $v $rl $vdd]]
            }
        }
        foreach e [dict get $d dc] {
            set i [dict get $e current]
            foreach o [::iffy::catalog::get $c outputs] {
                set rl [rail $c $o $vdd]
                set v [dict get $e $o]
                # the unloaded point is reported, the loaded one judged
                set ok [expr {$i == 0 ? 1 : [level_ok $v $rl $vdd]}]
                lappend out [dict create cell $c test dc what [format "%g uA" [expr {$i * 1e6}]] out $o v $v rail $rl ok $ok]
            }
        }
    }
    return $out
}

proc ::iffy::tie::format_row {corner vdd r} {
    dict with r {
        set off [expr {$v - $rail}]
        return [format "%s %-4s %-6s %-5s %-20s %-2s %.6f V, %+.3f mV from its rail (%.3f%% of VDD, limit %.1f%%)" \
                    [expr {$ok ? "ok  " : "FAIL"}] $corner $cell $test $what $out $v [expr {$off * 1e3}] \
                    [expr {100.0 * abs($off) / $vdd}] [expr {100.0 * $::iffy::tie::level}]]
    }
}
