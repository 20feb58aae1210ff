* point ${k}: input transition ${tslew} s, load ${cload} F
alterparam tslew=${tslew}
alterparam cload=${cload}
reset
tran ${tstep} ${tstop}
meas tran e1_${k} trig v(CLK) val=${vmid} rise=2 targ v(${out}) val=${vmid} ${e1}=1 td=${td1}
meas tran e2_${k} trig v(CLK) val=${vmid} rise=3 targ v(${out}) val=${vmid} ${e2}=1 td=${td2}
meas tran s1_${k} trig v(${out}) val=${v1a} ${e1}=1 td=${td1} targ v(${out}) val=${v1b} ${e1}=1 td=${td1}
meas tran s2_${k} trig v(${out}) val=${v2a} ${e2}=1 td=${td2} targ v(${out}) val=${v2b} ${e2}=1 td=${td2}
meas tran q1_${k} find v(${out}) at=${td1}
meas tran q2_${k} find v(${out}) at=${td2}
echo "ckq_${k}_d1 = $$&e1_${k}"
echo "ckq_${k}_d2 = $$&e2_${k}"
echo "ckq_${k}_s1 = $$&s1_${k}"
echo "ckq_${k}_s2 = $$&s2_${k}"
echo "ckq_${k}_q1 = $$&q1_${k}"
echo "ckq_${k}_q2 = $$&q2_${k}"
