* adder_chain: fa4 through the additions whose carry ripples through every bit
* written by benches/adder.tcl from the Liberty files; do not edit
* tt DATA phase 3 ns: 1.3 times the Liberty DATA path to S1[3], 2.121 ns
* tt NULL phase 2.5 ns: 1.3 times the Liberty NULL path to S1[3], 1.795 ns
* ss DATA phase 4.5 ns: 1.3 times the Liberty DATA path to S1[3], 3.349 ns
* ss NULL phase 3.5 ns: 1.3 times the Liberty NULL path to S1[3], 2.635 ns
* data_ns, null_ns: from the middle of the input edge until the last output crosses VDD/2, rising after DATA and falling after NULL
* cycle_ns: data_ns plus null_ns of one addition; energy_fj: VPWR charge from one DATA edge to the next times VDD
* each figure is the largest over the additions; inputs ramp in 50 ps, outputs load 10 fF
* addition k: DATA edge at null_phase + k cycles, NULL edge at k + 1 cycles
*@ corner tt 1.8 3 2.5
*@ corner ss 1.6 4.5 3.5
.param data_phase = {vdd > 1.7 ? 3n : 4.5n}
.param null_phase = {vdd > 1.7 ? 2.5n : 3.5n}
.param cycle = {data_phase + null_phase}
.param ramp = 50p
vpwr vpwr 0 {vdd}
vgnd vgnd 0 0
*@ addition 0 15 0 0
*@ addition 1 15 0 1
*@ addition 2 0 15 0
*@ addition 3 0 15 1
va0_0 a0_0 0 pwl(0 0 {2*cycle+null_phase} 0 {2*cycle+null_phase+ramp} {vdd} {3*cycle} {vdd} {3*cycle+ramp} 0 {3*cycle+null_phase} 0 {3*cycle+null_phase+ramp} {vdd} {4*cycle} {vdd} {4*cycle+ramp} 0)
va0_1 a0_1 0 pwl(0 0 {2*cycle+null_phase} 0 {2*cycle+null_phase+ramp} {vdd} {3*cycle} {vdd} {3*cycle+ramp} 0 {3*cycle+null_phase} 0 {3*cycle+null_phase+ramp} {vdd} {4*cycle} {vdd} {4*cycle+ramp} 0)
va0_2 a0_2 0 pwl(0 0 {2*cycle+null_phase} 0 {2*cycle+null_phase+ramp} {vdd} {3*cycle} {vdd} {3*cycle+ramp} 0 {3*cycle+null_phase} 0 {3*cycle+null_phase+ramp} {vdd} {4*cycle} {vdd} {4*cycle+ramp} 0)
va0_3 a0_3 0 pwl(0 0 {2*cycle+null_phase} 0 {2*cycle+null_phase+ramp} {vdd} {3*cycle} {vdd} {3*cycle+ramp} 0 {3*cycle+null_phase} 0 {3*cycle+null_phase+ramp} {vdd} {4*cycle} {vdd} {4*cycle+ramp} 0)
va1_0 a1_0 0 pwl(0 0 {null_phase} 0 {null_phase+ramp} {vdd} {cycle} {vdd} {cycle+ramp} 0 {cycle+null_phase} 0 {cycle+null_phase+ramp} {vdd} {2*cycle} {vdd} {2*cycle+ramp} 0)
va1_1 a1_1 0 pwl(0 0 {null_phase} 0 {null_phase+ramp} {vdd} {cycle} {vdd} {cycle+ramp} 0 {cycle+null_phase} 0 {cycle+null_phase+ramp} {vdd} {2*cycle} {vdd} {2*cycle+ramp} 0)
va1_2 a1_2 0 pwl(0 0 {null_phase} 0 {null_phase+ramp} {vdd} {cycle} {vdd} {cycle+ramp} 0 {cycle+null_phase} 0 {cycle+null_phase+ramp} {vdd} {2*cycle} {vdd} {2*cycle+ramp} 0)
va1_3 a1_3 0 pwl(0 0 {null_phase} 0 {null_phase+ramp} {vdd} {cycle} {vdd} {cycle+ramp} 0 {cycle+null_phase} 0 {cycle+null_phase+ramp} {vdd} {2*cycle} {vdd} {2*cycle+ramp} 0)
vb0_0 b0_0 0 pwl(0 0 {null_phase} 0 {null_phase+ramp} {vdd} {cycle} {vdd} {cycle+ramp} 0 {cycle+null_phase} 0 {cycle+null_phase+ramp} {vdd} {2*cycle} {vdd} {2*cycle+ramp} 0)
vb0_1 b0_1 0 pwl(0 0 {null_phase} 0 {null_phase+ramp} {vdd} {cycle} {vdd} {cycle+ramp} 0 {cycle+null_phase} 0 {cycle+null_phase+ramp} {vdd} {2*cycle} {vdd} {2*cycle+ramp} 0)
vb0_2 b0_2 0 pwl(0 0 {null_phase} 0 {null_phase+ramp} {vdd} {cycle} {vdd} {cycle+ramp} 0 {cycle+null_phase} 0 {cycle+null_phase+ramp} {vdd} {2*cycle} {vdd} {2*cycle+ramp} 0)
vb0_3 b0_3 0 pwl(0 0 {null_phase} 0 {null_phase+ramp} {vdd} {cycle} {vdd} {cycle+ramp} 0 {cycle+null_phase} 0 {cycle+null_phase+ramp} {vdd} {2*cycle} {vdd} {2*cycle+ramp} 0)
vb1_0 b1_0 0 pwl(0 0 {2*cycle+null_phase} 0 {2*cycle+null_phase+ramp} {vdd} {3*cycle} {vdd} {3*cycle+ramp} 0 {3*cycle+null_phase} 0 {3*cycle+null_phase+ramp} {vdd} {4*cycle} {vdd} {4*cycle+ramp} 0)
vb1_1 b1_1 0 pwl(0 0 {2*cycle+null_phase} 0 {2*cycle+null_phase+ramp} {vdd} {3*cycle} {vdd} {3*cycle+ramp} 0 {3*cycle+null_phase} 0 {3*cycle+null_phase+ramp} {vdd} {4*cycle} {vdd} {4*cycle+ramp} 0)
vb1_2 b1_2 0 pwl(0 0 {2*cycle+null_phase} 0 {2*cycle+null_phase+ramp} {vdd} {3*cycle} {vdd} {3*cycle+ramp} 0 {3*cycle+null_phase} 0 {3*cycle+null_phase+ramp} {vdd} {4*cycle} {vdd} {4*cycle+ramp} 0)
vb1_3 b1_3 0 pwl(0 0 {2*cycle+null_phase} 0 {2*cycle+null_phase+ramp} {vdd} {3*cycle} {vdd} {3*cycle+ramp} 0 {3*cycle+null_phase} 0 {3*cycle+null_phase+ramp} {vdd} {4*cycle} {vdd} {4*cycle+ramp} 0)
vci0 ci0 0 pwl(0 0 {null_phase} 0 {null_phase+ramp} {vdd} {cycle} {vdd} {cycle+ramp} 0 {2*cycle+null_phase} 0 {2*cycle+null_phase+ramp} {vdd} {3*cycle} {vdd} {3*cycle+ramp} 0)
vci1 ci1 0 pwl(0 0 {cycle+null_phase} 0 {cycle+null_phase+ramp} {vdd} {2*cycle} {vdd} {2*cycle+ramp} 0 {3*cycle+null_phase} 0 {3*cycle+null_phase+ramp} {vdd} {4*cycle} {vdd} {4*cycle+ramp} 0)
xfa4 a0_0 a0_1 a0_2 a0_3 a1_0 a1_1 a1_2 a1_3 b0_0 b0_1 b0_2 b0_3 b1_0 b1_1 b1_2 b1_3 ci0 ci1 s0_0 s0_1 s0_2 s0_3 s1_0 s1_1 s1_2 s1_3 co0 co1 vpwr vgnd fa4
cs0_0 s0_0 0 10f
cs0_1 s0_1 0 10f
cs0_2 s0_2 0 10f
cs0_3 s0_3 0 10f
cs1_0 s1_0 0 10f
cs1_1 s1_1 0 10f
cs1_2 s1_2 0 10f
cs1_3 s1_3 0 10f
cco0 co0 0 10f
cco1 co1 0 10f
.options klu
.tran 5p {4*cycle+null_phase} 0 5p
.csparam vdd_level = {vdd}
.csparam null_phase = {null_phase}
.csparam cycle = {cycle}
.csparam ramp = {ramp}
.save v(s0_0) v(s0_1) v(s0_2) v(s0_3) v(s1_0) v(s1_1) v(s1_2) v(s1_3) v(co0) v(co1) i(vpwr)
.control
run
let half = vdd_level / 2
echo > adder_chain.meas
let data_edge0 = null_phase + 0 * cycle
let null_edge0 = 1 * cycle
let next0 = null_edge0 + null_phase
let data_edge0_middle = data_edge0 + ramp / 2
let null_edge0_middle = null_edge0 + ramp / 2
meas tran rise_s0_0 when v(s1_0)=$&half rise=1 td=$&data_edge0_middle >> adder_chain.meas
meas tran fall_s0_0 when v(s1_0)=$&half fall=1 td=$&null_edge0_middle >> adder_chain.meas
meas tran rise_s1_0 when v(s1_1)=$&half rise=1 td=$&data_edge0_middle >> adder_chain.meas
meas tran fall_s1_0 when v(s1_1)=$&half fall=1 td=$&null_edge0_middle >> adder_chain.meas
meas tran rise_s2_0 when v(s1_2)=$&half rise=1 td=$&data_edge0_middle >> adder_chain.meas
meas tran fall_s2_0 when v(s1_2)=$&half fall=1 td=$&null_edge0_middle >> adder_chain.meas
meas tran rise_s3_0 when v(s1_3)=$&half rise=1 td=$&data_edge0_middle >> adder_chain.meas
meas tran fall_s3_0 when v(s1_3)=$&half fall=1 td=$&null_edge0_middle >> adder_chain.meas
meas tran rise_co_0 when v(co0)=$&half rise=1 td=$&data_edge0_middle >> adder_chain.meas
meas tran fall_co_0 when v(co0)=$&half fall=1 td=$&null_edge0_middle >> adder_chain.meas
compose rises0 values $&rise_s0_0 $&rise_s1_0 $&rise_s2_0 $&rise_s3_0 $&rise_co_0
compose falls0 values $&fall_s0_0 $&fall_s1_0 $&fall_s2_0 $&fall_s3_0 $&fall_co_0
let data_ns0 = (vecmax(rises0) - data_edge0_middle) * 1e9
let null_ns0 = (vecmax(falls0) - null_edge0_middle) * 1e9
let cycle_ns0 = data_ns0 + null_ns0
meas tran charge0 integ i(vpwr) from=$&data_edge0 to=$&next0 >> adder_chain.meas
let energy_fj0 = -charge0 * vdd_level * 1e15
let data_edge1 = null_phase + 1 * cycle
let null_edge1 = 2 * cycle
let next1 = null_edge1 + null_phase
let data_edge1_middle = data_edge1 + ramp / 2
let null_edge1_middle = null_edge1 + ramp / 2
meas tran rise_s0_1 when v(s0_0)=$&half rise=1 td=$&data_edge1_middle >> adder_chain.meas
meas tran fall_s0_1 when v(s0_0)=$&half fall=1 td=$&null_edge1_middle >> adder_chain.meas
meas tran rise_s1_1 when v(s0_1)=$&half rise=1 td=$&data_edge1_middle >> adder_chain.meas
meas tran fall_s1_1 when v(s0_1)=$&half fall=1 td=$&null_edge1_middle >> adder_chain.meas
meas tran rise_s2_1 when v(s0_2)=$&half rise=1 td=$&data_edge1_middle >> adder_chain.meas
meas tran fall_s2_1 when v(s0_2)=$&half fall=1 td=$&null_edge1_middle >> adder_chain.meas
meas tran rise_s3_1 when v(s0_3)=$&half rise=1 td=$&data_edge1_middle >> adder_chain.meas
meas tran fall_s3_1 when v(s0_3)=$&half fall=1 td=$&null_edge1_middle >> adder_chain.meas
meas tran rise_co_1 when v(co1)=$&half rise=1 td=$&data_edge1_middle >> adder_chain.meas
meas tran fall_co_1 when v(co1)=$&half fall=1 td=$&null_edge1_middle >> adder_chain.meas
compose rises1 values $&rise_s0_1 $&rise_s1_1 $&rise_s2_1 $&rise_s3_1 $&rise_co_1
compose falls1 values $&fall_s0_1 $&fall_s1_1 $&fall_s2_1 $&fall_s3_1 $&fall_co_1
let data_ns1 = (vecmax(rises1) - data_edge1_middle) * 1e9
let null_ns1 = (vecmax(falls1) - null_edge1_middle) * 1e9
let cycle_ns1 = data_ns1 + null_ns1
meas tran charge1 integ i(vpwr) from=$&data_edge1 to=$&next1 >> adder_chain.meas
let energy_fj1 = -charge1 * vdd_level * 1e15
let data_edge2 = null_phase + 2 * cycle
let null_edge2 = 3 * cycle
let next2 = null_edge2 + null_phase
let data_edge2_middle = data_edge2 + ramp / 2
let null_edge2_middle = null_edge2 + ramp / 2
meas tran rise_s0_2 when v(s1_0)=$&half rise=1 td=$&data_edge2_middle >> adder_chain.meas
meas tran fall_s0_2 when v(s1_0)=$&half fall=1 td=$&null_edge2_middle >> adder_chain.meas
meas tran rise_s1_2 when v(s1_1)=$&half rise=1 td=$&data_edge2_middle >> adder_chain.meas
meas tran fall_s1_2 when v(s1_1)=$&half fall=1 td=$&null_edge2_middle >> adder_chain.meas
meas tran rise_s2_2 when v(s1_2)=$&half rise=1 td=$&data_edge2_middle >> adder_chain.meas
meas tran fall_s2_2 when v(s1_2)=$&half fall=1 td=$&null_edge2_middle >> adder_chain.meas
meas tran rise_s3_2 when v(s1_3)=$&half rise=1 td=$&data_edge2_middle >> adder_chain.meas
meas tran fall_s3_2 when v(s1_3)=$&half fall=1 td=$&null_edge2_middle >> adder_chain.meas
meas tran rise_co_2 when v(co0)=$&half rise=1 td=$&data_edge2_middle >> adder_chain.meas
meas tran fall_co_2 when v(co0)=$&half fall=1 td=$&null_edge2_middle >> adder_chain.meas
compose rises2 values $&rise_s0_2 $&rise_s1_2 $&rise_s2_2 $&rise_s3_2 $&rise_co_2
compose falls2 values $&fall_s0_2 $&fall_s1_2 $&fall_s2_2 $&fall_s3_2 $&fall_co_2
let data_ns2 = (vecmax(rises2) - data_edge2_middle) * 1e9
let null_ns2 = (vecmax(falls2) - null_edge2_middle) * 1e9
let cycle_ns2 = data_ns2 + null_ns2
meas tran charge2 integ i(vpwr) from=$&data_edge2 to=$&next2 >> adder_chain.meas
let energy_fj2 = -charge2 * vdd_level * 1e15
let data_edge3 = null_phase + 3 * cycle
let null_edge3 = 4 * cycle
let next3 = null_edge3 + null_phase
let data_edge3_middle = data_edge3 + ramp / 2
let null_edge3_middle = null_edge3 + ramp / 2
meas tran rise_s0_3 when v(s0_0)=$&half rise=1 td=$&data_edge3_middle >> adder_chain.meas
meas tran fall_s0_3 when v(s0_0)=$&half fall=1 td=$&null_edge3_middle >> adder_chain.meas
meas tran rise_s1_3 when v(s0_1)=$&half rise=1 td=$&data_edge3_middle >> adder_chain.meas
meas tran fall_s1_3 when v(s0_1)=$&half fall=1 td=$&null_edge3_middle >> adder_chain.meas
meas tran rise_s2_3 when v(s0_2)=$&half rise=1 td=$&data_edge3_middle >> adder_chain.meas
meas tran fall_s2_3 when v(s0_2)=$&half fall=1 td=$&null_edge3_middle >> adder_chain.meas
meas tran rise_s3_3 when v(s0_3)=$&half rise=1 td=$&data_edge3_middle >> adder_chain.meas
meas tran fall_s3_3 when v(s0_3)=$&half fall=1 td=$&null_edge3_middle >> adder_chain.meas
meas tran rise_co_3 when v(co1)=$&half rise=1 td=$&data_edge3_middle >> adder_chain.meas
meas tran fall_co_3 when v(co1)=$&half fall=1 td=$&null_edge3_middle >> adder_chain.meas
compose rises3 values $&rise_s0_3 $&rise_s1_3 $&rise_s2_3 $&rise_s3_3 $&rise_co_3
compose falls3 values $&fall_s0_3 $&fall_s1_3 $&fall_s2_3 $&fall_s3_3 $&fall_co_3
let data_ns3 = (vecmax(rises3) - data_edge3_middle) * 1e9
let null_ns3 = (vecmax(falls3) - null_edge3_middle) * 1e9
let cycle_ns3 = data_ns3 + null_ns3
meas tran charge3 integ i(vpwr) from=$&data_edge3 to=$&next3 >> adder_chain.meas
let energy_fj3 = -charge3 * vdd_level * 1e15
compose data_ns_all values $&data_ns0 $&data_ns1 $&data_ns2 $&data_ns3
let data_ns = vecmax(data_ns_all)
compose null_ns_all values $&null_ns0 $&null_ns1 $&null_ns2 $&null_ns3
let null_ns = vecmax(null_ns_all)
compose cycle_ns_all values $&cycle_ns0 $&cycle_ns1 $&cycle_ns2 $&cycle_ns3
let cycle_ns = vecmax(cycle_ns_all)
compose energy_fj_all values $&energy_fj0 $&energy_fj1 $&energy_fj2 $&energy_fj3
let energy_fj = vecmax(energy_fj_all)
print data_ns null_ns cycle_ns energy_fj
print data_ns null_ns cycle_ns energy_fj > adder_chain.figures
.endc
.end
