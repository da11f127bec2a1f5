# For the Makefile: `tclsh lib/kit_stamp.tcl FILE` writes the kit's build
# stamp (::iffy::kit::stamp_text) to FILE, touching it only when its text
# changes, so every cell rebuilds when the kit changes or the cells were
# drawn without it. Without the kit it says nokit and fails: no cell is then
# drawn at all (Magic without the kit's rc file falls back to its "minimum"
# tech and would write an empty cell).
source [file join [file dirname [file normalize [info script]]] iffy.tcl]
set out [lindex $argv 0]
set problem [::iffy::kit::problem]
if {$problem ne ""} {
    puts "nokit: $problem (no cell is built without the kit)"
    exit 1
}
set text [::iffy::kit::stamp_text]
if {![file exists $out] || [::iffy::kit::read_file $out] ne $text} {
    ::iffy::kit::write_file $out $text
}
exit 0
