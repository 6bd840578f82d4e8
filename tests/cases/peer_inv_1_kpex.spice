* ---------------------------------------------------------------------------
* peer_inv_1_kpex.spice    klayout-pex-style inv_1 netlist
* ---------------------------------------------------------------------------
* Devices as in the committed inv_1 netlist, capacitances made up

.SUBCKT sky130_fd_sc_hd__inv_1 VPB VPWR A Y VGND sky130_gnd
X$1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt l=0.15 w=1 as=0.26 ad=0.26 ps=2.52
+ pd=2.52
X$2 Y A VGND sky130_gnd sky130_fd_pr__nfet_01v8 l=0.15 w=0.65 as=0.169 ad=0.169
+ ps=1.82 pd=1.82
Cext_1 A VGND 0.05f
Cext_2 A sky130_gnd 0.1f
Cext_3 VPWR Y 0.1f
Cext_4 sky130_gnd Y 0.1f
.ENDS sky130_fd_sc_hd__inv_1
