* ${timing_type} ${edge}_constraint of ${dpin} against rising ${cpin} of ${cell} at ${corner}
* case: ${case}
${header}
.include "${netlist}"
.option method=gear reltol=1e-4 seed=1
.param trc=${trc0} trd=${trd0} tp=${tp0} off=${off0}
.param ts=${ts}
.param t1={ts+tp+trc/2}

* supplies
VPWR VPWR 0 ${vdd}
VPB VPB 0 ${vdd}
VGND VGND 0 0
VNB VNB 0 0

* edge 0 stores the starting state, edge 1 is the measured edge (50% at t1)
V${cpin} ${cpin} 0 PWL(0 0 {ts} 0 {ts+trc} ${vdd} {ts+tp/2} ${vdd} {ts+tp/2+trc} 0
+ {ts+tp} 0 {ts+tp+trc} ${vdd} {ts+1.5*tp} ${vdd} {ts+1.5*tp+trc} 0)

* other inputs: asynchronous pins held inactive, side pins set while the clock is low,
* and the constrained transition with its 50% point off before t1 (setup) or after it (hold)
${input_sources}

Xdut ${ports} ${cell}
CL ${out} 0 ${cload}
${other_loads}

.save v(${cpin}) v(${dpin}) v(${out})
.end
