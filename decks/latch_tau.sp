* ${latch} latch of ${cell} held at its saddle with ${cpin} ${clock} and D ${level}, at ${corner}
${header}
.include "${netlist}"
.option method=gear reltol=1e-6 abstol=1e-15 vntol=1e-9 chgtol=1e-18 seed=1

* supplies and held inputs
VPWR VPWR 0 ${vdd}
VPB VPB 0 ${vdd}
VGND VGND 0 0
VNB VNB 0 0
${fixed_sources}
V${cpin} ${cpin} 0 ${clevel}
V${dpin} ${dpin} 0 ${dlevel}

* cell with its probe subnode brought out
Xdut ${ports} latch ${subckt}
${loads}

* forcing source on the probe subnode
* The switch holds the node through the operating point and opens at ${open} s, because
* a .nodeset alone lets gmin stepping settle the latch in a stable state.
Vforce force 0 DC 0
Sforce force latch open 0 forcing
Vopen open 0 PWL(0 1 ${open} 1 ${open_end} 0)
.model forcing sw vt=0.5 vh=0 ron=1 roff=1e15

* kick off the saddle
* A node released exactly on its saddle can rest there for the whole transient.
Ikick 0 latch PULSE(0 ${kick_a} ${kick} ${kick_edge} ${kick_edge} ${kick_width})

.save v(latch) i(vforce)
.end
