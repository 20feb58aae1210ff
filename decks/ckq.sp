* rising_edge CLK to ${out} of ${cell} at ${corner}
${header}
.include "${netlist}"
.option method=gear reltol=1e-4 seed=1
.param tslew=${tslew0} cload=${cload0}

* full-swing ramp of the driver waveform "ramp", timed by its 20-80% transition
.param tr={tslew/${swing}}
.param tp={4*tr+${tbase}}
.param ts=0.2n

* supplies and held inputs
VPWR VPWR 0 ${vdd}
VPB VPB 0 ${vdd}
VGND VGND 0 0
VNB VNB 0 0
${fixed_sources}

* edge 0 stores the starting state, edges 1 and 2 give the two output edges
Vclk CLK 0 PWL(0 0 {ts} 0 {ts+tr} ${vdd} {ts+tp/2} ${vdd} {ts+tp/2+tr} 0
+ {ts+tp} 0 {ts+tp+tr} ${vdd} {ts+1.5*tp} ${vdd} {ts+1.5*tp+tr} 0
+ {ts+2*tp} 0 {ts+2*tp+tr} ${vdd} {ts+2.5*tp} ${vdd} {ts+2.5*tp+tr} 0)

* data changes in the middle of each clock-low phase
Vd ${dpin} 0 PWL(0 ${d0} {ts+0.75*tp} ${d0} {ts+0.75*tp+20p} ${d1} {ts+1.75*tp} ${d1} {ts+1.75*tp+20p} ${d0})

Xdut ${ports} ${cell}
CL ${out} 0 {cload}
${other_loads}

.control
set num_threads=1
${sweep}
quit
.endc
.end
