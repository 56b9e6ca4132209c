* wavefront bench: th23_1 through DATA and NULL wavefronts
* written by benches/wavefront.tcl from the gate table; do not edit
* hold steps of 12 ns: three times the longest flip time of Zb, 3.802 ns in th23_1
*@ hold 12
*@ switch 4.0
vpwr vpwr 0 {vdd}
vgnd vgnd 0 0
*@ step th23_1 0 1n 13n A 1 1
*@ step th23_1 1 13n 17n B 1 0
*@ step th23_1 2 17n 21n C 1 0
*@ step th23_1 3 21n 25n A 0 0
*@ step th23_1 4 25n 37n B 0 1
*@ step th23_1 5 37n 41n C 0 0
*@ step th23_1 6 41n 53n B 1 1
*@ step th23_1 7 53n 57n C 1 0
*@ step th23_1 8 57n 61n A 1 0
*@ step th23_1 9 61n 65n B 0 0
*@ step th23_1 10 65n 77n C 0 1
*@ step th23_1 11 77n 81n A 0 0
*@ step th23_1 12 81n 93n C 1 1
*@ step th23_1 13 93n 97n A 1 0
*@ step th23_1 14 97n 101n B 1 0
*@ step th23_1 15 101n 105n C 0 0
*@ step th23_1 16 105n 117n A 0 1
*@ step th23_1 17 117n 121n B 0 0
*@ step th23_1 18 121n 133n C 1 1
*@ step th23_1 19 133n 137n B 1 0
*@ step th23_1 20 137n 149n C 0 1
*@ step th23_1 21 149n 153n B 0 0
*@ step th23_1 22 153n 165n A 1 1
*@ step th23_1 23 165n 169n C 1 0
*@ step th23_1 24 169n 181n A 0 1
*@ step th23_1 25 181n 185n C 0 0
*@ step th23_1 26 185n 197n B 1 1
*@ step th23_1 27 197n 201n A 1 0
*@ step th23_1 28 201n 213n B 0 1
*@ step th23_1 29 213n 217n A 0 0
*@ step th23_1 30 217n 229n C 1 1
*@ step th23_1 31 229n 233n C 0 0
*@ step th23_1 32 233n 245n B 1 1
*@ step th23_1 33 245n 249n B 0 0
*@ step th23_1 34 249n 261n A 1 1
*@ step th23_1 35 261n 265n A 0 0
* th23_1
va_th23_1 a_th23_1 0 pwl(0 0 1n 0 1.05n {vdd} 21n {vdd} 21.05n 0 57n 0 57.05n {vdd} 77n {vdd} 77.05n 0 93n 0 93.05n {vdd} 105n {vdd} 105.05n 0 153n 0 153.05n {vdd} 169n {vdd} 169.05n 0 197n 0 197.05n {vdd} 213n {vdd} 213.05n 0 249n 0 249.05n {vdd} 261n {vdd} 261.05n 0)
vb_th23_1 b_th23_1 0 pwl(0 0 13n 0 13.05n {vdd} 25n {vdd} 25.05n 0 41n 0 41.05n {vdd} 61n {vdd} 61.05n 0 97n 0 97.05n {vdd} 117n {vdd} 117.05n 0 133n 0 133.05n {vdd} 149n {vdd} 149.05n 0 185n 0 185.05n {vdd} 201n {vdd} 201.05n 0 233n 0 233.05n {vdd} 245n {vdd} 245.05n 0)
vc_th23_1 c_th23_1 0 pwl(0 0 17n 0 17.05n {vdd} 37n {vdd} 37.05n 0 53n 0 53.05n {vdd} 65n {vdd} 65.05n 0 81n 0 81.05n {vdd} 101n {vdd} 101.05n 0 121n 0 121.05n {vdd} 137n {vdd} 137.05n 0 165n 0 165.05n {vdd} 181n {vdd} 181.05n 0 217n 0 217.05n {vdd} 229n {vdd} 229.05n 0)
xth23_1 a_th23_1 b_th23_1 c_th23_1 z_th23_1 vpwr vgnd th23_1
cz_th23_1 z_th23_1 0 5f
ihold_th23_1 0 xth23_1.zb pwl(0 0 1.3n 0 1.35n -2e-6 12.95n -2e-6 13n 0 25.3n 0 25.35n 2e-6 36.95n 2e-6 37n 0 41.3n 0 41.35n -2e-6 52.95n -2e-6 53n 0 65.3n 0 65.35n 2e-6 76.95n 2e-6 77n 0 81.3n 0 81.35n -2e-6 92.95n -2e-6 93n 0 105.3n 0 105.35n 2e-6 116.95n 2e-6 117n 0 121.3n 0 121.35n -2e-6 132.95n -2e-6 133n 0 137.3n 0 137.35n 2e-6 148.95n 2e-6 149n 0 153.3n 0 153.35n -2e-6 164.95n -2e-6 165n 0 169.3n 0 169.35n 2e-6 180.95n 2e-6 181n 0 185.3n 0 185.35n -2e-6 196.95n -2e-6 197n 0 201.3n 0 201.35n 2e-6 212.95n 2e-6 213n 0 217.3n 0 217.35n -2e-6 228.95n -2e-6 229n 0 233.3n 0 233.35n -2e-6 244.95n -2e-6 245n 0 249.3n 0 249.35n -2e-6 260.95n -2e-6 261n 0)
.tran 0.2n 266n
.control
set wr_singlescale
set wr_vecnames
run
wrdata wavefront.data v(z_th23_1)
.endc
.end
