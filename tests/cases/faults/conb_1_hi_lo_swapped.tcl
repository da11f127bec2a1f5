# Planted fault: HI and LO swapped on conb_1. The two output pins' labels
# exchange names, so the pin called HI is the nfet's drain (at VGND) and the
# pin called LO the pfet's (at VPWR).
::iffy::asm::swap_labels iffy__conb_1 HI LO
