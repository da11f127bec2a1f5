# Planted fault (the mission's): D and RESET_B swapped on dfrtp_1. The two
# input pins' labels exchange names, so the pin called D drives the NANDs'
# reset gates and the pin called RESET_B the master's input gate. The
# labels' rectangles come from the built cell's .mag (in its own units).
set f [open [file join $::iffy_build mag iffy__dfrtp_1.mag]]
set mag [read $f]
close $f
foreach p {D RESET_B} {
    if {![regexp "\nflabel locali (-?\\d+) (-?\\d+) (-?\\d+) (-?\\d+) \[^\n\]* $p\n" $mag -> x0 y0 x1 y1]} {
        error "no li1 label $p in iffy__dfrtp_1.mag"
    }
    set rect($p) [list $x0 $y0 $x1 $y1]
}
foreach {p to} {D RESET_B RESET_B D} {
    lappend renames $rect($p) $to
}
# each label found by its own rectangle, so a renamed one is never renamed again
foreach {r to} $renames {
    box values {*}$r
    select clear
    select area label
    setlabel text $to
}
select clear
