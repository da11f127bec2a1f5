# The iffy-taps cell template: the one place every number of the row lives.
# Everything else (Magic cell sources, DRC, LVS, characterization, LEF, the
# OpenROAD platform, the tap-pitch check, the tests) reads it from here.
# Plain Tcl, so tclsh, Magic, Netgen and OpenROAD can all source it.
# Lengths are integers in nanometres; ::iffy::tpl::um turns them into microns.

namespace eval ::iffy::tpl {
    variable prefix   iffy__          ;# every view's cell name starts with this
    variable kit      sky130A
    variable site_name iffy_site

    # Row geometry
    variable height    3330           ;# cell height
    variable site      480            ;# site width
    variable m1_pitch  370            ;# met1 routing pitch, both directions
    variable m1_offset 185            ;# first met1 track from the cell origin
    variable li_pitch  480            ;# li1 vertical tracks sit on site centres
    variable li_offset 240
    variable pin_layer li1            ;# signal pins (LEF) are this layer alone

    # Supply rails: met1 centred on the cell's bottom (VGND) and top (VPWR) edge,
    # doubled by a li1 strap with one mcon per site.
    variable rail_width    480
    variable li_rail_width 170
    variable mcon_size     170

    # Wells and implants. The nwell spans the upper part of the cell and the
    # full width plus an overhang, so abutted cells (and flipped rows sharing
    # VPWR) merge their nwells. The implant edge splits NSDM (below, nfets) from
    # PSDM (above, pfets) and lies on the nwell edge.
    variable nwell_bottom    1700
    variable nwell_overhang  190      ;# beyond the left and right cell edges
    variable implant_edge    1700

    # How a placer may orient a cell (LEF SYMMETRY): X, flipped about the x
    # axis, for the flipped rows (FS). Not Y (mirrored in x, FN and S): the
    # flow's detail placement mirrors cells that allow it (optimize_mirroring),
    # and mirrored as drawn, inv_2 and buf_2 bring two poly-contact NPC
    # shapes within npc.2's 0.27 um of a neighbour's (tests/50_klayout.tcl
    # proves it on the array mirrored). The abutment array holds every pair
    # in every orientation allowed here.
    variable lef_symmetry {X}

    # Tap cell: one site wide; one contact column centred in the site. Its
    # implants are the inverse of a logic cell's (PSDM round the P-tap below,
    # NSDM round the N-tap above) and stop this far short of the implant edge,
    # so they never meet a neighbour's implant of the same type corner to
    # corner (spacing 0.38 um: nsdm.1 / psdm.1 in the kit's KLayout deck).
    variable tap_sites       1
    variable tap_implant_gap 380
    # At each rail the tap carries the logic cells' own implant this deep
    # (NSDM at VGND, PSDM at VPWR), its inverse implants lying between, so
    # every cell meets a shared rail with the same implant: two taps diagonal
    # across a rail hold their inverse implants twice this apart, never
    # corner to corner, and at a row's outer rail the band alone holds the
    # implants' width (0.38 um: nsdm.2 / psdm.2 in the kit's KLayout deck).
    variable tap_rail_band   380
    variable tap_contact_x0  155      ;# licon column left edge inside the tap cell
    variable tap_contact_x1  325

    # Latch-up rules LU.2 / LU.3: every N-diff within 15.0 um of a P-tap contact
    # and every P-diff within 15.0 um of an N-tap contact (strictly less).
    variable lu_limit        15000

    # Devices
    variable models     sky130_fd_pr
    variable nfet       sky130_fd_pr__nfet_01v8
    variable pfet       sky130_fd_pr__pfet_01v8
    variable gate_length 150
    variable nfet_wmin_stdc 360       ;# under areaid.standardc
    variable nfet_wmin       420      ;# anywhere else

    # LVS: device W and L must match to this fraction (Netgen's property
    # tolerance; the kit's setup allows 1%, which lets a finger one 5 nm grid
    # step off pass)
    variable lvs_property_tolerance 5e-5

