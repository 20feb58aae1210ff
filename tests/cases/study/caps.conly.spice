* Made-up C-only netlist in the form Magic's ext2spice writes, for scripts/extraction_report.py
.subckt caps A Q VGND VNB
C0 A VGND 0.4f
C1 A VNB 0.25f
C2 A B# 0.2f
C3 B# VGND 0.3f
C4 Q VGND 0.5f
C5 B# Q 0.05f
C6 VGND VNB 1.5f
.ends
