# Planted fault: inv_2's A label drawn again with text size 0, as the pin
# labels once were (`label A FreeSans 0 ...`); GDS carries it as
# magnification 0.
box_nm 150 1350 415 1750
magic::erase labels
label A FreeSans 0 0 0 0 center locali
select area label
port make
port class input
port use signal
select clear
