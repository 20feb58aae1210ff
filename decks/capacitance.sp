* capacitance.sp: input pin capacitance of ${cell} at ${corner}, charge over the swing
${header}
.include "${netlist}"
.option method=gear reltol=1e-4 seed=1

* supplies
VPWR VPWR 0 ${vdd}
VPB VPB 0 ${vdd}
VGND VGND 0 0
VNB VNB 0 0

* inputs, one time slot a measured pin
* A measured pin is pulsed once before its measured rise and fall. A clock edge that
* stores a value stores it on that first pulse, so the stored value does not change
* during the measured edges.
${sources}

Xdut ${ports} ${cell}

* output loads
${loads}

.control
set num_threads=1
tran ${tstep} ${tstop} 0 ${tmax}

* integrate each pin's source current over its two windows
* Every window opens ${lead} s before its ramp and closes where the next one opens.
* The charge into the pin is the negative of the source's current, and a reversed sign
* gives a negative capacitance, which the reader rejects.
let slot = 0
foreach pin ${pins}
  let rise_from = ${rise_from} + slot*${slot}
  let fall_from = rise_from + ${phase}
  let fall_to = fall_from + ${phase}
  let q_rise = 0
  let q_fall = 0
  meas tran q_rise integ i(vin_$$pin) from=$$&rise_from to=$$&fall_from
  meas tran q_fall integ i(vin_$$pin) from=$$&fall_from to=$$&fall_to
  let c_rise = -q_rise/${vdd}
  let c_fall = q_fall/${vdd}
  echo "cap_rise_$$pin = $$&c_rise"
  echo "cap_fall_$$pin = $$&c_fall"
  let slot = slot + 1
end
quit
.endc
.end
