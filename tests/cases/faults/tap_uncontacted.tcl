# Planted fault: the tap cell's N-tap left without contacts: every nsc cut in
# the contact column above the implant edge turned back into plain N-tap and
# li1. licon.16 cannot fire in Magic's tech file, so only nwell.4 and LU.3
# can tell. (The test asserts the copy has no N-tap contact left.)
set x0 $::iffy::tpl::tap_contact_x0
set x1 $::iffy::tpl::tap_contact_x1
lassign [dict get [::iffy::tpl::tap_diffs] ntap] y0 y1
erase nsc $x0 $y0 $x1 $y1
paint nsubdiff $x0 $y0 $x1 $y1
paint locali $x0 $y0 $x1 $y1
