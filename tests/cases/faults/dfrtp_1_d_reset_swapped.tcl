# Planted fault (the mission's): D and RESET_B swapped on dfrtp_1. The two
# input pins' labels exchange names, so the pin called D drives the NANDs'
# reset gates and the pin called RESET_B the master's input gate.
::iffy::asm::swap_labels iffy__dfrtp_1 D RESET_B
