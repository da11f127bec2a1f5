* iffy__conb_1 schematic, written from the circuit: HI = 1, LO = 0.
* Each output's driver is gated by a diode-connected device's node: N1 holds
* n1 at VGND, so P2 pulls HI to VPWR; P1 holds p1 at VPWR, so N2 pulls LO to
* VGND. nfets W 0.42, pfets W 1.12, L 0.15.
.subckt iffy__conb_1 HI LO VGND VNB VPB VPWR
XN1 n1 n1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP2 HI n1 VPWR VPB sky130_fd_pr__pfet_01v8 w=1.12 l=0.15
XP1 p1 p1 VPWR VPB sky130_fd_pr__pfet_01v8 w=1.12 l=0.15
XN2 LO p1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends
