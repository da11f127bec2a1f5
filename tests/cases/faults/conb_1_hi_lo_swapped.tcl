# Planted fault: HI and LO swapped on conb_1. The two output pins' labels
# exchange names, so the pin called HI is the nfet's drain (at VGND) and the
# pin called LO the pfet's (at VPWR). The labels' rectangles come from the
# built cell's .mag (in its own units).
set f [open [file join $::iffy_build mag iffy__conb_1.mag]]
set mag [read $f]
close $f
foreach p {HI LO} {
    if {![regexp "\nflabel locali (-?\\d+) (-?\\d+) (-?\\d+) (-?\\d+) \[^\n\]* $p\n" $mag -> x0 y0 x1 y1]} {
        error "no li1 label $p in iffy__conb_1.mag"
    }
    set rect($p) [list $x0 $y0 $x1 $y1]
}
# each label found by its own rectangle, so a renamed one is never renamed again
foreach {p to} {HI LO LO HI} {
    box values {*}$rect($p)
    select clear
    select area label
    setlabel text $to
}
select clear