    # Corners: process section, supply (V), temperature (C), and the
    # interconnect corner paired with the process (the kit's OpenRCX rule
    # set rules.openrcx.<kit>.<rc>.calibre: slow devices with the largest RC),
    # for OpenRCX where OpenROAD times a block at a corner. (The ring's
    # figures come from Magic's extraction, which has no corners; the flow's
    # final report runs OpenRCX only with an IR-drop analysis that the
    # tech LEF's resistance-less vias stop.)
    variable corners {
        tt {section tt vdd 1.80 temp 27 rc nom}
        ss {section ss vdd 1.60 temp 125 rc max}
        ff {section ff vdd 1.95 temp -40 rc min}
    }
    variable ci_corners {tt ss}
    # The one model set, used for our cells and for any kit cell measured beside them.
    variable model_file libs.tech/combined/sky130.lib.spice

    # Leakage is run at its own gmin. ngspice puts a conductance gmin across
    # every pn junction of the models (1e-12 S by default, for convergence);
    # it is no part of the circuit, and at 1.8 V it passes 1.8 pA through
    # each reverse-biased junction, more than all of inv_2's leakage with A
    # low at tt (0.33 pA). So every leakage run (characterization and both
    # benches) sets gmin to LEAK_GMIN (S) and runs again at LEAK_GMIN /
    # LEAK_GMIN_STEP: a figure is the circuit's only when that moves it by no
    # more than LEAK_GMIN_MOVED of itself (gmin_unmoved); else it is an error,
    # never a figure. inv_2 with A low at tt: 7.07 pW at 1e-12, 0.599 at
    # 1e-15, 0.593 at 1e-18 (1.1% under 1e-15) and at every gmin below; at ff
    # -40 C (20.8 fW) 1e-18 still reads 0.8% over 1e-21, and nothing moves
    # below 1e-21.
    variable leak_gmin 1e-21
    variable leak_gmin_step 1000
    variable leak_gmin_moved 0.01
}

# The gmins of a leakage run: the figure's, then the one that must not move it
proc ::iffy::tpl::leak_gmins {} {
    variable leak_gmin; variable leak_gmin_step
    return [list $leak_gmin [expr {$leak_gmin / double($leak_gmin_step)}]]
}

# Whether a leakage figure P (at leak_gmin) is the circuit's: FINE, the
# same state at the smaller gmin, within LEAK_GMIN_MOVED of it, or within
# FLOOR (the caller's resolution, in P's unit: under it a difference is the
# solver's round-off)
proc ::iffy::tpl::gmin_unmoved {p fine {floor 0}} {
    variable leak_gmin_moved
    return [expr {abs($p - $fine) <= max($leak_gmin_moved * abs($fine), $floor)}]
}

proc ::iffy::tpl::um {nm} {
    # nanometres -> microns, printed without float noise
    return [format %.3f [expr {$nm / 1000.0}]]
}

# --- Maximum tap pitch -----------------------------------------------------
# Taps sit in every row at most P sites apart (left edge to left edge). The
# diffusion farthest from any tap contact lies halfway between the contact
# columns of two neighbouring taps, at (P*site - contact_width)/2 from each.
# LU.2/LU.3 require that distance to be below lu_limit, so
#     P*site < 2*lu_limit + contact_width
# and P is the largest whole number of sites that satisfies it. Distance is
# measured within the row (Magic grows the tap reach as a square, so the
# vertical offset inside one 3.33 um row never decides it).
proc ::iffy::tpl::max_tap_pitch_sites {} {
    variable site; variable lu_limit; variable tap_contact_x0; variable tap_contact_x1
    set cw [expr {$tap_contact_x1 - $tap_contact_x0}]
    set bound [expr {2 * $lu_limit + $cw}]     ;# P*site must stay strictly below this
    return [expr {($bound - 1) / $site}]
}

