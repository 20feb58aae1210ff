* Made-up RC netlist in the form wotau extract writes, for the capacitance sums of scripts/extraction_report.py
.subckt caps A Q VGND VNB
R0 A A.n0 10
R1 A.n0 A.t0 20
C0 A.n0 VGND 0.4f
C1 A.t0 VNB 0.25f
C2 A.n0 B.t1 0.12f
C3 B.t0 VGND 0.3f
C4 Q.t0 VGND 0.5f
C5 B.n0 Q.t0 0.05f
C6 A.t0 A.n0 0.7f
C7 B.t1 A 0.08f
C8 VGND VNB 1.5f
.ends
