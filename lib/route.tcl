# Routed structures (the ring oscillator, the flip-flop chain), placed and
# routed by OpenROAD (ORFS) on the project's own platform (platform/), then
# signed off by the one sign-off of every structure (lib/struct.tcl). What a
# structure is (its netlist, SDC and figure) comes from its kind's namespace
# (lib/ring.tcl, lib/chain.tcl); the flow and the floorplan here are the same
# for every kind.
#
# Everything the platform needs from the template (site, tap, fill, buffer,
# rail width, tap pitch) is generated into the run folder at run time, with a
# copy of the flow's sky130hs tech LEF carrying our SITE (never committed).
namespace eval ::iffy::route {
    variable seed 7               ;# OR_SEED: fixed, one placement per input
    variable max_cores 2          ;# the flow shares the machine with the sims
    variable kit_tlef  platforms/sky130hs/lef/sky130_fd_sc_hs.tlef   ;# under FLOW_HOME
    variable kit_lyt   platforms/sky130hd/sky130hd.lyt  ;# hs's .lyt maps routing wrongly
    # floorplan: each row one tap pitch plus a margin long (so a row needs two
    # taps and the pitch check bites), rows added until logic fills at most
    # this share of the sites
    variable row_margin_sites 8
    variable fill_share 0.25
    variable min_rows 4
    # the command line's structure kinds and the namespace of each
    variable kinds {ro ring chain chain}
}

# The namespace (under ::iffy) of the structure kind KIND (ro, chain)
proc ::iffy::route::kind_ns {kind} {
    variable kinds
    if {![dict exists $kinds $kind]} { error "no structure kind $kind (known: [join [dict keys $kinds] {, }])" }
    return [dict get $kinds $kind]
}

proc ::iffy::route::flow_home {} {
    if {![info exists ::env(FLOW_HOME)] || ![file exists $::env(FLOW_HOME)/Makefile]} {
        error "FLOW_HOME does not point to OpenROAD-flow-scripts' flow folder"
    }
    return $::env(FLOW_HOME)
}

proc ::iffy::route::cores {} {
    variable max_cores
    return [expr {min([::iffy::kit::jobs], $max_cores)}]
}

# --- the library views the flow reads ---------------------------------------
# The committed LEF (views/iffy.lef); until it is committed, the built one.
proc ::iffy::route::lef {} {
    foreach f [list [file join [::iffy::kit::root] views iffy.lef] \
                   [file join [::iffy::kit::build] lef iffy.lef]] {
        if {[file exists $f]} { return $f }
    }
    error "no library LEF: run make cells"
}

# The committed Liberty of a corner (views/iffy__<tag>.lib).
proc ::iffy::route::liberty {corner} {
    set f [file join [::iffy::kit::root] views ${::iffy::tpl::prefix}[::iffy::tpl::corner_tag $corner].lib]
    if {![file exists $f]} { error "no Liberty for corner $corner: $f (run tclsh iffy.tcl char all -corner $corner)" }
    return $f
}

proc ::iffy::route::gds_files {} {
    set out {}
    foreach c [::iffy::catalog::names] {
        set f [file join [::iffy::kit::build] gds [::iffy::catalog::full $c].gds]
        if {![file exists $f]} { error "cell $c has no GDS: run make cells" }
        lappend out $f
    }
    return $out
}

# --- the platform's generated part ------------------------------------------
# The kit flow's tech LEF with our SITE (from the template) in place of its
# own, the well layers our cell LEF uses, and li1/met1 pitches set from the
# template.
proc ::iffy::route::tech_lef {} {
    variable kit_tlef
    set text [::iffy::kit::read_file [file join [flow_home] $kit_tlef]]
    # drop the kit's own SITE blocks
    set kept {}; set skip {}
    foreach line [split $text \n] {
        if {$skip eq {} && [regexp {^SITE (\S+)} $line -> skip]} continue
        if {$skip ne {}} { if {$line eq "END $skip"} { set skip {} }; continue }
        lappend kept $line
    }
    set text [join $kept \n]
    set site "SITE $::iffy::tpl::site_name\n  SYMMETRY Y ;\n  CLASS CORE ;\n"
    append site "  SIZE [::iffy::tpl::um $::iffy::tpl::site] BY [::iffy::tpl::um $::iffy::tpl::height] ;\n"
    append site "END $::iffy::tpl::site_name\n\n"
    foreach w {nwell pwell} {
        append site "LAYER $w\n  TYPE MASTERSLICE ;\n  PROPERTY LEF58_TYPE \"TYPE [string toupper $w] ;\" ;\nEND $w\n\n"
    }
    set at [string first "\nLAYER li1\n" $text]
    if {$at < 0} { error "$kit_tlef has no LAYER li1" }
    set text "[string range $text 0 $at]$site[string range $text [expr {$at + 1}] end]"
    foreach {layer pitch} [list li1 $::iffy::tpl::li_pitch met1 $::iffy::tpl::m1_pitch] {
        # (the lazy first quantifier makes the whole match lazy: anchor on " ;")
        set n [regsub "(?n)(^LAYER $layer\n(?:.*\n)*?\\s*PITCH )\[0-9.\]+ ;" $text "\\1[::iffy::tpl::um $pitch] ;" text]
        if {$n != 1} { error "no PITCH for $layer in $kit_tlef" }
    }
    return $text
}

