# The library LEF: one file holding every cell's macro as Magic wrote it
# (lef write, from the cell's ports and FIXED_BBOX), in catalog order.
namespace eval ::iffy::lef {}

proc ::iffy::lef::macro_text {cell} {
    ::iffy::catalog::require_built $cell
    set full [::iffy::catalog::full $cell]
    set text [::iffy::kit::read_file [file join [::iffy::kit::build] lef $full.lef]]
    if {![regexp "(MACRO $full\n.*?\nEND $full\n)" $text -> macro]} {
        error "no MACRO $full in its LEF"
    }
    return $macro
}

proc ::iffy::lef::merge {out} {
    set s "VERSION 5.7 ;\nNOWIREEXTENSIONATPIN ON ;\nDIVIDERCHAR \"/\" ;\nBUSBITCHARS \"\[\]\" ;\n\n"
    foreach c [::iffy::catalog::names] { append s [macro_text $c] \n }
    append s "END LIBRARY\n"
    ::iffy::kit::write_file $out $s
    return $out
}
