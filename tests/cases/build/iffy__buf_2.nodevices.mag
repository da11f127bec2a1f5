magic
tech sky130A
magscale 1 2
timestamp 1797443037
<< metal1 >>
rect 0 -48 480 48
rect 0 618 480 714
<< labels >>
flabel metal1 s 0 -48 480 48 0 FreeSans 0 0 0 0 VGND
port 1 nsew ground bidirectional
flabel metal1 s 0 618 480 714 0 FreeSans 0 0 0 0 VPWR
port 2 nsew power bidirectional
<< properties >>
string FIXED_BBOX 0 0 480 666
string LEFclass CORE
string LEFsite iffy_site
string LEFsymmetry X Y
<< end >>
