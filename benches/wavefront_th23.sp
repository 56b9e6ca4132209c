* wavefront bench: th23_1 through DATA and NULL wavefronts
* written by benches/wavefront.tcl from the gate table; do not edit
* hold steps of 11 ns: three times the longest flip time of Zb, 3.382 ns in th23_1
*@ hold 11
*@ switch 4.0
vpwr vpwr 0 {vdd}
vgnd vgnd 0 0
*@ step th23_1 0 1n 12n A 1 1
*@ step th23_1 1 12n 16n B 1 0
*@ step th23_1 2 16n 20n C 1 0
*@ step th23_1 3 20n 24n A 0 0
*@ step th23_1 4 24n 35n B 0 1
*@ step th23_1 5 35n 39n C 0 0
*@ step th23_1 6 39n 50n B 1 1
*@ step th23_1 7 50n 54n C 1 0
*@ step th23_1 8 54n 58n A 1 0
*@ step th23_1 9 58n 62n B 0 0
*@ step th23_1 10 62n 73n C 0 1
*@ step th23_1 11 73n 77n A 0 0
*@ step th23_1 12 77n 88n C 1 1
*@ step th23_1 13 88n 92n A 1 0
*@ step th23_1 14 92n 96n B 1 0
*@ step th23_1 15 96n 100n C 0 0
*@ step th23_1 16 100n 111n A 0 1
*@ step th23_1 17 111n 115n B 0 0
*@ step th23_1 18 115n 126n C 1 1
*@ step th23_1 19 126n 130n B 1 0
*@ step th23_1 20 130n 141n C 0 1
*@ step th23_1 21 141n 145n B 0 0
*@ step th23_1 22 145n 156n A 1 1
*@ step th23_1 23 156n 160n C 1 0
*@ step th23_1 24 160n 171n A 0 1
*@ step th23_1 25 171n 175n C 0 0
*@ step th23_1 26 175n 186n B 1 1
*@ step th23_1 27 186n 190n A 1 0
*@ step th23_1 28 190n 201n B 0 1
*@ step th23_1 29 201n 205n A 0 0
*@ step th23_1 30 205n 216n C 1 1
*@ step th23_1 31 216n 220n C 0 0
*@ step th23_1 32 220n 231n B 1 1
*@ step th23_1 33 231n 235n B 0 0
*@ step th23_1 34 235n 246n A 1 1
*@ step th23_1 35 246n 250n A 0 0
* th23_1
va_th23_1 a_th23_1 0 pwl(0 0 1n 0 1.05n {vdd} 20n {vdd} 20.05n 0 54n 0 54.05n {vdd} 73n {vdd} 73.05n 0 88n 0 88.05n {vdd} 100n {vdd} 100.05n 0 145n 0 145.05n {vdd} 160n {vdd} 160.05n 0 186n 0 186.05n {vdd} 201n {vdd} 201.05n 0 235n 0 235.05n {vdd} 246n {vdd} 246.05n 0)
vb_th23_1 b_th23_1 0 pwl(0 0 12n 0 12.05n {vdd} 24n {vdd} 24.05n 0 39n 0 39.05n {vdd} 58n {vdd} 58.05n 0 92n 0 92.05n {vdd} 111n {vdd} 111.05n 0 126n 0 126.05n {vdd} 141n {vdd} 141.05n 0 175n 0 175.05n {vdd} 190n {vdd} 190.05n 0 220n 0 220.05n {vdd} 231n {vdd} 231.05n 0)
vc_th23_1 c_th23_1 0 pwl(0 0 16n 0 16.05n {vdd} 35n {vdd} 35.05n 0 50n 0 50.05n {vdd} 62n {vdd} 62.05n 0 77n 0 77.05n {vdd} 96n {vdd} 96.05n 0 115n 0 115.05n {vdd} 130n {vdd} 130.05n 0 156n 0 156.05n {vdd} 171n {vdd} 171.05n 0 205n 0 205.05n {vdd} 216n {vdd} 216.05n 0)
xth23_1 a_th23_1 b_th23_1 c_th23_1 z_th23_1 vpwr vgnd th23_1
cz_th23_1 z_th23_1 0 5f
ihold_th23_1 0 xth23_1.zb pwl(0 0 1.3n 0 1.35n -2e-6 11.95n -2e-6 12n 0 24.3n 0 24.35n 2e-6 34.95n 2e-6 35n 0 39.3n 0 39.35n -2e-6 49.95n -2e-6 50n 0 62.3n 0 62.35n 2e-6 72.95n 2e-6 73n 0 77.3n 0 77.35n -2e-6 87.95n -2e-6 88n 0 100.3n 0 100.35n 2e-6 110.95n 2e-6 111n 0 115.3n 0 115.35n -2e-6 125.95n -2e-6 126n 0 130.3n 0 130.35n 2e-6 140.95n 2e-6 141n 0 145.3n 0 145.35n -2e-6 155.95n -2e-6 156n 0 160.3n 0 160.35n 2e-6 170.95n 2e-6 171n 0 175.3n 0 175.35n -2e-6 185.95n -2e-6 186n 0 190.3n 0 190.35n 2e-6 200.95n 2e-6 201n 0 205.3n 0 205.35n -2e-6 215.95n -2e-6 216n 0 220.3n 0 220.35n -2e-6 230.95n -2e-6 231n 0 235.3n 0 235.35n -2e-6 245.95n -2e-6 246n 0)
.tran 0.2n 251n
.control
set wr_singlescale
set wr_vecnames
run
wrdata wavefront.data v(z_th23_1)
.endc
.end
