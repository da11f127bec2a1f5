# Sign-off of a routed ring oscillator (lib/route.tcl routes it): the merged
# GDS read into Magic (fill cells flattened on read), DRC in both rule sets on
# the flattened block, extraction with coupling caps, LVS against the flow's
# netlist, the loop read back from the routed netlist, and the period:
# predicted from the Liberty tables with the extracted wire loads, against
# ngspice on the same extraction.
namespace eval ::iffy::ring {
    variable tstep 2p            ;# caps ngspice's step (TOOLS: 10p moved delays < 0.3 ps)
    variable skip_periods 3      ;# start-up periods left out of the measurement
    variable meas_periods 8      ;# periods averaged
    variable periods_iterated 10 ;# slew propagation round the loop, whole periods
    variable tolerance 0.05      ;# predicted vs simulated period
    variable cap_tolerance 0.01  ;# sign-off netlist vs flat extraction, total capacitance per net
}
source [file join [file dirname [file normalize [info script]]] netcap.tcl]

# --- the block in Magic --------------------------------------------------------
# Magic Tcl that reads GDS and loads TOP. Fill cells are flattened on read
# (they carry rails and wells only). With FLAT, the block is flattened into
# a cell of that name and loaded: DRC counts then belong to the block as
# built, not to each cell checked on its own out of context.
proc ::iffy::ring::gds_build {gds top {flat {}}} {
    set s ""
    foreach c [::iffy::catalog::of_kind fill] { append s "gds flatglob [list [::iffy::catalog::full $c]]\n" }
    append s "gds read [list [file normalize $gds]]\nload [list $top]\n"
    if {$flat ne {}} { append s "flatten [list $flat]\nload [list $flat]\n" }
    append s "select top cell\n"
    return $s
}

proc ::iffy::ring::drc {job gds top} {
    return [::iffy::drc::run $job [gds_build $gds $top ${top}_flat]]
}

# The block's sign-off netlist (SPICE, every coupling capacitance): Magic's
# hierarchical extraction for the cells, each with its own parasitics in its
# subcircuit as characterization saw them, and a top level whose capacitors
# are a flat extraction of the same GDS less the cells' own (lib/netcap.tcl:
# the hierarchical netlist alone loses the device-less via and tap cells'
# capacitance and the neighbours' effect on unrouted cell nodes). Both
# extractions run in one Magic session; Magic's own netlists stay beside it
# (hier/TOP.spice, flat/TOP_flat.spice). Returns the sign-off netlist.
proc ::iffy::ring::extract {job gds top} {
    set dir [::iffy::kit::rundir $job]
    set hier [hier_netlist $dir $top]; set flat [flat_netlist $dir $top]
    set body "[gds_build $gds $top]\n::iffy::asm::extract_netlist [list $hier]\n"
    append body "flatten [list ${top}_flat]\nload [list ${top}_flat]\nselect top cell\n"
    append body "::iffy::asm::extract_netlist [list $flat]\n"
    ::iffy::kit::magic $dir $body
    foreach f [list $hier $flat] { if {![file exists $f]} { error "extraction wrote no $f" } }
    set out [file join $dir $top.spice]
    ::iffy::netcap::annotate $hier $top $flat ${top}_flat $out
    return $out
}

proc ::iffy::ring::hier_netlist {dir top} { return [file join $dir hier $top.spice] }
proc ::iffy::ring::flat_netlist {dir top} { return [file join $dir flat ${top}_flat.spice] }

# A flat extraction of the block on its own (Magic run of its own), the
# reference a netlist's capacitance is checked against. Returns its netlist;
# the top subcircuit is TOP_flat.
proc ::iffy::ring::extract_flat {job gds top} {
    set dir [::iffy::kit::rundir $job]
    return [::iffy::lvs::extract $dir [gds_build $gds $top ${top}_flat] ${top}_flat]
}

