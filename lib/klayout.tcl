# KLayout sign-off steps: the kit's DRC deck, the XOR against the kit's cells,
# and the LEF pin check. The geometry work is in lib/klayout/checks.py (run
# with $PYTHON_EXE, which has the klayout module); the deck runs in
# `klayout -b`. Every step runs in its own folder under build/run.
namespace eval ::iffy::klayout {
    variable checks [file join [file dirname [file normalize [info script]]] klayout checks.py]
    # The deck checks nothing unless its rule groups are switched on; all three
    # are, and each must announce its section in the log (see deck_ran).
    variable groups {feol beol offgrid}
    variable sections {{FEOL section} {BEOL section} {OFFGRID-ANGLES section}}
}

# The project's Python (`make venv`: Debian's python3 with requirements.txt),
# or IFFY_PYTHON where a user names another. Never a python3 found on PATH
# or in HOME: the checks must run on the interpreter CI installs.
proc ::iffy::klayout::python {} {
    if {[info exists ::env(IFFY_PYTHON)] && $::env(IFFY_PYTHON) ne ""} { return $::env(IFFY_PYTHON) }
    set py [file join [::iffy::kit::root] .venv bin python]
    if {![file executable $py]} { error "no project Python at $py: run make venv" }
    return $py
}

proc ::iffy::klayout::deck {} {
    set d [::iffy::kit::path libs.tech/klayout/drc/${::iffy::tpl::kit}_mr.drc]
    if {![file exists $d]} { error "the kit has no KLayout deck at $d" }
    return $d
}

# Run checks.py with ARGS; its stdout, or an error naming the log.
proc ::iffy::klayout::checks {log args} {
    variable checks
    set rc [::iffy::kit::run $log [python] $checks {*}$args]
    if {$rc != 0} { error "checks.py [lindex $args 0] exited $rc, see $log" }
    return [::iffy::kit::read_file $log]
}

# The kit's deck on GDS (top cell TOP), feol, beol and offgrid all on.
# Returns {total N rules {rule n ...} pins_copied K report FILE log FILE}.
# The deck runs in build/run/kl_JOB on a copy of the GDS whose pin shapes
# (datatype 16) are also on the drawn layer (datatype 20), as the router's
# GDS has them on 16 only.
proc ::iffy::klayout::drc {job gds top} {
    return [lindex [drc_batch [list [list $job $gds $top]]] 0]
}

# Several deck runs, up to [::iffy::kit::jobs] at a time, one thread each. RUNS is a list
# of {job gds top}; returns their results (as drc) in the same order.
proc ::iffy::klayout::drc_batch {runs} {
    variable groups
    set deck [deck]
    set pending {}
    foreach r $runs {
        lassign $r job gds top
        if {![file exists $gds]} { error "no GDS $gds" }
        set dir [::iffy::kit::rundir kl_$job]
        set in [file join $dir $top.gds]
        set out [checks [file join $dir pins.log] pins [file normalize $gds] $in]
        if {![regexp {pins_copied (\d+)} $out -> copied]} { error "pin copy said: $out" }
        set report [file join $dir $top.lyrdb]
        set log [file join $dir deck.log]
        set cmd [list klayout -b -r $deck -rd input=$in -rd report=$report -rd top_cell=$top -rd thr=1]
        foreach g $groups { lappend cmd -rd $g=1 }
        lappend pending [dict create job $job top $top dir $dir report $report log $log cmd $cmd copied $copied]
    }
    set codes [::iffy::kit::parallel [lmap p $pending {
        list [dict get $p dir] [dict get $p log] {*}[dict get $p cmd]
    }]]
    set results {}
    foreach p $pending rc $codes {
        if {$rc != 0} { error "KLayout deck exited $rc on [dict get $p job], see [dict get $p log]" }
        deck_ran [dict get $p log]
        set r [count_report [dict get $p report] [dict get $p top]]
        dict set r pins_copied [dict get $p copied]
        dict set r report [dict get $p report]
        dict set r log [dict get $p log]
        lappend results $r
    }
    return $results
}

# The deck logs each rule group it runs; one that was skipped checked nothing.
proc ::iffy::klayout::deck_ran {log} {
    variable sections
    set text [::iffy::kit::read_file $log]
    foreach s $sections {
        if {![regexp -line "^$s\$" $text]} { error "the deck did not run its $s, see $log" }
    }
}

