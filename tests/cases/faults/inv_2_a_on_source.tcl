# Planted fault: inv_2's input A also reaches the source of an extra nfet
# (gate and drain left floating), drawn right of the cell and tied to the A
# pad through met1, so the extraction's pin A touches a source as well as
# the gates.
paint ndiff 1700 300 2700 1000
paint poly 2100 160 2250 1150
cut ndc 1780 500
li 1740 460 1990 1700
cut viali 200 1480
cut viali 1780 1480
paint metal1 140 1420 2050 1710
