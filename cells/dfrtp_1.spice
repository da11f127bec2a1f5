* iffy__dfrtp_1 schematic, written from the circuit: a rising-edge D
* flip-flop with active-low asynchronous reset, Q = D sampled at CLK rising,
* Q = 0 while RESET_B is low. A static master-slave pair of latches:
*   clock:  CLKN = !CLK, CLKP = !CLKN (both phases from CLK, so the cell
*           presents one small gate load to the clock net and its latches
*           see clean, local edges whatever the clock's slew)
*   input:  DB = !D, an inverter, so D is a gate capacitance that holds for
*           any driver, and the master's gate never kicks the D net
*   master: transparent while CLK is low. DB passes a transmission gate into
*           M; MB = !M; while CLK is high a clocked NAND M = !(MB & RESET_B)
*           closes the loop, and forces M high (MB low) under reset.
*   slave:  transparent while CLK is high. MB passes a transmission gate
*           into S; SB = !(S & RESET_B), a NAND that forces SB high under
*           reset; while CLK is low a clocked inverter S = !SB closes the loop.
*   output: Q = !SB, its own inverter, so the load on Q never sits on a
*           storage node, and the clear reaches Q through one pfet (SB high).
* Under reset SB = 1, so Q = 0 whatever CLK does, and a clock edge during it
* passes MB = 0 (the master's keeper holds M = 1); with RESET_B high
* Q = !SB = S = MB = !M = D as sampled at CLK rising.
* Every device at L 0.15 um and W >= 0.42 um: the model set has no nfet_01v8
* bin below 0.42 um at L 0.15 (0.36 um is legal under areaid.standardc but
* would not simulate).
.subckt iffy__dfrtp_1 CLK D RESET_B Q VGND VNB VPB VPWR
* clock phases
XN1 CLKN CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XP1 CLKN CLK VPWR VPB sky130_fd_pr__pfet_01v8 w=1.00 l=0.15
XN2 CLKP CLKN VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XP2 CLKP CLKN VPWR VPB sky130_fd_pr__pfet_01v8 w=1.00 l=0.15
* input inverter: DB = !D
XN3 DB D VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XP3 DB D VPWR VPB sky130_fd_pr__pfet_01v8 w=0.60 l=0.15
* master input gate: on while CLK is low
XN4 DB CLKN M VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XP4 DB CLKP M VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
* master keeper: M = !(MB & RESET_B) while CLK is high
XN6 M CLKP MN1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN7 MN1 MB MN2 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN8 MN2 RESET_B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP6 M CLKN MP1 VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XP7 MP1 MB VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XP8 MP1 RESET_B VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
* master inverter: MB = !M
XN5 MB M VGND VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XP5 MB M VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
* slave input gate: on while CLK is high
XN9 MB CLKP S VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XP9 MB CLKN S VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
* slave keeper: S = !SB while CLK is low
XN12 S CLKN SN2 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN13 SN2 SB VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP12 S CLKP SP1 VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XP13 SP1 SB VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
* slave NAND: SB = !(S & RESET_B)
XN11 VGND RESET_B SN1 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN10 SN1 S SB VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XP11 SB RESET_B VPWR VPB sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
XP10 SB S VPWR VPB sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
* output inverter: Q = !SB
XN14 Q SB VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XP14 Q SB VPWR VPB sky130_fd_pr__pfet_01v8 w=1.00 l=0.15
.ends
