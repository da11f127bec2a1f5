# Magic batch: build one cell from its source into .mag, GDS and LEF.
#   IFFY_CELL=inv_2 IFFY_BUILD=build magic -dnull -noconsole -rcfile <kit magicrc> lib/magic/build_cell.tcl
# Refuses to draw under any tech but the template's kit: without the kit's
# rc file Magic starts in its "minimum" tech, where every layer name fails
# and an empty cell would be saved.
set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source $root/lib/template.tcl
source $root/lib/magic/layout.tcl
set name $::env(IFFY_CELL)
if {[tech name] ne $::iffy::tpl::kit} {
    puts stderr "build $name: Magic runs tech '[tech name]', not $::iffy::tpl::kit: no cell is drawn without the kit"
    exit 1
}
if {[catch {
    # cell sources draw inside the helper namespace: paint, cut, li, pin ...
    namespace eval ::iffy::lay [list source $root/cells/$name.tcl]
    ::iffy::lay::finish [file normalize $::env(IFFY_BUILD)]
} err]} {
    puts stderr "build $name: $err\n$::errorInfo"
    exit 1
}
quit -noprompt
