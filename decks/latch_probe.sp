* CK-to-Q of ${cell} with D ${edge} ${offset} s before CLK at ${corner}
${header}
.include "${netlist}"
.option method=gear reltol=1e-6 seed=1

* supplies
VPWR VPWR 0 ${vdd}
VPB VPB 0 ${vdd}
VGND VGND 0 0
VNB VNB 0 0

* edge 1 stores the old value, edge 2 (50% at t1) samples the new one
VCLK CLK 0 PWL(0 0 ${tstore} 0 ${tstore_top} ${vdd} ${tfall} ${vdd} ${tfall_bottom} 0
+ ${tclk_start} 0 ${tclk_end} ${vdd})
VD D 0 PWL(0 ${vold} ${tdata_start} ${vold} ${tdata_end} ${vnew})

Xdut ${ports} ${cell}
CL Q 0 ${cload}

.control
tran ${tstep} ${tstop}
meas tran qend find v(Q) at=${tread}
echo "probe_qend = $$&qend"
${delay}
.endc
.end
