* ${timing_type} ${edge}_constraint of ${dpin} against rising ${cpin} of ${cell} at ${corner}
* case: ${case}
${header}
.include "${netlist}"
.option method=gear reltol=1e-4 seed=1
.param trc=${trc0} trd=${trd0} t1=${t10} off=${off0}
.param ts=${ts} tr0=${tr0} thigh=${thigh}
.param tmove={ts+tr0+${tmove}}

* supplies
VPWR VPWR 0 ${vdd}
VPB VPB 0 ${vdd}
VGND VGND 0 0
VNB VNB 0 0

* edge 0 stores the starting state with a fast ramp, edge 1 is the measured edge (50% at t1)
V${cpin} ${cpin} 0 PWL(0 0 {ts} 0 {ts+tr0} ${vdd} {ts+tr0+thigh} ${vdd} {ts+2*tr0+thigh} 0
+ {t1-trc/2} 0 {t1+trc/2} ${vdd})

* other inputs: asynchronous pins held inactive, side pins moved after edge 0 as data
* launched by it would be, and the constrained transition with its 50% point off
* before t1 (setup) or after it (hold)
${input_sources}

Xdut ${ports} ${cell}
CL ${out} 0 ${cload}
${other_loads}

.save v(${cpin}) v(${dpin}) v(${out})
.end
