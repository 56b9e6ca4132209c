* wavefront bench: th22_1, th23_1, th34w2_1, thand0_1, th24comp_1, th12_1, th13_1, th33_1 through DATA and NULL wavefronts
* written by benches/wavefront.tcl from the gate table; do not edit
* hold steps of 15 ns: three times the longest flip time of Zb, 4.983 ns in th34w2_1
*@ hold 15
*@ switch 4.0
vpwr vpwr 0 {vdd}
vgnd vgnd 0 0
*@ step th22_1 0 1n 16n A 1 1
*@ step th22_1 1 16n 20n B 1 0
*@ step th22_1 2 20n 35n A 0 1
*@ step th22_1 3 35n 39n B 0 0
*@ step th22_1 4 39n 54n B 1 1
*@ step th22_1 5 54n 58n A 1 0
*@ step th22_1 6 58n 73n B 0 1
*@ step th22_1 7 73n 77n A 0 0
*@ step th22_1 8 77n 92n B 1 1
*@ step th22_1 9 92n 96n B 0 0
*@ step th22_1 10 96n 111n A 1 1
*@ step th22_1 11 111n 115n A 0 0
* th22_1
va_th22_1 a_th22_1 0 pwl(0 0 1n 0 1.05n {vdd} 20n {vdd} 20.05n 0 54n 0 54.05n {vdd} 73n {vdd} 73.05n 0 96n 0 96.05n {vdd} 111n {vdd} 111.05n 0)
vb_th22_1 b_th22_1 0 pwl(0 0 16n 0 16.05n {vdd} 35n {vdd} 35.05n 0 39n 0 39.05n {vdd} 58n {vdd} 58.05n 0 77n 0 77.05n {vdd} 92n {vdd} 92.05n 0)
xth22_1 a_th22_1 b_th22_1 z_th22_1 vpwr vgnd th22_1
cz_th22_1 z_th22_1 0 5f
ihold_th22_1 0 xth22_1.zb pwl(0 0 1.3n 0 1.35n -2e-6 15.95n -2e-6 16n 0 20.3n 0 20.35n 2e-6 34.95n 2e-6 35n 0 39.3n 0 39.35n -2e-6 53.95n -2e-6 54n 0 58.3n 0 58.35n 2e-6 72.95n 2e-6 73n 0 77.3n 0 77.35n -2e-6 91.95n -2e-6 92n 0 96.3n 0 96.35n -2e-6 110.95n -2e-6 111n 0)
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
*@ step th34w2_1 0 1n 16n A 1 1
*@ step th34w2_1 1 16n 20n B 1 0
*@ step th34w2_1 2 20n 24n C 1 0
*@ step th34w2_1 3 24n 28n D 1 0
*@ step th34w2_1 4 28n 32n A 0 0
*@ step th34w2_1 5 32n 47n B 0 1
*@ step th34w2_1 6 47n 62n C 0 1
*@ step th34w2_1 7 62n 66n D 0 0
*@ step th34w2_1 8 66n 81n B 1 1
*@ step th34w2_1 9 81n 85n A 1 0
*@ step th34w2_1 10 85n 89n D 1 0
*@ step th34w2_1 11 89n 93n C 1 0
*@ step th34w2_1 12 93n 97n B 0 0
*@ step th34w2_1 13 97n 112n A 0 1
*@ step th34w2_1 14 112n 127n D 0 1
*@ step th34w2_1 15 127n 131n C 0 0
*@ step th34w2_1 16 131n 146n C 1 1
*@ step th34w2_1 17 146n 150n A 1 0
*@ step th34w2_1 18 150n 154n D 1 0
*@ step th34w2_1 19 154n 158n B 1 0
*@ step th34w2_1 20 158n 162n C 0 0
*@ step th34w2_1 21 162n 177n A 0 1
*@ step th34w2_1 22 177n 192n D 0 1
*@ step th34w2_1 23 192n 196n B 0 0
*@ step th34w2_1 24 196n 211n D 1 1
*@ step th34w2_1 25 211n 226n B 1 1
*@ step th34w2_1 26 226n 230n C 1 0
*@ step th34w2_1 27 230n 234n A 1 0
*@ step th34w2_1 28 234n 238n D 0 0
*@ step th34w2_1 29 238n 242n B 0 0
*@ step th34w2_1 30 242n 257n C 0 1
*@ step th34w2_1 31 257n 261n A 0 0
*@ step th34w2_1 32 261n 276n B 1 1
*@ step th34w2_1 33 276n 291n C 1 1
*@ step th34w2_1 34 291n 295n D 1 0
*@ step th34w2_1 35 295n 310n C 0 1
*@ step th34w2_1 36 310n 325n B 0 1
*@ step th34w2_1 37 325n 329n D 0 0
*@ step th34w2_1 38 329n 344n C 1 1
*@ step th34w2_1 39 344n 359n D 1 1
*@ step th34w2_1 40 359n 363n B 1 0
*@ step th34w2_1 41 363n 378n D 0 1
*@ step th34w2_1 42 378n 393n B 0 1
*@ step th34w2_1 43 393n 397n C 0 0
*@ step th34w2_1 44 397n 412n A 1 1
*@ step th34w2_1 45 412n 416n D 1 0
*@ step th34w2_1 46 416n 420n C 1 0
*@ step th34w2_1 47 420n 424n C 0 0
*@ step th34w2_1 48 424n 439n A 0 1
*@ step th34w2_1 49 439n 443n D 0 0
*@ step th34w2_1 50 443n 458n D 1 1
*@ step th34w2_1 51 458n 473n C 1 1
*@ step th34w2_1 52 473n 477n A 1 0
*@ step th34w2_1 53 477n 481n D 0 0
*@ step th34w2_1 54 481n 496n A 0 1
*@ step th34w2_1 55 496n 500n C 0 0
*@ step th34w2_1 56 500n 515n B 1 1
*@ step th34w2_1 57 515n 530n D 1 1
*@ step th34w2_1 58 530n 534n A 1 0
*@ step th34w2_1 59 534n 538n B 0 0
*@ step th34w2_1 60 538n 553n D 0 1
*@ step th34w2_1 61 553n 557n A 0 0
*@ step th34w2_1 62 557n 572n D 1 1
*@ step th34w2_1 63 572n 576n A 1 0
*@ step th34w2_1 64 576n 580n B 1 0
*@ step th34w2_1 65 580n 584n D 0 0
*@ step th34w2_1 66 584n 599n A 0 1
*@ step th34w2_1 67 599n 603n B 0 0
*@ step th34w2_1 68 603n 618n A 1 1
*@ step th34w2_1 69 618n 622n C 1 0
*@ step th34w2_1 70 622n 626n B 1 0
*@ step th34w2_1 71 626n 641n A 0 1
*@ step th34w2_1 72 641n 656n C 0 1
*@ step th34w2_1 73 656n 660n B 0 0
*@ step th34w2_1 74 660n 675n C 1 1
*@ step th34w2_1 75 675n 690n B 1 1
*@ step th34w2_1 76 690n 694n A 1 0
*@ step th34w2_1 77 694n 698n C 0 0
*@ step th34w2_1 78 698n 713n B 0 1
*@ step th34w2_1 79 713n 717n A 0 0
*@ step th34w2_1 80 717n 732n C 1 1
*@ step th34w2_1 81 732n 747n D 1 1
*@ step th34w2_1 82 747n 762n C 0 1
*@ step th34w2_1 83 762n 766n D 0 0
*@ step th34w2_1 84 766n 781n C 1 1
*@ step th34w2_1 85 781n 796n D 1 1
*@ step th34w2_1 86 796n 811n D 0 1
*@ step th34w2_1 87 811n 815n C 0 0
*@ step th34w2_1 88 815n 830n B 1 1
*@ step th34w2_1 89 830n 845n D 1 1
*@ step th34w2_1 90 845n 860n D 0 1
*@ step th34w2_1 91 860n 864n B 0 0
*@ step th34w2_1 92 864n 879n B 1 1
*@ step th34w2_1 93 879n 894n D 1 1
*@ step th34w2_1 94 894n 909n B 0 1
*@ step th34w2_1 95 909n 913n D 0 0
*@ step th34w2_1 96 913n 928n B 1 1
*@ step th34w2_1 97 928n 943n C 1 1
*@ step th34w2_1 98 943n 958n B 0 1
*@ step th34w2_1 99 958n 962n C 0 0
*@ step th34w2_1 100 962n 977n B 1 1
*@ step th34w2_1 101 977n 992n C 1 1
*@ step th34w2_1 102 992n 1007n C 0 1
*@ step th34w2_1 103 1007n 1011n B 0 0
*@ step th34w2_1 104 1011n 1026n A 1 1
*@ step th34w2_1 105 1026n 1030n A 0 0
* th34w2_1
va_th34w2_1 a_th34w2_1 0 pwl(0 0 1n 0 1.05n {vdd} 28n {vdd} 28.05n 0 81n 0 81.05n {vdd} 97n {vdd} 97.05n 0 146n 0 146.05n {vdd} 162n {vdd} 162.05n 0 230n 0 230.05n {vdd} 257n {vdd} 257.05n 0 397n 0 397.05n {vdd} 424n {vdd} 424.05n 0 473n 0 473.05n {vdd} 481n {vdd} 481.05n 0 530n 0 530.05n {vdd} 553n {vdd} 553.05n 0 572n 0 572.05n {vdd} 584n {vdd} 584.05n 0 603n 0 603.05n {vdd} 626n {vdd} 626.05n 0 690n 0 690.05n {vdd} 713n {vdd} 713.05n 0 1011n 0 1011.05n {vdd} 1026n {vdd} 1026.05n 0)
vb_th34w2_1 b_th34w2_1 0 pwl(0 0 16n 0 16.05n {vdd} 32n {vdd} 32.05n 0 66n 0 66.05n {vdd} 93n {vdd} 93.05n 0 154n 0 154.05n {vdd} 192n {vdd} 192.05n 0 211n 0 211.05n {vdd} 238n {vdd} 238.05n 0 261n 0 261.05n {vdd} 310n {vdd} 310.05n 0 359n 0 359.05n {vdd} 378n {vdd} 378.05n 0 500n 0 500.05n {vdd} 534n {vdd} 534.05n 0 576n 0 576.05n {vdd} 599n {vdd} 599.05n 0 622n 0 622.05n {vdd} 656n {vdd} 656.05n 0 675n 0 675.05n {vdd} 698n {vdd} 698.05n 0 815n 0 815.05n {vdd} 860n {vdd} 860.05n 0 864n 0 864.05n {vdd} 894n {vdd} 894.05n 0 913n 0 913.05n {vdd} 943n {vdd} 943.05n 0 962n 0 962.05n {vdd} 1007n {vdd} 1007.05n 0)
vc_th34w2_1 c_th34w2_1 0 pwl(0 0 20n 0 20.05n {vdd} 47n {vdd} 47.05n 0 89n 0 89.05n {vdd} 127n {vdd} 127.05n 0 131n 0 131.05n {vdd} 158n {vdd} 158.05n 0 226n 0 226.05n {vdd} 242n {vdd} 242.05n 0 276n 0 276.05n {vdd} 295n {vdd} 295.05n 0 329n 0 329.05n {vdd} 393n {vdd} 393.05n 0 416n 0 416.05n {vdd} 420n {vdd} 420.05n 0 458n 0 458.05n {vdd} 496n {vdd} 496.05n 0 618n 0 618.05n {vdd} 641n {vdd} 641.05n 0 660n 0 660.05n {vdd} 694n {vdd} 694.05n 0 717n 0 717.05n {vdd} 747n {vdd} 747.05n 0 766n 0 766.05n {vdd} 811n {vdd} 811.05n 0 928n 0 928.05n {vdd} 958n {vdd} 958.05n 0 977n 0 977.05n {vdd} 992n {vdd} 992.05n 0)
vd_th34w2_1 d_th34w2_1 0 pwl(0 0 24n 0 24.05n {vdd} 62n {vdd} 62.05n 0 85n 0 85.05n {vdd} 112n {vdd} 112.05n 0 150n 0 150.05n {vdd} 177n {vdd} 177.05n 0 196n 0 196.05n {vdd} 234n {vdd} 234.05n 0 291n 0 291.05n {vdd} 325n {vdd} 325.05n 0 344n 0 344.05n {vdd} 363n {vdd} 363.05n 0 412n 0 412.05n {vdd} 439n {vdd} 439.05n 0 443n 0 443.05n {vdd} 477n {vdd} 477.05n 0 515n 0 515.05n {vdd} 538n {vdd} 538.05n 0 557n 0 557.05n {vdd} 580n {vdd} 580.05n 0 732n 0 732.05n {vdd} 762n {vdd} 762.05n 0 781n 0 781.05n {vdd} 796n {vdd} 796.05n 0 830n 0 830.05n {vdd} 845n {vdd} 845.05n 0 879n 0 879.05n {vdd} 909n {vdd} 909.05n 0)
xth34w2_1 a_th34w2_1 b_th34w2_1 c_th34w2_1 d_th34w2_1 z_th34w2_1 vpwr vgnd th34w2_1
cz_th34w2_1 z_th34w2_1 0 5f
ihold_th34w2_1 0 xth34w2_1.zb pwl(0 0 1.3n 0 1.35n -2e-6 15.95n -2e-6 16n 0 32.3n 0 32.35n 2e-6 46.95n 2e-6 47n 0 47.3n 0 47.35n 2e-6 61.95n 2e-6 62n 0 66.3n 0 66.35n -2e-6 80.95n -2e-6 81n 0 97.3n 0 97.35n 2e-6 111.95n 2e-6 112n 0 112.3n 0 112.35n 2e-6 126.95n 2e-6 127n 0 131.3n 0 131.35n -2e-6 145.95n -2e-6 146n 0 162.3n 0 162.35n 2e-6 176.95n 2e-6 177n 0 177.3n 0 177.35n 2e-6 191.95n 2e-6 192n 0 196.3n 0 196.35n -2e-6 210.95n -2e-6 211n 0 211.3n 0 211.35n -2e-6 225.95n -2e-6 226n 0 242.3n 0 242.35n 2e-6 256.95n 2e-6 257n 0 261.3n 0 261.35n -2e-6 275.95n -2e-6 276n 0 276.3n 0 276.35n -2e-6 290.95n -2e-6 291n 0 295.3n 0 295.35n 2e-6 309.95n 2e-6 310n 0 310.3n 0 310.35n 2e-6 324.95n 2e-6 325n 0 329.3n 0 329.35n -2e-6 343.95n -2e-6 344n 0 344.3n 0 344.35n -2e-6 358.95n -2e-6 359n 0 363.3n 0 363.35n 2e-6 377.95n 2e-6 378n 0 378.3n 0 378.35n 2e-6 392.95n 2e-6 393n 0 397.3n 0 397.35n -2e-6 411.95n -2e-6 412n 0 424.3n 0 424.35n 2e-6 438.95n 2e-6 439n 0 443.3n 0 443.35n -2e-6 457.95n -2e-6 458n 0 458.3n 0 458.35n -2e-6 472.95n -2e-6 473n 0 481.3n 0 481.35n 2e-6 495.95n 2e-6 496n 0 500.3n 0 500.35n -2e-6 514.95n -2e-6 515n 0 515.3n 0 515.35n -2e-6 529.95n -2e-6 530n 0 538.3n 0 538.35n 2e-6 552.95n 2e-6 553n 0 557.3n 0 557.35n -2e-6 571.95n -2e-6 572n 0 584.3n 0 584.35n 2e-6 598.95n 2e-6 599n 0 603.3n 0 603.35n -2e-6 617.95n -2e-6 618n 0 626.3n 0 626.35n 2e-6 640.95n 2e-6 641n 0 641.3n 0 641.35n 2e-6 655.95n 2e-6 656n 0 660.3n 0 660.35n -2e-6 674.95n -2e-6 675n 0 675.3n 0 675.35n -2e-6 689.95n -2e-6 690n 0 698.3n 0 698.35n 2e-6 712.95n 2e-6 713n 0 717.3n 0 717.35n -2e-6 731.95n -2e-6 732n 0 732.3n 0 732.35n -2e-6 746.95n -2e-6 747n 0 747.3n 0 747.35n -2e-6 761.95n -2e-6 762n 0 766.3n 0 766.35n -2e-6 780.95n -2e-6 781n 0 781.3n 0 781.35n -2e-6 795.95n -2e-6 796n 0 796.3n 0 796.35n -2e-6 810.95n -2e-6 811n 0 815.3n 0 815.35n -2e-6 829.95n -2e-6 830n 0 830.3n 0 830.35n -2e-6 844.95n -2e-6 845n 0 845.3n 0 845.35n -2e-6 859.95n -2e-6 860n 0 864.3n 0 864.35n -2e-6 878.95n -2e-6 879n 0 879.3n 0 879.35n -2e-6 893.95n -2e-6 894n 0 894.3n 0 894.35n -2e-6 908.95n -2e-6 909n 0 913.3n 0 913.35n -2e-6 927.95n -2e-6 928n 0 928.3n 0 928.35n -2e-6 942.95n -2e-6 943n 0 943.3n 0 943.35n -2e-6 957.95n -2e-6 958n 0 962.3n 0 962.35n -2e-6 976.95n -2e-6 977n 0 977.3n 0 977.35n -2e-6 991.95n -2e-6 992n 0 992.3n 0 992.35n -2e-6 1006.95n -2e-6 1007n 0 1011.3n 0 1011.35n -2e-6 1025.95n -2e-6 1026n 0)
*@ step thand0_1 0 1n 16n A 1 1
*@ step thand0_1 1 16n 20n B 1 0
*@ step thand0_1 2 20n 24n C 1 0
*@ step thand0_1 3 24n 28n D 1 0
*@ step thand0_1 4 28n 32n A 0 0
*@ step thand0_1 5 32n 47n B 0 1
*@ step thand0_1 6 47n 62n C 0 1
*@ step thand0_1 7 62n 66n D 0 0
*@ step thand0_1 8 66n 81n B 1 1
*@ step thand0_1 9 81n 85n A 1 0
*@ step thand0_1 10 85n 89n D 1 0
*@ step thand0_1 11 89n 93n C 1 0
*@ step thand0_1 12 93n 97n B 0 0
*@ step thand0_1 13 97n 112n A 0 1
*@ step thand0_1 14 112n 127n D 0 1
*@ step thand0_1 15 127n 131n C 0 0
*@ step thand0_1 16 131n 146n C 1 1
*@ step thand0_1 17 146n 161n A 1 1
*@ step thand0_1 18 161n 165n D 1 0
*@ step thand0_1 19 165n 169n B 1 0
*@ step thand0_1 20 169n 173n C 0 0
*@ step thand0_1 21 173n 188n A 0 1
*@ step thand0_1 22 188n 203n D 0 1
*@ step thand0_1 23 203n 207n B 0 0
*@ step thand0_1 24 207n 222n D 1 1
*@ step thand0_1 25 222n 237n B 1 1
*@ step thand0_1 26 237n 241n C 1 0
*@ step thand0_1 27 241n 245n A 1 0
*@ step thand0_1 28 245n 249n D 0 0
*@ step thand0_1 29 249n 264n B 0 1
*@ step thand0_1 30 264n 279n C 0 1
*@ step thand0_1 31 279n 283n A 0 0
*@ step thand0_1 32 283n 298n B 1 1
*@ step thand0_1 33 298n 302n C 1 0
*@ step thand0_1 34 302n 306n D 1 0
*@ step thand0_1 35 306n 321n C 0 1
*@ step thand0_1 36 321n 336n B 0 1
*@ step thand0_1 37 336n 340n D 0 0
*@ step thand0_1 38 340n 355n C 1 1
*@ step thand0_1 39 355n 370n D 1 1
*@ step thand0_1 40 370n 374n B 1 0
*@ step thand0_1 41 374n 378n D 0 0
*@ step thand0_1 42 378n 393n B 0 1
*@ step thand0_1 43 393n 397n C 0 0
*@ step thand0_1 44 397n 412n A 1 1
*@ step thand0_1 45 412n 416n D 1 0
*@ step thand0_1 46 416n 420n C 1 0
*@ step thand0_1 47 420n 424n C 0 0
*@ step thand0_1 48 424n 439n A 0 1
*@ step thand0_1 49 439n 443n D 0 0
*@ step thand0_1 50 443n 458n D 1 1
*@ step thand0_1 51 458n 473n C 1 1
*@ step thand0_1 52 473n 477n A 1 0
*@ step thand0_1 53 477n 492n D 0 1
*@ step thand0_1 54 492n 507n A 0 1
*@ step thand0_1 55 507n 511n C 0 0
*@ step thand0_1 56 511n 526n B 1 1
*@ step thand0_1 57 526n 541n D 1 1
*@ step thand0_1 58 541n 545n A 1 0
*@ step thand0_1 59 545n 549n B 0 0
*@ step thand0_1 60 549n 564n D 0 1
*@ step thand0_1 61 564n 568n A 0 0
*@ step thand0_1 62 568n 583n D 1 1
*@ step thand0_1 63 583n 587n A 1 0
*@ step thand0_1 64 587n 591n B 1 0
*@ step thand0_1 65 591n 595n D 0 0
*@ step thand0_1 66 595n 610n A 0 1
*@ step thand0_1 67 610n 614n B 0 0
*@ step thand0_1 68 614n 629n A 1 1
*@ step thand0_1 69 629n 644n C 1 1
*@ step thand0_1 70 644n 648n B 1 0
*@ step thand0_1 71 648n 652n A 0 0
*@ step thand0_1 72 652n 667n C 0 1
*@ step thand0_1 73 667n 671n B 0 0
*@ step thand0_1 74 671n 686n C 1 1
*@ step thand0_1 75 686n 690n B 1 0
*@ step thand0_1 76 690n 694n A 1 0
*@ step thand0_1 77 694n 698n C 0 0
*@ step thand0_1 78 698n 713n B 0 1
*@ step thand0_1 79 713n 717n A 0 0
*@ step thand0_1 80 717n 732n C 1 1
*@ step thand0_1 81 732n 747n D 1 1
*@ step thand0_1 82 747n 762n C 0 1
*@ step thand0_1 83 762n 766n D 0 0
*@ step thand0_1 84 766n 781n C 1 1
*@ step thand0_1 85 781n 796n D 1 1
*@ step thand0_1 86 796n 811n D 0 1
*@ step thand0_1 87 811n 815n C 0 0
*@ step thand0_1 88 815n 830n B 1 1
*@ step thand0_1 89 830n 845n D 1 1
*@ step thand0_1 90 845n 860n D 0 1
*@ step thand0_1 91 860n 864n B 0 0
*@ step thand0_1 92 864n 879n A 1 1
*@ step thand0_1 93 879n 894n C 1 1
*@ step thand0_1 94 894n 909n C 0 1
*@ step thand0_1 95 909n 913n A 0 0
*@ step thand0_1 96 913n 928n B 1 1
*@ step thand0_1 97 928n 943n D 1 1
*@ step thand0_1 98 943n 958n B 0 1
*@ step thand0_1 99 958n 962n D 0 0
*@ step thand0_1 100 962n 977n A 1 1
*@ step thand0_1 101 977n 992n C 1 1
*@ step thand0_1 102 992n 1007n A 0 1
*@ step thand0_1 103 1007n 1011n C 0 0
* thand0_1
va_thand0_1 a_thand0_1 0 pwl(0 0 1n 0 1.05n {vdd} 28n {vdd} 28.05n 0 81n 0 81.05n {vdd} 97n {vdd} 97.05n 0 146n 0 146.05n {vdd} 173n {vdd} 173.05n 0 241n 0 241.05n {vdd} 279n {vdd} 279.05n 0 397n 0 397.05n {vdd} 424n {vdd} 424.05n 0 473n 0 473.05n {vdd} 492n {vdd} 492.05n 0 541n 0 541.05n {vdd} 564n {vdd} 564.05n 0 583n 0 583.05n {vdd} 595n {vdd} 595.05n 0 614n 0 614.05n {vdd} 648n {vdd} 648.05n 0 690n 0 690.05n {vdd} 713n {vdd} 713.05n 0 864n 0 864.05n {vdd} 909n {vdd} 909.05n 0 962n 0 962.05n {vdd} 992n {vdd} 992.05n 0)
vb_thand0_1 b_thand0_1 0 pwl(0 0 16n 0 16.05n {vdd} 32n {vdd} 32.05n 0 66n 0 66.05n {vdd} 93n {vdd} 93.05n 0 165n 0 165.05n {vdd} 203n {vdd} 203.05n 0 222n 0 222.05n {vdd} 249n {vdd} 249.05n 0 283n 0 283.05n {vdd} 321n {vdd} 321.05n 0 370n 0 370.05n {vdd} 378n {vdd} 378.05n 0 511n 0 511.05n {vdd} 545n {vdd} 545.05n 0 587n 0 587.05n {vdd} 610n {vdd} 610.05n 0 644n 0 644.05n {vdd} 667n {vdd} 667.05n 0 686n 0 686.05n {vdd} 698n {vdd} 698.05n 0 815n 0 815.05n {vdd} 860n {vdd} 860.05n 0 913n 0 913.05n {vdd} 943n {vdd} 943.05n 0)
vc_thand0_1 c_thand0_1 0 pwl(0 0 20n 0 20.05n {vdd} 47n {vdd} 47.05n 0 89n 0 89.05n {vdd} 127n {vdd} 127.05n 0 131n 0 131.05n {vdd} 169n {vdd} 169.05n 0 237n 0 237.05n {vdd} 264n {vdd} 264.05n 0 298n 0 298.05n {vdd} 306n {vdd} 306.05n 0 340n 0 340.05n {vdd} 393n {vdd} 393.05n 0 416n 0 416.05n {vdd} 420n {vdd} 420.05n 0 458n 0 458.05n {vdd} 507n {vdd} 507.05n 0 629n 0 629.05n {vdd} 652n {vdd} 652.05n 0 671n 0 671.05n {vdd} 694n {vdd} 694.05n 0 717n 0 717.05n {vdd} 747n {vdd} 747.05n 0 766n 0 766.05n {vdd} 811n {vdd} 811.05n 0 879n 0 879.05n {vdd} 894n {vdd} 894.05n 0 977n 0 977.05n {vdd} 1007n {vdd} 1007.05n 0)
vd_thand0_1 d_thand0_1 0 pwl(0 0 24n 0 24.05n {vdd} 62n {vdd} 62.05n 0 85n 0 85.05n {vdd} 112n {vdd} 112.05n 0 161n 0 161.05n {vdd} 188n {vdd} 188.05n 0 207n 0 207.05n {vdd} 245n {vdd} 245.05n 0 302n 0 302.05n {vdd} 336n {vdd} 336.05n 0 355n 0 355.05n {vdd} 374n {vdd} 374.05n 0 412n 0 412.05n {vdd} 439n {vdd} 439.05n 0 443n 0 443.05n {vdd} 477n {vdd} 477.05n 0 526n 0 526.05n {vdd} 549n {vdd} 549.05n 0 568n 0 568.05n {vdd} 591n {vdd} 591.05n 0 732n 0 732.05n {vdd} 762n {vdd} 762.05n 0 781n 0 781.05n {vdd} 796n {vdd} 796.05n 0 830n 0 830.05n {vdd} 845n {vdd} 845.05n 0 928n 0 928.05n {vdd} 958n {vdd} 958.05n 0)
xthand0_1 a_thand0_1 b_thand0_1 c_thand0_1 d_thand0_1 z_thand0_1 vpwr vgnd thand0_1
cz_thand0_1 z_thand0_1 0 5f
ihold_thand0_1 0 xthand0_1.zb pwl(0 0 1.3n 0 1.35n -2e-6 15.95n -2e-6 16n 0 32.3n 0 32.35n 2e-6 46.95n 2e-6 47n 0 47.3n 0 47.35n 2e-6 61.95n 2e-6 62n 0 66.3n 0 66.35n -2e-6 80.95n -2e-6 81n 0 97.3n 0 97.35n 2e-6 111.95n 2e-6 112n 0 112.3n 0 112.35n 2e-6 126.95n 2e-6 127n 0 131.3n 0 131.35n -2e-6 145.95n -2e-6 146n 0 146.3n 0 146.35n -2e-6 160.95n -2e-6 161n 0 173.3n 0 173.35n 2e-6 187.95n 2e-6 188n 0 188.3n 0 188.35n 2e-6 202.95n 2e-6 203n 0 207.3n 0 207.35n -2e-6 221.95n -2e-6 222n 0 222.3n 0 222.35n -2e-6 236.95n -2e-6 237n 0 249.3n 0 249.35n 2e-6 263.95n 2e-6 264n 0 264.3n 0 264.35n 2e-6 278.95n 2e-6 279n 0 283.3n 0 283.35n -2e-6 297.95n -2e-6 298n 0 306.3n 0 306.35n 2e-6 320.95n 2e-6 321n 0 321.3n 0 321.35n 2e-6 335.95n 2e-6 336n 0 340.3n 0 340.35n -2e-6 354.95n -2e-6 355n 0 355.3n 0 355.35n -2e-6 369.95n -2e-6 370n 0 378.3n 0 378.35n 2e-6 392.95n 2e-6 393n 0 397.3n 0 397.35n -2e-6 411.95n -2e-6 412n 0 424.3n 0 424.35n 2e-6 438.95n 2e-6 439n 0 443.3n 0 443.35n -2e-6 457.95n -2e-6 458n 0 458.3n 0 458.35n -2e-6 472.95n -2e-6 473n 0 477.3n 0 477.35n 2e-6 491.95n 2e-6 492n 0 492.3n 0 492.35n 2e-6 506.95n 2e-6 507n 0 511.3n 0 511.35n -2e-6 525.95n -2e-6 526n 0 526.3n 0 526.35n -2e-6 540.95n -2e-6 541n 0 549.3n 0 549.35n 2e-6 563.95n 2e-6 564n 0 568.3n 0 568.35n -2e-6 582.95n -2e-6 583n 0 595.3n 0 595.35n 2e-6 609.95n 2e-6 610n 0 614.3n 0 614.35n -2e-6 628.95n -2e-6 629n 0 629.3n 0 629.35n -2e-6 643.95n -2e-6 644n 0 652.3n 0 652.35n 2e-6 666.95n 2e-6 667n 0 671.3n 0 671.35n -2e-6 685.95n -2e-6 686n 0 698.3n 0 698.35n 2e-6 712.95n 2e-6 713n 0 717.3n 0 717.35n -2e-6 731.95n -2e-6 732n 0 732.3n 0 732.35n -2e-6 746.95n -2e-6 747n 0 747.3n 0 747.35n -2e-6 761.95n -2e-6 762n 0 766.3n 0 766.35n -2e-6 780.95n -2e-6 781n 0 781.3n 0 781.35n -2e-6 795.95n -2e-6 796n 0 796.3n 0 796.35n -2e-6 810.95n -2e-6 811n 0 815.3n 0 815.35n -2e-6 829.95n -2e-6 830n 0 830.3n 0 830.35n -2e-6 844.95n -2e-6 845n 0 845.3n 0 845.35n -2e-6 859.95n -2e-6 860n 0 864.3n 0 864.35n -2e-6 878.95n -2e-6 879n 0 879.3n 0 879.35n -2e-6 893.95n -2e-6 894n 0 894.3n 0 894.35n -2e-6 908.95n -2e-6 909n 0 913.3n 0 913.35n -2e-6 927.95n -2e-6 928n 0 928.3n 0 928.35n -2e-6 942.95n -2e-6 943n 0 943.3n 0 943.35n -2e-6 957.95n -2e-6 958n 0 962.3n 0 962.35n -2e-6 976.95n -2e-6 977n 0 977.3n 0 977.35n -2e-6 991.95n -2e-6 992n 0 992.3n 0 992.35n -2e-6 1006.95n -2e-6 1007n 0)
*@ step th24comp_1 0 1n 16n A 1 1
*@ step th24comp_1 1 16n 31n B 1 1
*@ step th24comp_1 2 31n 35n C 1 0
*@ step th24comp_1 3 35n 39n D 1 0
*@ step th24comp_1 4 39n 43n A 0 0
*@ step th24comp_1 5 43n 58n B 0 1
*@ step th24comp_1 6 58n 73n C 0 1
*@ step th24comp_1 7 73n 77n D 0 0
*@ step th24comp_1 8 77n 92n B 1 1
*@ step th24comp_1 9 92n 107n A 1 1
*@ step th24comp_1 10 107n 111n D 1 0
*@ step th24comp_1 11 111n 115n C 1 0
*@ step th24comp_1 12 115n 119n B 0 0
*@ step th24comp_1 13 119n 134n A 0 1
*@ step th24comp_1 14 134n 149n D 0 1
*@ step th24comp_1 15 149n 153n C 0 0
*@ step th24comp_1 16 153n 168n C 1 1
*@ step th24comp_1 17 168n 172n A 1 0
*@ step th24comp_1 18 172n 176n D 1 0
*@ step th24comp_1 19 176n 180n B 1 0
*@ step th24comp_1 20 180n 184n C 0 0
*@ step th24comp_1 21 184n 188n A 0 0
*@ step th24comp_1 22 188n 203n D 0 1
*@ step th24comp_1 23 203n 207n B 0 0
*@ step th24comp_1 24 207n 222n D 1 1
*@ step th24comp_1 25 222n 226n B 1 0
*@ step th24comp_1 26 226n 230n C 1 0
*@ step th24comp_1 27 230n 234n A 1 0
*@ step th24comp_1 28 234n 238n D 0 0
*@ step th24comp_1 29 238n 242n B 0 0
*@ step th24comp_1 30 242n 257n C 0 1
*@ step th24comp_1 31 257n 261n A 0 0
*@ step th24comp_1 32 261n 276n B 1 1
*@ step th24comp_1 33 276n 280n C 1 0
*@ step th24comp_1 34 280n 284n D 1 0
*@ step th24comp_1 35 284n 288n C 0 0
*@ step th24comp_1 36 288n 303n B 0 1
*@ step th24comp_1 37 303n 307n D 0 0
*@ step th24comp_1 38 307n 322n C 1 1
*@ step th24comp_1 39 322n 337n D 1 1
*@ step th24comp_1 40 337n 341n B 1 0
*@ step th24comp_1 41 341n 345n D 0 0
*@ step th24comp_1 42 345n 360n B 0 1
*@ step th24comp_1 43 360n 364n C 0 0
*@ step th24comp_1 44 364n 379n A 1 1
*@ step th24comp_1 45 379n 383n D 1 0
*@ step th24comp_1 46 383n 387n C 1 0
*@ step th24comp_1 47 387n 391n C 0 0
*@ step th24comp_1 48 391n 406n A 0 1
*@ step th24comp_1 49 406n 410n D 0 0
*@ step th24comp_1 50 410n 425n D 1 1
*@ step th24comp_1 51 425n 440n C 1 1
*@ step th24comp_1 52 440n 444n A 1 0
*@ step th24comp_1 53 444n 448n D 0 0
*@ step th24comp_1 54 448n 463n A 0 1
*@ step th24comp_1 55 463n 467n C 0 0
*@ step th24comp_1 56 467n 482n B 1 1
*@ step th24comp_1 57 482n 486n D 1 0
*@ step th24comp_1 58 486n 490n A 1 0
*@ step th24comp_1 59 490n 494n B 0 0
*@ step th24comp_1 60 494n 509n D 0 1
*@ step th24comp_1 61 509n 513n A 0 0
*@ step th24comp_1 62 513n 528n D 1 1
*@ step th24comp_1 63 528n 532n A 1 0
*@ step th24comp_1 64 532n 536n B 1 0
*@ step th24comp_1 65 536n 551n D 0 1
*@ step th24comp_1 66 551n 566n A 0 1
*@ step th24comp_1 67 566n 570n B 0 0
*@ step th24comp_1 68 570n 585n A 1 1
*@ step th24comp_1 69 585n 589n C 1 0
*@ step th24comp_1 70 589n 593n B 1 0
*@ step th24comp_1 71 593n 597n A 0 0
*@ step th24comp_1 72 597n 612n C 0 1
*@ step th24comp_1 73 612n 616n B 0 0
*@ step th24comp_1 74 616n 631n C 1 1
*@ step th24comp_1 75 631n 635n B 1 0
*@ step th24comp_1 76 635n 639n A 1 0
*@ step th24comp_1 77 639n 654n C 0 1
*@ step th24comp_1 78 654n 669n B 0 1
*@ step th24comp_1 79 669n 673n A 0 0
*@ step th24comp_1 80 673n 688n C 1 1
*@ step th24comp_1 81 688n 703n D 1 1
*@ step th24comp_1 82 703n 718n C 0 1
*@ step th24comp_1 83 718n 722n D 0 0
*@ step th24comp_1 84 722n 737n C 1 1
*@ step th24comp_1 85 737n 752n D 1 1
*@ step th24comp_1 86 752n 767n D 0 1
*@ step th24comp_1 87 767n 771n C 0 0
*@ step th24comp_1 88 771n 786n A 1 1
*@ step th24comp_1 89 786n 801n B 1 1
*@ step th24comp_1 90 801n 816n A 0 1
*@ step th24comp_1 91 816n 820n B 0 0
*@ step th24comp_1 92 820n 835n A 1 1
*@ step th24comp_1 93 835n 850n B 1 1
*@ step th24comp_1 94 850n 865n B 0 1
*@ step th24comp_1 95 865n 869n A 0 0
* th24comp_1
va_th24comp_1 a_th24comp_1 0 pwl(0 0 1n 0 1.05n {vdd} 39n {vdd} 39.05n 0 92n 0 92.05n {vdd} 119n {vdd} 119.05n 0 168n 0 168.05n {vdd} 184n {vdd} 184.05n 0 230n 0 230.05n {vdd} 257n {vdd} 257.05n 0 364n 0 364.05n {vdd} 391n {vdd} 391.05n 0 440n 0 440.05n {vdd} 448n {vdd} 448.05n 0 486n 0 486.05n {vdd} 509n {vdd} 509.05n 0 528n 0 528.05n {vdd} 551n {vdd} 551.05n 0 570n 0 570.05n {vdd} 593n {vdd} 593.05n 0 635n 0 635.05n {vdd} 669n {vdd} 669.05n 0 771n 0 771.05n {vdd} 801n {vdd} 801.05n 0 820n 0 820.05n {vdd} 865n {vdd} 865.05n 0)
vb_th24comp_1 b_th24comp_1 0 pwl(0 0 16n 0 16.05n {vdd} 43n {vdd} 43.05n 0 77n 0 77.05n {vdd} 115n {vdd} 115.05n 0 176n 0 176.05n {vdd} 203n {vdd} 203.05n 0 222n 0 222.05n {vdd} 238n {vdd} 238.05n 0 261n 0 261.05n {vdd} 288n {vdd} 288.05n 0 337n 0 337.05n {vdd} 345n {vdd} 345.05n 0 467n 0 467.05n {vdd} 490n {vdd} 490.05n 0 532n 0 532.05n {vdd} 566n {vdd} 566.05n 0 589n 0 589.05n {vdd} 612n {vdd} 612.05n 0 631n 0 631.05n {vdd} 654n {vdd} 654.05n 0 786n 0 786.05n {vdd} 816n {vdd} 816.05n 0 835n 0 835.05n {vdd} 850n {vdd} 850.05n 0)
vc_th24comp_1 c_th24comp_1 0 pwl(0 0 31n 0 31.05n {vdd} 58n {vdd} 58.05n 0 111n 0 111.05n {vdd} 149n {vdd} 149.05n 0 153n 0 153.05n {vdd} 180n {vdd} 180.05n 0 226n 0 226.05n {vdd} 242n {vdd} 242.05n 0 276n 0 276.05n {vdd} 284n {vdd} 284.05n 0 307n 0 307.05n {vdd} 360n {vdd} 360.05n 0 383n 0 383.05n {vdd} 387n {vdd} 387.05n 0 425n 0 425.05n {vdd} 463n {vdd} 463.05n 0 585n 0 585.05n {vdd} 597n {vdd} 597.05n 0 616n 0 616.05n {vdd} 639n {vdd} 639.05n 0 673n 0 673.05n {vdd} 703n {vdd} 703.05n 0 722n 0 722.05n {vdd} 767n {vdd} 767.05n 0)
vd_th24comp_1 d_th24comp_1 0 pwl(0 0 35n 0 35.05n {vdd} 73n {vdd} 73.05n 0 107n 0 107.05n {vdd} 134n {vdd} 134.05n 0 172n 0 172.05n {vdd} 188n {vdd} 188.05n 0 207n 0 207.05n {vdd} 234n {vdd} 234.05n 0 280n 0 280.05n {vdd} 303n {vdd} 303.05n 0 322n 0 322.05n {vdd} 341n {vdd} 341.05n 0 379n 0 379.05n {vdd} 406n {vdd} 406.05n 0 410n 0 410.05n {vdd} 444n {vdd} 444.05n 0 482n 0 482.05n {vdd} 494n {vdd} 494.05n 0 513n 0 513.05n {vdd} 536n {vdd} 536.05n 0 688n 0 688.05n {vdd} 718n {vdd} 718.05n 0 737n 0 737.05n {vdd} 752n {vdd} 752.05n 0)
xth24comp_1 a_th24comp_1 b_th24comp_1 c_th24comp_1 d_th24comp_1 z_th24comp_1 vpwr vgnd th24comp_1
cz_th24comp_1 z_th24comp_1 0 5f
ihold_th24comp_1 0 xth24comp_1.zb pwl(0 0 1.3n 0 1.35n -2e-6 15.95n -2e-6 16n 0 16.3n 0 16.35n -2e-6 30.95n -2e-6 31n 0 43.3n 0 43.35n 2e-6 57.95n 2e-6 58n 0 58.3n 0 58.35n 2e-6 72.95n 2e-6 73n 0 77.3n 0 77.35n -2e-6 91.95n -2e-6 92n 0 92.3n 0 92.35n -2e-6 106.95n -2e-6 107n 0 119.3n 0 119.35n 2e-6 133.95n 2e-6 134n 0 134.3n 0 134.35n 2e-6 148.95n 2e-6 149n 0 153.3n 0 153.35n -2e-6 167.95n -2e-6 168n 0 188.3n 0 188.35n 2e-6 202.95n 2e-6 203n 0 207.3n 0 207.35n -2e-6 221.95n -2e-6 222n 0 242.3n 0 242.35n 2e-6 256.95n 2e-6 257n 0 261.3n 0 261.35n -2e-6 275.95n -2e-6 276n 0 288.3n 0 288.35n 2e-6 302.95n 2e-6 303n 0 307.3n 0 307.35n -2e-6 321.95n -2e-6 322n 0 322.3n 0 322.35n -2e-6 336.95n -2e-6 337n 0 345.3n 0 345.35n 2e-6 359.95n 2e-6 360n 0 364.3n 0 364.35n -2e-6 378.95n -2e-6 379n 0 391.3n 0 391.35n 2e-6 405.95n 2e-6 406n 0 410.3n 0 410.35n -2e-6 424.95n -2e-6 425n 0 425.3n 0 425.35n -2e-6 439.95n -2e-6 440n 0 448.3n 0 448.35n 2e-6 462.95n 2e-6 463n 0 467.3n 0 467.35n -2e-6 481.95n -2e-6 482n 0 494.3n 0 494.35n 2e-6 508.95n 2e-6 509n 0 513.3n 0 513.35n -2e-6 527.95n -2e-6 528n 0 536.3n 0 536.35n 2e-6 550.95n 2e-6 551n 0 551.3n 0 551.35n 2e-6 565.95n 2e-6 566n 0 570.3n 0 570.35n -2e-6 584.95n -2e-6 585n 0 597.3n 0 597.35n 2e-6 611.95n 2e-6 612n 0 616.3n 0 616.35n -2e-6 630.95n -2e-6 631n 0 639.3n 0 639.35n 2e-6 653.95n 2e-6 654n 0 654.3n 0 654.35n 2e-6 668.95n 2e-6 669n 0 673.3n 0 673.35n -2e-6 687.95n -2e-6 688n 0 688.3n 0 688.35n -2e-6 702.95n -2e-6 703n 0 703.3n 0 703.35n -2e-6 717.95n -2e-6 718n 0 722.3n 0 722.35n -2e-6 736.95n -2e-6 737n 0 737.3n 0 737.35n -2e-6 751.95n -2e-6 752n 0 752.3n 0 752.35n -2e-6 766.95n -2e-6 767n 0 771.3n 0 771.35n -2e-6 785.95n -2e-6 786n 0 786.3n 0 786.35n -2e-6 800.95n -2e-6 801n 0 801.3n 0 801.35n -2e-6 815.95n -2e-6 816n 0 820.3n 0 820.35n -2e-6 834.95n -2e-6 835n 0 835.3n 0 835.35n -2e-6 849.95n -2e-6 850n 0 850.3n 0 850.35n -2e-6 864.95n -2e-6 865n 0)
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
*@ step th33_1 0 1n 16n A 1 1
*@ step th33_1 1 16n 31n B 1 1
*@ step th33_1 2 31n 35n C 1 0
*@ step th33_1 3 35n 50n A 0 1
*@ step th33_1 4 50n 65n B 0 1
*@ step th33_1 5 65n 69n C 0 0
*@ step th33_1 6 69n 84n B 1 1
*@ step th33_1 7 84n 99n C 1 1
*@ step th33_1 8 99n 103n A 1 0
*@ step th33_1 9 103n 118n B 0 1
*@ step th33_1 10 118n 133n C 0 1
*@ step th33_1 11 133n 137n A 0 0
*@ step th33_1 12 137n 152n C 1 1
*@ step th33_1 13 152n 167n A 1 1
*@ step th33_1 14 167n 171n B 1 0
*@ step th33_1 15 171n 186n C 0 1
*@ step th33_1 16 186n 201n A 0 1
*@ step th33_1 17 201n 205n B 0 0
*@ step th33_1 18 205n 220n C 1 1
*@ step th33_1 19 220n 235n B 1 1
*@ step th33_1 20 235n 250n B 0 1
*@ step th33_1 21 250n 254n C 0 0
*@ step th33_1 22 254n 269n A 1 1
*@ step th33_1 23 269n 284n C 1 1
*@ step th33_1 24 284n 299n C 0 1
*@ step th33_1 25 299n 303n A 0 0
*@ step th33_1 26 303n 318n B 1 1
*@ step th33_1 27 318n 333n A 1 1
*@ step th33_1 28 333n 348n A 0 1
*@ step th33_1 29 348n 352n B 0 0
*@ step th33_1 30 352n 367n B 1 1
*@ step th33_1 31 367n 382n C 1 1
*@ step th33_1 32 382n 397n C 0 1
*@ step th33_1 33 397n 401n B 0 0
*@ step th33_1 34 401n 416n A 1 1
*@ step th33_1 35 416n 431n C 1 1
*@ step th33_1 36 431n 446n A 0 1
*@ step th33_1 37 446n 450n C 0 0
*@ step th33_1 38 450n 465n A 1 1
*@ step th33_1 39 465n 480n B 1 1
*@ step th33_1 40 480n 495n B 0 1
*@ step th33_1 41 495n 499n A 0 0
*@ step th33_1 42 499n 514n A 1 1
*@ step th33_1 43 514n 529n B 1 1
*@ step th33_1 44 529n 533n C 1 0
*@ step th33_1 45 533n 548n A 0 1
*@ step th33_1 46 548n 563n C 0 1
*@ step th33_1 47 563n 567n B 0 0
*@ step th33_1 48 567n 582n A 1 1
*@ step th33_1 49 582n 597n B 1 1
*@ step th33_1 50 597n 601n C 1 0
*@ step th33_1 51 601n 616n B 0 1
*@ step th33_1 52 616n 631n A 0 1
*@ step th33_1 53 631n 635n C 0 0
*@ step th33_1 54 635n 650n A 1 1
*@ step th33_1 55 650n 665n B 1 1
*@ step th33_1 56 665n 669n C 1 0
*@ step th33_1 57 669n 684n C 0 1
*@ step th33_1 58 684n 699n B 0 1
*@ step th33_1 59 699n 703n A 0 0
* th33_1
va_th33_1 a_th33_1 0 pwl(0 0 1n 0 1.05n {vdd} 35n {vdd} 35.05n 0 99n 0 99.05n {vdd} 133n {vdd} 133.05n 0 152n 0 152.05n {vdd} 186n {vdd} 186.05n 0 254n 0 254.05n {vdd} 299n {vdd} 299.05n 0 318n 0 318.05n {vdd} 333n {vdd} 333.05n 0 401n 0 401.05n {vdd} 431n {vdd} 431.05n 0 450n 0 450.05n {vdd} 495n {vdd} 495.05n 0 499n 0 499.05n {vdd} 533n {vdd} 533.05n 0 567n 0 567.05n {vdd} 616n {vdd} 616.05n 0 635n 0 635.05n {vdd} 699n {vdd} 699.05n 0)
vb_th33_1 b_th33_1 0 pwl(0 0 16n 0 16.05n {vdd} 50n {vdd} 50.05n 0 69n 0 69.05n {vdd} 103n {vdd} 103.05n 0 167n 0 167.05n {vdd} 201n {vdd} 201.05n 0 220n 0 220.05n {vdd} 235n {vdd} 235.05n 0 303n 0 303.05n {vdd} 348n {vdd} 348.05n 0 352n 0 352.05n {vdd} 397n {vdd} 397.05n 0 465n 0 465.05n {vdd} 480n {vdd} 480.05n 0 514n 0 514.05n {vdd} 563n {vdd} 563.05n 0 582n 0 582.05n {vdd} 601n {vdd} 601.05n 0 650n 0 650.05n {vdd} 684n {vdd} 684.05n 0)
vc_th33_1 c_th33_1 0 pwl(0 0 31n 0 31.05n {vdd} 65n {vdd} 65.05n 0 84n 0 84.05n {vdd} 118n {vdd} 118.05n 0 137n 0 137.05n {vdd} 171n {vdd} 171.05n 0 205n 0 205.05n {vdd} 250n {vdd} 250.05n 0 269n 0 269.05n {vdd} 284n {vdd} 284.05n 0 367n 0 367.05n {vdd} 382n {vdd} 382.05n 0 416n 0 416.05n {vdd} 446n {vdd} 446.05n 0 529n 0 529.05n {vdd} 548n {vdd} 548.05n 0 597n 0 597.05n {vdd} 631n {vdd} 631.05n 0 665n 0 665.05n {vdd} 669n {vdd} 669.05n 0)
xth33_1 a_th33_1 b_th33_1 c_th33_1 z_th33_1 vpwr vgnd th33_1
cz_th33_1 z_th33_1 0 5f
ihold_th33_1 0 xth33_1.zb pwl(0 0 1.3n 0 1.35n -2e-6 15.95n -2e-6 16n 0 16.3n 0 16.35n -2e-6 30.95n -2e-6 31n 0 35.3n 0 35.35n 2e-6 49.95n 2e-6 50n 0 50.3n 0 50.35n 2e-6 64.95n 2e-6 65n 0 69.3n 0 69.35n -2e-6 83.95n -2e-6 84n 0 84.3n 0 84.35n -2e-6 98.95n -2e-6 99n 0 103.3n 0 103.35n 2e-6 117.95n 2e-6 118n 0 118.3n 0 118.35n 2e-6 132.95n 2e-6 133n 0 137.3n 0 137.35n -2e-6 151.95n -2e-6 152n 0 152.3n 0 152.35n -2e-6 166.95n -2e-6 167n 0 171.3n 0 171.35n 2e-6 185.95n 2e-6 186n 0 186.3n 0 186.35n 2e-6 200.95n 2e-6 201n 0 205.3n 0 205.35n -2e-6 219.95n -2e-6 220n 0 220.3n 0 220.35n -2e-6 234.95n -2e-6 235n 0 235.3n 0 235.35n -2e-6 249.95n -2e-6 250n 0 254.3n 0 254.35n -2e-6 268.95n -2e-6 269n 0 269.3n 0 269.35n -2e-6 283.95n -2e-6 284n 0 284.3n 0 284.35n -2e-6 298.95n -2e-6 299n 0 303.3n 0 303.35n -2e-6 317.95n -2e-6 318n 0 318.3n 0 318.35n -2e-6 332.95n -2e-6 333n 0 333.3n 0 333.35n -2e-6 347.95n -2e-6 348n 0 352.3n 0 352.35n -2e-6 366.95n -2e-6 367n 0 367.3n 0 367.35n -2e-6 381.95n -2e-6 382n 0 382.3n 0 382.35n -2e-6 396.95n -2e-6 397n 0 401.3n 0 401.35n -2e-6 415.95n -2e-6 416n 0 416.3n 0 416.35n -2e-6 430.95n -2e-6 431n 0 431.3n 0 431.35n -2e-6 445.95n -2e-6 446n 0 450.3n 0 450.35n -2e-6 464.95n -2e-6 465n 0 465.3n 0 465.35n -2e-6 479.95n -2e-6 480n 0 480.3n 0 480.35n -2e-6 494.95n -2e-6 495n 0 499.3n 0 499.35n -2e-6 513.95n -2e-6 514n 0 514.3n 0 514.35n -2e-6 528.95n -2e-6 529n 0 533.3n 0 533.35n 2e-6 547.95n 2e-6 548n 0 548.3n 0 548.35n 2e-6 562.95n 2e-6 563n 0 567.3n 0 567.35n -2e-6 581.95n -2e-6 582n 0 582.3n 0 582.35n -2e-6 596.95n -2e-6 597n 0 601.3n 0 601.35n 2e-6 615.95n 2e-6 616n 0 616.3n 0 616.35n 2e-6 630.95n 2e-6 631n 0 635.3n 0 635.35n -2e-6 649.95n -2e-6 650n 0 650.3n 0 650.35n -2e-6 664.95n -2e-6 665n 0 669.3n 0 669.35n 2e-6 683.95n 2e-6 684n 0 684.3n 0 684.35n 2e-6 698.95n 2e-6 699n 0)
.tran 0.2n 1031n
.control
set wr_singlescale
set wr_vecnames
run
wrdata wavefront.data v(z_th22_1) v(z_th23_1) v(z_th34w2_1) v(z_thand0_1) v(z_th24comp_1) v(z_th12_1) v(z_th13_1) v(z_th33_1)
.endc
.end
