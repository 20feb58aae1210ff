* Made-up RC netlist of the same cell before the C-only capacitors, for scripts/extraction_report.py
.subckt caps A Q VGND VNB
R0 A A.t0 30
C0 A VGND 0.5f
C1 A.t0 VNB 0.3f
C2 B VGND 0.35f
C3 Q VGND 0.6f
C4 B Q 0
C5 VGND VNB 1.4f
C6 VNB Q.t0 -0.01f
.ends
