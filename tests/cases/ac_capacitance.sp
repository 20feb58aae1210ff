* ac_capacitance.sp: small-signal capacitance of ${pin} of ${cell} swept over its DC level
${header}
.include "${netlist}"

* supplies and the held input
VPWR VPWR 0 ${vdd}
VPB VPB 0 ${vdd}
VGND VGND 0 0
VNB VNB 0 0
Vheld ${held} 0 0
Vin ${pin} 0 dc 0 ac 1

Xdut ${ports} ${cell}
CL Q 0 0.5f

* trapezoid sum of C(v) dv over 0 to VDD, divided by VDD
.control
set num_threads=1
let n = 0
let total = 0
let c_ac = 0
while n <= ${steps}
  alter vin dc = n*${vdd}/${steps}
  ac lin 1 1e6 1e6
  let c = -imag(i(vin))/(2*pi*1e6)
  if n = 0 | n = ${steps}
    let c = c/2
  end
  let total = total + c
  let n = n + 1
end
let c_ac = total/${steps}
echo "c_ac = $$&c_ac"
quit
.endc
.end
