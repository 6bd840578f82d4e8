* ---------------------------------------------------------------------------
* peer_kpex.spice    klayout-pex-style peer_cell netlist
* ---------------------------------------------------------------------------
* The circuit of peer_magic.spice, devices reordered and drains swapped

.SUBCKT peer_cell VPB VPWR A Y VGND sky130_gnd
X$1 \$7 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt l=0.15 w=1 as=0.1 ad=0.1
+ ps=1 pd=1
X$2 VGND A \$7 sky130_gnd sky130_fd_pr__nfet_01v8 l=0.15 w=0.65 as=0.1 ad=0.1
+ ps=1 pd=1
X$3 VPWR \$7 Y VPB sky130_fd_pr__pfet_01v8_hvt l=0.15 w=0.42 as=0.1 ad=0.1
+ ps=1 pd=1
X$4 Y \$7 VGND sky130_gnd sky130_fd_pr__nfet_01v8 l=0.15 w=0.36 as=0.1 ad=0.1
+ ps=1 pd=1
Cext_1 A VGND 0.4f
Cext_2 A \$7 0.2e-15
Cext_3 sky130_gnd Y 0.8f
Cext_4 Y \$7 0.1f
Cext_5 VPB VPWR 1.5f
.ENDS peer_cell
