* wavefront bench: th23_1 through DATA and NULL wavefronts
* written by benches/wavefront.tcl from the gate table; do not edit
* hold steps of 15 ns: three times the longest flip time of Zb, 4.747 ns in th23_1
*@ hold 15
*@ switch 4.0
vpwr vpwr 0 {vdd}
vgnd vgnd 0 0
*@ step th23_1 0 1n 16n A 1 1
*@ step th23_1 1 16n 20n B 1 0
*@ step th23_1 2 20n 24n C 1 0
*@ step th23_1 3 24n 28n A 0 0
*@ step th23_1 4 28n 43n B 0 1
*@ step th23_1 5 43n 47n C 0 0
*@ step th23_1 6 47n 62n B 1 1
*@ step th23_1 7 62n 66n C 1 0
*@ step th23_1 8 66n 70n A 1 0
*@ step th23_1 9 70n 74n B 0 0
*@ step th23_1 10 74n 89n C 0 1
*@ step th23_1 11 89n 93n A 0 0
*@ step th23_1 12 93n 108n C 1 1
*@ step th23_1 13 108n 112n A 1 0
*@ step th23_1 14 112n 116n B 1 0
*@ step th23_1 15 116n 120n C 0 0
*@ step th23_1 16 120n 135n A 0 1
*@ step th23_1 17 135n 139n B 0 0
*@ step th23_1 18 139n 154n C 1 1
*@ step th23_1 19 154n 158n B 1 0
*@ step th23_1 20 158n 173n C 0 1
*@ step th23_1 21 173n 177n B 0 0
*@ step th23_1 22 177n 192n A 1 1
*@ step th23_1 23 192n 196n C 1 0
*@ step th23_1 24 196n 211n A 0 1
*@ step th23_1 25 211n 215n C 0 0
*@ step th23_1 26 215n 230n B 1 1
*@ step th23_1 27 230n 234n A 1 0
*@ step th23_1 28 234n 249n B 0 1
*@ step th23_1 29 249n 253n A 0 0
*@ step th23_1 30 253n 268n C 1 1
*@ step th23_1 31 268n 272n C 0 0
*@ step th23_1 32 272n 287n B 1 1
*@ step th23_1 33 287n 291n B 0 0
*@ step th23_1 34 291n 306n A 1 1
*@ step th23_1 35 306n 310n A 0 0
* th23_1
va_th23_1 a_th23_1 0 pwl(0 0 1n 0 1.05n {vdd} 24n {vdd} 24.05n 0 66n 0 66.05n {vdd} 89n {vdd} 89.05n 0 108n 0 108.05n {vdd} 120n {vdd} 120.05n 0 177n 0 177.05n {vdd} 196n {vdd} 196.05n 0 230n 0 230.05n {vdd} 249n {vdd} 249.05n 0 291n 0 291.05n {vdd} 306n {vdd} 306.05n 0)
vb_th23_1 b_th23_1 0 pwl(0 0 16n 0 16.05n {vdd} 28n {vdd} 28.05n 0 47n 0 47.05n {vdd} 70n {vdd} 70.05n 0 112n 0 112.05n {vdd} 135n {vdd} 135.05n 0 154n 0 154.05n {vdd} 173n {vdd} 173.05n 0 215n 0 215.05n {vdd} 234n {vdd} 234.05n 0 272n 0 272.05n {vdd} 287n {vdd} 287.05n 0)
vc_th23_1 c_th23_1 0 pwl(0 0 20n 0 20.05n {vdd} 43n {vdd} 43.05n 0 62n 0 62.05n {vdd} 74n {vdd} 74.05n 0 93n 0 93.05n {vdd} 116n {vdd} 116.05n 0 139n 0 139.05n {vdd} 158n {vdd} 158.05n 0 192n 0 192.05n {vdd} 211n {vdd} 211.05n 0 253n 0 253.05n {vdd} 268n {vdd} 268.05n 0)
xth23_1 a_th23_1 b_th23_1 c_th23_1 z_th23_1 vpwr vgnd th23_1
cz_th23_1 z_th23_1 0 5f
ihold_th23_1 0 xth23_1.zb pwl(0 0 1.3n 0 1.35n -2e-6 15.95n -2e-6 16n 0 28.3n 0 28.35n 2e-6 42.95n 2e-6 43n 0 47.3n 0 47.35n -2e-6 61.95n -2e-6 62n 0 74.3n 0 74.35n 2e-6 88.95n 2e-6 89n 0 93.3n 0 93.35n -2e-6 107.95n -2e-6 108n 0 120.3n 0 120.35n 2e-6 134.95n 2e-6 135n 0 139.3n 0 139.35n -2e-6 153.95n -2e-6 154n 0 158.3n 0 158.35n 2e-6 172.95n 2e-6 173n 0 177.3n 0 177.35n -2e-6 191.95n -2e-6 192n 0 196.3n 0 196.35n 2e-6 210.95n 2e-6 211n 0 215.3n 0 215.35n -2e-6 229.95n -2e-6 230n 0 234.3n 0 234.35n 2e-6 248.95n 2e-6 249n 0 253.3n 0 253.35n -2e-6 267.95n -2e-6 268n 0 272.3n 0 272.35n -2e-6 286.95n -2e-6 287n 0 291.3n 0 291.35n -2e-6 305.95n -2e-6 306n 0)
.tran 0.2n 311n
.control
set wr_singlescale
set wr_vecnames
run
wrdata wavefront.data v(z_th23_1)
.endc
.end
