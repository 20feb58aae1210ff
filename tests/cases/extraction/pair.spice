* Made-up RC netlist in the form Magic's ext2spice writes with extresist on
.subckt pair A VGND VNB
X0 A.t0 B.t0 VGND.t0 VNB.t0 sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=1 l=0.15
X1 A.t0 A B.t1 VNB.t0 sky130_fd_pr__special_nfet_01v8 ad=0.05 pd=0.7 as=0.05 ps=0.7 w=0.36 l=0.15
R0 A A.n0 10
R1 A.n0 A.t0 20
R2 B.t0 B.t1 30
R3 VGND VGND.t0 5
R4 VNB VNB.t0 1000
C0 A VGND 0.9f
C1 A.t0 VNB 0.5f
.ends