# Write the generated platform files into DIR: iffy_tech.lef, iffy.lyt and
# iffy.mk (the names and files platform/config.mk reads).
proc ::iffy::route::platform {dir} {
    variable kit_lyt
    file mkdir $dir
    ::iffy::kit::write_file [file join $dir iffy_tech.lef] [tech_lef]
    file copy -force [file join [flow_home] $kit_lyt] [file join $dir iffy.lyt]
    set buf [buffer]
    set bd [::iffy::catalog::get $buf]
    set mk "# generated by lib/route.tcl from lib/template.tcl and lib/catalog.tcl\n"
    append mk "IFFY_SITE = $::iffy::tpl::site_name\n"
    append mk "IFFY_TAP = [::iffy::catalog::full [lindex [::iffy::catalog::of_kind tap] 0]]\n"
    set fills {}
    foreach c [::iffy::catalog::of_kind fill] { lappend fills [::iffy::catalog::full $c] }
    append mk "IFFY_FILL = $fills\n"
    append mk "IFFY_BUF = [::iffy::catalog::full $buf] [dict get $bd inputs] [dict get $bd outputs]\n"
    append mk "IFFY_TIEHI = [::iffy::catalog::tie_port 1]\n"
    append mk "IFFY_TIELO = [::iffy::catalog::tie_port 0]\n"
    append mk "IFFY_LEF = [lef]\n"
    # the flow places and routes with the first CI corner's Liberty
    append mk "IFFY_LIB = [liberty [timing_corner]]\n"
    append mk "IFFY_GDS = [gds_files]\n"
    ::iffy::kit::write_file [file join $dir iffy.mk] $mk
    return $dir
}

# The corner the flow times a block at
proc ::iffy::route::timing_corner {} { return [lindex $::iffy::tpl::ci_corners 0] }

# The SDC a structure states, by kind (its namespace's sdc; tests/cases/spec.tcl)
proc ::iffy::route::sdc {kind} { return [::iffy::[kind_ns $kind]::sdc] }

# The catalog's buffer: a one-input logic cell whose output is its input.
proc ::iffy::route::buffer {} {
    foreach c [::iffy::catalog::logic] {
        set d [::iffy::catalog::get $c]
        set in [dict get $d inputs]
        if {[llength $in] == 1 && [string map [list $in IN] [lindex [dict get $d function] 1]] eq "IN"} {
            return $c
        }
    }
    error "the catalog has no buffer"
}

# --- the design ---------------------------------------------------------------
proc ::iffy::route::design_name {kind n cell} { return [::iffy::[kind_ns $kind]::design_name $n $cell] }

# Floorplan in sites and rows: {sites S rows R core {..} die {..}} (um lists).
# Rows at least one tap pitch plus a margin long (so each row needs two taps
# and the pitch check bites), longer where the block is big enough to be
# square; rows added until the logic fills at most fill_share of the sites.
proc ::iffy::route::plan {kind n cell} {
    variable row_margin_sites; variable fill_share; variable min_rows
    set site $::iffy::tpl::site; set h $::iffy::tpl::height
    set logic 0
    foreach {c count} [::iffy::[kind_ns $kind]::cells $n $cell] {
        set logic [expr {$logic + $count * [::iffy::catalog::width $c] / $site}]
    }
    set square [expr {int(ceil(sqrt($logic / $fill_share * $h / $site)))}]
    set sites [expr {max([::iffy::tpl::max_tap_pitch_sites] + $row_margin_sites, $square)}]
    set rows [expr {int(ceil($logic / ($sites * $fill_share)))}]
    set rows [expr {max($min_rows, $rows + $rows % 2)}]
    # room around the core for the I/O pins and the power straps' ends
    set mx [expr {10 * $site}]; set my [expr {2 * $h}]
    set cx1 [expr {$mx + $sites * $site}]; set cy1 [expr {$my + $rows * $h}]
    set core [list [::iffy::tpl::um $mx] [::iffy::tpl::um $my] [::iffy::tpl::um $cx1] [::iffy::tpl::um $cy1]]
    set die [list 0 0 [::iffy::tpl::um [expr {$cx1 + $mx}]] [::iffy::tpl::um [expr {$cy1 + $my}]]]
    return [list sites $sites rows $rows core $core die $die logic_sites $logic]
}

