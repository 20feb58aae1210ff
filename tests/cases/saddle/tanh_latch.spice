* Latch of two inverting tanh transconductors, a capacitor and a load conductance on each node
.subckt tanh_latch CLK D VGND VNB VPB VPWR Q
.param gm=200u isat=20u gload=50u cnode=10f vmid=0.71234567

* midpoint the loads return to
Vmid mid VGND {vmid}

* node a, driven from b
Ba VGND a I=-isat*tanh(gm*(v(b)-v(mid))/isat)
Ra a mid {1/gload}
Ca a VGND {cnode}

* node b, driven from a
Bb VGND b I=-isat*tanh(gm*(v(a)-v(mid))/isat)
Rb b mid {1/gload}
Cb b VGND {cnode}

* output buffer
Bq Q VGND V=v(b)
.ends tanh_latch
