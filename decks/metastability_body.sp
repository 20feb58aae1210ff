${header}
.include "${netlist}"
.option method=gear reltol=1e-6 abstol=1e-15 vntol=1e-9 chgtol=1e-18 seed=1
.param tb=${tb} d=0 side=-1
.param t1=${t1} tr=${tr} ts=${ts} thigh=${thigh}${low_param}

* supplies and held inputs
VPWR VPWR 0 ${vdd}
VPB VPB 0 ${vdd}
VGND VGND 0 0
VNB VNB 0 0
${fixed_sources}

* edge 0 stores the old value; edge 1 (50% at t1) samples D ${clock_note}
V${cpin} ${cpin} 0 PWL(0 0 {ts} 0 {ts+tr} ${vdd} {ts+tr+thigh} ${vdd} {ts+2*tr+thigh} 0
+ {t1-tr/2} 0 {t1+tr/2} ${vdd}${clock_fall})

* D crosses 50% at t1 + tb + side*d: side -1 is where Q takes the new value
V${dpin} ${dpin} 0 PWL(0 ${vold} {t1+tb+side*d-tr/2} ${vold} {t1+tb+side*d+tr/2} ${vnew})

Xdut ${ports} ${cell}
CL ${out} 0 ${cload}
${other_loads}

.save v(${cpin}) v(${dpin}) v(${out})