# Total capacitance per net of NETLIST (top TOP) against the flat
# extraction FLAT: {ok 0|1 worst REL nets {{NET F F REL} ..} unmatched ..
# extra ..}. ok when every net is within cap_tolerance and every node of
# each side has its counterpart.
proc ::iffy::ring::caps_vs_flat {netlist top flat} {
    set c [::iffy::netcap::compare $netlist $top $flat ${top}_flat]
    set worst 0.0; set ok 1
    foreach r [dict get $c nets] {
        set rel [lindex $r 3]
        if {![cap_within $rel]} { set ok 0 }
        if {[string is double -strict $rel] && abs($rel) > $worst} { set worst [expr {abs($rel)}] }
    }
    if {[dict get $c unmatched] ne {} || [dict get $c extra] ne {}} { set ok 0 }
    return [dict merge $c [list ok $ok worst $worst]]
}

# The cells of NETLIST (top TOP) against each cell extracted on its own, as
# characterization extracts it: the same devices and the same capacitors,
# so a cell's own capacitance sits in its subcircuit and in its Liberty
# tables, and the top level holds only what the block adds. Returns
# {CELL {same 0|1 why ..} ..}.
proc ::iffy::ring::cells_as_characterized {job netlist top} {
    set subs [read_netlist $netlist]
    set dir [::iffy::kit::rundir $job]
    set out {}
    foreach m [lsort -unique [lmap {i d} [dict get $subs $top insts] { dict get $d master }]] {
        file mkdir [file join $dir $m]
        set alone [dict get [read_netlist [::iffy::lvs::extract [file join $dir $m] [list load $m] $m]] $m]
        set why {}
        foreach k {caps devices} {
            set a {}; set b {}
            foreach {list from} [list a $alone b [dict get $subs $m]] {
                foreach e [dict get $from $k] {
                    if {$k eq "caps"} {
                        lappend $list [list [lsort [lrange $e 0 1]] [format %.5g [lindex $e 2]]]
                    } else {
                        lappend $list [lrange $e 1 end]
                    }
                }
            }
            if {[lsort $a] ne [lsort $b]} { lappend why "$k differ" }
        }
        dict set out $m [list same [expr {$why eq {}}] why [join $why {, }]]
    }
    return $out
}

# The capacitance gate: a net's relative difference REL from the flat
# extraction is within cap_tolerance
proc ::iffy::ring::cap_within {rel} {
    variable cap_tolerance
    return [expr {[string is double -strict $rel] && abs($rel) <= $cap_tolerance}]
}

# The flow's netlist with our schematics as masters, one file for netgen.
proc ::iffy::ring::schematic {dir cdl masters} {
    set f [file join $dir schematic.spice]
    ::iffy::kit::write_file $f "[::iffy::kit::read_file $masters]\n[::iffy::kit::read_file $cdl]"
    return $f
}

proc ::iffy::ring::lvs {netlist top schematic} {
    return [::iffy::lvs::compare [file dirname $netlist] $netlist $top $schematic $top]
}

