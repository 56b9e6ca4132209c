* wavefront bench: th22_1, th23_1, th34w2_1, thand0_1, th24comp_1, th12_1, th13_1, th33_1 through DATA and NULL wavefronts
* written by benches/wavefront.tcl from the gate table; do not edit
* hold steps of 19 ns: three times the longest flip time of Zb, 6.261 ns in th34w2_1
*@ hold 19
*@ switch 4.0
vpwr vpwr 0 {vdd}
vgnd vgnd 0 0
*@ step th22_1 0 1n 20n A 1 1
*@ step th22_1 1 20n 24n B 1 0
*@ step th22_1 2 24n 43n A 0 1
*@ step th22_1 3 43n 47n B 0 0
*@ step th22_1 4 47n 66n B 1 1
*@ step th22_1 5 66n 70n A 1 0
*@ step th22_1 6 70n 89n B 0 1
*@ step th22_1 7 89n 93n A 0 0
*@ step th22_1 8 93n 112n B 1 1
*@ step th22_1 9 112n 116n B 0 0
*@ step th22_1 10 116n 135n A 1 1
*@ step th22_1 11 135n 139n A 0 0
* th22_1
va_th22_1 a_th22_1 0 pwl(0 0 1n 0 1.05n {vdd} 24n {vdd} 24.05n 0 66n 0 66.05n {vdd} 89n {vdd} 89.05n 0 116n 0 116.05n {vdd} 135n {vdd} 135.05n 0)
vb_th22_1 b_th22_1 0 pwl(0 0 20n 0 20.05n {vdd} 43n {vdd} 43.05n 0 47n 0 47.05n {vdd} 70n {vdd} 70.05n 0 93n 0 93.05n {vdd} 112n {vdd} 112.05n 0)
xth22_1 a_th22_1 b_th22_1 z_th22_1 vpwr vgnd th22_1
cz_th22_1 z_th22_1 0 5f
ihold_th22_1 0 xth22_1.zb pwl(0 0 1.3n 0 1.35n -2e-6 19.95n -2e-6 20n 0 24.3n 0 24.35n 2e-6 42.95n 2e-6 43n 0 47.3n 0 47.35n -2e-6 65.95n -2e-6 66n 0 70.3n 0 70.35n 2e-6 88.95n 2e-6 89n 0 93.3n 0 93.35n -2e-6 111.95n -2e-6 112n 0 116.3n 0 116.35n -2e-6 134.95n -2e-6 135n 0)
*@ step th23_1 0 1n 20n A 1 1
*@ step th23_1 1 20n 24n B 1 0
*@ step th23_1 2 24n 28n C 1 0
*@ step th23_1 3 28n 32n A 0 0
*@ step th23_1 4 32n 51n B 0 1
*@ step th23_1 5 51n 55n C 0 0
*@ step th23_1 6 55n 74n B 1 1
*@ step th23_1 7 74n 78n C 1 0
*@ step th23_1 8 78n 82n A 1 0
*@ step th23_1 9 82n 86n B 0 0
*@ step th23_1 10 86n 105n C 0 1
*@ step th23_1 11 105n 109n A 0 0
*@ step th23_1 12 109n 128n C 1 1
*@ step th23_1 13 128n 132n A 1 0
*@ step th23_1 14 132n 136n B 1 0
*@ step th23_1 15 136n 140n C 0 0
*@ step th23_1 16 140n 159n A 0 1
*@ step th23_1 17 159n 163n B 0 0
*@ step th23_1 18 163n 182n C 1 1
*@ step th23_1 19 182n 186n B 1 0
*@ step th23_1 20 186n 205n C 0 1
*@ step th23_1 21 205n 209n B 0 0
*@ step th23_1 22 209n 228n A 1 1
*@ step th23_1 23 228n 232n C 1 0
*@ step th23_1 24 232n 251n A 0 1
*@ step th23_1 25 251n 255n C 0 0
*@ step th23_1 26 255n 274n B 1 1
*@ step th23_1 27 274n 278n A 1 0
*@ step th23_1 28 278n 297n B 0 1
*@ step th23_1 29 297n 301n A 0 0
*@ step th23_1 30 301n 320n C 1 1
*@ step th23_1 31 320n 324n C 0 0
*@ step th23_1 32 324n 343n B 1 1
*@ step th23_1 33 343n 347n B 0 0
*@ step th23_1 34 347n 366n A 1 1
*@ step th23_1 35 366n 370n A 0 0
* th23_1
va_th23_1 a_th23_1 0 pwl(0 0 1n 0 1.05n {vdd} 28n {vdd} 28.05n 0 78n 0 78.05n {vdd} 105n {vdd} 105.05n 0 128n 0 128.05n {vdd} 140n {vdd} 140.05n 0 209n 0 209.05n {vdd} 232n {vdd} 232.05n 0 274n 0 274.05n {vdd} 297n {vdd} 297.05n 0 347n 0 347.05n {vdd} 366n {vdd} 366.05n 0)
vb_th23_1 b_th23_1 0 pwl(0 0 20n 0 20.05n {vdd} 32n {vdd} 32.05n 0 55n 0 55.05n {vdd} 82n {vdd} 82.05n 0 132n 0 132.05n {vdd} 159n {vdd} 159.05n 0 182n 0 182.05n {vdd} 205n {vdd} 205.05n 0 255n 0 255.05n {vdd} 278n {vdd} 278.05n 0 324n 0 324.05n {vdd} 343n {vdd} 343.05n 0)
vc_th23_1 c_th23_1 0 pwl(0 0 24n 0 24.05n {vdd} 51n {vdd} 51.05n 0 74n 0 74.05n {vdd} 86n {vdd} 86.05n 0 109n 0 109.05n {vdd} 136n {vdd} 136.05n 0 163n 0 163.05n {vdd} 186n {vdd} 186.05n 0 228n 0 228.05n {vdd} 251n {vdd} 251.05n 0 301n 0 301.05n {vdd} 320n {vdd} 320.05n 0)
xth23_1 a_th23_1 b_th23_1 c_th23_1 z_th23_1 vpwr vgnd th23_1
cz_th23_1 z_th23_1 0 5f
ihold_th23_1 0 xth23_1.zb pwl(0 0 1.3n 0 1.35n -2e-6 19.95n -2e-6 20n 0 32.3n 0 32.35n 2e-6 50.95n 2e-6 51n 0 55.3n 0 55.35n -2e-6 73.95n -2e-6 74n 0 86.3n 0 86.35n 2e-6 104.95n 2e-6 105n 0 109.3n 0 109.35n -2e-6 127.95n -2e-6 128n 0 140.3n 0 140.35n 2e-6 158.95n 2e-6 159n 0 163.3n 0 163.35n -2e-6 181.95n -2e-6 182n 0 186.3n 0 186.35n 2e-6 204.95n 2e-6 205n 0 209.3n 0 209.35n -2e-6 227.95n -2e-6 228n 0 232.3n 0 232.35n 2e-6 250.95n 2e-6 251n 0 255.3n 0 255.35n -2e-6 273.95n -2e-6 274n 0 278.3n 0 278.35n 2e-6 296.95n 2e-6 297n 0 301.3n 0 301.35n -2e-6 319.95n -2e-6 320n 0 324.3n 0 324.35n -2e-6 342.95n -2e-6 343n 0 347.3n 0 347.35n -2e-6 365.95n -2e-6 366n 0)
*@ step th34w2_1 0 1n 20n A 1 1
*@ step th34w2_1 1 20n 24n B 1 0
*@ step th34w2_1 2 24n 28n C 1 0
*@ step th34w2_1 3 28n 32n D 1 0
*@ step th34w2_1 4 32n 36n A 0 0
*@ step th34w2_1 5 36n 55n B 0 1
*@ step th34w2_1 6 55n 74n C 0 1
*@ step th34w2_1 7 74n 78n D 0 0
*@ step th34w2_1 8 78n 97n B 1 1
*@ step th34w2_1 9 97n 101n A 1 0
*@ step th34w2_1 10 101n 105n D 1 0
*@ step th34w2_1 11 105n 109n C 1 0
*@ step th34w2_1 12 109n 113n B 0 0
*@ step th34w2_1 13 113n 132n A 0 1
*@ step th34w2_1 14 132n 151n D 0 1
*@ step th34w2_1 15 151n 155n C 0 0
*@ step th34w2_1 16 155n 174n C 1 1
*@ step th34w2_1 17 174n 178n A 1 0
*@ step th34w2_1 18 178n 182n D 1 0
*@ step th34w2_1 19 182n 186n B 1 0
*@ step th34w2_1 20 186n 190n C 0 0
*@ step th34w2_1 21 190n 209n A 0 1
*@ step th34w2_1 22 209n 228n D 0 1
*@ step th34w2_1 23 228n 232n B 0 0
*@ step th34w2_1 24 232n 251n D 1 1
*@ step th34w2_1 25 251n 270n B 1 1
*@ step th34w2_1 26 270n 274n C 1 0
*@ step th34w2_1 27 274n 278n A 1 0
*@ step th34w2_1 28 278n 282n D 0 0
*@ step th34w2_1 29 282n 286n B 0 0
*@ step th34w2_1 30 286n 305n C 0 1
*@ step th34w2_1 31 305n 309n A 0 0
*@ step th34w2_1 32 309n 328n B 1 1
*@ step th34w2_1 33 328n 347n C 1 1
*@ step th34w2_1 34 347n 351n D 1 0
*@ step th34w2_1 35 351n 370n C 0 1
*@ step th34w2_1 36 370n 389n B 0 1
*@ step th34w2_1 37 389n 393n D 0 0
*@ step th34w2_1 38 393n 412n C 1 1
*@ step th34w2_1 39 412n 431n D 1 1
*@ step th34w2_1 40 431n 435n B 1 0
*@ step th34w2_1 41 435n 454n D 0 1
*@ step th34w2_1 42 454n 473n B 0 1
*@ step th34w2_1 43 473n 477n C 0 0
*@ step th34w2_1 44 477n 496n A 1 1
*@ step th34w2_1 45 496n 500n D 1 0
*@ step th34w2_1 46 500n 504n C 1 0
*@ step th34w2_1 47 504n 508n C 0 0
*@ step th34w2_1 48 508n 527n A 0 1
*@ step th34w2_1 49 527n 531n D 0 0
*@ step th34w2_1 50 531n 550n D 1 1
*@ step th34w2_1 51 550n 569n C 1 1
*@ step th34w2_1 52 569n 573n A 1 0
*@ step th34w2_1 53 573n 577n D 0 0
*@ step th34w2_1 54 577n 596n A 0 1
*@ step th34w2_1 55 596n 600n C 0 0
*@ step th34w2_1 56 600n 619n B 1 1
*@ step th34w2_1 57 619n 638n D 1 1
*@ step th34w2_1 58 638n 642n A 1 0
*@ step th34w2_1 59 642n 646n B 0 0
*@ step th34w2_1 60 646n 665n D 0 1
*@ step th34w2_1 61 665n 669n A 0 0
*@ step th34w2_1 62 669n 688n D 1 1
*@ step th34w2_1 63 688n 692n A 1 0
*@ step th34w2_1 64 692n 696n B 1 0
*@ step th34w2_1 65 696n 700n D 0 0
*@ step th34w2_1 66 700n 719n A 0 1
*@ step th34w2_1 67 719n 723n B 0 0
*@ step th34w2_1 68 723n 742n A 1 1
*@ step th34w2_1 69 742n 746n C 1 0
*@ step th34w2_1 70 746n 750n B 1 0
*@ step th34w2_1 71 750n 769n A 0 1
*@ step th34w2_1 72 769n 788n C 0 1
*@ step th34w2_1 73 788n 792n B 0 0
*@ step th34w2_1 74 792n 811n C 1 1
*@ step th34w2_1 75 811n 830n B 1 1
*@ step th34w2_1 76 830n 834n A 1 0
*@ step th34w2_1 77 834n 838n C 0 0
*@ step th34w2_1 78 838n 857n B 0 1
*@ step th34w2_1 79 857n 861n A 0 0
*@ step th34w2_1 80 861n 880n C 1 1
*@ step th34w2_1 81 880n 899n D 1 1
*@ step th34w2_1 82 899n 918n C 0 1
*@ step th34w2_1 83 918n 922n D 0 0
*@ step th34w2_1 84 922n 941n C 1 1
*@ step th34w2_1 85 941n 960n D 1 1
*@ step th34w2_1 86 960n 979n D 0 1
*@ step th34w2_1 87 979n 983n C 0 0
*@ step th34w2_1 88 983n 1002n B 1 1
*@ step th34w2_1 89 1002n 1021n D 1 1
*@ step th34w2_1 90 1021n 1040n D 0 1
*@ step th34w2_1 91 1040n 1044n B 0 0
*@ step th34w2_1 92 1044n 1063n B 1 1
*@ step th34w2_1 93 1063n 1082n D 1 1
*@ step th34w2_1 94 1082n 1101n B 0 1
*@ step th34w2_1 95 1101n 1105n D 0 0
*@ step th34w2_1 96 1105n 1124n B 1 1
*@ step th34w2_1 97 1124n 1143n C 1 1
*@ step th34w2_1 98 1143n 1162n B 0 1
*@ step th34w2_1 99 1162n 1166n C 0 0
*@ step th34w2_1 100 1166n 1185n B 1 1
*@ step th34w2_1 101 1185n 1204n C 1 1
*@ step th34w2_1 102 1204n 1223n C 0 1
*@ step th34w2_1 103 1223n 1227n B 0 0
*@ step th34w2_1 104 1227n 1246n A 1 1
*@ step th34w2_1 105 1246n 1250n A 0 0
* th34w2_1
va_th34w2_1 a_th34w2_1 0 pwl(0 0 1n 0 1.05n {vdd} 32n {vdd} 32.05n 0 97n 0 97.05n {vdd} 113n {vdd} 113.05n 0 174n 0 174.05n {vdd} 190n {vdd} 190.05n 0 274n 0 274.05n {vdd} 305n {vdd} 305.05n 0 477n 0 477.05n {vdd} 508n {vdd} 508.05n 0 569n 0 569.05n {vdd} 577n {vdd} 577.05n 0 638n 0 638.05n {vdd} 665n {vdd} 665.05n 0 688n 0 688.05n {vdd} 700n {vdd} 700.05n 0 723n 0 723.05n {vdd} 750n {vdd} 750.05n 0 830n 0 830.05n {vdd} 857n {vdd} 857.05n 0 1227n 0 1227.05n {vdd} 1246n {vdd} 1246.05n 0)
vb_th34w2_1 b_th34w2_1 0 pwl(0 0 20n 0 20.05n {vdd} 36n {vdd} 36.05n 0 78n 0 78.05n {vdd} 109n {vdd} 109.05n 0 182n 0 182.05n {vdd} 228n {vdd} 228.05n 0 251n 0 251.05n {vdd} 282n {vdd} 282.05n 0 309n 0 309.05n {vdd} 370n {vdd} 370.05n 0 431n 0 431.05n {vdd} 454n {vdd} 454.05n 0 600n 0 600.05n {vdd} 642n {vdd} 642.05n 0 692n 0 692.05n {vdd} 719n {vdd} 719.05n 0 746n 0 746.05n {vdd} 788n {vdd} 788.05n 0 811n 0 811.05n {vdd} 838n {vdd} 838.05n 0 983n 0 983.05n {vdd} 1040n {vdd} 1040.05n 0 1044n 0 1044.05n {vdd} 1082n {vdd} 1082.05n 0 1105n 0 1105.05n {vdd} 1143n {vdd} 1143.05n 0 1166n 0 1166.05n {vdd} 1223n {vdd} 1223.05n 0)
vc_th34w2_1 c_th34w2_1 0 pwl(0 0 24n 0 24.05n {vdd} 55n {vdd} 55.05n 0 105n 0 105.05n {vdd} 151n {vdd} 151.05n 0 155n 0 155.05n {vdd} 186n {vdd} 186.05n 0 270n 0 270.05n {vdd} 286n {vdd} 286.05n 0 328n 0 328.05n {vdd} 351n {vdd} 351.05n 0 393n 0 393.05n {vdd} 473n {vdd} 473.05n 0 500n 0 500.05n {vdd} 504n {vdd} 504.05n 0 550n 0 550.05n {vdd} 596n {vdd} 596.05n 0 742n 0 742.05n {vdd} 769n {vdd} 769.05n 0 792n 0 792.05n {vdd} 834n {vdd} 834.05n 0 861n 0 861.05n {vdd} 899n {vdd} 899.05n 0 922n 0 922.05n {vdd} 979n {vdd} 979.05n 0 1124n 0 1124.05n {vdd} 1162n {vdd} 1162.05n 0 1185n 0 1185.05n {vdd} 1204n {vdd} 1204.05n 0)
vd_th34w2_1 d_th34w2_1 0 pwl(0 0 28n 0 28.05n {vdd} 74n {vdd} 74.05n 0 101n 0 101.05n {vdd} 132n {vdd} 132.05n 0 178n 0 178.05n {vdd} 209n {vdd} 209.05n 0 232n 0 232.05n {vdd} 278n {vdd} 278.05n 0 347n 0 347.05n {vdd} 389n {vdd} 389.05n 0 412n 0 412.05n {vdd} 435n {vdd} 435.05n 0 496n 0 496.05n {vdd} 527n {vdd} 527.05n 0 531n 0 531.05n {vdd} 573n {vdd} 573.05n 0 619n 0 619.05n {vdd} 646n {vdd} 646.05n 0 669n 0 669.05n {vdd} 696n {vdd} 696.05n 0 880n 0 880.05n {vdd} 918n {vdd} 918.05n 0 941n 0 941.05n {vdd} 960n {vdd} 960.05n 0 1002n 0 1002.05n {vdd} 1021n {vdd} 1021.05n 0 1063n 0 1063.05n {vdd} 1101n {vdd} 1101.05n 0)
xth34w2_1 a_th34w2_1 b_th34w2_1 c_th34w2_1 d_th34w2_1 z_th34w2_1 vpwr vgnd th34w2_1
cz_th34w2_1 z_th34w2_1 0 5f
ihold_th34w2_1 0 xth34w2_1.zb pwl(0 0 1.3n 0 1.35n -2e-6 19.95n -2e-6 20n 0 36.3n 0 36.35n 2e-6 54.95n 2e-6 55n 0 55.3n 0 55.35n 2e-6 73.95n 2e-6 74n 0 78.3n 0 78.35n -2e-6 96.95n -2e-6 97n 0 113.3n 0 113.35n 2e-6 131.95n 2e-6 132n 0 132.3n 0 132.35n 2e-6 150.95n 2e-6 151n 0 155.3n 0 155.35n -2e-6 173.95n -2e-6 174n 0 190.3n 0 190.35n 2e-6 208.95n 2e-6 209n 0 209.3n 0 209.35n 2e-6 227.95n 2e-6 228n 0 232.3n 0 232.35n -2e-6 250.95n -2e-6 251n 0 251.3n 0 251.35n -2e-6 269.95n -2e-6 270n 0 286.3n 0 286.35n 2e-6 304.95n 2e-6 305n 0 309.3n 0 309.35n -2e-6 327.95n -2e-6 328n 0 328.3n 0 328.35n -2e-6 346.95n -2e-6 347n 0 351.3n 0 351.35n 2e-6 369.95n 2e-6 370n 0 370.3n 0 370.35n 2e-6 388.95n 2e-6 389n 0 393.3n 0 393.35n -2e-6 411.95n -2e-6 412n 0 412.3n 0 412.35n -2e-6 430.95n -2e-6 431n 0 435.3n 0 435.35n 2e-6 453.95n 2e-6 454n 0 454.3n 0 454.35n 2e-6 472.95n 2e-6 473n 0 477.3n 0 477.35n -2e-6 495.95n -2e-6 496n 0 508.3n 0 508.35n 2e-6 526.95n 2e-6 527n 0 531.3n 0 531.35n -2e-6 549.95n -2e-6 550n 0 550.3n 0 550.35n -2e-6 568.95n -2e-6 569n 0 577.3n 0 577.35n 2e-6 595.95n 2e-6 596n 0 600.3n 0 600.35n -2e-6 618.95n -2e-6 619n 0 619.3n 0 619.35n -2e-6 637.95n -2e-6 638n 0 646.3n 0 646.35n 2e-6 664.95n 2e-6 665n 0 669.3n 0 669.35n -2e-6 687.95n -2e-6 688n 0 700.3n 0 700.35n 2e-6 718.95n 2e-6 719n 0 723.3n 0 723.35n -2e-6 741.95n -2e-6 742n 0 750.3n 0 750.35n 2e-6 768.95n 2e-6 769n 0 769.3n 0 769.35n 2e-6 787.95n 2e-6 788n 0 792.3n 0 792.35n -2e-6 810.95n -2e-6 811n 0 811.3n 0 811.35n -2e-6 829.95n -2e-6 830n 0 838.3n 0 838.35n 2e-6 856.95n 2e-6 857n 0 861.3n 0 861.35n -2e-6 879.95n -2e-6 880n 0 880.3n 0 880.35n -2e-6 898.95n -2e-6 899n 0 899.3n 0 899.35n -2e-6 917.95n -2e-6 918n 0 922.3n 0 922.35n -2e-6 940.95n -2e-6 941n 0 941.3n 0 941.35n -2e-6 959.95n -2e-6 960n 0 960.3n 0 960.35n -2e-6 978.95n -2e-6 979n 0 983.3n 0 983.35n -2e-6 1001.95n -2e-6 1002n 0 1002.3n 0 1002.35n -2e-6 1020.95n -2e-6 1021n 0 1021.3n 0 1021.35n -2e-6 1039.95n -2e-6 1040n 0 1044.3n 0 1044.35n -2e-6 1062.95n -2e-6 1063n 0 1063.3n 0 1063.35n -2e-6 1081.95n -2e-6 1082n 0 1082.3n 0 1082.35n -2e-6 1100.95n -2e-6 1101n 0 1105.3n 0 1105.35n -2e-6 1123.95n -2e-6 1124n 0 1124.3n 0 1124.35n -2e-6 1142.95n -2e-6 1143n 0 1143.3n 0 1143.35n -2e-6 1161.95n -2e-6 1162n 0 1166.3n 0 1166.35n -2e-6 1184.95n -2e-6 1185n 0 1185.3n 0 1185.35n -2e-6 1203.95n -2e-6 1204n 0 1204.3n 0 1204.35n -2e-6 1222.95n -2e-6 1223n 0 1227.3n 0 1227.35n -2e-6 1245.95n -2e-6 1246n 0)
*@ step thand0_1 0 1n 20n A 1 1
*@ step thand0_1 1 20n 24n B 1 0
*@ step thand0_1 2 24n 28n C 1 0
*@ step thand0_1 3 28n 32n D 1 0
*@ step thand0_1 4 32n 36n A 0 0
*@ step thand0_1 5 36n 55n B 0 1
*@ step thand0_1 6 55n 74n C 0 1
*@ step thand0_1 7 74n 78n D 0 0
*@ step thand0_1 8 78n 97n B 1 1
*@ step thand0_1 9 97n 101n A 1 0
*@ step thand0_1 10 101n 105n D 1 0
*@ step thand0_1 11 105n 109n C 1 0
*@ step thand0_1 12 109n 113n B 0 0
*@ step thand0_1 13 113n 132n A 0 1
*@ step thand0_1 14 132n 151n D 0 1
*@ step thand0_1 15 151n 155n C 0 0
*@ step thand0_1 16 155n 174n C 1 1
*@ step thand0_1 17 174n 193n A 1 1
*@ step thand0_1 18 193n 197n D 1 0
*@ step thand0_1 19 197n 201n B 1 0
*@ step thand0_1 20 201n 205n C 0 0
*@ step thand0_1 21 205n 224n A 0 1
*@ step thand0_1 22 224n 243n D 0 1
*@ step thand0_1 23 243n 247n B 0 0
*@ step thand0_1 24 247n 266n D 1 1
*@ step thand0_1 25 266n 285n B 1 1
*@ step thand0_1 26 285n 289n C 1 0
*@ step thand0_1 27 289n 293n A 1 0
*@ step thand0_1 28 293n 297n D 0 0
*@ step thand0_1 29 297n 316n B 0 1
*@ step thand0_1 30 316n 335n C 0 1
*@ step thand0_1 31 335n 339n A 0 0
*@ step thand0_1 32 339n 358n B 1 1
*@ step thand0_1 33 358n 362n C 1 0
*@ step thand0_1 34 362n 366n D 1 0
*@ step thand0_1 35 366n 385n C 0 1
*@ step thand0_1 36 385n 404n B 0 1
*@ step thand0_1 37 404n 408n D 0 0
*@ step thand0_1 38 408n 427n C 1 1
*@ step thand0_1 39 427n 446n D 1 1
*@ step thand0_1 40 446n 450n B 1 0
*@ step thand0_1 41 450n 454n D 0 0
*@ step thand0_1 42 454n 473n B 0 1
*@ step thand0_1 43 473n 477n C 0 0
*@ step thand0_1 44 477n 496n A 1 1
*@ step thand0_1 45 496n 500n D 1 0
*@ step thand0_1 46 500n 504n C 1 0
*@ step thand0_1 47 504n 508n C 0 0
*@ step thand0_1 48 508n 527n A 0 1
*@ step thand0_1 49 527n 531n D 0 0
*@ step thand0_1 50 531n 550n D 1 1
*@ step thand0_1 51 550n 569n C 1 1
*@ step thand0_1 52 569n 573n A 1 0
*@ step thand0_1 53 573n 592n D 0 1
*@ step thand0_1 54 592n 611n A 0 1
*@ step thand0_1 55 611n 615n C 0 0
*@ step thand0_1 56 615n 634n B 1 1
*@ step thand0_1 57 634n 653n D 1 1
*@ step thand0_1 58 653n 657n A 1 0
*@ step thand0_1 59 657n 661n B 0 0
*@ step thand0_1 60 661n 680n D 0 1
*@ step thand0_1 61 680n 684n A 0 0
*@ step thand0_1 62 684n 703n D 1 1
*@ step thand0_1 63 703n 707n A 1 0
*@ step thand0_1 64 707n 711n B 1 0
*@ step thand0_1 65 711n 715n D 0 0
*@ step thand0_1 66 715n 734n A 0 1
*@ step thand0_1 67 734n 738n B 0 0
*@ step thand0_1 68 738n 757n A 1 1
*@ step thand0_1 69 757n 776n C 1 1
*@ step thand0_1 70 776n 780n B 1 0
*@ step thand0_1 71 780n 784n A 0 0
*@ step thand0_1 72 784n 803n C 0 1
*@ step thand0_1 73 803n 807n B 0 0
*@ step thand0_1 74 807n 826n C 1 1
*@ step thand0_1 75 826n 830n B 1 0
*@ step thand0_1 76 830n 834n A 1 0
*@ step thand0_1 77 834n 838n C 0 0
*@ step thand0_1 78 838n 857n B 0 1
*@ step thand0_1 79 857n 861n A 0 0
*@ step thand0_1 80 861n 880n C 1 1
*@ step thand0_1 81 880n 899n D 1 1
*@ step thand0_1 82 899n 918n C 0 1
*@ step thand0_1 83 918n 922n D 0 0
*@ step thand0_1 84 922n 941n C 1 1
*@ step thand0_1 85 941n 960n D 1 1
*@ step thand0_1 86 960n 979n D 0 1
*@ step thand0_1 87 979n 983n C 0 0
*@ step thand0_1 88 983n 1002n B 1 1
*@ step thand0_1 89 1002n 1021n D 1 1
*@ step thand0_1 90 1021n 1040n D 0 1
*@ step thand0_1 91 1040n 1044n B 0 0
*@ step thand0_1 92 1044n 1063n A 1 1
*@ step thand0_1 93 1063n 1082n C 1 1
*@ step thand0_1 94 1082n 1101n C 0 1
*@ step thand0_1 95 1101n 1105n A 0 0
*@ step thand0_1 96 1105n 1124n B 1 1
*@ step thand0_1 97 1124n 1143n D 1 1
*@ step thand0_1 98 1143n 1162n B 0 1
*@ step thand0_1 99 1162n 1166n D 0 0
*@ step thand0_1 100 1166n 1185n A 1 1
*@ step thand0_1 101 1185n 1204n C 1 1
*@ step thand0_1 102 1204n 1223n A 0 1
*@ step thand0_1 103 1223n 1227n C 0 0
* thand0_1
va_thand0_1 a_thand0_1 0 pwl(0 0 1n 0 1.05n {vdd} 32n {vdd} 32.05n 0 97n 0 97.05n {vdd} 113n {vdd} 113.05n 0 174n 0 174.05n {vdd} 205n {vdd} 205.05n 0 289n 0 289.05n {vdd} 335n {vdd} 335.05n 0 477n 0 477.05n {vdd} 508n {vdd} 508.05n 0 569n 0 569.05n {vdd} 592n {vdd} 592.05n 0 653n 0 653.05n {vdd} 680n {vdd} 680.05n 0 703n 0 703.05n {vdd} 715n {vdd} 715.05n 0 738n 0 738.05n {vdd} 780n {vdd} 780.05n 0 830n 0 830.05n {vdd} 857n {vdd} 857.05n 0 1044n 0 1044.05n {vdd} 1101n {vdd} 1101.05n 0 1166n 0 1166.05n {vdd} 1204n {vdd} 1204.05n 0)
vb_thand0_1 b_thand0_1 0 pwl(0 0 20n 0 20.05n {vdd} 36n {vdd} 36.05n 0 78n 0 78.05n {vdd} 109n {vdd} 109.05n 0 197n 0 197.05n {vdd} 243n {vdd} 243.05n 0 266n 0 266.05n {vdd} 297n {vdd} 297.05n 0 339n 0 339.05n {vdd} 385n {vdd} 385.05n 0 446n 0 446.05n {vdd} 454n {vdd} 454.05n 0 615n 0 615.05n {vdd} 657n {vdd} 657.05n 0 707n 0 707.05n {vdd} 734n {vdd} 734.05n 0 776n 0 776.05n {vdd} 803n {vdd} 803.05n 0 826n 0 826.05n {vdd} 838n {vdd} 838.05n 0 983n 0 983.05n {vdd} 1040n {vdd} 1040.05n 0 1105n 0 1105.05n {vdd} 1143n {vdd} 1143.05n 0)
vc_thand0_1 c_thand0_1 0 pwl(0 0 24n 0 24.05n {vdd} 55n {vdd} 55.05n 0 105n 0 105.05n {vdd} 151n {vdd} 151.05n 0 155n 0 155.05n {vdd} 201n {vdd} 201.05n 0 285n 0 285.05n {vdd} 316n {vdd} 316.05n 0 358n 0 358.05n {vdd} 366n {vdd} 366.05n 0 408n 0 408.05n {vdd} 473n {vdd} 473.05n 0 500n 0 500.05n {vdd} 504n {vdd} 504.05n 0 550n 0 550.05n {vdd} 611n {vdd} 611.05n 0 757n 0 757.05n {vdd} 784n {vdd} 784.05n 0 807n 0 807.05n {vdd} 834n {vdd} 834.05n 0 861n 0 861.05n {vdd} 899n {vdd} 899.05n 0 922n 0 922.05n {vdd} 979n {vdd} 979.05n 0 1063n 0 1063.05n {vdd} 1082n {vdd} 1082.05n 0 1185n 0 1185.05n {vdd} 1223n {vdd} 1223.05n 0)
vd_thand0_1 d_thand0_1 0 pwl(0 0 28n 0 28.05n {vdd} 74n {vdd} 74.05n 0 101n 0 101.05n {vdd} 132n {vdd} 132.05n 0 193n 0 193.05n {vdd} 224n {vdd} 224.05n 0 247n 0 247.05n {vdd} 293n {vdd} 293.05n 0 362n 0 362.05n {vdd} 404n {vdd} 404.05n 0 427n 0 427.05n {vdd} 450n {vdd} 450.05n 0 496n 0 496.05n {vdd} 527n {vdd} 527.05n 0 531n 0 531.05n {vdd} 573n {vdd} 573.05n 0 634n 0 634.05n {vdd} 661n {vdd} 661.05n 0 684n 0 684.05n {vdd} 711n {vdd} 711.05n 0 880n 0 880.05n {vdd} 918n {vdd} 918.05n 0 941n 0 941.05n {vdd} 960n {vdd} 960.05n 0 1002n 0 1002.05n {vdd} 1021n {vdd} 1021.05n 0 1124n 0 1124.05n {vdd} 1162n {vdd} 1162.05n 0)
xthand0_1 a_thand0_1 b_thand0_1 c_thand0_1 d_thand0_1 z_thand0_1 vpwr vgnd thand0_1
cz_thand0_1 z_thand0_1 0 5f
ihold_thand0_1 0 xthand0_1.zb pwl(0 0 1.3n 0 1.35n -2e-6 19.95n -2e-6 20n 0 36.3n 0 36.35n 2e-6 54.95n 2e-6 55n 0 55.3n 0 55.35n 2e-6 73.95n 2e-6 74n 0 78.3n 0 78.35n -2e-6 96.95n -2e-6 97n 0 113.3n 0 113.35n 2e-6 131.95n 2e-6 132n 0 132.3n 0 132.35n 2e-6 150.95n 2e-6 151n 0 155.3n 0 155.35n -2e-6 173.95n -2e-6 174n 0 174.3n 0 174.35n -2e-6 192.95n -2e-6 193n 0 205.3n 0 205.35n 2e-6 223.95n 2e-6 224n 0 224.3n 0 224.35n 2e-6 242.95n 2e-6 243n 0 247.3n 0 247.35n -2e-6 265.95n -2e-6 266n 0 266.3n 0 266.35n -2e-6 284.95n -2e-6 285n 0 297.3n 0 297.35n 2e-6 315.95n 2e-6 316n 0 316.3n 0 316.35n 2e-6 334.95n 2e-6 335n 0 339.3n 0 339.35n -2e-6 357.95n -2e-6 358n 0 366.3n 0 366.35n 2e-6 384.95n 2e-6 385n 0 385.3n 0 385.35n 2e-6 403.95n 2e-6 404n 0 408.3n 0 408.35n -2e-6 426.95n -2e-6 427n 0 427.3n 0 427.35n -2e-6 445.95n -2e-6 446n 0 454.3n 0 454.35n 2e-6 472.95n 2e-6 473n 0 477.3n 0 477.35n -2e-6 495.95n -2e-6 496n 0 508.3n 0 508.35n 2e-6 526.95n 2e-6 527n 0 531.3n 0 531.35n -2e-6 549.95n -2e-6 550n 0 550.3n 0 550.35n -2e-6 568.95n -2e-6 569n 0 573.3n 0 573.35n 2e-6 591.95n 2e-6 592n 0 592.3n 0 592.35n 2e-6 610.95n 2e-6 611n 0 615.3n 0 615.35n -2e-6 633.95n -2e-6 634n 0 634.3n 0 634.35n -2e-6 652.95n -2e-6 653n 0 661.3n 0 661.35n 2e-6 679.95n 2e-6 680n 0 684.3n 0 684.35n -2e-6 702.95n -2e-6 703n 0 715.3n 0 715.35n 2e-6 733.95n 2e-6 734n 0 738.3n 0 738.35n -2e-6 756.95n -2e-6 757n 0 757.3n 0 757.35n -2e-6 775.95n -2e-6 776n 0 784.3n 0 784.35n 2e-6 802.95n 2e-6 803n 0 807.3n 0 807.35n -2e-6 825.95n -2e-6 826n 0 838.3n 0 838.35n 2e-6 856.95n 2e-6 857n 0 861.3n 0 861.35n -2e-6 879.95n -2e-6 880n 0 880.3n 0 880.35n -2e-6 898.95n -2e-6 899n 0 899.3n 0 899.35n -2e-6 917.95n -2e-6 918n 0 922.3n 0 922.35n -2e-6 940.95n -2e-6 941n 0 941.3n 0 941.35n -2e-6 959.95n -2e-6 960n 0 960.3n 0 960.35n -2e-6 978.95n -2e-6 979n 0 983.3n 0 983.35n -2e-6 1001.95n -2e-6 1002n 0 1002.3n 0 1002.35n -2e-6 1020.95n -2e-6 1021n 0 1021.3n 0 1021.35n -2e-6 1039.95n -2e-6 1040n 0 1044.3n 0 1044.35n -2e-6 1062.95n -2e-6 1063n 0 1063.3n 0 1063.35n -2e-6 1081.95n -2e-6 1082n 0 1082.3n 0 1082.35n -2e-6 1100.95n -2e-6 1101n 0 1105.3n 0 1105.35n -2e-6 1123.95n -2e-6 1124n 0 1124.3n 0 1124.35n -2e-6 1142.95n -2e-6 1143n 0 1143.3n 0 1143.35n -2e-6 1161.95n -2e-6 1162n 0 1166.3n 0 1166.35n -2e-6 1184.95n -2e-6 1185n 0 1185.3n 0 1185.35n -2e-6 1203.95n -2e-6 1204n 0 1204.3n 0 1204.35n -2e-6 1222.95n -2e-6 1223n 0)
*@ step th24comp_1 0 1n 20n A 1 1
*@ step th24comp_1 1 20n 39n B 1 1
*@ step th24comp_1 2 39n 43n C 1 0
*@ step th24comp_1 3 43n 47n D 1 0
*@ step th24comp_1 4 47n 51n A 0 0
*@ step th24comp_1 5 51n 70n B 0 1
*@ step th24comp_1 6 70n 89n C 0 1
*@ step th24comp_1 7 89n 93n D 0 0
*@ step th24comp_1 8 93n 112n B 1 1
*@ step th24comp_1 9 112n 131n A 1 1
*@ step th24comp_1 10 131n 135n D 1 0
*@ step th24comp_1 11 135n 139n C 1 0
*@ step th24comp_1 12 139n 143n B 0 0
*@ step th24comp_1 13 143n 162n A 0 1
*@ step th24comp_1 14 162n 181n D 0 1
*@ step th24comp_1 15 181n 185n C 0 0
*@ step th24comp_1 16 185n 204n C 1 1
*@ step th24comp_1 17 204n 208n A 1 0
*@ step th24comp_1 18 208n 212n D 1 0
*@ step th24comp_1 19 212n 216n B 1 0
*@ step th24comp_1 20 216n 220n C 0 0
*@ step th24comp_1 21 220n 224n A 0 0
*@ step th24comp_1 22 224n 243n D 0 1
*@ step th24comp_1 23 243n 247n B 0 0
*@ step th24comp_1 24 247n 266n D 1 1
*@ step th24comp_1 25 266n 270n B 1 0
*@ step th24comp_1 26 270n 274n C 1 0
*@ step th24comp_1 27 274n 278n A 1 0
*@ step th24comp_1 28 278n 282n D 0 0
*@ step th24comp_1 29 282n 286n B 0 0
*@ step th24comp_1 30 286n 305n C 0 1
*@ step th24comp_1 31 305n 309n A 0 0
*@ step th24comp_1 32 309n 328n B 1 1
*@ step th24comp_1 33 328n 332n C 1 0
*@ step th24comp_1 34 332n 336n D 1 0
*@ step th24comp_1 35 336n 340n C 0 0
*@ step th24comp_1 36 340n 359n B 0 1
*@ step th24comp_1 37 359n 363n D 0 0
*@ step th24comp_1 38 363n 382n C 1 1
*@ step th24comp_1 39 382n 401n D 1 1
*@ step th24comp_1 40 401n 405n B 1 0
*@ step th24comp_1 41 405n 409n D 0 0
*@ step th24comp_1 42 409n 428n B 0 1
*@ step th24comp_1 43 428n 432n C 0 0
*@ step th24comp_1 44 432n 451n A 1 1
*@ step th24comp_1 45 451n 455n D 1 0
*@ step th24comp_1 46 455n 459n C 1 0
*@ step th24comp_1 47 459n 463n C 0 0
*@ step th24comp_1 48 463n 482n A 0 1
*@ step th24comp_1 49 482n 486n D 0 0
*@ step th24comp_1 50 486n 505n D 1 1
*@ step th24comp_1 51 505n 524n C 1 1
*@ step th24comp_1 52 524n 528n A 1 0
*@ step th24comp_1 53 528n 532n D 0 0
*@ step th24comp_1 54 532n 551n A 0 1
*@ step th24comp_1 55 551n 555n C 0 0
*@ step th24comp_1 56 555n 574n B 1 1
*@ step th24comp_1 57 574n 578n D 1 0
*@ step th24comp_1 58 578n 582n A 1 0
*@ step th24comp_1 59 582n 586n B 0 0
*@ step th24comp_1 60 586n 605n D 0 1
*@ step th24comp_1 61 605n 609n A 0 0
*@ step th24comp_1 62 609n 628n D 1 1
*@ step th24comp_1 63 628n 632n A 1 0
*@ step th24comp_1 64 632n 636n B 1 0
*@ step th24comp_1 65 636n 655n D 0 1
*@ step th24comp_1 66 655n 674n A 0 1
*@ step th24comp_1 67 674n 678n B 0 0
*@ step th24comp_1 68 678n 697n A 1 1
*@ step th24comp_1 69 697n 701n C 1 0
*@ step th24comp_1 70 701n 705n B 1 0
*@ step th24comp_1 71 705n 709n A 0 0
*@ step th24comp_1 72 709n 728n C 0 1
*@ step th24comp_1 73 728n 732n B 0 0
*@ step th24comp_1 74 732n 751n C 1 1
*@ step th24comp_1 75 751n 755n B 1 0
*@ step th24comp_1 76 755n 759n A 1 0
*@ step th24comp_1 77 759n 778n C 0 1
*@ step th24comp_1 78 778n 797n B 0 1
*@ step th24comp_1 79 797n 801n A 0 0
*@ step th24comp_1 80 801n 820n C 1 1
*@ step th24comp_1 81 820n 839n D 1 1
*@ step th24comp_1 82 839n 858n C 0 1
*@ step th24comp_1 83 858n 862n D 0 0
*@ step th24comp_1 84 862n 881n C 1 1
*@ step th24comp_1 85 881n 900n D 1 1
*@ step th24comp_1 86 900n 919n D 0 1
*@ step th24comp_1 87 919n 923n C 0 0
*@ step th24comp_1 88 923n 942n A 1 1
*@ step th24comp_1 89 942n 961n B 1 1
*@ step th24comp_1 90 961n 980n A 0 1
*@ step th24comp_1 91 980n 984n B 0 0
*@ step th24comp_1 92 984n 1003n A 1 1
*@ step th24comp_1 93 1003n 1022n B 1 1
*@ step th24comp_1 94 1022n 1041n B 0 1
*@ step th24comp_1 95 1041n 1045n A 0 0
* th24comp_1
va_th24comp_1 a_th24comp_1 0 pwl(0 0 1n 0 1.05n {vdd} 47n {vdd} 47.05n 0 112n 0 112.05n {vdd} 143n {vdd} 143.05n 0 204n 0 204.05n {vdd} 220n {vdd} 220.05n 0 274n 0 274.05n {vdd} 305n {vdd} 305.05n 0 432n 0 432.05n {vdd} 463n {vdd} 463.05n 0 524n 0 524.05n {vdd} 532n {vdd} 532.05n 0 578n 0 578.05n {vdd} 605n {vdd} 605.05n 0 628n 0 628.05n {vdd} 655n {vdd} 655.05n 0 678n 0 678.05n {vdd} 705n {vdd} 705.05n 0 755n 0 755.05n {vdd} 797n {vdd} 797.05n 0 923n 0 923.05n {vdd} 961n {vdd} 961.05n 0 984n 0 984.05n {vdd} 1041n {vdd} 1041.05n 0)
vb_th24comp_1 b_th24comp_1 0 pwl(0 0 20n 0 20.05n {vdd} 51n {vdd} 51.05n 0 93n 0 93.05n {vdd} 139n {vdd} 139.05n 0 212n 0 212.05n {vdd} 243n {vdd} 243.05n 0 266n 0 266.05n {vdd} 282n {vdd} 282.05n 0 309n 0 309.05n {vdd} 340n {vdd} 340.05n 0 401n 0 401.05n {vdd} 409n {vdd} 409.05n 0 555n 0 555.05n {vdd} 582n {vdd} 582.05n 0 632n 0 632.05n {vdd} 674n {vdd} 674.05n 0 701n 0 701.05n {vdd} 728n {vdd} 728.05n 0 751n 0 751.05n {vdd} 778n {vdd} 778.05n 0 942n 0 942.05n {vdd} 980n {vdd} 980.05n 0 1003n 0 1003.05n {vdd} 1022n {vdd} 1022.05n 0)
vc_th24comp_1 c_th24comp_1 0 pwl(0 0 39n 0 39.05n {vdd} 70n {vdd} 70.05n 0 135n 0 135.05n {vdd} 181n {vdd} 181.05n 0 185n 0 185.05n {vdd} 216n {vdd} 216.05n 0 270n 0 270.05n {vdd} 286n {vdd} 286.05n 0 328n 0 328.05n {vdd} 336n {vdd} 336.05n 0 363n 0 363.05n {vdd} 428n {vdd} 428.05n 0 455n 0 455.05n {vdd} 459n {vdd} 459.05n 0 505n 0 505.05n {vdd} 551n {vdd} 551.05n 0 697n 0 697.05n {vdd} 709n {vdd} 709.05n 0 732n 0 732.05n {vdd} 759n {vdd} 759.05n 0 801n 0 801.05n {vdd} 839n {vdd} 839.05n 0 862n 0 862.05n {vdd} 919n {vdd} 919.05n 0)
vd_th24comp_1 d_th24comp_1 0 pwl(0 0 43n 0 43.05n {vdd} 89n {vdd} 89.05n 0 131n 0 131.05n {vdd} 162n {vdd} 162.05n 0 208n 0 208.05n {vdd} 224n {vdd} 224.05n 0 247n 0 247.05n {vdd} 278n {vdd} 278.05n 0 332n 0 332.05n {vdd} 359n {vdd} 359.05n 0 382n 0 382.05n {vdd} 405n {vdd} 405.05n 0 451n 0 451.05n {vdd} 482n {vdd} 482.05n 0 486n 0 486.05n {vdd} 528n {vdd} 528.05n 0 574n 0 574.05n {vdd} 586n {vdd} 586.05n 0 609n 0 609.05n {vdd} 636n {vdd} 636.05n 0 820n 0 820.05n {vdd} 858n {vdd} 858.05n 0 881n 0 881.05n {vdd} 900n {vdd} 900.05n 0)
xth24comp_1 a_th24comp_1 b_th24comp_1 c_th24comp_1 d_th24comp_1 z_th24comp_1 vpwr vgnd th24comp_1
cz_th24comp_1 z_th24comp_1 0 5f
ihold_th24comp_1 0 xth24comp_1.zb pwl(0 0 1.3n 0 1.35n -2e-6 19.95n -2e-6 20n 0 20.3n 0 20.35n -2e-6 38.95n -2e-6 39n 0 51.3n 0 51.35n 2e-6 69.95n 2e-6 70n 0 70.3n 0 70.35n 2e-6 88.95n 2e-6 89n 0 93.3n 0 93.35n -2e-6 111.95n -2e-6 112n 0 112.3n 0 112.35n -2e-6 130.95n -2e-6 131n 0 143.3n 0 143.35n 2e-6 161.95n 2e-6 162n 0 162.3n 0 162.35n 2e-6 180.95n 2e-6 181n 0 185.3n 0 185.35n -2e-6 203.95n -2e-6 204n 0 224.3n 0 224.35n 2e-6 242.95n 2e-6 243n 0 247.3n 0 247.35n -2e-6 265.95n -2e-6 266n 0 286.3n 0 286.35n 2e-6 304.95n 2e-6 305n 0 309.3n 0 309.35n -2e-6 327.95n -2e-6 328n 0 340.3n 0 340.35n 2e-6 358.95n 2e-6 359n 0 363.3n 0 363.35n -2e-6 381.95n -2e-6 382n 0 382.3n 0 382.35n -2e-6 400.95n -2e-6 401n 0 409.3n 0 409.35n 2e-6 427.95n 2e-6 428n 0 432.3n 0 432.35n -2e-6 450.95n -2e-6 451n 0 463.3n 0 463.35n 2e-6 481.95n 2e-6 482n 0 486.3n 0 486.35n -2e-6 504.95n -2e-6 505n 0 505.3n 0 505.35n -2e-6 523.95n -2e-6 524n 0 532.3n 0 532.35n 2e-6 550.95n 2e-6 551n 0 555.3n 0 555.35n -2e-6 573.95n -2e-6 574n 0 586.3n 0 586.35n 2e-6 604.95n 2e-6 605n 0 609.3n 0 609.35n -2e-6 627.95n -2e-6 628n 0 636.3n 0 636.35n 2e-6 654.95n 2e-6 655n 0 655.3n 0 655.35n 2e-6 673.95n 2e-6 674n 0 678.3n 0 678.35n -2e-6 696.95n -2e-6 697n 0 709.3n 0 709.35n 2e-6 727.95n 2e-6 728n 0 732.3n 0 732.35n -2e-6 750.95n -2e-6 751n 0 759.3n 0 759.35n 2e-6 777.95n 2e-6 778n 0 778.3n 0 778.35n 2e-6 796.95n 2e-6 797n 0 801.3n 0 801.35n -2e-6 819.95n -2e-6 820n 0 820.3n 0 820.35n -2e-6 838.95n -2e-6 839n 0 839.3n 0 839.35n -2e-6 857.95n -2e-6 858n 0 862.3n 0 862.35n -2e-6 880.95n -2e-6 881n 0 881.3n 0 881.35n -2e-6 899.95n -2e-6 900n 0 900.3n 0 900.35n -2e-6 918.95n -2e-6 919n 0 923.3n 0 923.35n -2e-6 941.95n -2e-6 942n 0 942.3n 0 942.35n -2e-6 960.95n -2e-6 961n 0 961.3n 0 961.35n -2e-6 979.95n -2e-6 980n 0 984.3n 0 984.35n -2e-6 1002.95n -2e-6 1003n 0 1003.3n 0 1003.35n -2e-6 1021.95n -2e-6 1022n 0 1022.3n 0 1022.35n -2e-6 1040.95n -2e-6 1041n 0)
*@ step th12_1 0 1n 5n A 1 0
*@ step th12_1 1 5n 9n B 1 0
*@ step th12_1 2 9n 13n A 0 0
*@ step th12_1 3 13n 17n B 0 0
*@ step th12_1 4 17n 21n B 1 0
*@ step th12_1 5 21n 25n A 1 0
*@ step th12_1 6 25n 29n B 0 0
*@ step th12_1 7 29n 33n A 0 0
* th12_1
va_th12_1 a_th12_1 0 pwl(0 0 1n 0 1.05n {vdd} 9n {vdd} 9.05n 0 21n 0 21.05n {vdd} 29n {vdd} 29.05n 0)
vb_th12_1 b_th12_1 0 pwl(0 0 5n 0 5.05n {vdd} 13n {vdd} 13.05n 0 17n 0 17.05n {vdd} 25n {vdd} 25.05n 0)
xth12_1 a_th12_1 b_th12_1 z_th12_1 vpwr vgnd th12_1
cz_th12_1 z_th12_1 0 5f
ihold_th12_1 0 xth12_1.zb pwl(0 0)
*@ step th13_1 0 1n 5n A 1 0
*@ step th13_1 1 5n 9n B 1 0
*@ step th13_1 2 9n 13n C 1 0
*@ step th13_1 3 13n 17n A 0 0
*@ step th13_1 4 17n 21n B 0 0
*@ step th13_1 5 21n 25n C 0 0
*@ step th13_1 6 25n 29n B 1 0
*@ step th13_1 7 29n 33n C 1 0
*@ step th13_1 8 33n 37n A 1 0
*@ step th13_1 9 37n 41n B 0 0
*@ step th13_1 10 41n 45n C 0 0
*@ step th13_1 11 45n 49n A 0 0
*@ step th13_1 12 49n 53n C 1 0
*@ step th13_1 13 53n 57n A 1 0
*@ step th13_1 14 57n 61n B 1 0
*@ step th13_1 15 61n 65n C 0 0
*@ step th13_1 16 65n 69n A 0 0
*@ step th13_1 17 69n 73n B 0 0
*@ step th13_1 18 73n 77n C 1 0
*@ step th13_1 19 77n 81n B 1 0
*@ step th13_1 20 81n 85n C 0 0
*@ step th13_1 21 85n 89n B 0 0
*@ step th13_1 22 89n 93n A 1 0
*@ step th13_1 23 93n 97n C 1 0
*@ step th13_1 24 97n 101n A 0 0
*@ step th13_1 25 101n 105n C 0 0
*@ step th13_1 26 105n 109n B 1 0
*@ step th13_1 27 109n 113n A 1 0
*@ step th13_1 28 113n 117n B 0 0
*@ step th13_1 29 117n 121n A 0 0
* th13_1
va_th13_1 a_th13_1 0 pwl(0 0 1n 0 1.05n {vdd} 13n {vdd} 13.05n 0 33n 0 33.05n {vdd} 45n {vdd} 45.05n 0 53n 0 53.05n {vdd} 65n {vdd} 65.05n 0 89n 0 89.05n {vdd} 97n {vdd} 97.05n 0 109n 0 109.05n {vdd} 117n {vdd} 117.05n 0)
vb_th13_1 b_th13_1 0 pwl(0 0 5n 0 5.05n {vdd} 17n {vdd} 17.05n 0 25n 0 25.05n {vdd} 37n {vdd} 37.05n 0 57n 0 57.05n {vdd} 69n {vdd} 69.05n 0 77n 0 77.05n {vdd} 85n {vdd} 85.05n 0 105n 0 105.05n {vdd} 113n {vdd} 113.05n 0)
vc_th13_1 c_th13_1 0 pwl(0 0 9n 0 9.05n {vdd} 21n {vdd} 21.05n 0 29n 0 29.05n {vdd} 41n {vdd} 41.05n 0 49n 0 49.05n {vdd} 61n {vdd} 61.05n 0 73n 0 73.05n {vdd} 81n {vdd} 81.05n 0 93n 0 93.05n {vdd} 101n {vdd} 101.05n 0)
xth13_1 a_th13_1 b_th13_1 c_th13_1 z_th13_1 vpwr vgnd th13_1
cz_th13_1 z_th13_1 0 5f
ihold_th13_1 0 xth13_1.zb pwl(0 0)
*@ step th33_1 0 1n 20n A 1 1
*@ step th33_1 1 20n 39n B 1 1
*@ step th33_1 2 39n 43n C 1 0
*@ step th33_1 3 43n 62n A 0 1
*@ step th33_1 4 62n 81n B 0 1
*@ step th33_1 5 81n 85n C 0 0
*@ step th33_1 6 85n 104n B 1 1
*@ step th33_1 7 104n 123n C 1 1
*@ step th33_1 8 123n 127n A 1 0
*@ step th33_1 9 127n 146n B 0 1
*@ step th33_1 10 146n 165n C 0 1
*@ step th33_1 11 165n 169n A 0 0
*@ step th33_1 12 169n 188n C 1 1
*@ step th33_1 13 188n 207n A 1 1
*@ step th33_1 14 207n 211n B 1 0
*@ step th33_1 15 211n 230n C 0 1
*@ step th33_1 16 230n 249n A 0 1
*@ step th33_1 17 249n 253n B 0 0
*@ step th33_1 18 253n 272n C 1 1
*@ step th33_1 19 272n 291n B 1 1
*@ step th33_1 20 291n 310n B 0 1
*@ step th33_1 21 310n 314n C 0 0
*@ step th33_1 22 314n 333n A 1 1
*@ step th33_1 23 333n 352n C 1 1
*@ step th33_1 24 352n 371n C 0 1
*@ step th33_1 25 371n 375n A 0 0
*@ step th33_1 26 375n 394n B 1 1
*@ step th33_1 27 394n 413n A 1 1
*@ step th33_1 28 413n 432n A 0 1
*@ step th33_1 29 432n 436n B 0 0
*@ step th33_1 30 436n 455n B 1 1
*@ step th33_1 31 455n 474n C 1 1
*@ step th33_1 32 474n 493n C 0 1
*@ step th33_1 33 493n 497n B 0 0
*@ step th33_1 34 497n 516n A 1 1
*@ step th33_1 35 516n 535n C 1 1
*@ step th33_1 36 535n 554n A 0 1
*@ step th33_1 37 554n 558n C 0 0
*@ step th33_1 38 558n 577n A 1 1
*@ step th33_1 39 577n 596n B 1 1
*@ step th33_1 40 596n 615n B 0 1
*@ step th33_1 41 615n 619n A 0 0
*@ step th33_1 42 619n 638n A 1 1
*@ step th33_1 43 638n 657n B 1 1
*@ step th33_1 44 657n 661n C 1 0
*@ step th33_1 45 661n 680n A 0 1
*@ step th33_1 46 680n 699n C 0 1
*@ step th33_1 47 699n 703n B 0 0
*@ step th33_1 48 703n 722n A 1 1
*@ step th33_1 49 722n 741n B 1 1
*@ step th33_1 50 741n 745n C 1 0
*@ step th33_1 51 745n 764n B 0 1
*@ step th33_1 52 764n 783n A 0 1
*@ step th33_1 53 783n 787n C 0 0
*@ step th33_1 54 787n 806n A 1 1
*@ step th33_1 55 806n 825n B 1 1
*@ step th33_1 56 825n 829n C 1 0
*@ step th33_1 57 829n 848n C 0 1
*@ step th33_1 58 848n 867n B 0 1
*@ step th33_1 59 867n 871n A 0 0
* th33_1
va_th33_1 a_th33_1 0 pwl(0 0 1n 0 1.05n {vdd} 43n {vdd} 43.05n 0 123n 0 123.05n {vdd} 165n {vdd} 165.05n 0 188n 0 188.05n {vdd} 230n {vdd} 230.05n 0 314n 0 314.05n {vdd} 371n {vdd} 371.05n 0 394n 0 394.05n {vdd} 413n {vdd} 413.05n 0 497n 0 497.05n {vdd} 535n {vdd} 535.05n 0 558n 0 558.05n {vdd} 615n {vdd} 615.05n 0 619n 0 619.05n {vdd} 661n {vdd} 661.05n 0 703n 0 703.05n {vdd} 764n {vdd} 764.05n 0 787n 0 787.05n {vdd} 867n {vdd} 867.05n 0)
vb_th33_1 b_th33_1 0 pwl(0 0 20n 0 20.05n {vdd} 62n {vdd} 62.05n 0 85n 0 85.05n {vdd} 127n {vdd} 127.05n 0 207n 0 207.05n {vdd} 249n {vdd} 249.05n 0 272n 0 272.05n {vdd} 291n {vdd} 291.05n 0 375n 0 375.05n {vdd} 432n {vdd} 432.05n 0 436n 0 436.05n {vdd} 493n {vdd} 493.05n 0 577n 0 577.05n {vdd} 596n {vdd} 596.05n 0 638n 0 638.05n {vdd} 699n {vdd} 699.05n 0 722n 0 722.05n {vdd} 745n {vdd} 745.05n 0 806n 0 806.05n {vdd} 848n {vdd} 848.05n 0)
vc_th33_1 c_th33_1 0 pwl(0 0 39n 0 39.05n {vdd} 81n {vdd} 81.05n 0 104n 0 104.05n {vdd} 146n {vdd} 146.05n 0 169n 0 169.05n {vdd} 211n {vdd} 211.05n 0 253n 0 253.05n {vdd} 310n {vdd} 310.05n 0 333n 0 333.05n {vdd} 352n {vdd} 352.05n 0 455n 0 455.05n {vdd} 474n {vdd} 474.05n 0 516n 0 516.05n {vdd} 554n {vdd} 554.05n 0 657n 0 657.05n {vdd} 680n {vdd} 680.05n 0 741n 0 741.05n {vdd} 783n {vdd} 783.05n 0 825n 0 825.05n {vdd} 829n {vdd} 829.05n 0)
xth33_1 a_th33_1 b_th33_1 c_th33_1 z_th33_1 vpwr vgnd th33_1
cz_th33_1 z_th33_1 0 5f
ihold_th33_1 0 xth33_1.zb pwl(0 0 1.3n 0 1.35n -2e-6 19.95n -2e-6 20n 0 20.3n 0 20.35n -2e-6 38.95n -2e-6 39n 0 43.3n 0 43.35n 2e-6 61.95n 2e-6 62n 0 62.3n 0 62.35n 2e-6 80.95n 2e-6 81n 0 85.3n 0 85.35n -2e-6 103.95n -2e-6 104n 0 104.3n 0 104.35n -2e-6 122.95n -2e-6 123n 0 127.3n 0 127.35n 2e-6 145.95n 2e-6 146n 0 146.3n 0 146.35n 2e-6 164.95n 2e-6 165n 0 169.3n 0 169.35n -2e-6 187.95n -2e-6 188n 0 188.3n 0 188.35n -2e-6 206.95n -2e-6 207n 0 211.3n 0 211.35n 2e-6 229.95n 2e-6 230n 0 230.3n 0 230.35n 2e-6 248.95n 2e-6 249n 0 253.3n 0 253.35n -2e-6 271.95n -2e-6 272n 0 272.3n 0 272.35n -2e-6 290.95n -2e-6 291n 0 291.3n 0 291.35n -2e-6 309.95n -2e-6 310n 0 314.3n 0 314.35n -2e-6 332.95n -2e-6 333n 0 333.3n 0 333.35n -2e-6 351.95n -2e-6 352n 0 352.3n 0 352.35n -2e-6 370.95n -2e-6 371n 0 375.3n 0 375.35n -2e-6 393.95n -2e-6 394n 0 394.3n 0 394.35n -2e-6 412.95n -2e-6 413n 0 413.3n 0 413.35n -2e-6 431.95n -2e-6 432n 0 436.3n 0 436.35n -2e-6 454.95n -2e-6 455n 0 455.3n 0 455.35n -2e-6 473.95n -2e-6 474n 0 474.3n 0 474.35n -2e-6 492.95n -2e-6 493n 0 497.3n 0 497.35n -2e-6 515.95n -2e-6 516n 0 516.3n 0 516.35n -2e-6 534.95n -2e-6 535n 0 535.3n 0 535.35n -2e-6 553.95n -2e-6 554n 0 558.3n 0 558.35n -2e-6 576.95n -2e-6 577n 0 577.3n 0 577.35n -2e-6 595.95n -2e-6 596n 0 596.3n 0 596.35n -2e-6 614.95n -2e-6 615n 0 619.3n 0 619.35n -2e-6 637.95n -2e-6 638n 0 638.3n 0 638.35n -2e-6 656.95n -2e-6 657n 0 661.3n 0 661.35n 2e-6 679.95n 2e-6 680n 0 680.3n 0 680.35n 2e-6 698.95n 2e-6 699n 0 703.3n 0 703.35n -2e-6 721.95n -2e-6 722n 0 722.3n 0 722.35n -2e-6 740.95n -2e-6 741n 0 745.3n 0 745.35n 2e-6 763.95n 2e-6 764n 0 764.3n 0 764.35n 2e-6 782.95n 2e-6 783n 0 787.3n 0 787.35n -2e-6 805.95n -2e-6 806n 0 806.3n 0 806.35n -2e-6 824.95n -2e-6 825n 0 829.3n 0 829.35n 2e-6 847.95n 2e-6 848n 0 848.3n 0 848.35n 2e-6 866.95n 2e-6 867n 0)
.tran 0.2n 1251n
.control
set wr_singlescale
set wr_vecnames
run
wrdata wavefront.data v(z_th22_1) v(z_th23_1) v(z_th34w2_1) v(z_thand0_1) v(z_th24comp_1) v(z_th12_1) v(z_th13_1) v(z_th33_1)
.endc
.end