# Our cells' schematics, one file: the masters of the flow's CDL.
proc ::iffy::route::masters {file} {
    set s "* iffy-taps cell schematics (cells/*.spice), masters for write_cdl\n"
    foreach c [::iffy::catalog::names] { append s [::iffy::kit::read_file [::iffy::lvs::schematic $c]] }
    ::iffy::kit::write_file $file $s
    return $file
}

# Write the design folder (netlist, SDC, config.mk) of an N-stage structure
# KIND of CELL into DIR.
proc ::iffy::route::design {dir kind n cell} {
    variable seed
    set top [design_name $kind $n $cell]
    set p [plan $kind $n $cell]
    set gen [platform [file join $dir platform]]
    set netlist [file join $dir $top.v]
    ::iffy::kit::write_file $netlist [::iffy::[kind_ns $kind]::verilog $n $cell]
    ::iffy::kit::write_file [file join $dir constraint.sdc] [sdc $kind]
    # every net of the structure is kept as written: the resizer may not
    # buffer a net or remove the cell driving it, so a stage's delay is the
    # cell's own. (Instances are not marked: a dont-touch instance is skipped
    # by the PDN's global connections.)
    ::iffy::kit::write_file [file join $dir keep_nets.tcl] "set_dont_touch \[get_nets *\]\n"
    # a structure without a clock (the free-running ring, the chain whose
    # stages clock each other) gives clock tree synthesis nothing to build
    # (and it stops on a library whose buffer lacks max_capacitance), so the
    # CTS step runs without it when the design has no clock
    ::iffy::kit::write_file [file join $dir no_clock_tree.tcl] [string cat \
        "if {\[llength \[all_clocks\]\] == 0} {\n" \
        "    rename clock_tree_synthesis {}\n" \
        "    proc clock_tree_synthesis {args} { puts \"iffy: no clock, no clock tree\" }\n" \
        "}\n"]
    masters [file join $dir masters.spice]
    set cfg "# generated by lib/route.tcl: $top\n"
    foreach {k v} [list \
        DESIGN_NAME $top  PLATFORM iffy  PLATFORM_DIR [file join [::iffy::kit::root] platform] \
        IFFY_GEN $gen \
        VERILOG_FILES $netlist  SYNTH_NETLIST_FILES $netlist \
        SDC_FILE [file join $dir constraint.sdc] \
        DIE_AREA [dict get $p die]  CORE_AREA [dict get $p core] \
        OR_SEED $seed  NUM_CORES [cores] \
        PRE_FLOORPLAN_TCL [file join $dir keep_nets.tcl] \
        PRE_CTS_TCL [file join $dir no_clock_tree.tcl] \
        GPL_TIMING_DRIVEN 0  GPL_ROUTABILITY_DRIVEN 0 \
        DONT_BUFFER_PORTS 1  REMOVE_ABC_BUFFERS 0 \
        SKIP_INCREMENTAL_REPAIR 1  SKIP_CTS_REPAIR_TIMING 1 \
        SKIP_LAST_GASP 1  SKIP_GATE_CLONING 1  SKIP_PIN_SWAP 1 \
        SKIP_REPORT_METRICS 1 \
        CDL_FILE [file join $dir masters.spice] \
    ] { append cfg "export $k = $v\n" }
    ::iffy::kit::write_file [file join $dir config.mk] $cfg
    return [dict merge $p [list top $top config [file join $dir config.mk]]]
}