# Count the <item> elements of a report database, per rule (category).
proc ::iffy::klayout::count_report {report top} {
    if {![file exists $report]} { error "the deck wrote no report $report" }
    set text [::iffy::kit::read_file $report]
    if {![regexp {<top-cell>([^<]*)</top-cell>} $text -> rtop] || $rtop ne $top} {
        error "report $report is not for top cell $top"
    }
    set rules {}
    set total 0
    foreach {all item} [regexp -all -inline {<item>(.*?)</item>} $text] {
        if {![regexp {<category>'?([^<']*)'?</category>} $item -> rule]} { set rule ? }
        dict incr rules $rule
        incr total
    }
    if {$total != [regexp -all {<item>} $text]} { error "unreadable items in $report" }
    return [dict create total $total rules $rules]
}

# --- XOR against the kit's cells -------------------------------------------

# The kit libraries our cells must differ from: {name gds}.
proc ::iffy::klayout::kit_libraries {} {
    set libs [list hd [::iffy::kit::path libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds]]
    if {![info exists ::env(FLOW_HOME)]} { error "FLOW_HOME is not set: no sky130_fd_sc_hs to compare with" }
    lappend libs hs [file join $::env(FLOW_HOME) platforms sky130hs gds sky130_fd_sc_hs.gds]
    foreach {n f} $libs { if {![file exists $f]} { error "no $n library GDS at $f" } }
    return $libs
}

# XOR of diff, poly, li1 and met1 of each GDS in OURS (one top cell each)
# against every kit cell of the same size (the cell boundary: prBoundary
# 235/4 as Magic writes it, 236/0 in the kit; the kit cells that have none
# are sized by their met1 rails), in the four orientations; which kit cells
# are equal to ours is copy() of checks.py: the XOR empty on three layers of
# four, or on diff and poly where they draw transistors.
# Returns {libs {LIB {cells N sized_by .. heights ..} ...} cells {CELL {width
# height compared {LIB n ...} transistors 0|1 equal {kitcell:orient ...}
# most_layers_equal {...} closest {...}} ...}}.
proc ::iffy::klayout::xor {job ours} {
    set dir [::iffy::kit::rundir $job]
    set args [list xor]
    foreach g $ours { lappend args [file normalize $g] }
    lappend args --
    foreach {n f} [kit_libraries] { lappend args $n=$f }
    set out [checks [file join $dir xor.log] {*}$args]
    set libs {}; set cells {}
    foreach line [split $out \n] {
        switch -- [lindex $line 0] {
            kitlib { set d [lrange $line 1 end]; dict set libs [dict get $d lib] $d }
            ours   { set d [lrange $line 1 end]; dict set cells [dict get $d cell] $d }
        }
    }
    if {[dict size $cells] != [llength $ours]} { error "XOR reported [dict size $cells] of [llength $ours] cells, see $dir/xor.log" }
    return [dict create libs $libs cells $cells]
}

# A cell passes when it was compared with at least one kit cell and equals
# none. Returns "" or the reason it does not pass.
proc ::iffy::klayout::xor_verdict {c} {
    set n 0
    dict for {lib k} [dict get $c compared] { incr n $k }
    if {$n == 0} { return "compared with no kit cell of its size" }
    if {[llength [dict get $c equal]]} { return "equal to [join [dict get $c equal] {, }]" }
    return ""
}

# --- LEF pins on their shapes ----------------------------------------------

# Check LEF against the cells' GDS in GDSDIR: SIZE, SITE, and every pin rect
# on drawn shapes of its layer belonging to the net that carries the pin's
# label. Returns {MACRO {name M rects n problems {...}} ...}.
proc ::iffy::klayout::lef_pins {job lef {gdsdir {}}} {
    if {$gdsdir eq {}} { set gdsdir [file join [::iffy::kit::build] gds] }
    set dir [::iffy::kit::rundir $job]
    set out [checks [file join $dir lefpins.log] lefpins [file normalize $lef] [file normalize $gdsdir] \
                 $::iffy::tpl::site_name $::iffy::tpl::site $::iffy::tpl::height]
    set macros {}
    set names {}
    foreach line [split $out \n] {
        switch -- [lindex $line 0] {
            macros { set names [lrange $line 1 end] }
            macro  { set d [lrange $line 1 end]; dict set macros [dict get $d name] $d }
        }
    }
    if {[llength $names] != [dict size $macros]} { error "LEF check reported [dict size $macros] of [llength $names] macros, see $dir/lefpins.log" }
    return $macros
}

# --- pin label sizes -----------------------------------------------------------

# The texts of each GDS in GDS_FILES: {FILE {gds FILE texts N zero {{cell
# layer string} ..} sizes {..}} ..}. A text of size 0 (GDS magnification 0)
# is what Magic reads back as "Invalid text magnification 0".
proc ::iffy::klayout::text_sizes {job gds_files} {
    set dir [::iffy::kit::rundir $job]
    set out [checks [file join $dir texts.log] texts {*}[lmap g $gds_files { file normalize $g }]]
    set files {}
    foreach line [split $out \n] {
        if {[lindex $line 0] eq "gds"} { set d [lrange $line 1 end]; dict set files [dict get $d gds] $d }
    }
    if {[dict size $files] != [llength $gds_files]} { error "text check reported [dict size $files] of [llength $gds_files] files, see $dir/texts.log" }
    return $files
}
