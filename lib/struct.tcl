# The one sign-off of every routed structure (the ring oscillator, the
# flip-flop chain; lib/route.tcl routes them): the merged GDS read into Magic
# (fill cells flattened on read), DRC in both rule sets on the flattened
# block, the kit's KLayout deck, extraction with coupling caps, LVS against
# the flow's netlist, every net's capacitance against a flat extraction, the
# rows' tap pitch, and the structure's figure predicted from the Liberty
# tables with the extracted loads against ngspice on the same extraction.
#
# A structure kind differs only in its netlist and its figure: its namespace
# (lib/ring.tcl, lib/chain.tcl) provides
#   design_name N CELL        the block's name
#   verilog N CELL            the netlist the flow places and routes
#   sdc                       what the structure is, for the flow
#   cell_problem CELL         why CELL cannot make this structure ("" if it can)
#   cells N CELL              {CELL COUNT ..} placed, for the floorplan
#   topology VFILE N CELL     the routed netlist holds the structure intact:
#                             {ok 0|1 stages N what TEXT why TEXT}
#   predicted DIR NETLIST TOP N CELL CORNER
#                             the figure predicted from the corner's Liberty
#                             and the text of an ngspice deck (its files in
#                             DIR) to simulate it: {figure NAME predicted S
#                             deck TEXT ..}
#   simulated LOG PREDICTED   the figure as that deck's run measured it:
#                             {simulated S ..}
#   report FIGURES            extra lines to print (may be none)
namespace eval ::iffy::struct {
    variable tolerance 0.05      ;# predicted vs simulated figure
    variable cap_tolerance 0.01  ;# sign-off netlist vs flat extraction, total capacitance per net
    # The target beyond the gate (the spec's structure_target_pct): every
    # structure's prediction within 2% of its simulation at tt and ss. The
    # sign-off says whether it is met; UNMET.md holds a structure's row
    # (target_row) exactly while it is missed.
    variable target 0.02
    variable target_rows {
        ro    "ring oscillator period from Liberty"
        chain "64-stage dfrtp_1 chain delay from Liberty"
    }
}
source [file join [file dirname [file normalize [info script]]] netcap.tcl]

# --- the block in Magic --------------------------------------------------------
# Magic Tcl that reads GDS and loads TOP. Fill cells are flattened on read
# (they carry rails and wells only). With FLAT, the block is flattened into
# a cell of that name and loaded: DRC counts then belong to the block as
# built, not to each cell checked on its own out of context.
proc ::iffy::struct::gds_build {gds top {flat {}}} {
    set s ""
    foreach c [::iffy::catalog::of_kind fill] { append s "gds flatglob [list [::iffy::catalog::full $c]]\n" }
    append s "gds read [list [file normalize $gds]]\nload [list $top]\n"
    if {$flat ne {}} { append s "flatten [list $flat]\nload [list $flat]\n" }
    append s "select top cell\n"
    return $s
}

