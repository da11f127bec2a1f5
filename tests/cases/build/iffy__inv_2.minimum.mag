magic
tech minimum
timestamp 1797443037
<< properties >>
string FIXED_BBOX 0 0 288 666
string LEFclass CORE
string LEFsite iffy_site
string LEFsymmetry X Y
string MASKHINTS_NSDM 0 0 288 340
string MASKHINTS_PSDM 0 340 288 666
string MASKHINTS_STDCELL 0 0 288 666
<< end >>
