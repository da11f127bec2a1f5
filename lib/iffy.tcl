# Loads the iffy-taps Tcl modules into tclsh (iffy.tcl and the tests).
set ::iffy_lib [file dirname [file normalize [info script]]]
foreach m {template catalog kit drc lvs lef char char_seq liberty views bench tie bench_seq flops_report cost_report route struct ring chain rowcheck klayout cli} {
    if {[file exists $::iffy_lib/$m.tcl]} { source $::iffy_lib/$m.tcl }
}
