# Development only, until our own flip-flop Liberty exists: a Liberty per CI
# corner that is the committed views/ file plus the kit's
# sky130_fd_sc_hd__dfrtp_1 renamed iffy__dfrtp_1 (with the table templates
# it names), written to build/dev/ and never committed. The sequential tests
# (tests/70_seq_views.tcl) read it when pointed at it:
#   tclsh tests/dev_seq_liberty.tcl            # prints the exports
#   export IFFY_SEQ_LIB_TT=... IFFY_SEQ_LIB_SS=... IFFY_SEQ_NETS=...
# The kit has no ss Liberty at 125 C: ss takes its ss_100C_1v60. The kit's
# Liberty describes the kit's cell, not ours: the netlist that matches it is
# the kit cell's own Magic extraction (with parasitics), wrapped in a
# subcircuit named and pinned as ours (build/dev/kit_dfrtp_1/wrapped.spice);
# IFFY_SEQ_NETS=schematic runs our cells/dfrtp_1.spice instead, whose delays
# the kit's tables do not describe. Delete this file once views/*.lib hold
# iffy__dfrtp_1.
source [file join [file dirname [file normalize [info script]]] .. lib iffy.tcl]

namespace eval ::iffy::dev {
    variable kit_lib {tt sky130_fd_sc_hd__tt_025C_1v80 ss sky130_fd_sc_hd__ss_100C_1v60}
    variable kit_cell sky130_fd_sc_hd__dfrtp_1
    # attributes of the kit's cell that name things our file does not define
    variable strip {sim_opt violation_delay_degrade_pct driver_waveform_rise driver_waveform_fall}
}

# The text of the group starting at index AT of TEXT (to its closing brace)
proc ::iffy::dev::group_at {text at} {
    set open [string first "\{" $text $at]
    set depth 0
    for {set i $open} {$i < [string length $text]} {incr i} {
        switch -- [string index $text $i] {
            "\{" { incr depth }
            "\}" { if {[incr depth -1] == 0} { return [string range $text $at $i] } }
        }
    }
    error "unbalanced group at $at"
}

proc ::iffy::dev::liberty {corner out} {
    variable kit_lib; variable kit_cell; variable strip
    set kit [::iffy::kit::read_file [::iffy::kit::path libs.ref/sky130_fd_sc_hd/lib/[dict get $kit_lib $corner].lib]]
    set at [string first "cell (\"$kit_cell\")" $kit]
    if {$at < 0} { error "no $kit_cell in the kit's $corner Liberty" }
    set cell [group_at $kit $at]
    foreach a $strip { regsub -all -line "^\\s*$a\\s*:.*\$\n?" $cell {} cell }
    set cell [string map [list $kit_cell [::iffy::catalog::full dfrtp_1]] $cell]
    set temps ""
    foreach name [lsort -unique [regexp -all -inline {\("([a-z_0-9]+)"\) \{} $cell]] {
        if {[string match (* $name] || $name eq "scalar"} continue
        foreach type {lu_table_template power_lut_template} {
            set t [string first "$type (\"$name\")" $kit]
            if {$t >= 0} { append temps "    [group_at $kit $t]\n" }
        }
    }
    set ours [::iffy::kit::read_file [::iffy::views::liberty $corner]]
    set first [string first "    cell (" $ours]
    set last [string last "\}" $ours]
    set text "[string range $ours 0 $first-1]$temps\n[string range $ours $first $last-1]\n    $cell\n\}\n"
    ::iffy::kit::write_file $out $text
    return $out
}

# The kit's cell extracted by Magic (coupling caps, as our cells are), inside
# a subcircuit with our cell's name and pin order.
proc ::iffy::dev::kit_netlist {dir} {
    variable kit_cell
    set net [::iffy::lvs::extract $dir [list load $kit_cell] $kit_cell]
    set full [::iffy::catalog::full dfrtp_1]
    set ours [::iffy::lvs::subckt_pins [::iffy::lvs::schematic dfrtp_1] $full]
    set theirs [::iffy::lvs::subckt_pins $net $kit_cell]
    if {[lsort $ours] ne [lsort $theirs]} { error "pins differ: ours $ours, the kit's $theirs" }
    set out [file join $dir wrapped.spice]
    ::iffy::kit::write_file $out "[::iffy::kit::read_file $net]\n.subckt $full $ours\nX0 $theirs $kit_cell\n.ends\n"
    return $out
}

set dir [file join [::iffy::kit::build] dev]
foreach corner $::iffy::tpl::ci_corners {
    set f [::iffy::dev::liberty $corner [file join $dir iffy_dev_$corner.lib]]
    puts "export IFFY_SEQ_LIB_[string toupper $corner]=$f"
}
file mkdir [file join $dir kit_dfrtp_1]
puts "export IFFY_SEQ_NETS=[::iffy::dev::kit_netlist [file join $dir kit_dfrtp_1]]"
