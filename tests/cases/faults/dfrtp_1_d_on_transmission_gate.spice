* The flip-flop's earlier schematic, whose D reaches a transmission gate's source/drain (XN3, XP3): kept as the input-pin check's planted case.
* iffy__dfrtp_1 schematic, written from the circuit: a rising-edge D
* flip-flop with active-low asynchronous reset, Q = D sampled at CLK rising,
* Q = 0 while RESET_B is low. A static master-slave pair of latches:
*   clock:  CLKN = !CLK, CLKP = !CLKN (both phases from CLK, so the cell
*           presents one small gate load to the clock net and its latches
*           see clean, local edges whatever the clock's slew)
*   master: transparent while CLK is low. D passes a transmission gate into
*           M; MB = !(M & RESET_B), a NAND that forces MB high under reset;
*           while CLK is high a clocked inverter MB -> M closes the loop.
*   slave:  transparent while CLK is high. MB passes a transmission gate
*           into S; SB = !S; while CLK is low a clocked NAND
*           S = !(SB & RESET_B) closes the loop and forces S high under reset.
*   output: Q = !S, its own inverter, so the load on Q never sits on a
*           storage node.
* Under reset both latches give MB = S = 1, so Q = 0 whatever CLK does; with
* RESET_B high Q = !S = !MB = M = D as sampled at CLK rising.
* Every device at L 0.15 um and W >= 0.42 um: the model set has no nfet_01v8
* bin below 0.42 um at L 0.15 (0.36 um is legal under areaid.standardc but
* would not simulate).
.subckt iffy__dfrtp_1 CLK D RESET_B Q VGND VNB VPB VPWR
* clock phases
XN1 CLKN CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XP1 CLKN CLK VPWR VPB sky130_fd_pr__pfet_01v8 w=0.79 l=0.15
XN2 CLKP CLKN VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XP2 CLKP CLKN VPWR VPB sky130_fd_pr__pfet_01v8 w=0.79 l=0.15
* master input gate: on while CLK is low
XN3 D CLKN M VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP3 D CLKP M VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
* master NAND: MB = !(M & RESET_B)
XN4 MB M MN1 VNB sky130_fd_pr__nfet_01v8 w=0.64 l=0.15
XN5 MN1 RESET_B VGND VNB sky130_fd_pr__nfet_01v8 w=0.64 l=0.15
XP4 MB M VPWR VPB sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
XP5 MB RESET_B VPWR VPB sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
* master keeper: M = !MB while CLK is high
XN6 M CLKP MN2 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN7 MN2 MB VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP6 M CLKN MP1 VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XP7 MP1 MB VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
* slave input gate: on while CLK is high
XN8 MB CLKP S VNB sky130_fd_pr__nfet_01v8 w=0.64 l=0.15
XP8 MB CLKN S VPB sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
* slave inverter: SB = !S
XN9 SB S VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP9 SB S VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
* slave keeper: S = !(SB & RESET_B) while CLK is low
XN10 S CLKN SN1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN11 SN1 SB SN2 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN12 SN2 RESET_B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP10 S CLKP SP1 VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XP11 SP1 SB VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XP12 SP1 RESET_B VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
* output inverter: Q = !S
XN13 Q S VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XP13 Q S VPWR VPB sky130_fd_pr__pfet_01v8 w=1.00 l=0.15
.ends
