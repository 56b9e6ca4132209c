* wavefront bench: th23_1 through DATA and NULL wavefronts
* written by benches/wavefront.tcl from the gate table; do not edit
*@ hold 40
*@ switch 4.0
vpwr vpwr 0 {vdd}
vgnd vgnd 0 0
*@ step th23_1 0 1n 41n A 1 1
*@ step th23_1 1 41n 45n B 1 0
*@ step th23_1 2 45n 49n C 1 0
*@ step th23_1 3 49n 53n A 0 0
*@ step th23_1 4 53n 93n B 0 1
*@ step th23_1 5 93n 97n C 0 0
*@ step th23_1 6 97n 137n B 1 1
*@ step th23_1 7 137n 141n C 1 0
*@ step th23_1 8 141n 145n A 1 0
*@ step th23_1 9 145n 149n B 0 0
*@ step th23_1 10 149n 189n C 0 1
*@ step th23_1 11 189n 193n A 0 0
*@ step th23_1 12 193n 233n C 1 1
*@ step th23_1 13 233n 237n A 1 0
*@ step th23_1 14 237n 241n B 1 0
*@ step th23_1 15 241n 245n C 0 0
*@ step th23_1 16 245n 285n A 0 1
*@ step th23_1 17 285n 289n B 0 0
*@ step th23_1 18 289n 329n C 1 1
*@ step th23_1 19 329n 333n B 1 0
*@ step th23_1 20 333n 373n C 0 1
*@ step th23_1 21 373n 377n B 0 0
*@ step th23_1 22 377n 417n A 1 1
*@ step th23_1 23 417n 421n C 1 0
*@ step th23_1 24 421n 461n A 0 1
*@ step th23_1 25 461n 465n C 0 0
*@ step th23_1 26 465n 505n B 1 1
*@ step th23_1 27 505n 509n A 1 0
*@ step th23_1 28 509n 549n B 0 1
*@ step th23_1 29 549n 553n A 0 0
*@ step th23_1 30 553n 593n C 1 1
*@ step th23_1 31 593n 597n C 0 0
*@ step th23_1 32 597n 637n B 1 1
*@ step th23_1 33 637n 641n B 0 0
*@ step th23_1 34 641n 681n A 1 1
*@ step th23_1 35 681n 685n A 0 0
* th23_1
va_th23_1 a_th23_1 0 pwl(0 0 1n 0 1.05n {vdd} 49n {vdd} 49.05n 0 141n 0 141.05n {vdd} 189n {vdd} 189.05n 0 233n 0 233.05n {vdd} 245n {vdd} 245.05n 0 377n 0 377.05n {vdd} 421n {vdd} 421.05n 0 505n 0 505.05n {vdd} 549n {vdd} 549.05n 0 641n 0 641.05n {vdd} 681n {vdd} 681.05n 0)
vb_th23_1 b_th23_1 0 pwl(0 0 41n 0 41.05n {vdd} 53n {vdd} 53.05n 0 97n 0 97.05n {vdd} 145n {vdd} 145.05n 0 237n 0 237.05n {vdd} 285n {vdd} 285.05n 0 329n 0 329.05n {vdd} 373n {vdd} 373.05n 0 465n 0 465.05n {vdd} 509n {vdd} 509.05n 0 597n 0 597.05n {vdd} 637n {vdd} 637.05n 0)
vc_th23_1 c_th23_1 0 pwl(0 0 45n 0 45.05n {vdd} 93n {vdd} 93.05n 0 137n 0 137.05n {vdd} 149n {vdd} 149.05n 0 193n 0 193.05n {vdd} 241n {vdd} 241.05n 0 289n 0 289.05n {vdd} 333n {vdd} 333.05n 0 417n 0 417.05n {vdd} 461n {vdd} 461.05n 0 553n 0 553.05n {vdd} 593n {vdd} 593.05n 0)
xth23_1 a_th23_1 b_th23_1 c_th23_1 z_th23_1 vpwr vgnd th23_1
cz_th23_1 z_th23_1 0 5f
ihold_th23_1 0 xth23_1.zb pwl(0 0 1.3n 0 1.35n -2e-6 40.95n -2e-6 41n 0 53.3n 0 53.35n 2e-6 92.95n 2e-6 93n 0 97.3n 0 97.35n -2e-6 136.95n -2e-6 137n 0 149.3n 0 149.35n 2e-6 188.95n 2e-6 189n 0 193.3n 0 193.35n -2e-6 232.95n -2e-6 233n 0 245.3n 0 245.35n 2e-6 284.95n 2e-6 285n 0 289.3n 0 289.35n -2e-6 328.95n -2e-6 329n 0 333.3n 0 333.35n 2e-6 372.95n 2e-6 373n 0 377.3n 0 377.35n -2e-6 416.95n -2e-6 417n 0 421.3n 0 421.35n 2e-6 460.95n 2e-6 461n 0 465.3n 0 465.35n -2e-6 504.95n -2e-6 505n 0 509.3n 0 509.35n 2e-6 548.95n 2e-6 549n 0 553.3n 0 553.35n -2e-6 592.95n -2e-6 593n 0 597.3n 0 597.35n -2e-6 636.95n -2e-6 637n 0 641.3n 0 641.35n -2e-6 680.95n -2e-6 681n 0)
.tran 0.2n 686n
.control
set wr_singlescale
set wr_vecnames
run
wrdata wavefront.data v(z_th23_1)
.endc
.end
