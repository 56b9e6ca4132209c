* fa1: the fa bit through every input combination in every order of arrival and of departure, DATA and NULL alternating
* written by benches/fa1.tcl from the Liberty files; do not edit
* tt DATA spacing 1.5 ns: 1.3 times the Liberty DATA path CI0 to CO0 to S1[0] and its last transition, 0.683 + 0.125 ns
* tt NULL spacing 1.5 ns: 1.3 times the Liberty NULL path B0[0] to CO0 to S1[0] and its last transition, 0.667 + 0.102 ns
* ss DATA spacing 2 ns: 1.3 times the Liberty DATA path CI0 to CO0 to S1[0] and its last transition, 1.079 + 0.171 ns
* ss NULL spacing 1.5 ns: 1.3 times the Liberty NULL path B0[0] to CO0 to S1[0] and its last transition, 0.982 + 0.149 ns
* inputs ramp in 50 ps, outputs load 10 fF
* walk k: the inputs arrive in order from null_spacing + k cycles, one data_spacing apart, then leave in order one null_spacing apart
*@ corner tt 1.8 1.5 1.5
*@ corner ss 1.6 2 1.5
.param data_spacing = {vdd > 1.7 ? 1.5n : 2n}
.param null_spacing = {vdd > 1.7 ? 1.5n : 1.5n}
.param cycle = {3*data_spacing + 3*null_spacing}
.param ramp = 50p
vpwr vpwr 0 {vdd}
vgnd vgnd 0 0
*@ walk 0 0 0 0 A-B-CI A-B-CI
*@ walk 1 0 0 0 A-CI-B A-CI-B
*@ walk 2 0 0 0 B-A-CI B-A-CI
*@ walk 3 0 0 0 B-CI-A B-CI-A
*@ walk 4 0 0 0 CI-A-B CI-A-B
*@ walk 5 0 0 0 CI-B-A CI-B-A
*@ walk 6 0 0 1 A-B-CI A-CI-B
*@ walk 7 0 0 1 A-CI-B B-A-CI
*@ walk 8 0 0 1 B-A-CI B-CI-A
*@ walk 9 0 0 1 B-CI-A CI-A-B
*@ walk 10 0 0 1 CI-A-B CI-B-A
*@ walk 11 0 0 1 CI-B-A A-B-CI
*@ walk 12 0 1 0 A-B-CI B-A-CI
*@ walk 13 0 1 0 A-CI-B B-CI-A
*@ walk 14 0 1 0 B-A-CI CI-A-B
*@ walk 15 0 1 0 B-CI-A CI-B-A
*@ walk 16 0 1 0 CI-A-B A-B-CI
*@ walk 17 0 1 0 CI-B-A A-CI-B
*@ walk 18 0 1 1 A-B-CI B-CI-A
*@ walk 19 0 1 1 A-CI-B CI-A-B
*@ walk 20 0 1 1 B-A-CI CI-B-A
*@ walk 21 0 1 1 B-CI-A A-B-CI
*@ walk 22 0 1 1 CI-A-B A-CI-B
*@ walk 23 0 1 1 CI-B-A B-A-CI
*@ walk 24 1 0 0 A-B-CI CI-A-B
*@ walk 25 1 0 0 A-CI-B CI-B-A
*@ walk 26 1 0 0 B-A-CI A-B-CI
*@ walk 27 1 0 0 B-CI-A A-CI-B
*@ walk 28 1 0 0 CI-A-B B-A-CI
*@ walk 29 1 0 0 CI-B-A B-CI-A
*@ walk 30 1 0 1 A-B-CI CI-B-A
*@ walk 31 1 0 1 A-CI-B A-B-CI
*@ walk 32 1 0 1 B-A-CI A-CI-B
*@ walk 33 1 0 1 B-CI-A B-A-CI
*@ walk 34 1 0 1 CI-A-B B-CI-A
*@ walk 35 1 0 1 CI-B-A CI-A-B
*@ walk 36 1 1 0 A-B-CI A-B-CI
*@ walk 37 1 1 0 A-CI-B A-CI-B
*@ walk 38 1 1 0 B-A-CI B-A-CI
*@ walk 39 1 1 0 B-CI-A B-CI-A
*@ walk 40 1 1 0 CI-A-B CI-A-B
*@ walk 41 1 1 0 CI-B-A CI-B-A
*@ walk 42 1 1 1 A-B-CI A-CI-B
*@ walk 43 1 1 1 A-CI-B B-A-CI
*@ walk 44 1 1 1 B-A-CI B-CI-A
*@ walk 45 1 1 1 B-CI-A CI-A-B
*@ walk 46 1 1 1 CI-A-B CI-B-A
*@ walk 47 1 1 1 CI-B-A A-B-CI
va0_0 a0_0 0 pwl(0 0 {null_spacing} 0 {null_spacing+ramp} {vdd} {null_spacing+3*data_spacing} {vdd} {null_spacing+3*data_spacing+ramp} 0 {null_spacing+cycle} 0 {null_spacing+cycle+ramp} {vdd} {null_spacing+cycle+3*data_spacing} {vdd} {null_spacing+cycle+3*data_spacing+ramp} 0 {null_spacing+2*cycle+data_spacing} 0 {null_spacing+2*cycle+data_spacing+ramp} {vdd} {null_spacing+2*cycle+3*data_spacing+null_spacing} {vdd} {null_spacing+2*cycle+3*data_spacing+null_spacing+ramp} 0 {null_spacing+3*cycle+2*data_spacing} 0 {null_spacing+3*cycle+2*data_spacing+ramp} {vdd} {null_spacing+3*cycle+3*data_spacing+2*null_spacing} {vdd} {null_spacing+3*cycle+3*data_spacing+2*null_spacing+ramp} 0 {null_spacing+4*cycle+data_spacing} 0 {null_spacing+4*cycle+data_spacing+ramp} {vdd} {null_spacing+4*cycle+3*data_spacing+null_spacing} {vdd} {null_spacing+4*cycle+3*data_spacing+null_spacing+ramp} 0 {null_spacing+5*cycle+2*data_spacing} 0 {null_spacing+5*cycle+2*data_spacing+ramp} {vdd} {null_spacing+5*cycle+3*data_spacing+2*null_spacing} {vdd} {null_spacing+5*cycle+3*data_spacing+2*null_spacing+ramp} 0 {null_spacing+6*cycle} 0 {null_spacing+6*cycle+ramp} {vdd} {null_spacing+6*cycle+3*data_spacing} {vdd} {null_spacing+6*cycle+3*data_spacing+ramp} 0 {null_spacing+7*cycle} 0 {null_spacing+7*cycle+ramp} {vdd} {null_spacing+7*cycle+3*data_spacing+null_spacing} {vdd} {null_spacing+7*cycle+3*data_spacing+null_spacing+ramp} 0 {null_spacing+8*cycle+data_spacing} 0 {null_spacing+8*cycle+data_spacing+ramp} {vdd} {null_spacing+8*cycle+3*data_spacing+2*null_spacing} {vdd} {null_spacing+8*cycle+3*data_spacing+2*null_spacing+ramp} 0 {null_spacing+9*cycle+2*data_spacing} 0 {null_spacing+9*cycle+2*data_spacing+ramp} {vdd} {null_spacing+9*cycle+3*data_spacing+null_spacing} {vdd} {null_spacing+9*cycle+3*data_spacing+null_spacing+ramp} 0 {null_spacing+10*cycle+data_spacing} 0 {null_spacing+10*cycle+data_spacing+ramp} {vdd} {null_spacing+10*cycle+3*data_spacing+2*null_spacing} {vdd} {null_spacing+10*cycle+3*data_spacing+2*null_spacing+ramp} 0 {null_spacing+11*cycle+2*data_spacing} 0 {null_spacing+11*cycle+2*data_spacing+ramp} {vdd} {null_spacing+11*cycle+3*data_spacing} {vdd} {null_spacing+11*cycle+3*data_spacing+ramp} 0 {null_spacing+12*cycle} 0 {null_spacing+12*cycle+ramp} {vdd} {null_spacing+12*cycle+3*data_spacing+null_spacing} {vdd} {null_spacing+12*cycle+3*data_spacing+null_spacing+ramp} 0 {null_spacing+13*cycle} 0 {null_spacing+13*cycle+ramp} {vdd} {null_spacing+13*cycle+3*data_spacing+2*null_spacing} {vdd} {null_spacing+13*cycle+3*data_spacing+2*null_spacing+ramp} 0 {null_spacing+14*cycle+data_spacing} 0 {null_spacing+14*cycle+data_spacing+ramp} {vdd} {null_spacing+14*cycle+3*data_spacing+null_spacing} {vdd} {null_spacing+14*cycle+3*data_spacing+null_spacing+ramp} 0 {null_spacing+15*cycle+2*data_spacing} 0 {null_spacing+15*cycle+2*data_spacing+ramp} {vdd} {null_spacing+15*cycle+3*data_spacing+2*null_spacing} {vdd} {null_spacing+15*cycle+3*data_spacing+2*null_spacing+ramp} 0 {null_spacing+16*cycle+data_spacing} 0 {null_spacing+16*cycle+data_spacing+ramp} {vdd} {null_spacing+16*cycle+3*data_spacing} {vdd} {null_spacing+16*cycle+3*data_spacing+ramp} 0 {null_spacing+17*cycle+2*data_spacing} 0 {null_spacing+17*cycle+2*data_spacing+ramp} {vdd} {null_spacing+17*cycle+3*data_spacing} {vdd} {null_spacing+17*cycle+3*data_spacing+ramp} 0 {null_spacing+18*cycle} 0 {null_spacing+18*cycle+ramp} {vdd} {null_spacing+18*cycle+3*data_spacing+2*null_spacing} {vdd} {null_spacing+18*cycle+3*data_spacing+2*null_spacing+ramp} 0 {null_spacing+19*cycle} 0 {null_spacing+19*cycle+ramp} {vdd} {null_spacing+19*cycle+3*data_spacing+null_spacing} {vdd} {null_spacing+19*cycle+3*data_spacing+null_spacing+ramp} 0 {null_spacing+20*cycle+data_spacing} 0 {null_spacing+20*cycle+data_spacing+ramp} {vdd} {null_spacing+20*cycle+3*data_spacing+2*null_spacing} {vdd} {null_spacing+20*cycle+3*data_spacing+2*null_spacing+ramp} 0 {null_spacing+21*cycle+2*data_spacing} 0 {null_spacing+21*cycle+2*data_spacing+ramp} {vdd} {null_spacing+21*cycle+3*data_spacing} {vdd} {null_spacing+21*cycle+3*data_spacing+ramp} 0 {null_spacing+22*cycle+data_spacing} 0 {null_spacing+22*cycle+data_spacing+ramp} {vdd} {null_spacing+22*cycle+3*data_spacing} {vdd} {null_spacing+22*cycle+3*data_spacing+ramp} 0 {null_spacing+23*cycle+2*data_spacing} 0 {null_spacing+23*cycle+2*data_spacing+ramp} {vdd} {null_spacing+23*cycle+3*data_spacing+null_spacing} {vdd} {null_spacing+23*cycle+3*data_spacing+null_spacing+ramp} 0)
va1_0 a1_0 0 pwl(0 0 {null_spacing+24*cycle} 0 {null_spacing+24*cycle+ramp} {vdd} {null_spacing+24*cycle+3*data_spacing+null_spacing} {vdd} {null_spacing+24*cycle+3*data_spacing+null_spacing+ramp} 0 {null_spacing+25*cycle} 0 {null_spacing+25*cycle+ramp} {vdd} {null_spacing+25*cycle+3*data_spacing+2*null_spacing} {vdd} {null_spacing+25*cycle+3*data_spacing+2*null_spacing+ramp} 0 {null_spacing+26*cycle+data_spacing} 0 {null_spacing+26*cycle+data_spacing+ramp} {vdd} {null_spacing+26*cycle+3*data_spacing} {vdd} {null_spacing+26*cycle+3*data_spacing+ramp} 0 {null_spacing+27*cycle+2*data_spacing} 0 {null_spacing+27*cycle+2*data_spacing+ramp} {vdd} {null_spacing+27*cycle+3*data_spacing} {vdd} {null_spacing+27*cycle+3*data_spacing+ramp} 0 {null_spacing+28*cycle+data_spacing} 0 {null_spacing+28*cycle+data_spacing+ramp} {vdd} {null_spacing+28*cycle+3*data_spacing+null_spacing} {vdd} {null_spacing+28*cycle+3*data_spacing+null_spacing+ramp} 0 {null_spacing+29*cycle+2*data_spacing} 0 {null_spacing+29*cycle+2*data_spacing+ramp} {vdd} {null_spacing+29*cycle+3*data_spacing+2*null_spacing} {vdd} {null_spacing+29*cycle+3*data_spacing+2*null_spacing+ramp} 0 {null_spacing+30*cycle} 0 {null_spacing+30*cycle+ramp} {vdd} {null_spacing+30*cycle+3*data_spacing+2*null_spacing} {vdd} {null_spacing+30*cycle+3*data_spacing+2*null_spacing+ramp} 0 {null_spacing+31*cycle} 0 {null_spacing+31*cycle+ramp} {vdd} {null_spacing+31*cycle+3*data_spacing} {vdd} {null_spacing+31*cycle+3*data_spacing+ramp} 0 {null_spacing+32*cycle+data_spacing} 0 {null_spacing+32*cycle+data_spacing+ramp} {vdd} {null_spacing+32*cycle+3*data_spacing} {vdd} {null_spacing+32*cycle+3*data_spacing+ramp} 0 {null_spacing+33*cycle+2*data_spacing} 0 {null_spacing+33*cycle+2*data_spacing+ramp} {vdd} {null_spacing+33*cycle+3*data_spacing+null_spacing} {vdd} {null_spacing+33*cycle+3*data_spacing+null_spacing+ramp} 0 {null_spacing+34*cycle+data_spacing} 0 {null_spacing+34*cycle+data_spacing+ramp} {vdd} {null_spacing+34*cycle+3*data_spacing+2*null_spacing} {vdd} {null_spacing+34*cycle+3*data_spacing+2*null_spacing+ramp} 0 {null_spacing+35*cycle+2*data_spacing} 0 {null_spacing+35*cycle+2*data_spacing+ramp} {vdd} {null_spacing+35*cycle+3*data_spacing+null_spacing} {vdd} {null_spacing+35*cycle+3*data_spacing+null_spacing+ramp} 0 {null_spacing+36*cycle} 0 {null_spacing+36*cycle+ramp} {vdd} {null_spacing+36*cycle+3*data_spacing} {vdd} {null_spacing+36*cycle+3*data_spacing+ramp} 0 {null_spacing+37*cycle} 0 {null_spacing+37*cycle+ramp} {vdd} {null_spacing+37*cycle+3*data_spacing} {vdd} {null_spacing+37*cycle+3*data_spacing+ramp} 0 {null_spacing+38*cycle+data_spacing} 0 {null_spacing+38*cycle+data_spacing+ramp} {vdd} {null_spacing+38*cycle+3*data_spacing+null_spacing} {vdd} {null_spacing+38*cycle+3*data_spacing+null_spacing+ramp} 0 {null_spacing+39*cycle+2*data_spacing} 0 {null_spacing+39*cycle+2*data_spacing+ramp} {vdd} {null_spacing+39*cycle+3*data_spacing+2*null_spacing} {vdd} {null_spacing+39*cycle+3*data_spacing+2*null_spacing+ramp} 0 {null_spacing+40*cycle+data_spacing} 0 {null_spacing+40*cycle+data_spacing+ramp} {vdd} {null_spacing+40*cycle+3*data_spacing+null_spacing} {vdd} {null_spacing+40*cycle+3*data_spacing+null_spacing+ramp} 0 {null_spacing+41*cycle+2*data_spacing} 0 {null_spacing+41*cycle+2*data_spacing+ramp} {vdd} {null_spacing+41*cycle+3*data_spacing+2*null_spacing} {vdd} {null_spacing+41*cycle+3*data_spacing+2*null_spacing+ramp} 0 {null_spacing+42*cycle} 0 {null_spacing+42*cycle+ramp} {vdd} {null_spacing+42*cycle+3*data_spacing} {vdd} {null_spacing+42*cycle+3*data_spacing+ramp} 0 {null_spacing+43*cycle} 0 {null_spacing+43*cycle+ramp} {vdd} {null_spacing+43*cycle+3*data_spacing+null_spacing} {vdd} {null_spacing+43*cycle+3*data_spacing+null_spacing+ramp} 0 {null_spacing+44*cycle+data_spacing} 0 {null_spacing+44*cycle+data_spacing+ramp} {vdd} {null_spacing+44*cycle+3*data_spacing+2*null_spacing} {vdd} {null_spacing+44*cycle+3*data_spacing+2*null_spacing+ramp} 0 {null_spacing+45*cycle+2*data_spacing} 0 {null_spacing+45*cycle+2*data_spacing+ramp} {vdd} {null_spacing+45*cycle+3*data_spacing+null_spacing} {vdd} {null_spacing+45*cycle+3*data_spacing+null_spacing+ramp} 0 {null_spacing+46*cycle+data_spacing} 0 {null_spacing+46*cycle+data_spacing+ramp} {vdd} {null_spacing+46*cycle+3*data_spacing+2*null_spacing} {vdd} {null_spacing+46*cycle+3*data_spacing+2*null_spacing+ramp} 0 {null_spacing+47*cycle+2*data_spacing} 0 {null_spacing+47*cycle+2*data_spacing+ramp} {vdd} {null_spacing+47*cycle+3*data_spacing} {vdd} {null_spacing+47*cycle+3*data_spacing+ramp} 0)
vb0_0 b0_0 0 pwl(0 0 {null_spacing+data_spacing} 0 {null_spacing+data_spacing+ramp} {vdd} {null_spacing+3*data_spacing+null_spacing} {vdd} {null_spacing+3*data_spacing+null_spacing+ramp} 0 {null_spacing+cycle+2*data_spacing} 0 {null_spacing+cycle+2*data_spacing+ramp} {vdd} {null_spacing+cycle+3*data_spacing+2*null_spacing} {vdd} {null_spacing+cycle+3*data_spacing+2*null_spacing+ramp} 0 {null_spacing+2*cycle} 0 {null_spacing+2*cycle+ramp} {vdd} {null_spacing+2*cycle+3*data_spacing} {vdd} {null_spacing+2*cycle+3*data_spacing+ramp} 0 {null_spacing+3*cycle} 0 {null_spacing+3*cycle+ramp} {vdd} {null_spacing+3*cycle+3*data_spacing} {vdd} {null_spacing+3*cycle+3*data_spacing+ramp} 0 {null_spacing+4*cycle+2*data_spacing} 0 {null_spacing+4*cycle+2*data_spacing+ramp} {vdd} {null_spacing+4*cycle+3*data_spacing+2*null_spacing} {vdd} {null_spacing+4*cycle+3*data_spacing+2*null_spacing+ramp} 0 {null_spacing+5*cycle+data_spacing} 0 {null_spacing+5*cycle+data_spacing+ramp} {vdd} {null_spacing+5*cycle+3*data_spacing+null_spacing} {vdd} {null_spacing+5*cycle+3*data_spacing+null_spacing+ramp} 0 {null_spacing+6*cycle+data_spacing} 0 {null_spacing+6*cycle+data_spacing+ramp} {vdd} {null_spacing+6*cycle+3*data_spacing+2*null_spacing} {vdd} {null_spacing+6*cycle+3*data_spacing+2*null_spacing+ramp} 0 {null_spacing+7*cycle+2*data_spacing} 0 {null_spacing+7*cycle+2*data_spacing+ramp} {vdd} {null_spacing+7*cycle+3*data_spacing} {vdd} {null_spacing+7*cycle+3*data_spacing+ramp} 0 {null_spacing+8*cycle} 0 {null_spacing+8*cycle+ramp} {vdd} {null_spacing+8*cycle+3*data_spacing} {vdd} {null_spacing+8*cycle+3*data_spacing+ramp} 0 {null_spacing+9*cycle} 0 {null_spacing+9*cycle+ramp} {vdd} {null_spacing+9*cycle+3*data_spacing+2*null_spacing} {vdd} {null_spacing+9*cycle+3*data_spacing+2*null_spacing+ramp} 0 {null_spacing+10*cycle+2*data_spacing} 0 {null_spacing+10*cycle+2*data_spacing+ramp} {vdd} {null_spacing+10*cycle+3*data_spacing+null_spacing} {vdd} {null_spacing+10*cycle+3*data_spacing+null_spacing+ramp} 0 {null_spacing+11*cycle+data_spacing} 0 {null_spacing+11*cycle+data_spacing+ramp} {vdd} {null_spacing+11*cycle+3*data_spacing+null_spacing} {vdd} {null_spacing+11*cycle+3*data_spacing+null_spacing+ramp} 0 {null_spacing+24*cycle+data_spacing} 0 {null_spacing+24*cycle+data_spacing+ramp} {vdd} {null_spacing+24*cycle+3*data_spacing+2*null_spacing} {vdd} {null_spacing+24*cycle+3*data_spacing+2*null_spacing+ramp} 0 {null_spacing+25*cycle+2*data_spacing} 0 {null_spacing+25*cycle+2*data_spacing+ramp} {vdd} {null_spacing+25*cycle+3*data_spacing+null_spacing} {vdd} {null_spacing+25*cycle+3*data_spacing+null_spacing+ramp} 0 {null_spacing+26*cycle} 0 {null_spacing+26*cycle+ramp} {vdd} {null_spacing+26*cycle+3*data_spacing+null_spacing} {vdd} {null_spacing+26*cycle+3*data_spacing+null_spacing+ramp} 0 {null_spacing+27*cycle} 0 {null_spacing+27*cycle+ramp} {vdd} {null_spacing+27*cycle+3*data_spacing+2*null_spacing} {vdd} {null_spacing+27*cycle+3*data_spacing+2*null_spacing+ramp} 0 {null_spacing+28*cycle+2*data_spacing} 0 {null_spacing+28*cycle+2*data_spacing+ramp} {vdd} {null_spacing+28*cycle+3*data_spacing} {vdd} {null_spacing+28*cycle+3*data_spacing+ramp} 0 {null_spacing+29*cycle+data_spacing} 0 {null_spacing+29*cycle+data_spacing+ramp} {vdd} {null_spacing+29*cycle+3*data_spacing} {vdd} {null_spacing+29*cycle+3*data_spacing+ramp} 0 {null_spacing+30*cycle+data_spacing} 0 {null_spacing+30*cycle+data_spacing+ramp} {vdd} {null_spacing+30*cycle+3*data_spacing+null_spacing} {vdd} {null_spacing+30*cycle+3*data_spacing+null_spacing+ramp} 0 {null_spacing+31*cycle+2*data_spacing} 0 {null_spacing+31*cycle+2*data_spacing+ramp} {vdd} {null_spacing+31*cycle+3*data_spacing+null_spacing} {vdd} {null_spacing+31*cycle+3*data_spacing+null_spacing+ramp} 0 {null_spacing+32*cycle} 0 {null_spacing+32*cycle+ramp} {vdd} {null_spacing+32*cycle+3*data_spacing+2*null_spacing} {vdd} {null_spacing+32*cycle+3*data_spacing+2*null_spacing+ramp} 0 {null_spacing+33*cycle} 0 {null_spacing+33*cycle+ramp} {vdd} {null_spacing+33*cycle+3*data_spacing} {vdd} {null_spacing+33*cycle+3*data_spacing+ramp} 0 {null_spacing+34*cycle+2*data_spacing} 0 {null_spacing+34*cycle+2*data_spacing+ramp} {vdd} {null_spacing+34*cycle+3*data_spacing} {vdd} {null_spacing+34*cycle+3*data_spacing+ramp} 0 {null_spacing+35*cycle+data_spacing} 0 {null_spacing+35*cycle+data_spacing+ramp} {vdd} {null_spacing+35*cycle+3*data_spacing+2*null_spacing} {vdd} {null_spacing+35*cycle+3*data_spacing+2*null_spacing+ramp} 0)
vb1_0 b1_0 0 pwl(0 0 {null_spacing+12*cycle+data_spacing} 0 {null_spacing+12*cycle+data_spacing+ramp} {vdd} {null_spacing+12*cycle+3*data_spacing} {vdd} {null_spacing+12*cycle+3*data_spacing+ramp} 0 {null_spacing+13*cycle+2*data_spacing} 0 {null_spacing+13*cycle+2*data_spacing+ramp} {vdd} {null_spacing+13*cycle+3*data_spacing} {vdd} {null_spacing+13*cycle+3*data_spacing+ramp} 0 {null_spacing+14*cycle} 0 {null_spacing+14*cycle+ramp} {vdd} {null_spacing+14*cycle+3*data_spacing+2*null_spacing} {vdd} {null_spacing+14*cycle+3*data_spacing+2*null_spacing+ramp} 0 {null_spacing+15*cycle} 0 {null_spacing+15*cycle+ramp} {vdd} {null_spacing+15*cycle+3*data_spacing+null_spacing} {vdd} {null_spacing+15*cycle+3*data_spacing+null_spacing+ramp} 0 {null_spacing+16*cycle+2*data_spacing} 0 {null_spacing+16*cycle+2*data_spacing+ramp} {vdd} {null_spacing+16*cycle+3*data_spacing+null_spacing} {vdd} {null_spacing+16*cycle+3*data_spacing+null_spacing+ramp} 0 {null_spacing+17*cycle+data_spacing} 0 {null_spacing+17*cycle+data_spacing+ramp} {vdd} {null_spacing+17*cycle+3*data_spacing+2*null_spacing} {vdd} {null_spacing+17*cycle+3*data_spacing+2*null_spacing+ramp} 0 {null_spacing+18*cycle+data_spacing} 0 {null_spacing+18*cycle+data_spacing+ramp} {vdd} {null_spacing+18*cycle+3*data_spacing} {vdd} {null_spacing+18*cycle+3*data_spacing+ramp} 0 {null_spacing+19*cycle+2*data_spacing} 0 {null_spacing+19*cycle+2*data_spacing+ramp} {vdd} {null_spacing+19*cycle+3*data_spacing+2*null_spacing} {vdd} {null_spacing+19*cycle+3*data_spacing+2*null_spacing+ramp} 0 {null_spacing+20*cycle} 0 {null_spacing+20*cycle+ramp} {vdd} {null_spacing+20*cycle+3*data_spacing+null_spacing} {vdd} {null_spacing+20*cycle+3*data_spacing+null_spacing+ramp} 0 {null_spacing+21*cycle} 0 {null_spacing+21*cycle+ramp} {vdd} {null_spacing+21*cycle+3*data_spacing+null_spacing} {vdd} {null_spacing+21*cycle+3*data_spacing+null_spacing+ramp} 0 {null_spacing+22*cycle+2*data_spacing} 0 {null_spacing+22*cycle+2*data_spacing+ramp} {vdd} {null_spacing+22*cycle+3*data_spacing+2*null_spacing} {vdd} {null_spacing+22*cycle+3*data_spacing+2*null_spacing+ramp} 0 {null_spacing+23*cycle+data_spacing} 0 {null_spacing+23*cycle+data_spacing+ramp} {vdd} {null_spacing+23*cycle+3*data_spacing} {vdd} {null_spacing+23*cycle+3*data_spacing+ramp} 0 {null_spacing+36*cycle+data_spacing} 0 {null_spacing+36*cycle+data_spacing+ramp} {vdd} {null_spacing+36*cycle+3*data_spacing+null_spacing} {vdd} {null_spacing+36*cycle+3*data_spacing+null_spacing+ramp} 0 {null_spacing+37*cycle+2*data_spacing} 0 {null_spacing+37*cycle+2*data_spacing+ramp} {vdd} {null_spacing+37*cycle+3*data_spacing+2*null_spacing} {vdd} {null_spacing+37*cycle+3*data_spacing+2*null_spacing+ramp} 0 {null_spacing+38*cycle} 0 {null_spacing+38*cycle+ramp} {vdd} {null_spacing+38*cycle+3*data_spacing} {vdd} {null_spacing+38*cycle+3*data_spacing+ramp} 0 {null_spacing+39*cycle} 0 {null_spacing+39*cycle+ramp} {vdd} {null_spacing+39*cycle+3*data_spacing} {vdd} {null_spacing+39*cycle+3*data_spacing+ramp} 0 {null_spacing+40*cycle+2*data_spacing} 0 {null_spacing+40*cycle+2*data_spacing+ramp} {vdd} {null_spacing+40*cycle+3*data_spacing+2*null_spacing} {vdd} {null_spacing+40*cycle+3*data_spacing+2*null_spacing+ramp} 0 {null_spacing+41*cycle+data_spacing} 0 {null_spacing+41*cycle+data_spacing+ramp} {vdd} {null_spacing+41*cycle+3*data_spacing+null_spacing} {vdd} {null_spacing+41*cycle+3*data_spacing+null_spacing+ramp} 0 {null_spacing+42*cycle+data_spacing} 0 {null_spacing+42*cycle+data_spacing+ramp} {vdd} {null_spacing+42*cycle+3*data_spacing+2*null_spacing} {vdd} {null_spacing+42*cycle+3*data_spacing+2*null_spacing+ramp} 0 {null_spacing+43*cycle+2*data_spacing} 0 {null_spacing+43*cycle+2*data_spacing+ramp} {vdd} {null_spacing+43*cycle+3*data_spacing} {vdd} {null_spacing+43*cycle+3*data_spacing+ramp} 0 {null_spacing+44*cycle} 0 {null_spacing+44*cycle+ramp} {vdd} {null_spacing+44*cycle+3*data_spacing} {vdd} {null_spacing+44*cycle+3*data_spacing+ramp} 0 {null_spacing+45*cycle} 0 {null_spacing+45*cycle+ramp} {vdd} {null_spacing+45*cycle+3*data_spacing+2*null_spacing} {vdd} {null_spacing+45*cycle+3*data_spacing+2*null_spacing+ramp} 0 {null_spacing+46*cycle+2*data_spacing} 0 {null_spacing+46*cycle+2*data_spacing+ramp} {vdd} {null_spacing+46*cycle+3*data_spacing+null_spacing} {vdd} {null_spacing+46*cycle+3*data_spacing+null_spacing+ramp} 0 {null_spacing+47*cycle+data_spacing} 0 {null_spacing+47*cycle+data_spacing+ramp} {vdd} {null_spacing+47*cycle+3*data_spacing+null_spacing} {vdd} {null_spacing+47*cycle+3*data_spacing+null_spacing+ramp} 0)
vci0 ci0 0 pwl(0 0 {null_spacing+2*data_spacing} 0 {null_spacing+2*data_spacing+ramp} {vdd} {null_spacing+3*data_spacing+2*null_spacing} {vdd} {null_spacing+3*data_spacing+2*null_spacing+ramp} 0 {null_spacing+cycle+data_spacing} 0 {null_spacing+cycle+data_spacing+ramp} {vdd} {null_spacing+cycle+3*data_spacing+null_spacing} {vdd} {null_spacing+cycle+3*data_spacing+null_spacing+ramp} 0 {null_spacing+2*cycle+2*data_spacing} 0 {null_spacing+2*cycle+2*data_spacing+ramp} {vdd} {null_spacing+2*cycle+3*data_spacing+2*null_spacing} {vdd} {null_spacing+2*cycle+3*data_spacing+2*null_spacing+ramp} 0 {null_spacing+3*cycle+data_spacing} 0 {null_spacing+3*cycle+data_spacing+ramp} {vdd} {null_spacing+3*cycle+3*data_spacing+null_spacing} {vdd} {null_spacing+3*cycle+3*data_spacing+null_spacing+ramp} 0 {null_spacing+4*cycle} 0 {null_spacing+4*cycle+ramp} {vdd} {null_spacing+4*cycle+3*data_spacing} {vdd} {null_spacing+4*cycle+3*data_spacing+ramp} 0 {null_spacing+5*cycle} 0 {null_spacing+5*cycle+ramp} {vdd} {null_spacing+5*cycle+3*data_spacing} {vdd} {null_spacing+5*cycle+3*data_spacing+ramp} 0 {null_spacing+12*cycle+2*data_spacing} 0 {null_spacing+12*cycle+2*data_spacing+ramp} {vdd} {null_spacing+12*cycle+3*data_spacing+2*null_spacing} {vdd} {null_spacing+12*cycle+3*data_spacing+2*null_spacing+ramp} 0 {null_spacing+13*cycle+data_spacing} 0 {null_spacing+13*cycle+data_spacing+ramp} {vdd} {null_spacing+13*cycle+3*data_spacing+null_spacing} {vdd} {null_spacing+13*cycle+3*data_spacing+null_spacing+ramp} 0 {null_spacing+14*cycle+2*data_spacing} 0 {null_spacing+14*cycle+2*data_spacing+ramp} {vdd} {null_spacing+14*cycle+3*data_spacing} {vdd} {null_spacing+14*cycle+3*data_spacing+ramp} 0 {null_spacing+15*cycle+data_spacing} 0 {null_spacing+15*cycle+data_spacing+ramp} {vdd} {null_spacing+15*cycle+3*data_spacing} {vdd} {null_spacing+15*cycle+3*data_spacing+ramp} 0 {null_spacing+16*cycle} 0 {null_spacing+16*cycle+ramp} {vdd} {null_spacing+16*cycle+3*data_spacing+2*null_spacing} {vdd} {null_spacing+16*cycle+3*data_spacing+2*null_spacing+ramp} 0 {null_spacing+17*cycle} 0 {null_spacing+17*cycle+ramp} {vdd} {null_spacing+17*cycle+3*data_spacing+null_spacing} {vdd} {null_spacing+17*cycle+3*data_spacing+null_spacing+ramp} 0 {null_spacing+24*cycle+2*data_spacing} 0 {null_spacing+24*cycle+2*data_spacing+ramp} {vdd} {null_spacing+24*cycle+3*data_spacing} {vdd} {null_spacing+24*cycle+3*data_spacing+ramp} 0 {null_spacing+25*cycle+data_spacing} 0 {null_spacing+25*cycle+data_spacing+ramp} {vdd} {null_spacing+25*cycle+3*data_spacing} {vdd} {null_spacing+25*cycle+3*data_spacing+ramp} 0 {null_spacing+26*cycle+2*data_spacing} 0 {null_spacing+26*cycle+2*data_spacing+ramp} {vdd} {null_spacing+26*cycle+3*data_spacing+2*null_spacing} {vdd} {null_spacing+26*cycle+3*data_spacing+2*null_spacing+ramp} 0 {null_spacing+27*cycle+data_spacing} 0 {null_spacing+27*cycle+data_spacing+ramp} {vdd} {null_spacing+27*cycle+3*data_spacing+null_spacing} {vdd} {null_spacing+27*cycle+3*data_spacing+null_spacing+ramp} 0 {null_spacing+28*cycle} 0 {null_spacing+28*cycle+ramp} {vdd} {null_spacing+28*cycle+3*data_spacing+2*null_spacing} {vdd} {null_spacing+28*cycle+3*data_spacing+2*null_spacing+ramp} 0 {null_spacing+29*cycle} 0 {null_spacing+29*cycle+ramp} {vdd} {null_spacing+29*cycle+3*data_spacing+null_spacing} {vdd} {null_spacing+29*cycle+3*data_spacing+null_spacing+ramp} 0 {null_spacing+36*cycle+2*data_spacing} 0 {null_spacing+36*cycle+2*data_spacing+ramp} {vdd} {null_spacing+36*cycle+3*data_spacing+2*null_spacing} {vdd} {null_spacing+36*cycle+3*data_spacing+2*null_spacing+ramp} 0 {null_spacing+37*cycle+data_spacing} 0 {null_spacing+37*cycle+data_spacing+ramp} {vdd} {null_spacing+37*cycle+3*data_spacing+null_spacing} {vdd} {null_spacing+37*cycle+3*data_spacing+null_spacing+ramp} 0 {null_spacing+38*cycle+2*data_spacing} 0 {null_spacing+38*cycle+2*data_spacing+ramp} {vdd} {null_spacing+38*cycle+3*data_spacing+2*null_spacing} {vdd} {null_spacing+38*cycle+3*data_spacing+2*null_spacing+ramp} 0 {null_spacing+39*cycle+data_spacing} 0 {null_spacing+39*cycle+data_spacing+ramp} {vdd} {null_spacing+39*cycle+3*data_spacing+null_spacing} {vdd} {null_spacing+39*cycle+3*data_spacing+null_spacing+ramp} 0 {null_spacing+40*cycle} 0 {null_spacing+40*cycle+ramp} {vdd} {null_spacing+40*cycle+3*data_spacing} {vdd} {null_spacing+40*cycle+3*data_spacing+ramp} 0 {null_spacing+41*cycle} 0 {null_spacing+41*cycle+ramp} {vdd} {null_spacing+41*cycle+3*data_spacing} {vdd} {null_spacing+41*cycle+3*data_spacing+ramp} 0)
vci1 ci1 0 pwl(0 0 {null_spacing+6*cycle+2*data_spacing} 0 {null_spacing+6*cycle+2*data_spacing+ramp} {vdd} {null_spacing+6*cycle+3*data_spacing+null_spacing} {vdd} {null_spacing+6*cycle+3*data_spacing+null_spacing+ramp} 0 {null_spacing+7*cycle+data_spacing} 0 {null_spacing+7*cycle+data_spacing+ramp} {vdd} {null_spacing+7*cycle+3*data_spacing+2*null_spacing} {vdd} {null_spacing+7*cycle+3*data_spacing+2*null_spacing+ramp} 0 {null_spacing+8*cycle+2*data_spacing} 0 {null_spacing+8*cycle+2*data_spacing+ramp} {vdd} {null_spacing+8*cycle+3*data_spacing+null_spacing} {vdd} {null_spacing+8*cycle+3*data_spacing+null_spacing+ramp} 0 {null_spacing+9*cycle+data_spacing} 0 {null_spacing+9*cycle+data_spacing+ramp} {vdd} {null_spacing+9*cycle+3*data_spacing} {vdd} {null_spacing+9*cycle+3*data_spacing+ramp} 0 {null_spacing+10*cycle} 0 {null_spacing+10*cycle+ramp} {vdd} {null_spacing+10*cycle+3*data_spacing} {vdd} {null_spacing+10*cycle+3*data_spacing+ramp} 0 {null_spacing+11*cycle} 0 {null_spacing+11*cycle+ramp} {vdd} {null_spacing+11*cycle+3*data_spacing+2*null_spacing} {vdd} {null_spacing+11*cycle+3*data_spacing+2*null_spacing+ramp} 0 {null_spacing+18*cycle+2*data_spacing} 0 {null_spacing+18*cycle+2*data_spacing+ramp} {vdd} {null_spacing+18*cycle+3*data_spacing+null_spacing} {vdd} {null_spacing+18*cycle+3*data_spacing+null_spacing+ramp} 0 {null_spacing+19*cycle+data_spacing} 0 {null_spacing+19*cycle+data_spacing+ramp} {vdd} {null_spacing+19*cycle+3*data_spacing} {vdd} {null_spacing+19*cycle+3*data_spacing+ramp} 0 {null_spacing+20*cycle+2*data_spacing} 0 {null_spacing+20*cycle+2*data_spacing+ramp} {vdd} {null_spacing+20*cycle+3*data_spacing} {vdd} {null_spacing+20*cycle+3*data_spacing+ramp} 0 {null_spacing+21*cycle+data_spacing} 0 {null_spacing+21*cycle+data_spacing+ramp} {vdd} {null_spacing+21*cycle+3*data_spacing+2*null_spacing} {vdd} {null_spacing+21*cycle+3*data_spacing+2*null_spacing+ramp} 0 {null_spacing+22*cycle} 0 {null_spacing+22*cycle+ramp} {vdd} {null_spacing+22*cycle+3*data_spacing+null_spacing} {vdd} {null_spacing+22*cycle+3*data_spacing+null_spacing+ramp} 0 {null_spacing+23*cycle} 0 {null_spacing+23*cycle+ramp} {vdd} {null_spacing+23*cycle+3*data_spacing+2*null_spacing} {vdd} {null_spacing+23*cycle+3*data_spacing+2*null_spacing+ramp} 0 {null_spacing+30*cycle+2*data_spacing} 0 {null_spacing+30*cycle+2*data_spacing+ramp} {vdd} {null_spacing+30*cycle+3*data_spacing} {vdd} {null_spacing+30*cycle+3*data_spacing+ramp} 0 {null_spacing+31*cycle+data_spacing} 0 {null_spacing+31*cycle+data_spacing+ramp} {vdd} {null_spacing+31*cycle+3*data_spacing+2*null_spacing} {vdd} {null_spacing+31*cycle+3*data_spacing+2*null_spacing+ramp} 0 {null_spacing+32*cycle+2*data_spacing} 0 {null_spacing+32*cycle+2*data_spacing+ramp} {vdd} {null_spacing+32*cycle+3*data_spacing+null_spacing} {vdd} {null_spacing+32*cycle+3*data_spacing+null_spacing+ramp} 0 {null_spacing+33*cycle+data_spacing} 0 {null_spacing+33*cycle+data_spacing+ramp} {vdd} {null_spacing+33*cycle+3*data_spacing+2*null_spacing} {vdd} {null_spacing+33*cycle+3*data_spacing+2*null_spacing+ramp} 0 {null_spacing+34*cycle} 0 {null_spacing+34*cycle+ramp} {vdd} {null_spacing+34*cycle+3*data_spacing+null_spacing} {vdd} {null_spacing+34*cycle+3*data_spacing+null_spacing+ramp} 0 {null_spacing+35*cycle} 0 {null_spacing+35*cycle+ramp} {vdd} {null_spacing+35*cycle+3*data_spacing} {vdd} {null_spacing+35*cycle+3*data_spacing+ramp} 0 {null_spacing+42*cycle+2*data_spacing} 0 {null_spacing+42*cycle+2*data_spacing+ramp} {vdd} {null_spacing+42*cycle+3*data_spacing+null_spacing} {vdd} {null_spacing+42*cycle+3*data_spacing+null_spacing+ramp} 0 {null_spacing+43*cycle+data_spacing} 0 {null_spacing+43*cycle+data_spacing+ramp} {vdd} {null_spacing+43*cycle+3*data_spacing+2*null_spacing} {vdd} {null_spacing+43*cycle+3*data_spacing+2*null_spacing+ramp} 0 {null_spacing+44*cycle+2*data_spacing} 0 {null_spacing+44*cycle+2*data_spacing+ramp} {vdd} {null_spacing+44*cycle+3*data_spacing+null_spacing} {vdd} {null_spacing+44*cycle+3*data_spacing+null_spacing+ramp} 0 {null_spacing+45*cycle+data_spacing} 0 {null_spacing+45*cycle+data_spacing+ramp} {vdd} {null_spacing+45*cycle+3*data_spacing} {vdd} {null_spacing+45*cycle+3*data_spacing+ramp} 0 {null_spacing+46*cycle} 0 {null_spacing+46*cycle+ramp} {vdd} {null_spacing+46*cycle+3*data_spacing} {vdd} {null_spacing+46*cycle+3*data_spacing+ramp} 0 {null_spacing+47*cycle} 0 {null_spacing+47*cycle+ramp} {vdd} {null_spacing+47*cycle+3*data_spacing+2*null_spacing} {vdd} {null_spacing+47*cycle+3*data_spacing+2*null_spacing+ramp} 0)
xfa1 a0_0 a1_0 b0_0 b1_0 ci0 ci1 s0_0 s1_0 co0 co1 vpwr vgnd fa1
cs0_0 s0_0 0 10f
cs1_0 s1_0 0 10f
cco0 co0 0 10f
cco1 co1 0 10f
.options klu
.tran 100p {null_spacing+48*cycle} 0 100p
.save v(s0_0) v(s1_0) v(co0) v(co1)
.control
set wr_singlescale
set wr_vecnames
run
wrdata fa1.data v(s0_0) v(s1_0) v(co0) v(co1)
.endc
.end
