# Planted fault (the mission's): D and RESET_B swapped on dfrtp_1. The two
# input pins' labels exchange names, so the pin called D drives the NANDs'
# reset gates and the pin called RESET_B the master's input gate.
foreach {from to} {D IFFY_SWAP RESET_B D IFFY_SWAP RESET_B} {
    findlabel $from
    select clear
    select area label
    setlabel text $to
}
select clear
