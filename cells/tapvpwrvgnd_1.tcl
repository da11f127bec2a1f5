# iffy__tapvpwrvgnd_1: the well tap, one site. A contacted P-tap ties the
# substrate to VGND, a contacted N-tap ties the nwell to VPWR. Its implants
# (drawn by begin, ::iffy::lay::tap_implants) are the inverse of a logic
# cell's but for a band at each rail. The contact column sits at the
# template's tap_contact_x0..x1 and every LU.2/LU.3 distance of the row is
# measured from it.
begin tapvpwrvgnd_1 $::iffy::tpl::tap_sites welltap

set h $::iffy::tpl::height
set cx0 $::iffy::tpl::tap_contact_x0
set cx1 $::iffy::tpl::tap_contact_x1

# tap diffusion 20 nm outside the cut in x, 120 nm in y (licon.7), and
# 135 nm inside the cell edge: half of diff/tap.3 (0.27 um) so two taps may
# abut; in y each sits 0.125 um inside its implant (the template's tap_diffs)
set tx0 [expr {$cx0 - 20}]; set tx1 [expr {$cx1 + 20}]
lassign [dict get [::iffy::tpl::tap_diffs] ptap] pt_y0 pt_y1
lassign [dict get [::iffy::tpl::tap_diffs] ntap] nt_y0 nt_y1

paint psubdiff $tx0 $pt_y0 $tx1 $pt_y1
paint nsubdiff $tx0 $nt_y0 $tx1 $nt_y1
lassign [cut_column psc $cx0 [expr {$pt_y0 + 120}] [expr {$pt_y1 - 120}]] plo phi
lassign [cut_column nsc $cx0 [expr {$nt_y0 + 120}] [expr {$nt_y1 - 120}]] nlo nhi
li [expr {$cx0 - 10}] 0 [expr {$cx1 + 10}] [expr {$phi + 80}]
li [expr {$cx0 - 10}] [expr {$nlo - 80}] [expr {$cx1 + 10}] $h