proc ::iffy::struct::drc {job gds top} {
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
proc ::iffy::struct::extract {job gds top} {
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

proc ::iffy::struct::hier_netlist {dir top} { return [file join $dir hier $top.spice] }
proc ::iffy::struct::flat_netlist {dir top} { return [file join $dir flat ${top}_flat.spice] }

# A flat extraction of the block on its own (Magic run of its own), the
# reference a netlist's capacitance is checked against. Returns its netlist;
# the top subcircuit is TOP_flat.
proc ::iffy::struct::extract_flat {job gds top} {
    set dir [::iffy::kit::rundir $job]
    return [::iffy::lvs::extract $dir [gds_build $gds $top ${top}_flat] ${top}_flat]
}

# Total capacitance per net of NETLIST (top TOP) against the flat
# extraction FLAT: {ok 0|1 worst REL nets {{NET F F REL} ..} unmatched ..
# extra ..}. ok when every net is within cap_tolerance and every node of
# each side has its counterpart.
proc ::iffy::struct::caps_vs_flat {netlist top flat} {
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
proc ::iffy::struct::cells_as_characterized {job netlist top} {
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
proc ::iffy::struct::cap_within {rel} {
    variable cap_tolerance
    return [expr {[string is double -strict $rel] && abs($rel) <= $cap_tolerance}]
}

# The flow's netlist with our schematics as masters, one file for netgen.
proc ::iffy::struct::schematic {dir cdl masters} {
    set f [file join $dir schematic.spice]
    ::iffy::kit::write_file $f "[::iffy::kit::read_file $masters]\n[::iffy::kit::read_file $cdl]"
    return $f
}

proc ::iffy::struct::lvs {netlist top schematic} {
    return [::iffy::lvs::compare [file dirname $netlist] $netlist $top $schematic $top]
}

# --- the routed netlist ------------------------------------------------------------
# Instances of the flow's Verilog: {inst {master M pins {PIN NET ...}} ...}
proc ::iffy::struct::verilog_insts {file} {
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

# --- the extracted netlist ------------------------------------------------------
# SPICE value with a scale suffix -> number (SI)
proc ::iffy::struct::si {v} {
    set v [string tolower $v]
    if {[regexp {^([-+0-9.e]+)(meg|[afpnumk])?$} $v -> x s]} {
        set m [dict get {{} 1 a 1e-18 f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 meg 1e6} $s]
        return [expr {$x * $m}]
    }
    error "not a SPICE number: $v"
}

# The subcircuits of a Magic netlist: {NAME {pins {..} insts {INST {master M
# pins {PIN NET ..}} ..} devices {..} caps {{a b farads} ..}}} (lib/netcap.tcl).
proc ::iffy::struct::read_netlist {file} {
    return [::iffy::netcap::parse $file]
}

# Wire capacitance of NET in the top cell (F): every capacitor of the top
# level with one end on it. The sign-off netlist keeps each cell's own
# parasitics in the cell, where characterization saw them (the Liberty
# delays hold the output's, the pin capacitance the input's), and puts at the
# top what the block adds: the routing, and the change the neighbours and
# wires make to the cells' own capacitance (negative where they shield it).
proc ::iffy::struct::wire_cap {caps net} {
    set c 0.0
    foreach k $caps {
        lassign $k a b v
        if {($a eq $net) != ($b eq $net)} { set c [expr {$c + $v}] }
    }
    return $c
}

# --- Liberty -----------------------------------------------------------------------
# Liberty units -> seconds and farads
proc ::iffy::struct::lib_units {lib} {
    set t [::iffy::liberty::attr $lib time_unit]
    set tu [dict get {1ns 1e-9 1ps 1e-12 100ps 1e-10 10ps 1e-11} $t]
    set cl [::iffy::liberty::cattr $lib capacitive_load_unit]
    set cu [expr {[lindex $cl 0] * [dict get {pf 1e-12 ff 1e-15} [string tolower [lindex $cl 1]]]}]
    return [list time $tu cap $cu]
}

# Input pin capacitance (F) of a cell's pin for an edge (rise|fall)
proc ::iffy::struct::pin_cap {lib units master pin edge} {
    set p [::iffy::liberty::child [::iffy::liberty::child $lib cell $master] pin $pin]
    if {[catch {::iffy::liberty::attr $p ${edge}_capacitance} c]} { set c [::iffy::liberty::attr $p capacitance] }
    return [expr {$c * [dict get $units cap]}]
}

# Load on NET (F) of the extracted block, for each edge: the net's wire
# capacitance at the top (the cells keep their own, as characterization saw
# them) plus the Liberty input capacitance of every cell input on it.
# INSTS and CAPS are the top cell's, as read_netlist gives them. Returns
# {wire F rise F fall F}.
proc ::iffy::struct::net_load {lib units insts caps net} {
    set wire [wire_cap $caps $net]
    set load [dict create wire $wire rise $wire fall $wire]
    foreach {j d} $insts {
        set m [dict get $d master]
        set short [string range $m [string length $::iffy::tpl::prefix] end]
        if {[catch {::iffy::catalog::get $short inputs} ins]} continue
        foreach {p pn} [dict get $d pins] {
            if {$pn ne $net || $p ni $ins} continue
            foreach e {rise fall} { dict set load $e [expr {[dict get $load $e] + [pin_cap $lib $units $m $p $e]}] }
        }
    }
    return $load
}

# One arc's tables for the prediction: {cell_rise T cell_fall T
# rise_transition T fall_transition T} of timing group T (liberty::timing).
proc ::iffy::struct::arc_tables {t} {
    set tabs {}
    foreach k {cell_rise cell_fall rise_transition fall_transition} {
        if {![catch {::iffy::liberty::table_of $t $k} tab]} { dict set tabs $k $tab }
    }
    return $tabs
}

# An output EDGE (rise|fall) through an arc: delay and output transition (S)
# from its tables at input transition SLEW (S) and load LOAD (F).
# Returns {delay S slew S}.
proc ::iffy::struct::through {tabs units edge slew load} {
    set tu [dict get $units time]; set cu [dict get $units cap]
    set x [expr {$slew / $tu}]; set y [expr {$load / $cu}]
    return [list delay [expr {[::iffy::liberty::lookup [dict get $tabs cell_$edge] $x $y] * $tu}] \
                 slew [expr {[::iffy::liberty::lookup [dict get $tabs ${edge}_transition] $x $y] * $tu}]]
}

# The full swing (S) of a linear ramp whose transition in LIB's terms is SLEW
# (S): LIB's slew thresholds and slew_derate_from_library (table value x
# derate = the time between the thresholds).
proc ::iffy::struct::ramp {lib slew} {
    set lo [::iffy::liberty::attr $lib slew_lower_threshold_pct_rise]
    set hi [::iffy::liberty::attr $lib slew_upper_threshold_pct_rise]
    if {[catch {::iffy::liberty::attr $lib slew_derate_from_library} derate]} { set derate 1.0 }
    return [expr {$slew * $derate / (($hi - $lo) / 100.0)}]
}

# --- simulation ----------------------------------------------------------------
# The first lines of a deck for the extracted block at CORNER: the corner's
# models, the netlist and the line instantiating it (INST, as instance
# returns), temperature and supply.
proc ::iffy::struct::deck_head {dir inst top corner} {
    set vdd [::iffy::tpl::corner $corner vdd]
    set temp [::iffy::tpl::corner $corner temp]
    set s "* $top at $corner: $vdd V, $temp C\n.include [::iffy::char::models $dir $corner]\n"
    append s ".include [dict get $inst netlist]\n"
    # KLU, and bypass (a device whose terminals have not moved is not
    # evaluated again): on the 64-stage chain at tt, 40% and a further 13%
    # less time, the chain delay moved by under 0.002%
    append s ".temp $temp\n.options nomod klu bypass=1\nvdd vpwr 0 $vdd\n[dict get $inst line]\n"
    return $s
}

# A copy of NETLIST in DIR in which the top cell TOP also brings out the
# nets of PROBES ({NET NODE ..}) as ports, so a deck can drive or watch
# them, and the line instantiating it as INST: the supplies on vpwr and 0,
# every other port on its own name in lower case, each probe on its NODE.
# Returns {netlist F line L}.
proc ::iffy::struct::instance {dir netlist top inst probes} {
    set pins [::iffy::lvs::subckt_pins $netlist $top]
    set lines {}; set n 0
    foreach line [split [::iffy::kit::read_file $netlist] \n] {
        if {[string match -nocase ".subckt $top *" $line]} {
            append line " [join [dict keys $probes]]"
            incr n
        }
        lappend lines $line
    }
    if {$n != 1} { error "no .subckt $top line in $netlist" }
    set f [file join $dir [file tail $netlist]]
    ::iffy::kit::write_file $f [join $lines \n]
    set conn [::iffy::char::connect $pins]
    return [list netlist $f line "$inst [join $conn] [join [dict values $probes]] $top"]
}

# Run ngspice decks side by side (at most [::iffy::route::cores] at a time),
# one thread each, each in its own folder. DECKS: {dir deck ...}. Returns
# their logs.
proc ::iffy::struct::ngspice_all {decks} {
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

# The figure of the N-stage structure KIND (its namespace) of CELL at each
# corner of CORNERS, on the extracted netlist NETLIST (top TOP): predicted,
# then simulated, the corners side by side. Returns {CORNER {figure NAME
# predicted S simulated S error REL log F ..} ..}
proc ::iffy::struct::figures {kind job netlist top n cell corners} {
    set out {}; set decks {}
    foreach corner $corners {
        set dir [::iffy::kit::rundir ${job}_$corner]
        set p [::iffy::${kind}::predicted $dir $netlist $top $n $cell $corner]
        set deck [file join $dir ${kind}_$corner.sp]
        ::iffy::kit::write_file $deck "[dict get $p deck].end\n"
        lappend decks $dir $deck
        dict set out $corner [dict replace $p deck $deck]
    }
    foreach corner $corners log [ngspice_all $decks] {
        set d [dict merge [dict get $out $corner] [::iffy::${kind}::simulated $log [dict get $out $corner]]]
        dict set d error [expr {([dict get $d predicted] - [dict get $d simulated]) / [dict get $d simulated]}]
        dict set d log $log
        dict set out $corner $d
    }
    return $out
}

# The value of the .meas NAME in an ngspice log; an error when it failed
proc ::iffy::struct::measured {log name} {
    set text [::iffy::kit::read_file $log]
    if {![regexp -line "^\\s*$name\\s*=\\s*(\\S+)" $text -> v] || ![string is double -strict $v]} {
        error "ngspice measured no $name, see $log"
    }
    return $v
}

# --- planted faults -----------------------------------------------------------
# A copy of GDS in which every instance of MASTER in TOP is replaced by
# SUBST (a cell of the same width, e.g. the fill), through KLayout. Returns
# how many were replaced.
proc ::iffy::struct::swap_cells {gds top master subst out} {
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
proc ::iffy::struct::cap_dropped {netlist top net frac to out} {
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
proc ::iffy::struct::def_move {def inst sites out} {
    set text [::iffy::kit::read_file $def]
    regexp {UNITS DISTANCE MICRONS (\d+)} $text -> dbu
    set dx [expr {$sites * $::iffy::tpl::site * $dbu / 1000}]
    set re "(-\\s+[string map {[ \\[ ] \\]} $inst]\\s+\\S+\[^;\]*?\\+\\s+(?:PLACED|FIXED)\\s+\\(\\s*)(-?\\d+)"
    if {![regexp $re $text -> head x]} { error "no placed instance $inst in $def" }
    set n [regsub $re $text "\\1[expr {$x + $dx}]" text]
    ::iffy::kit::write_file $out $text
    return $out
}

# --- sign-off ---------------------------------------------------------------------
# The structure prediction gate: the Liberty-predicted figure PREDICTED (a
# period, a delay) lies within tolerance of the simulated SIMULATED (both in
# seconds); with LIMIT, within that share instead (the target).
proc ::iffy::struct::figure_ok {predicted simulated {limit {}}} {
    variable tolerance
    if {$limit eq {}} { set limit $tolerance }
    if {![string is double -strict $predicted] || ![string is double -strict $simulated] || $simulated <= 0} {
        error "figure_ok: not a pair of figures: '$predicted' '$simulated'"
    }
    return [expr {abs($predicted - $simulated) <= $limit * $simulated}]
}

# The name of structure KIND's row in UNMET.md while its target is missed
proc ::iffy::struct::target_row {kind} {
    variable target; variable target_rows
    return "[dict get $target_rows $kind] within [format %g [expr {$target * 100}]]%"
}

# The target on FIGURES (a sign-off's, {CORNER {predicted S simulated S
# error R ..}}): {met 0|1 text T}, T the errors corner by corner, as the
# sign-off prints them and UNMET.md states them
proc ::iffy::struct::target_met {figures} {
    variable target
    set met 1; set text {}
    dict for {c d} $figures {
        if {![figure_ok [dict get $d predicted] [dict get $d simulated] $target]} { set met 0 }
        lappend text [format "%+.1f%% %s" [expr {[dict get $d error] * 100}] $c]
    }
    return [list met $met text [join $text {, }]]
}

# Why caps_vs_flat said no, in one line
proc ::iffy::struct::caps_why {c} {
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
proc ::iffy::struct::timed {var step script} {
    upvar 1 $var times
    set t0 [clock milliseconds]
    set r [uplevel 1 $script]
    dict set times $step [expr {([clock milliseconds] - $t0) / 1000.0}]
    return $r
}

# --- which of the library's cells a routed block holds ----------------------------
# The catalog's cells a routed block holds, read from its final layout: the
# instance masters of its final Verilog netlist V and of its DEF's
# COMPONENTS (where the physical cells, taps and fill, stand alone): a cell
# with signals counts where the netlist instantiates it, a tap or fill where
# the DEF places it. Returns {CELL {netlist N def M} ...} (short names,
# cells present only); an error where the netlist and the DEF disagree on
# a master's count.
proc ::iffy::struct::cells_used {v def} {
    set pre $::iffy::tpl::prefix
    set nl {}
    foreach {- m} [regexp -all -inline -line "^\\s*($pre\\S+)\\s+\\S+\\s*\\(" [::iffy::kit::read_file $v]] { dict incr nl $m }
    set text [::iffy::kit::read_file $def]
    set a [string first "\nCOMPONENTS " $text]
    set b [string first "\nEND COMPONENTS" $text $a]
    if {$a < 0 || $b < 0} { error "$def has no COMPONENTS" }
    set comps [string range $text $a $b]
    set dl {}
    foreach {- m} [regexp -all -inline -line {^\s*-\s+\S+\s+(\S+)} $comps] { dict incr dl $m }
    set out {}
    foreach c [::iffy::catalog::names] {
        set full [::iffy::catalog::full $c]
        set a [expr {[dict exists $nl $full] ? [dict get $nl $full] : 0}]
        set b [expr {[dict exists $dl $full] ? [dict get $dl $full] : 0}]
        if {$a > 0 && $a != $b} { error "$v holds $a $full, $def places $b" }
        # a cell with signals is the netlist's; a tap or fill the DEF's alone
        set k [expr {[::iffy::catalog::is_active $c] ? $a : $b}]
        if {$k > 0} { dict set out $c [list netlist $a def $b] }
    }
    return $out
}

# The catalog's cells a block's USED (as cells_used) does not hold
proc ::iffy::struct::cells_lacked {used} {
    return [lmap c [::iffy::catalog::names] { expr {[dict exists $used $c] ? [continue] : $c} }]
}

# One line of what a block holds: "5 inv_2, 1 buf_2, 8 tapvpwrvgnd_1, 252
# fill_1; lacks conb_1, dfrtp_1"
proc ::iffy::struct::cells_line {used} {
    set parts {}
    dict for {c d} $used { lappend parts "[dict get $d [expr {[::iffy::catalog::is_active $c] ? "netlist" : "def"}]] $c" }
    set lacks [cells_lacked $used]
    return "[join $parts {, }][expr {[llength $lacks] ? "; lacks [join $lacks {, }]" : "; every cell of the library"}]"
}

# The mission asks that one routed block use every cell. What is wrong with
# UNMET.md's TEXT about it, the routed blocks' cells at hand (BLOCKS: {NAME
# USED ...}, USED as cells_used): while no block holds every cell its row
# stands, naming each block's missing cells exactly; once one does, the row
# goes. A list of problems, empty when it agrees.
namespace eval ::iffy::struct { variable every_cell_row "a routed block that uses every cell" }
proc ::iffy::struct::every_cell_problems {blocks text} {
    variable every_cell_row
    set line [lsearch -inline -glob [split $text \n] "| $every_cell_row |*"]
    set parts {}
    dict for {name used} $blocks {
        set lacks [cells_lacked $used]
        if {![llength $lacks]} {
            return [expr {$line eq "" ? {} : [list "$name uses every cell, yet UNMET.md has the row '$every_cell_row'"]}]
        }
        lappend parts "$name lacks [join $lacks {, }]"
    }
    set want "none: [join $parts {; }]"
    if {$line eq ""} { return [list "no routed block uses every cell ($want) and UNMET.md has no row '$every_cell_row'"] }
    set measured [string trim [lindex [split $line |] 3]]
    if {$measured ne $want} { return [list "UNMET.md's row '$every_cell_row' states '$measured', the blocks hold '$want'"] }
    return {}
}

# Every check on the flow's result RUN (as ::iffy::route::flow returns) of an
# N-stage structure KIND (the namespace of its kind) of CELL. Prints one
# line per check; returns
#   {ok 0|1 run {..} topology {..} rows {..} drc {..} klayout {..} netlist F
#    lvs {..} caps {..} figures {CORNER {..} ..} seconds {..}}
proc ::iffy::struct::signoff {run kind n cell} {
    variable tolerance; variable target
    set top [dict get $run top]
    set gds [dict get $run gds]
    set out [list run $run]
    set ok 1
    set times {}

    set l [timed times topology { ::iffy::${kind}::topology [dict get $run v] $n $cell }]
    dict set out topology $l
    puts [format "netlist: %s%s" [dict get $l what] [expr {[dict get $l ok] ? "  ok" : "  FAIL: [dict get $l why]"}]]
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

    # which of the library's cells the block holds (the mission asks for one
    # block of every cell: UNMET.md keeps its row while none is)
    set used [cells_used [dict get $run v] [dict get $run def]]
    dict set out cells $used
    puts "cells:   [cells_line $used]"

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

    set p [timed times ngspice { figures $kind ${top}_sim $net $top $n $cell $::iffy::tpl::ci_corners }]
    dict set out figures $p
    dict for {c d} $p {
        set hit [figure_ok [dict get $d predicted] [dict get $d simulated]]
        puts [format "%s %s: predicted %.1f ps  simulated %.1f ps  (%+.1f%%)%s" [dict get $d figure] $c \
                  [expr {[dict get $d predicted] * 1e12}] [expr {[dict get $d simulated] * 1e12}] \
                  [expr {[dict get $d error] * 100}] [expr {$hit ? "  ok" : "  MISS (limit [expr {$tolerance * 100}]%)"}]]
        if {!$hit} { set ok 0 }
    }
    set t [target_met $p]
    puts [format "target:  within %g%% at %s: %s (%s)%s" [expr {$target * 100}] [join [dict keys $p] { and }] \
              [expr {[dict get $t met] ? "met" : "missed"}] [dict get $t text] \
              [expr {[dict get $t met] ? "" : "; UNMET.md: [target_row $kind]"}]]
    foreach line [::iffy::${kind}::report $p] { puts $line }
    dict set out seconds $times
    puts "seconds: route [format %.1f [dict get $run seconds]], [join [lmap {s t} $times {format "%s %.1f" $s $t}] {, }]"
    dict set out ok $ok
    return $out
}

# --- planted faults on a routed structure ----------------------------------------------
# The taps taken out (each replaced by fill, so the rows and wells stay
# continuous): Magic DRC of the copy, its extraction and LVS against the
# same netlist. Returns {swapped N drc {..} netlist F lvs {..}}.
proc ::iffy::struct::fault_no_taps {run} {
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

# A copy of the routed netlist, the flow's CDL and Verilog of RUN, in which
# instance INST has the nets on its pins A and B swapped; the sign-off
# extraction NETLIST compared (LVS) against the CDL copy, and the N-stage
# structure KIND (its namespace) of CELL looked for in the Verilog copy.
# Returns {swapped N lvs {..} topology {..}}, N the copies in which the swap
# was made.
proc ::iffy::struct::fault_pins_swapped {run kind netlist n cell inst a b} {
    set top [dict get $run top]
    set dir [::iffy::kit::rundir ${top}_swapped]
    set swapped 0
    # CDL: X<inst> NETS.. MASTER, the nets in the order of the master's pins
    set order {}
    foreach line [split [::iffy::kit::read_file [dict get $run masters]] \n] {
        if {[string match -nocase ".subckt *" $line]} { dict set order [lindex $line 1] [lrange $line 2 end] }
    }
    set text [::iffy::kit::read_file [dict get $run cdl]]
    regsub -all {\n\+} $text { } text
    set lines {}
    foreach line [split $text \n] {
        if {[string equal -nocase [lindex $line 0] X$inst] && [dict exists $order [lindex $line end]]} {
            set pins [dict get $order [lindex $line end]]
            set ia [expr {[lsearch -exact $pins $a] + 1}]; set ib [expr {[lsearch -exact $pins $b] + 1}]
            if {$ia > 0 && $ib > 0} {
                set na [lindex $line $ia]
                set line [lreplace [lreplace $line $ia $ia [lindex $line $ib]] $ib $ib $na]
                incr swapped
            }
        }
        lappend lines $line
    }
    set cdl [file join $dir [file tail [dict get $run cdl]]]
    ::iffy::kit::write_file $cdl [join $lines \n]
    # Verilog: the instance's .A(..) and .B(..) exchanged
    set text [::iffy::kit::read_file [dict get $run v]]
    set re "(\\S+\\s+[string map {[ \\[ ] \\]} $inst]\\s*\\()(\[^;\]*)(\\)\\s*;)"
    if {[regexp $re $text all head body tail]} {
        set na [regexp -inline "\\.$a\\s*\\(\[^()\]*\\)" $body]; set nb [regexp -inline "\\.$b\\s*\\(\[^()\]*\\)" $body]
        if {$na ne {} && $nb ne {}} {
            set body [string map [list [lindex $na 0] @A@ [lindex $nb 0] @B@] $body]
            set body [string map [list @A@ [string map [list .$b .$a] [lindex $nb 0]] @B@ [string map [list .$a .$b] [lindex $na 0]]] $body]
            set text [string map [list $all "$head$body$tail"] $text]
            incr swapped
        }
    }
    set v [file join $dir [file tail [dict get $run v]]]
    ::iffy::kit::write_file $v $text
    # LVS in the fault's own folder, on a copy of the extraction
    set net [file join $dir [file tail $netlist]]
    file copy -force $netlist $net
    set lvs [lvs $net $top [schematic $dir $cdl [dict get $run masters]]]
    return [list swapped $swapped lvs $lvs topology [::iffy::${kind}::topology $v $n $cell]]
}

# One tap moved one site past the derived pitch, in a copy of the DEF: in
# the first row holding two taps, the second moves right until it stands
# max_tap_pitch_sites + 1 sites from the first. Returns
# {inst I gap G moved M def F violations {..}}.
proc ::iffy::struct::fault_tap_moved {run} {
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
