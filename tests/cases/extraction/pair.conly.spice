* Made-up C-only netlist in the form Magic's ext2spice writes
.subckt pair A VGND VNB
X0 A B# VGND VNB sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=1 l=0.15
C0 A VGND 0.2f
C1 B# A 0.1f
C2 B# VNB 0.05f
C3 VGND VNB 2f
C4 A VNB 0
.ends