# At a row end there is a tap on one side only: at most E sites may lie between
# the row end and the nearest tap cell, where E*site plus the contact's offset
# inside the tap stays below lu_limit.
proc ::iffy::tpl::max_tap_end_sites {} {
    variable site; variable lu_limit; variable tap_contact_x0; variable tap_contact_x1
    variable tap_sites
    set far_side [expr {$tap_sites * $site - $tap_contact_x1}]
    # left end: E*site + x0 < limit;  right end: E*site + (tap width - x1) < limit
    set worst [expr {max($tap_contact_x0, $far_side)}]
    return [expr {($lu_limit - $worst - 1) / $site}]
}

# The tap cell's two tap diffusions, each 0.125 um inside its own implant
# (which lies between the rail band and the implant gap): {ptap {y0 y1}
# ntap {y0 y1}} in nm from the cell's bottom edge.
proc ::iffy::tpl::tap_diffs {} {
    variable height; variable implant_edge; variable tap_implant_gap; variable tap_rail_band
    set enc 125
    return [list \
        ptap [list [expr {$tap_rail_band + $enc}] [expr {$implant_edge - $tap_implant_gap - $enc}]] \
        ntap [list [expr {$implant_edge + $tap_implant_gap + $enc}] [expr {$height - $tap_rail_band - $enc}]]]
}

# Farthest diff-to-contact distance a row at the maximum pitch can have (nm).
proc ::iffy::tpl::tap_pitch_worst_distance {{sites {}}} {
    variable site; variable tap_contact_x0; variable tap_contact_x1
    if {$sites eq {}} { set sites [max_tap_pitch_sites] }
    return [expr {($sites * $site - ($tap_contact_x1 - $tap_contact_x0)) / 2.0}]
}

# met1 horizontal tracks inside a cell that clear both rails (y, nm); the
# li1 pins are drawn so each reaches at least one of these.
proc ::iffy::tpl::pin_tracks_y {} {
    variable height; variable m1_pitch; variable m1_offset; variable rail_width
    set half [expr {$rail_width / 2}]
    set wire 140; set space 140
    set out {}
    for {set y $m1_offset} {$y < $height} {incr y $m1_pitch} {
        if {$y - $wire/2 - $space >= $half && $y + $wire/2 + $space <= $height - $half} {
            lappend out $y
        }
    }
    return $out
}

# li1 vertical pin tracks of a cell n sites wide (x, nm)
proc ::iffy::tpl::pin_tracks_x {nsites} {
    variable li_pitch; variable li_offset
    set out {}
    for {set i 0} {$i < $nsites} {incr i} { lappend out [expr {$li_offset + $i * $li_pitch}] }
    return $out
}

# The kit's OpenRCX rule file of a corner's interconnect corner (relative to
# the kit's folder)
proc ::iffy::tpl::rc_rules {name} {
    variable kit
    return libs.tech/openlane/rules.openrcx.$kit.[corner $name rc].calibre
}

proc ::iffy::tpl::corner {name key} {
    variable corners
    if {![dict exists $corners $name]} {
        error "unknown corner '$name' (known: [dict keys $corners])"
    }
    return [dict get $corners $name $key]
}

# Liberty library name of a corner, e.g. tt_027C_1v80 (at TEMP if given)
proc ::iffy::tpl::corner_tag {name {temp {}}} {
    set t [expr {$temp eq {} ? [corner $name temp] : round($temp)}]
    set v [corner $name vdd]
    # (no expr here: "027" would be read back as an octal number)
    if {$t < 0} { set ts n[format %02d [expr {-$t}]] } else { set ts [format %03d $t] }
    return [format "%s_%sC_%s" [corner $name section] $ts [string map {. v} [format %.2f $v]]]
}

# Flat key=value listing, for tools that are not Tcl (KLayout/Python, make).
proc ::iffy::tpl::export {} {
    set out {}
    foreach v {prefix kit site_name height site m1_pitch m1_offset rail_width li_rail_width
               nwell_bottom nwell_overhang implant_edge tap_sites tap_implant_gap tap_rail_band tap_contact_x0 tap_contact_x1 lu_limit} {
        lappend out $v [set ::iffy::tpl::$v]
    }
    lappend out max_tap_pitch_sites [max_tap_pitch_sites] max_tap_end_sites [max_tap_end_sites]
    return $out
}