# Run a make of the flow with its output into LOG (as ::iffy::kit::run),
# saying one line per flow stage as the stage starts, with the seconds since
# T0 (ms), so a long route is not silent. Returns the exit status.
proc ::iffy::route::follow {log t0 args} {
    file mkdir [file dirname $log]
    set out [open $log w]
    if {[catch {open |[concat $args [list < /dev/null 2>@1]] r} f]} {
        puts $out "exec failed: $f"; close $out
        return 127
    }
    while {[gets $f line] >= 0} {
        puts $out $line
        set what {}
        if {[regexp {^Running (\S+), stage (\S+)} $line -> script stage]} {
            set what "$stage ([file rootname $script])"
        } elseif {[string match "*def2stream*" $line] && ![info exists merged]} {
            set what "merge GDS (KLayout)"; set merged 1
        } elseif {[string match "*cdl.tcl*" $line] && ![info exists cdl]} {
            set what "write CDL"; set cdl 1
        }
        if {$what ne {}} {
            puts [format "  route %5.1f s  %s" [expr {([clock milliseconds] - $t0) / 1000.0}] $what]
            flush stdout
        }
    }
    close $out
    if {![catch {close $f} msg opts]} { return 0 }
    set ec [dict get $opts -errorcode]
    return [expr {[lindex $ec 0] eq "CHILDSTATUS" ? [lindex $ec 2] : 127}]
}

# Place and route an N-stage structure KIND of CELL in a fresh run folder.
# Returns a dict with the run folder and the flow's results (odb def v gds
# cdl), plus the plan.
proc ::iffy::route::flow {kind n cell} {
    set top [design_name $kind $n $cell]
    set dir [::iffy::kit::rundir $top]
    set d [design $dir $kind $n $cell]
    set results [file join $dir results iffy $top base]
    # the flow's Python scripts run on the project's interpreter, never on
    # one the environment points into a home folder
    set mk [list make -f [file join [flow_home] Makefile] DESIGN_CONFIG=[dict get $d config] \
                WORK_HOME=$dir FLOW_HOME=[flow_home] PYTHON_EXE=[::iffy::klayout::python]]
    set here [pwd]
    cd $dir
    set t0 [clock milliseconds]
    # one make for both goals: a second make would run the whole flow again
    # (synthesis from a structural netlist writes no 1_1_yosys_canonicalize
    # .rtlil, so make always finds synthesis out of date)
    set rc [follow [file join $dir flow.log] $t0 {*}$mk finish [file join $results 6_final.cdl]]
    cd $here
    if {$rc != 0} { error "the flow failed (exit $rc), see [file join $dir flow.log]" }
    dict set d dir $dir
    dict set d masters [file join $dir masters.spice]
    dict set d seconds [expr {([clock milliseconds] - $t0) / 1000.0}]
    foreach {k f} {odb 6_final.odb def 6_final.def v 6_final.v gds 6_final.gds cdl 6_final.cdl} {
        set path [file join $results $f]
        if {![file exists $path]} { error "the flow wrote no $f, see [file join $dir flow.log]" }
        dict set d $k $path
    }
    return $d
}

# Area of a {x0 y0 x1 y1} box in um, um2
proc ::iffy::route::box_area {box} {
    lassign $box x0 y0 x1 y1
    return [expr {($x1 - $x0) * ($y1 - $y0)}]
}

# --- the command: tclsh iffy.tcl struct KIND -stages N -cell CELL ---------------
# Route the structure and sign it off; the figures go to signoff.tcl in the
# run folder (read back by the tests). Returns the exit code: 0 when every
# check passes, 1 when one misses, 2 when CELL cannot make this structure.
proc ::iffy::route::struct {kind n cell} {
    set ns [kind_ns $kind]
    set why [::iffy::${ns}::cell_problem $cell]
    if {$why ne ""} {
        puts stderr "iffy struct: $why"
        return 2
    }
    set run [flow $kind $n $cell]
    puts [format "%s: routed in %.1f s (%d rows x %d sites, core %.1f um2, die %.1f um2, OR_SEED %d, %d cores), %s" \
              [dict get $run top] [dict get $run seconds] [dict get $run rows] [dict get $run sites] \
              [box_area [dict get $run core]] [box_area [dict get $run die]] \
              $::iffy::route::seed [cores] [dict get $run dir]]
    set s [::iffy::struct::signoff $run $ns $n $cell]
    ::iffy::kit::write_file [signoff_file $kind $n $cell] $s
    return [expr {[dict get $s ok] ? 0 : 1}]
}

proc ::iffy::route::signoff_file {kind n cell} {
    return [file join [::iffy::kit::build] run [design_name $kind $n $cell] signoff.tcl]
}

# The figures of the last `struct KIND` run of N stages of CELL
proc ::iffy::route::last_signoff {kind n cell} {
    set f [signoff_file $kind $n $cell]
    if {![file exists $f]} { error "no routed $kind $n x $cell: run tclsh iffy.tcl struct $kind -stages $n -cell $cell" }
    return [::iffy::kit::read_file $f]
}
