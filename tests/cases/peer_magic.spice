* ---------------------------------------------------------------------------
* peer_magic.spice    Magic-style netlist for the peer tests
* ---------------------------------------------------------------------------
* Two inverters in a row, one pass device of the special nfet model

.subckt peer_cell A VGND VNB VPB VPWR Y
X0 a_10_20# A VGND VNB sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=0.65 l=0.15
X1 a_10_20# A VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.1 pd=1 as=0.1 ps=1 w=1 l=0.15
X2 Y a_10_20# VGND VNB sky130_fd_pr__special_nfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=0.36 l=0.15
X3 Y a_10_20# VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.1 pd=1 as=0.1 ps=1 w=0.42 l=0.15
C0 A VGND 0.5f
C1 A a_10_20# 0.25f
C2 VNB Y 1f
C3 Y a_10_20# 0.125f
C4 VPB VPWR 2f
.ends