# --- the loop in the routed netlist ----------------------------------------------
# Instances of the flow's Verilog: {inst {master M pins {PIN NET ...}} ...}
proc ::iffy::ring::verilog_insts {file} {
    set text [::iffy::kit::read_file $file]
    regsub -all {//[^\n]*} $text {} text
    set out {}
    foreach {- master inst body} [regexp -all -inline {(\S+)\s+(\S+)\s*\(((?:\s*\.\w+\s*\([^()]*\)\s*,?)+)\s*\)\s*;} $text] {
        if {$master in {module input output wire}} continue
        set pins {}
        foreach {- p n} [regexp -all -inline {\.(\w+)\s*\(\s*([^()\s]*)\s*\)} $body] { lappend pins $p $n }
        dict set out $inst [list master $master pins $pins]
    }
    return $out
}

# Follow the ring through INSTS (as verilog_insts or the extraction's): from
# each CELL instance's output to the CELL instance whose input it drives.
# Returns {stages N loop {inst ...} nets {net ...} others {inst master ...}}:
# the one cycle found, and every instance that is not on it.
proc ::iffy::ring::loop {insts cell} {
    set full [::iffy::catalog::full $cell]
    set a [::iffy::catalog::get $cell inputs]; set y [::iffy::catalog::get $cell outputs]
    set by_input {}
    foreach {i d} $insts {
        if {[dict get $d master] ne $full} continue
        dict lappend by_input [dict get $d pins $a] $i
    }
    set start {}
    foreach {i d} $insts { if {[dict get $d master] eq $full} { set start $i; break } }
    if {$start eq {}} { return [list stages 0 loop {} nets {} others $insts] }
    set loop {}; set nets {}
    set i $start
    while {$i ni $loop} {
        lappend loop $i
        set net [dict get $insts $i pins $y]
        lappend nets $net
        if {![dict exists $by_input $net] || [llength [dict get $by_input $net]] != 1} {
            return [list stages 0 loop $loop nets $nets others {} broken $net]
        }
        set i [dict get $by_input $net]
    }
    if {$i ne $start} { return [list stages 0 loop $loop nets $nets others {} broken $i] }
    set others {}
    foreach {i d} $insts { if {$i ni $loop} { lappend others $i [dict get $d master] } }
    return [list stages [llength $loop] loop $loop nets $nets others $others]
}

# The routed netlist holds exactly N stages of CELL in one loop, and besides
# them only the one output buffer. Returns {ok 0|1 stages N why ...}.
proc ::iffy::ring::loop_check {vfile n cell} {
    set l [loop [verilog_insts $vfile] $cell]
    set buf [::iffy::catalog::full [::iffy::route::buffer]]
    set why {}
    if {[dict get $l stages] != $n} { lappend why "loop has [dict get $l stages] stages, not $n" }
    set extra [dict get $l others]
    if {[llength $extra] != 2 || [lindex $extra 1] ne $buf} {
        lappend why "besides the loop: [dict values $extra] (expected one $buf)"
    }
    return [list ok [expr {$why eq {}}] stages [dict get $l stages] why [join $why {; }]]
}

# --- the extracted netlist ------------------------------------------------------
# SPICE value with a scale suffix -> number (SI)
proc ::iffy::ring::si {v} {
    set v [string tolower $v]
    if {[regexp {^([-+0-9.e]+)(meg|[afpnumk])?$} $v -> x s]} {
        set m [dict get {{} 1 a 1e-18 f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 meg 1e6} $s]
        return [expr {$x * $m}]
    }
    error "not a SPICE number: $v"
}

# The subcircuits of a Magic netlist: {NAME {pins {..} insts {INST {master M
# pins {PIN NET ..}} ..} devices {..} caps {{a b farads} ..}}} (lib/netcap.tcl).
proc ::iffy::ring::read_netlist {file} {
    return [::iffy::netcap::parse $file]
}

# Wire capacitance of NET in the top cell (F): every capacitor of the top
# level with one end on it. The sign-off netlist keeps each cell's own
# parasitics in the cell, where characterization saw them (the Liberty
# delays hold the output's, the pin capacitance the input's), and puts at the
# top what the block adds: the routing, and the change the neighbours and
# wires make to the cells' own capacitance (negative where they shield it).
proc ::iffy::ring::wire_cap {caps net} {
    set c 0.0
    foreach k $caps {
        lassign $k a b v
        if {($a eq $net) != ($b eq $net)} { set c [expr {$c + $v}] }
    }
    return $c
}

# --- the period predicted from the Liberty file ---------------------------------
# Liberty units -> seconds and farads
proc ::iffy::ring::lib_units {lib} {
    set t [::iffy::liberty::attr $lib time_unit]
    set tu [dict get {1ns 1e-9 1ps 1e-12 100ps 1e-10 10ps 1e-11} $t]
    set cl [::iffy::liberty::cattr $lib capacitive_load_unit]
    set cu [expr {[lindex $cl 0] * [dict get {pf 1e-12 ff 1e-15} [string tolower [lindex $cl 1]]]}]
    return [list time $tu cap $cu]
}

# Input pin capacitance (F) of a cell's pin for an edge (rise|fall)
proc ::iffy::ring::pin_cap {lib units master pin edge} {
    set p [::iffy::liberty::child [::iffy::liberty::child $lib cell $master] pin $pin]
    if {[catch {::iffy::liberty::attr $p ${edge}_capacitance} c]} { set c [::iffy::liberty::attr $p capacitance] }
    return [expr {$c * [dict get $units cap]}]
}

# Predict the period of the extracted ring TOP (netlist NETLIST) of CELL from
# LIBFILE: each stage's load is its output net's extracted wire capacitance
# plus the Liberty input capacitance of every cell input on that net; each
# edge's delay and output transition come from the stage's tables at the
# incoming transition; an edge goes round the loop twice per period. The
# transitions are iterated round the loop a fixed number of periods.
# Returns {period S stages {{inst net load rise fall} ...} change S}.
proc ::iffy::ring::predict {libfile netlist top cell} {
    variable periods_iterated
    set lib [::iffy::liberty::read $libfile]
    set units [lib_units $lib]
    set subs [read_netlist $netlist]
    if {![dict exists $subs $top]} { error "no subcircuit $top in $netlist" }
    set insts [dict get $subs $top insts]
    set caps [dict get $subs $top caps]
    set l [loop $insts $cell]
    if {[dict get $l stages] < 3} { error "no ring of $cell in the extraction of $top" }
    set full [::iffy::catalog::full $cell]
    set a [::iffy::catalog::get $cell inputs]; set y [::iffy::catalog::get $cell outputs]
    set tabs {}
    foreach k {cell_rise cell_fall rise_transition fall_transition} {
        dict set tabs $k [::iffy::liberty::timing_table $lib $full $y $a $k]
    }
    # per stage: load (F) for each output edge
    set stages {}
    foreach inst [dict get $l loop] net [dict get $l nets] {
        set wire [wire_cap $caps $net]
        set load [dict create rise $wire fall $wire]
        foreach {j d} $insts {
            set m [dict get $d master]
            set short [string range $m [string length $::iffy::tpl::prefix] end]
            if {[catch {::iffy::catalog::get $short inputs} ins]} continue
            foreach {p pn} [dict get $d pins] {
                if {$pn ne $net || $p ni $ins} continue
                foreach e {rise fall} { dict set load $e [expr {[dict get $load $e] + [pin_cap $lib $units $m $p $e]}] }
            }
        }
        lappend stages [list inst $inst net $net wire $wire load $load]
    }
    set tu [dict get $units time]; set cu [dict get $units cap]
    # start from the table's first slew, output rising at stage 0
    set slew [expr {[lindex [dict get $tabs cell_rise index_1] 0] * $tu}]
    set edge rise
    set periods {}
    for {set p 0} {$p < $periods_iterated} {incr p} {
        set sum 0.0
        for {set lap 0} {$lap < 2} {incr lap} {
            for {set k 0} {$k < [llength $stages]} {incr k} {
                set c [dict get [lindex $stages $k] load $edge]
                set d [expr {[::iffy::liberty::lookup [dict get $tabs cell_$edge] [expr {$slew / $tu}] [expr {$c / $cu}]] * $tu}]
                set slew [expr {[::iffy::liberty::lookup [dict get $tabs ${edge}_transition] [expr {$slew / $tu}] [expr {$c / $cu}]] * $tu}]
                set sum [expr {$sum + $d}]
                if {$p == $periods_iterated - 1} {
                    set s [lindex $stages $k]
                    dict set s $edge $d
                    lset stages $k $s
                }
                set edge [expr {$edge eq "rise" ? "fall" : "rise"}]
            }
        }
        lappend periods $sum
    }
    return [list period [lindex $periods end] change [expr {abs([lindex $periods end] - [lindex $periods end-1])}] \
                stages $stages nets [dict get $l nets]]
}

# --- the period simulated ---------------------------------------------------------
# A deck for the extracted ring at CORNER: models (the corner's section of the
# one model set), the netlist with one loop net brought out as a port so the
# start can be set, supplies, and a measurement of MEAS periods at `out`
# after SKIP. TSTOP is long enough for twice the predicted periods needed.
proc ::iffy::ring::deck {dir netlist top corner kick predicted out} {
    variable tstep; variable skip_periods; variable meas_periods
    set vdd [::iffy::tpl::corner $corner vdd]
    set temp [::iffy::tpl::corner $corner temp]
    set models [::iffy::char::models $dir $corner]
    # the netlist with KICK added to the top cell's ports
    set text [::iffy::kit::read_file $netlist]
    set pins [::iffy::lvs::subckt_pins $netlist $top]
    set lines {}; set n 0
    foreach line [split $text \n] {
        if {[string match -nocase ".subckt $top *" $line]} { set line "$line $kick"; incr n }
        lappend lines $line
    }
    if {$n != 1} { error "no .subckt $top line in $netlist" }
    set text [join $lines \n]
    set net [file join $dir ring.spice]
    ::iffy::kit::write_file $net $text
    set conn {}
    foreach p $pins {
        switch -- $p {
            VPWR    { lappend conn vpwr }
            VGND    { lappend conn 0 }
            default { lappend conn [string tolower $p] }
        }
    }
    if {$out ni $conn} { error "the extracted ring has no port $out: $pins" }
    set half [expr {$vdd / 2.0}]
    set r1 [expr {$skip_periods + 1}]; set r2 [expr {$skip_periods + 1 + $meas_periods}]
    set tstop [expr {2.0 * ($r2 + 2) * $predicted}]
    set s "* $top at $corner: $vdd V, $temp C\n.include $models\n.include $net\n"
    append s ".temp $temp\n.options nomod\n"
    append s "vdd vpwr 0 $vdd\n"
    append s "xring $conn kick $top\n"
    append s ".ic v(kick)=0\n"
    append s ".tran $tstep [format %.4gn [expr {$tstop * 1e9}]]\n"
    append s ".meas tran t_first when v($out)=$half rise=$r1\n"
    append s ".meas tran t_last when v($out)=$half rise=$r2\n"
    append s ".meas tran period param='(t_last - t_first) / $meas_periods'\n"
    append s ".end\n"
    set f [file join $dir ring_$corner.sp]
    ::iffy::kit::write_file $f $s
    return $f
}

# Run ngspice decks side by side (at most [::iffy::route::cores] at a time),
# one thread each, each in its own folder. DECKS: {dir deck ...}. Returns
# their logs.
proc ::iffy::ring::ngspice_all {decks} {
    set jobs {}; set logs {}
    foreach {dir deck} $decks {
        ::iffy::kit::spiceinit $dir
        set log [file join $dir [file rootname [file tail $deck]].log]
        lappend jobs [list $dir $log ngspice -b $deck]
        lappend logs $log
    }
    foreach rc [::iffy::kit::parallel $jobs [::iffy::route::cores]] log $logs {
        if {$rc != 0} { error "ngspice exited $rc, see $log" }
    }
    return $logs
}

proc ::iffy::ring::measured_period {log} {
    set text [::iffy::kit::read_file $log]
    if {![regexp -line {^\s*period\s*=\s*(\S+)} $text -> p] || ![string is double -strict $p]} {
        error "ngspice measured no period (the ring did not run the periods asked for), see $log"
    }
    return $p
}

# Predicted and simulated period at each corner of CORNERS for the extracted
# ring (NETLIST, top TOP, of CELL). Simulations run in parallel.
# Returns {CORNER {predicted S simulated S error REL change S stages ..} ...}
proc ::iffy::ring::periods {job netlist top cell corners} {
    set out {}; set decks {}
    foreach corner $corners {
        set p [predict [::iffy::route::liberty $corner] $netlist $top $cell]
        set dir [::iffy::kit::rundir ${job}_$corner]
        set kick [lindex [dict get $p nets] 0]
        lappend decks $dir [deck $dir $netlist $top $corner $kick [dict get $p period] out]
        dict set out $corner [list predicted [dict get $p period] change [dict get $p change] stages [dict get $p stages]]
    }
    foreach corner $corners log [ngspice_all $decks] {
        set sim [measured_period $log]
        set pred [dict get $out $corner predicted]
        dict set out $corner simulated $sim
        dict set out $corner error [expr {($pred - $sim) / $sim}]
        dict set out $corner log $log
    }
    return $out
}

# --- planted faults -----------------------------------------------------------
# A copy of GDS in which every instance of MASTER in TOP is replaced by
# SUBST (a cell of the same width, e.g. the fill), through KLayout. Returns
# how many were replaced.
proc ::iffy::ring::swap_cells {gds top master subst out} {
    set script [file join [::iffy::kit::root] tests cases ring swap_cells.py]
    set log [file rootname $out].log
    set rc [::iffy::kit::run $log [::iffy::klayout::python] $script [file normalize $gds] $top $master $subst $out]
    if {$rc != 0 || ![file exists $out]} { error "swapping $master for $subst failed, see $log" }
    if {![regexp {swapped (\d+)} [::iffy::kit::read_file $log] -> n]} { error "swap_cells said nothing, see $log" }
    return $n
}

# A copy of NETLIST in which net NET of TOP has lost FRAC of its total
# capacitance (hierarchy resolved): a negative capacitor of that size from
# NET to TO added at the top. Returns the capacitance taken (F).
proc ::iffy::ring::cap_dropped {netlist top net frac to out} {
    set t [::iffy::netcap::totals [dict get [::iffy::netcap::resolve [read_netlist $netlist] $top] caps]]
    if {![dict exists $t $net]} { error "no net $net in $netlist" }
    set c [expr {$frac * [dict get $t $net]}]
    set lines {}; set cur {}; set n 0
    foreach line [split [::iffy::kit::read_file $netlist] \n] {
        set w [string tolower [lindex $line 0]]
        if {$w eq ".subckt"} { set cur [lindex $line 1] }
        if {$w eq ".ends" && $cur eq $top} {
            lappend lines [format "Cplanted %s %s %.9gf" $net $to [expr {-$c * 1e15}]]
            incr n
        }
        lappend lines $line
    }
    if {$n != 1} { error "no .subckt $top in $netlist" }
    ::iffy::kit::write_file $out [join $lines \n]
    return $c
}

# A copy of DEF with the tap instance INST moved right by SITES sites.
proc ::iffy::ring::def_move {def inst sites out} {
    set text [::iffy::kit::read_file $def]
    regexp {UNITS DISTANCE MICRONS (\d+)} $text -> dbu
    set dx [expr {$sites * $::iffy::tpl::site * $dbu / 1000}]
    set re "(-\\s+[string map {[ \\[ ] \\]} $inst]\\s+\\S+\[^;\]*?\\+\\s+(?:PLACED|FIXED)\\s+\\(\\s*)(-?\\d+)"
    if {![regexp $re $text -> head x]} { error "no placed instance $inst in $def" }
    set n [regsub $re $text "\\1[expr {$x + $dx}]" text]
    ::iffy::kit::write_file $out $text
    return $out
}

# --- sign-off of a routed ring ------------------------------------------------------
# The structure prediction gate: the Liberty-predicted period PREDICTED
# lies within tolerance of the simulated SIMULATED (both in seconds).
proc ::iffy::ring::period_ok {predicted simulated} {
    variable tolerance
    if {![string is double -strict $predicted] || ![string is double -strict $simulated] || $simulated <= 0} {
        error "period_ok: not a pair of periods: '$predicted' '$simulated'"
    }
    return [expr {abs($predicted - $simulated) <= $tolerance * $simulated}]
}

# Why caps_vs_flat said no, in one line
proc ::iffy::ring::caps_why {c} {
    set why {}
    foreach r [dict get $c nets] {
        lassign $r n h f rel
        if {![cap_within $rel]} {
            lappend why [format "%s %.4g fF vs flat %.4g fF" $n [expr {$h * 1e15}] [expr {$f * 1e15}]]
        }
    }
    if {[dict get $c unmatched] ne {}} { lappend why "flat nodes without a net: [dict get $c unmatched]" }
    if {[dict get $c extra] ne {}} { lappend why "nets without a flat node: [dict get $c extra]" }
    return [join $why {; }]
}

# Run SCRIPT in the caller, adding its wall time (s) as STEP to the dict TIMES
proc ::iffy::ring::timed {var step script} {
    upvar 1 $var times
    set t0 [clock milliseconds]
    set r [uplevel 1 $script]
    dict set times $step [expr {([clock milliseconds] - $t0) / 1000.0}]
    return $r
}

# Every check on the flow's result RUN (as ::iffy::route::flow returns) of an
# N-stage ring of CELL. Prints one line per check; returns
#   {ok 0|1 loop {..} rows {..} drc {..} klayout {..} lvs {..} periods {..} seconds {..}}
proc ::iffy::ring::signoff {run n cell} {
    variable tolerance
    set top [dict get $run top]
    set gds [dict get $run gds]
    set out [list run $run]
    set ok 1
    set times {}

    set l [timed times loop { loop_check [dict get $run v] $n $cell }]
    dict set out loop $l
    puts [format "loop:    %d stages of %s + buffer%s" [dict get $l stages] $cell \
              [expr {[dict get $l ok] ? "  ok" : "  FAIL: [dict get $l why]"}]]
    if {![dict get $l ok]} { set ok 0 }

    set rows [timed times rows { ::iffy::rowcheck::def_rows [dict get $run def] }]
    set bad [::iffy::rowcheck::rows $rows]
    set taps {}
    foreach r $rows { lappend taps [llength [lindex $r 3]] }
    dict set out rows [list rows [llength $rows] taps_per_row $taps violations $bad]
    puts [format "rows:    %d rows, taps per row %s, pitch <= %d sites, ends <= %d%s" [llength $rows] \
              [lsort -unique -integer $taps] [::iffy::tpl::max_tap_pitch_sites] [::iffy::tpl::max_tap_end_sites] \
              [expr {$bad eq {} ? "  ok" : "  FAIL: [join $bad {; }]"}]]
    if {$bad ne {}} { set ok 0 }

    set r [timed times drc { drc ${top}_drc $gds $top }]
    dict set out drc $r
    puts "magic:   [::iffy::drc::line $r][expr {[::iffy::drc::clean $r] ? {  ok} : "  FAIL: [dict get $r fast_rules] [dict get $r full_rules]"}]"
    if {![::iffy::drc::clean $r]} { set ok 0 }

    set k [timed times klayout { ::iffy::klayout::drc ${top} $gds $top }]
    dict set out klayout $k
    puts "klayout: [dict get $k total][expr {[dict get $k total] == 0 ? {  ok} : "  FAIL: [dict get $k rules]"}]"
    if {[dict get $k total] != 0} { set ok 0 }

    set v [timed times lvs {
        set net [extract ${top}_ext $gds $top]
        lvs $net $top [schematic [file dirname $net] [dict get $run cdl] [dict get $run masters]]
    }]
    dict set out netlist $net
    dict set out lvs $v
    puts "lvs:     [expr {[dict get $v match] ? {match} : {mismatch}}] ([dict get $v verdict])"
    if {![dict get $v match]} { set ok 0 }

    # the netlist's capacitance per net against the flat extraction it was
    # annotated from: every node matched, every net within cap_tolerance
    set c [timed times caps { caps_vs_flat $net $top [flat_netlist [file dirname $net] $top] }]
    dict set out caps $c
    puts [format "caps:    %d nets vs flat extraction, worst %.2f%%%s" [llength [dict get $c nets]] \
              [expr {[dict get $c worst] * 100}] [expr {[dict get $c ok] ? "  ok" : "  FAIL: [caps_why $c]"}]]
    if {![dict get $c ok]} { set ok 0 }

    set p [timed times periods { periods ${top}_sim $net $top $cell $::iffy::tpl::ci_corners }]
    dict set out periods $p
    dict for {c d} $p {
        set hit [period_ok [dict get $d predicted] [dict get $d simulated]]
        puts [format "period %s: predicted %.1f ps  simulated %.1f ps  (%+.1f%%)%s" $c \
                  [expr {[dict get $d predicted] * 1e12}] [expr {[dict get $d simulated] * 1e12}] \
                  [expr {[dict get $d error] * 100}] [expr {$hit ? "  ok" : "  MISS (limit [expr {$tolerance * 100}]%)"}]]
        if {!$hit} { set ok 0 }
    }
    dict set out seconds $times
    puts "seconds: route [format %.1f [dict get $run seconds]], [join [lmap {s t} $times {format "%s %.1f" $s $t}] {, }]"
    dict set out ok $ok
    return $out
}

# --- planted faults on a routed ring --------------------------------------------------
# The taps taken out (each replaced by fill, so the rows and wells stay
# continuous): Magic DRC of the copy, its extraction and LVS against the
# same netlist. Returns {swapped N drc {..} netlist F lvs {..}}.
proc ::iffy::ring::fault_no_taps {run} {
    set top [dict get $run top]
    set dir [::iffy::kit::rundir ${top}_notaps]
    set gds [file join $dir ${top}_notaps.gds]
    set tap [::iffy::catalog::full [lindex [::iffy::catalog::of_kind tap] 0]]
    set fill [::iffy::catalog::full [lindex [::iffy::catalog::of_kind fill] 0]]
    set n [swap_cells [dict get $run gds] $top $tap $fill $gds]
    set r [drc ${top}_notaps_drc $gds $top]
    set net [extract ${top}_notaps_ext $gds $top]
    set v [lvs $net $top [schematic [file dirname $net] [dict get $run cdl] [dict get $run masters]]]
    return [list swapped $n drc $r netlist $net lvs $v]
}

# One tap moved one site past the derived pitch, in a copy of the DEF: in
# the first row holding two taps, the second moves right until it stands
# max_tap_pitch_sites + 1 sites from the first. Returns
# {inst I gap G moved M def F violations {..}}.
proc ::iffy::ring::fault_tap_moved {run} {
    set top [dict get $run top]
    set def [dict get $run def]
    set text [::iffy::kit::read_file $def]
    regexp {UNITS DISTANCE MICRONS (\d+)} $text -> dbu
    set tap [::iffy::catalog::full [lindex [::iffy::catalog::of_kind tap] 0]]
    set by_y {}
    foreach {- inst x y} [regexp -all -inline -- \
            "-\\s+(\\S+)\\s+$tap\\s+\\+\\s+(?:PLACED|FIXED)\\s+\\(\\s*(-?\\d+)\\s+(-?\\d+)\\s*\\)" $text] {
        dict lappend by_y $y [list $x $inst]
    }
    set site [expr {$::iffy::tpl::site * $dbu / 1000}]
    foreach y [lsort -integer [dict keys $by_y]] {
        set taps [lsort -integer -index 0 [dict get $by_y $y]]
        if {[llength $taps] < 2} continue
        lassign [lindex $taps 0] x0; lassign [lindex $taps 1] x1 inst
        set gap [expr {($x1 - $x0) / $site}]
        set move [expr {[::iffy::tpl::max_tap_pitch_sites] + 1 - $gap}]
        set dir [::iffy::kit::rundir ${top}_tapmoved]
        set out [def_move $def $inst $move [file join $dir ${top}_tapmoved.def]]
        return [list inst $inst gap $gap moved $move def $out \
                    violations [::iffy::rowcheck::rows [::iffy::rowcheck::def_rows $out]]]
    }
    error "no row of $def holds two taps"
}
