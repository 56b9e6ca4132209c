* wavefront bench: th22_1, th23_1, th34w2_1, thand0_1, th24comp_1 through DATA and NULL wavefronts
* written by benches/wavefront.tcl from the gate table; do not edit
*@ hold 40
*@ switch 4.0
vpwr vpwr 0 {vdd}
vgnd vgnd 0 0
*@ step th22_1 0 1n 41n A 1 1
*@ step th22_1 1 41n 45n B 1 0
*@ step th22_1 2 45n 85n A 0 1
*@ step th22_1 3 85n 89n B 0 0
*@ step th22_1 4 89n 129n B 1 1
*@ step th22_1 5 129n 133n A 1 0
*@ step th22_1 6 133n 173n B 0 1
*@ step th22_1 7 173n 177n A 0 0
*@ step th22_1 8 177n 217n B 1 1
*@ step th22_1 9 217n 221n B 0 0
*@ step th22_1 10 221n 261n A 1 1
*@ step th22_1 11 261n 265n A 0 0
* th22_1
va_th22_1 a_th22_1 0 pwl(0 0 1n 0 1.05n {vdd} 45n {vdd} 45.05n 0 129n 0 129.05n {vdd} 173n {vdd} 173.05n 0 221n 0 221.05n {vdd} 261n {vdd} 261.05n 0)
vb_th22_1 b_th22_1 0 pwl(0 0 41n 0 41.05n {vdd} 85n {vdd} 85.05n 0 89n 0 89.05n {vdd} 133n {vdd} 133.05n 0 177n 0 177.05n {vdd} 217n {vdd} 217.05n 0)
xth22_1 a_th22_1 b_th22_1 z_th22_1 vpwr vgnd th22_1
cz_th22_1 z_th22_1 0 5f
ihold_th22_1 0 xth22_1.zb pwl(0 0 1.3n 0 1.35n -2e-6 40.95n -2e-6 41n 0 45.3n 0 45.35n 2e-6 84.95n 2e-6 85n 0 89.3n 0 89.35n -2e-6 128.95n -2e-6 129n 0 133.3n 0 133.35n 2e-6 172.95n 2e-6 173n 0 177.3n 0 177.35n -2e-6 216.95n -2e-6 217n 0 221.3n 0 221.35n -2e-6 260.95n -2e-6 261n 0)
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
*@ step th34w2_1 0 1n 41n A 1 1
*@ step th34w2_1 1 41n 45n B 1 0
*@ step th34w2_1 2 45n 49n C 1 0
*@ step th34w2_1 3 49n 53n D 1 0
*@ step th34w2_1 4 53n 57n A 0 0
*@ step th34w2_1 5 57n 97n B 0 1
*@ step th34w2_1 6 97n 137n C 0 1
*@ step th34w2_1 7 137n 141n D 0 0
*@ step th34w2_1 8 141n 181n B 1 1
*@ step th34w2_1 9 181n 185n A 1 0
*@ step th34w2_1 10 185n 189n D 1 0
*@ step th34w2_1 11 189n 193n C 1 0
*@ step th34w2_1 12 193n 197n B 0 0
*@ step th34w2_1 13 197n 237n A 0 1
*@ step th34w2_1 14 237n 277n D 0 1
*@ step th34w2_1 15 277n 281n C 0 0
*@ step th34w2_1 16 281n 321n C 1 1
*@ step th34w2_1 17 321n 325n A 1 0
*@ step th34w2_1 18 325n 329n D 1 0
*@ step th34w2_1 19 329n 333n B 1 0
*@ step th34w2_1 20 333n 337n C 0 0
*@ step th34w2_1 21 337n 377n A 0 1
*@ step th34w2_1 22 377n 417n D 0 1
*@ step th34w2_1 23 417n 421n B 0 0
*@ step th34w2_1 24 421n 461n D 1 1
*@ step th34w2_1 25 461n 501n B 1 1
*@ step th34w2_1 26 501n 505n C 1 0
*@ step th34w2_1 27 505n 509n A 1 0
*@ step th34w2_1 28 509n 513n D 0 0
*@ step th34w2_1 29 513n 517n B 0 0
*@ step th34w2_1 30 517n 557n C 0 1
*@ step th34w2_1 31 557n 561n A 0 0
*@ step th34w2_1 32 561n 601n B 1 1
*@ step th34w2_1 33 601n 641n C 1 1
*@ step th34w2_1 34 641n 645n D 1 0
*@ step th34w2_1 35 645n 685n C 0 1
*@ step th34w2_1 36 685n 725n B 0 1
*@ step th34w2_1 37 725n 729n D 0 0
*@ step th34w2_1 38 729n 769n C 1 1
*@ step th34w2_1 39 769n 809n D 1 1
*@ step th34w2_1 40 809n 813n B 1 0
*@ step th34w2_1 41 813n 853n D 0 1
*@ step th34w2_1 42 853n 893n B 0 1
*@ step th34w2_1 43 893n 897n C 0 0
*@ step th34w2_1 44 897n 937n A 1 1
*@ step th34w2_1 45 937n 941n D 1 0
*@ step th34w2_1 46 941n 945n C 1 0
*@ step th34w2_1 47 945n 949n C 0 0
*@ step th34w2_1 48 949n 989n A 0 1
*@ step th34w2_1 49 989n 993n D 0 0
*@ step th34w2_1 50 993n 1033n D 1 1
*@ step th34w2_1 51 1033n 1073n C 1 1
*@ step th34w2_1 52 1073n 1077n A 1 0
*@ step th34w2_1 53 1077n 1081n D 0 0
*@ step th34w2_1 54 1081n 1121n A 0 1
*@ step th34w2_1 55 1121n 1125n C 0 0
*@ step th34w2_1 56 1125n 1165n B 1 1
*@ step th34w2_1 57 1165n 1205n D 1 1
*@ step th34w2_1 58 1205n 1209n A 1 0
*@ step th34w2_1 59 1209n 1213n B 0 0
*@ step th34w2_1 60 1213n 1253n D 0 1
*@ step th34w2_1 61 1253n 1257n A 0 0
*@ step th34w2_1 62 1257n 1297n D 1 1
*@ step th34w2_1 63 1297n 1301n A 1 0
*@ step th34w2_1 64 1301n 1305n B 1 0
*@ step th34w2_1 65 1305n 1309n D 0 0
*@ step th34w2_1 66 1309n 1349n A 0 1
*@ step th34w2_1 67 1349n 1353n B 0 0
*@ step th34w2_1 68 1353n 1393n A 1 1
*@ step th34w2_1 69 1393n 1397n C 1 0
*@ step th34w2_1 70 1397n 1401n B 1 0
*@ step th34w2_1 71 1401n 1441n A 0 1
*@ step th34w2_1 72 1441n 1481n C 0 1
*@ step th34w2_1 73 1481n 1485n B 0 0
*@ step th34w2_1 74 1485n 1525n C 1 1
*@ step th34w2_1 75 1525n 1565n B 1 1
*@ step th34w2_1 76 1565n 1569n A 1 0
*@ step th34w2_1 77 1569n 1573n C 0 0
*@ step th34w2_1 78 1573n 1613n B 0 1
*@ step th34w2_1 79 1613n 1617n A 0 0
*@ step th34w2_1 80 1617n 1657n C 1 1
*@ step th34w2_1 81 1657n 1697n D 1 1
*@ step th34w2_1 82 1697n 1737n C 0 1
*@ step th34w2_1 83 1737n 1741n D 0 0
*@ step th34w2_1 84 1741n 1781n C 1 1
*@ step th34w2_1 85 1781n 1821n D 1 1
*@ step th34w2_1 86 1821n 1861n D 0 1
*@ step th34w2_1 87 1861n 1865n C 0 0
*@ step th34w2_1 88 1865n 1905n B 1 1
*@ step th34w2_1 89 1905n 1945n D 1 1
*@ step th34w2_1 90 1945n 1985n D 0 1
*@ step th34w2_1 91 1985n 1989n B 0 0
*@ step th34w2_1 92 1989n 2029n B 1 1
*@ step th34w2_1 93 2029n 2069n D 1 1
*@ step th34w2_1 94 2069n 2109n B 0 1
*@ step th34w2_1 95 2109n 2113n D 0 0
*@ step th34w2_1 96 2113n 2153n B 1 1
*@ step th34w2_1 97 2153n 2193n C 1 1
*@ step th34w2_1 98 2193n 2233n B 0 1
*@ step th34w2_1 99 2233n 2237n C 0 0
*@ step th34w2_1 100 2237n 2277n B 1 1
*@ step th34w2_1 101 2277n 2317n C 1 1
*@ step th34w2_1 102 2317n 2357n C 0 1
*@ step th34w2_1 103 2357n 2361n B 0 0
*@ step th34w2_1 104 2361n 2401n A 1 1
*@ step th34w2_1 105 2401n 2405n A 0 0
* th34w2_1
va_th34w2_1 a_th34w2_1 0 pwl(0 0 1n 0 1.05n {vdd} 53n {vdd} 53.05n 0 181n 0 181.05n {vdd} 197n {vdd} 197.05n 0 321n 0 321.05n {vdd} 337n {vdd} 337.05n 0 505n 0 505.05n {vdd} 557n {vdd} 557.05n 0 897n 0 897.05n {vdd} 949n {vdd} 949.05n 0 1073n 0 1073.05n {vdd} 1081n {vdd} 1081.05n 0 1205n 0 1205.05n {vdd} 1253n {vdd} 1253.05n 0 1297n 0 1297.05n {vdd} 1309n {vdd} 1309.05n 0 1353n 0 1353.05n {vdd} 1401n {vdd} 1401.05n 0 1565n 0 1565.05n {vdd} 1613n {vdd} 1613.05n 0 2361n 0 2361.05n {vdd} 2401n {vdd} 2401.05n 0)
vb_th34w2_1 b_th34w2_1 0 pwl(0 0 41n 0 41.05n {vdd} 57n {vdd} 57.05n 0 141n 0 141.05n {vdd} 193n {vdd} 193.05n 0 329n 0 329.05n {vdd} 417n {vdd} 417.05n 0 461n 0 461.05n {vdd} 513n {vdd} 513.05n 0 561n 0 561.05n {vdd} 685n {vdd} 685.05n 0 809n 0 809.05n {vdd} 853n {vdd} 853.05n 0 1125n 0 1125.05n {vdd} 1209n {vdd} 1209.05n 0 1301n 0 1301.05n {vdd} 1349n {vdd} 1349.05n 0 1397n 0 1397.05n {vdd} 1481n {vdd} 1481.05n 0 1525n 0 1525.05n {vdd} 1573n {vdd} 1573.05n 0 1865n 0 1865.05n {vdd} 1985n {vdd} 1985.05n 0 1989n 0 1989.05n {vdd} 2069n {vdd} 2069.05n 0 2113n 0 2113.05n {vdd} 2193n {vdd} 2193.05n 0 2237n 0 2237.05n {vdd} 2357n {vdd} 2357.05n 0)
vc_th34w2_1 c_th34w2_1 0 pwl(0 0 45n 0 45.05n {vdd} 97n {vdd} 97.05n 0 189n 0 189.05n {vdd} 277n {vdd} 277.05n 0 281n 0 281.05n {vdd} 333n {vdd} 333.05n 0 501n 0 501.05n {vdd} 517n {vdd} 517.05n 0 601n 0 601.05n {vdd} 645n {vdd} 645.05n 0 729n 0 729.05n {vdd} 893n {vdd} 893.05n 0 941n 0 941.05n {vdd} 945n {vdd} 945.05n 0 1033n 0 1033.05n {vdd} 1121n {vdd} 1121.05n 0 1393n 0 1393.05n {vdd} 1441n {vdd} 1441.05n 0 1485n 0 1485.05n {vdd} 1569n {vdd} 1569.05n 0 1617n 0 1617.05n {vdd} 1697n {vdd} 1697.05n 0 1741n 0 1741.05n {vdd} 1861n {vdd} 1861.05n 0 2153n 0 2153.05n {vdd} 2233n {vdd} 2233.05n 0 2277n 0 2277.05n {vdd} 2317n {vdd} 2317.05n 0)
vd_th34w2_1 d_th34w2_1 0 pwl(0 0 49n 0 49.05n {vdd} 137n {vdd} 137.05n 0 185n 0 185.05n {vdd} 237n {vdd} 237.05n 0 325n 0 325.05n {vdd} 377n {vdd} 377.05n 0 421n 0 421.05n {vdd} 509n {vdd} 509.05n 0 641n 0 641.05n {vdd} 725n {vdd} 725.05n 0 769n 0 769.05n {vdd} 813n {vdd} 813.05n 0 937n 0 937.05n {vdd} 989n {vdd} 989.05n 0 993n 0 993.05n {vdd} 1077n {vdd} 1077.05n 0 1165n 0 1165.05n {vdd} 1213n {vdd} 1213.05n 0 1257n 0 1257.05n {vdd} 1305n {vdd} 1305.05n 0 1657n 0 1657.05n {vdd} 1737n {vdd} 1737.05n 0 1781n 0 1781.05n {vdd} 1821n {vdd} 1821.05n 0 1905n 0 1905.05n {vdd} 1945n {vdd} 1945.05n 0 2029n 0 2029.05n {vdd} 2109n {vdd} 2109.05n 0)
xth34w2_1 a_th34w2_1 b_th34w2_1 c_th34w2_1 d_th34w2_1 z_th34w2_1 vpwr vgnd th34w2_1
cz_th34w2_1 z_th34w2_1 0 5f
ihold_th34w2_1 0 xth34w2_1.zb pwl(0 0 1.3n 0 1.35n -2e-6 40.95n -2e-6 41n 0 57.3n 0 57.35n 2e-6 96.95n 2e-6 97n 0 97.3n 0 97.35n 2e-6 136.95n 2e-6 137n 0 141.3n 0 141.35n -2e-6 180.95n -2e-6 181n 0 197.3n 0 197.35n 2e-6 236.95n 2e-6 237n 0 237.3n 0 237.35n 2e-6 276.95n 2e-6 277n 0 281.3n 0 281.35n -2e-6 320.95n -2e-6 321n 0 337.3n 0 337.35n 2e-6 376.95n 2e-6 377n 0 377.3n 0 377.35n 2e-6 416.95n 2e-6 417n 0 421.3n 0 421.35n -2e-6 460.95n -2e-6 461n 0 461.3n 0 461.35n -2e-6 500.95n -2e-6 501n 0 517.3n 0 517.35n 2e-6 556.95n 2e-6 557n 0 561.3n 0 561.35n -2e-6 600.95n -2e-6 601n 0 601.3n 0 601.35n -2e-6 640.95n -2e-6 641n 0 645.3n 0 645.35n 2e-6 684.95n 2e-6 685n 0 685.3n 0 685.35n 2e-6 724.95n 2e-6 725n 0 729.3n 0 729.35n -2e-6 768.95n -2e-6 769n 0 769.3n 0 769.35n -2e-6 808.95n -2e-6 809n 0 813.3n 0 813.35n 2e-6 852.95n 2e-6 853n 0 853.3n 0 853.35n 2e-6 892.95n 2e-6 893n 0 897.3n 0 897.35n -2e-6 936.95n -2e-6 937n 0 949.3n 0 949.35n 2e-6 988.95n 2e-6 989n 0 993.3n 0 993.35n -2e-6 1032.95n -2e-6 1033n 0 1033.3n 0 1033.35n -2e-6 1072.95n -2e-6 1073n 0 1081.3n 0 1081.35n 2e-6 1120.95n 2e-6 1121n 0 1125.3n 0 1125.35n -2e-6 1164.95n -2e-6 1165n 0 1165.3n 0 1165.35n -2e-6 1204.95n -2e-6 1205n 0 1213.3n 0 1213.35n 2e-6 1252.95n 2e-6 1253n 0 1257.3n 0 1257.35n -2e-6 1296.95n -2e-6 1297n 0 1309.3n 0 1309.35n 2e-6 1348.95n 2e-6 1349n 0 1353.3n 0 1353.35n -2e-6 1392.95n -2e-6 1393n 0 1401.3n 0 1401.35n 2e-6 1440.95n 2e-6 1441n 0 1441.3n 0 1441.35n 2e-6 1480.95n 2e-6 1481n 0 1485.3n 0 1485.35n -2e-6 1524.95n -2e-6 1525n 0 1525.3n 0 1525.35n -2e-6 1564.95n -2e-6 1565n 0 1573.3n 0 1573.35n 2e-6 1612.95n 2e-6 1613n 0 1617.3n 0 1617.35n -2e-6 1656.95n -2e-6 1657n 0 1657.3n 0 1657.35n -2e-6 1696.95n -2e-6 1697n 0 1697.3n 0 1697.35n -2e-6 1736.95n -2e-6 1737n 0 1741.3n 0 1741.35n -2e-6 1780.95n -2e-6 1781n 0 1781.3n 0 1781.35n -2e-6 1820.95n -2e-6 1821n 0 1821.3n 0 1821.35n -2e-6 1860.95n -2e-6 1861n 0 1865.3n 0 1865.35n -2e-6 1904.95n -2e-6 1905n 0 1905.3n 0 1905.35n -2e-6 1944.95n -2e-6 1945n 0 1945.3n 0 1945.35n -2e-6 1984.95n -2e-6 1985n 0 1989.3n 0 1989.35n -2e-6 2028.95n -2e-6 2029n 0 2029.3n 0 2029.35n -2e-6 2068.95n -2e-6 2069n 0 2069.3n 0 2069.35n -2e-6 2108.95n -2e-6 2109n 0 2113.3n 0 2113.35n -2e-6 2152.95n -2e-6 2153n 0 2153.3n 0 2153.35n -2e-6 2192.95n -2e-6 2193n 0 2193.3n 0 2193.35n -2e-6 2232.95n -2e-6 2233n 0 2237.3n 0 2237.35n -2e-6 2276.95n -2e-6 2277n 0 2277.3n 0 2277.35n -2e-6 2316.95n -2e-6 2317n 0 2317.3n 0 2317.35n -2e-6 2356.95n -2e-6 2357n 0 2361.3n 0 2361.35n -2e-6 2400.95n -2e-6 2401n 0)
*@ step thand0_1 0 1n 41n A 1 1
*@ step thand0_1 1 41n 45n B 1 0
*@ step thand0_1 2 45n 49n C 1 0
*@ step thand0_1 3 49n 53n D 1 0
*@ step thand0_1 4 53n 57n A 0 0
*@ step thand0_1 5 57n 97n B 0 1
*@ step thand0_1 6 97n 137n C 0 1
*@ step thand0_1 7 137n 141n D 0 0
*@ step thand0_1 8 141n 181n B 1 1
*@ step thand0_1 9 181n 185n A 1 0
*@ step thand0_1 10 185n 189n D 1 0
*@ step thand0_1 11 189n 193n C 1 0
*@ step thand0_1 12 193n 197n B 0 0
*@ step thand0_1 13 197n 237n A 0 1
*@ step thand0_1 14 237n 277n D 0 1
*@ step thand0_1 15 277n 281n C 0 0
*@ step thand0_1 16 281n 321n C 1 1
*@ step thand0_1 17 321n 361n A 1 1
*@ step thand0_1 18 361n 365n D 1 0
*@ step thand0_1 19 365n 369n B 1 0
*@ step thand0_1 20 369n 373n C 0 0
*@ step thand0_1 21 373n 413n A 0 1
*@ step thand0_1 22 413n 453n D 0 1
*@ step thand0_1 23 453n 457n B 0 0
*@ step thand0_1 24 457n 497n D 1 1
*@ step thand0_1 25 497n 537n B 1 1
*@ step thand0_1 26 537n 541n C 1 0
*@ step thand0_1 27 541n 545n A 1 0
*@ step thand0_1 28 545n 549n D 0 0
*@ step thand0_1 29 549n 589n B 0 1
*@ step thand0_1 30 589n 629n C 0 1
*@ step thand0_1 31 629n 633n A 0 0
*@ step thand0_1 32 633n 673n B 1 1
*@ step thand0_1 33 673n 677n C 1 0
*@ step thand0_1 34 677n 681n D 1 0
*@ step thand0_1 35 681n 721n C 0 1
*@ step thand0_1 36 721n 761n B 0 1
*@ step thand0_1 37 761n 765n D 0 0
*@ step thand0_1 38 765n 805n C 1 1
*@ step thand0_1 39 805n 845n D 1 1
*@ step thand0_1 40 845n 849n B 1 0
*@ step thand0_1 41 849n 853n D 0 0
*@ step thand0_1 42 853n 893n B 0 1
*@ step thand0_1 43 893n 897n C 0 0
*@ step thand0_1 44 897n 937n A 1 1
*@ step thand0_1 45 937n 941n D 1 0
*@ step thand0_1 46 941n 945n C 1 0
*@ step thand0_1 47 945n 949n C 0 0
*@ step thand0_1 48 949n 989n A 0 1
*@ step thand0_1 49 989n 993n D 0 0
*@ step thand0_1 50 993n 1033n D 1 1
*@ step thand0_1 51 1033n 1073n C 1 1
*@ step thand0_1 52 1073n 1077n A 1 0
*@ step thand0_1 53 1077n 1117n D 0 1
*@ step thand0_1 54 1117n 1157n A 0 1
*@ step thand0_1 55 1157n 1161n C 0 0
*@ step thand0_1 56 1161n 1201n B 1 1
*@ step thand0_1 57 1201n 1241n D 1 1
*@ step thand0_1 58 1241n 1245n A 1 0
*@ step thand0_1 59 1245n 1249n B 0 0
*@ step thand0_1 60 1249n 1289n D 0 1
*@ step thand0_1 61 1289n 1293n A 0 0
*@ step thand0_1 62 1293n 1333n D 1 1
*@ step thand0_1 63 1333n 1337n A 1 0
*@ step thand0_1 64 1337n 1341n B 1 0
*@ step thand0_1 65 1341n 1345n D 0 0
*@ step thand0_1 66 1345n 1385n A 0 1
*@ step thand0_1 67 1385n 1389n B 0 0
*@ step thand0_1 68 1389n 1429n A 1 1
*@ step thand0_1 69 1429n 1469n C 1 1
*@ step thand0_1 70 1469n 1473n B 1 0
*@ step thand0_1 71 1473n 1477n A 0 0
*@ step thand0_1 72 1477n 1517n C 0 1
*@ step thand0_1 73 1517n 1521n B 0 0
*@ step thand0_1 74 1521n 1561n C 1 1
*@ step thand0_1 75 1561n 1565n B 1 0
*@ step thand0_1 76 1565n 1569n A 1 0
*@ step thand0_1 77 1569n 1573n C 0 0
*@ step thand0_1 78 1573n 1613n B 0 1
*@ step thand0_1 79 1613n 1617n A 0 0
*@ step thand0_1 80 1617n 1657n C 1 1
*@ step thand0_1 81 1657n 1697n D 1 1
*@ step thand0_1 82 1697n 1737n C 0 1
*@ step thand0_1 83 1737n 1741n D 0 0
*@ step thand0_1 84 1741n 1781n C 1 1
*@ step thand0_1 85 1781n 1821n D 1 1
*@ step thand0_1 86 1821n 1861n D 0 1
*@ step thand0_1 87 1861n 1865n C 0 0
*@ step thand0_1 88 1865n 1905n B 1 1
*@ step thand0_1 89 1905n 1945n D 1 1
*@ step thand0_1 90 1945n 1985n D 0 1
*@ step thand0_1 91 1985n 1989n B 0 0
*@ step thand0_1 92 1989n 2029n A 1 1
*@ step thand0_1 93 2029n 2069n C 1 1
*@ step thand0_1 94 2069n 2109n C 0 1
*@ step thand0_1 95 2109n 2113n A 0 0
*@ step thand0_1 96 2113n 2153n B 1 1
*@ step thand0_1 97 2153n 2193n D 1 1
*@ step thand0_1 98 2193n 2233n B 0 1
*@ step thand0_1 99 2233n 2237n D 0 0
*@ step thand0_1 100 2237n 2277n A 1 1
*@ step thand0_1 101 2277n 2317n C 1 1
*@ step thand0_1 102 2317n 2357n A 0 1
*@ step thand0_1 103 2357n 2361n C 0 0
* thand0_1
va_thand0_1 a_thand0_1 0 pwl(0 0 1n 0 1.05n {vdd} 53n {vdd} 53.05n 0 181n 0 181.05n {vdd} 197n {vdd} 197.05n 0 321n 0 321.05n {vdd} 373n {vdd} 373.05n 0 541n 0 541.05n {vdd} 629n {vdd} 629.05n 0 897n 0 897.05n {vdd} 949n {vdd} 949.05n 0 1073n 0 1073.05n {vdd} 1117n {vdd} 1117.05n 0 1241n 0 1241.05n {vdd} 1289n {vdd} 1289.05n 0 1333n 0 1333.05n {vdd} 1345n {vdd} 1345.05n 0 1389n 0 1389.05n {vdd} 1473n {vdd} 1473.05n 0 1565n 0 1565.05n {vdd} 1613n {vdd} 1613.05n 0 1989n 0 1989.05n {vdd} 2109n {vdd} 2109.05n 0 2237n 0 2237.05n {vdd} 2317n {vdd} 2317.05n 0)
vb_thand0_1 b_thand0_1 0 pwl(0 0 41n 0 41.05n {vdd} 57n {vdd} 57.05n 0 141n 0 141.05n {vdd} 193n {vdd} 193.05n 0 365n 0 365.05n {vdd} 453n {vdd} 453.05n 0 497n 0 497.05n {vdd} 549n {vdd} 549.05n 0 633n 0 633.05n {vdd} 721n {vdd} 721.05n 0 845n 0 845.05n {vdd} 853n {vdd} 853.05n 0 1161n 0 1161.05n {vdd} 1245n {vdd} 1245.05n 0 1337n 0 1337.05n {vdd} 1385n {vdd} 1385.05n 0 1469n 0 1469.05n {vdd} 1517n {vdd} 1517.05n 0 1561n 0 1561.05n {vdd} 1573n {vdd} 1573.05n 0 1865n 0 1865.05n {vdd} 1985n {vdd} 1985.05n 0 2113n 0 2113.05n {vdd} 2193n {vdd} 2193.05n 0)
vc_thand0_1 c_thand0_1 0 pwl(0 0 45n 0 45.05n {vdd} 97n {vdd} 97.05n 0 189n 0 189.05n {vdd} 277n {vdd} 277.05n 0 281n 0 281.05n {vdd} 369n {vdd} 369.05n 0 537n 0 537.05n {vdd} 589n {vdd} 589.05n 0 673n 0 673.05n {vdd} 681n {vdd} 681.05n 0 765n 0 765.05n {vdd} 893n {vdd} 893.05n 0 941n 0 941.05n {vdd} 945n {vdd} 945.05n 0 1033n 0 1033.05n {vdd} 1157n {vdd} 1157.05n 0 1429n 0 1429.05n {vdd} 1477n {vdd} 1477.05n 0 1521n 0 1521.05n {vdd} 1569n {vdd} 1569.05n 0 1617n 0 1617.05n {vdd} 1697n {vdd} 1697.05n 0 1741n 0 1741.05n {vdd} 1861n {vdd} 1861.05n 0 2029n 0 2029.05n {vdd} 2069n {vdd} 2069.05n 0 2277n 0 2277.05n {vdd} 2357n {vdd} 2357.05n 0)
vd_thand0_1 d_thand0_1 0 pwl(0 0 49n 0 49.05n {vdd} 137n {vdd} 137.05n 0 185n 0 185.05n {vdd} 237n {vdd} 237.05n 0 361n 0 361.05n {vdd} 413n {vdd} 413.05n 0 457n 0 457.05n {vdd} 545n {vdd} 545.05n 0 677n 0 677.05n {vdd} 761n {vdd} 761.05n 0 805n 0 805.05n {vdd} 849n {vdd} 849.05n 0 937n 0 937.05n {vdd} 989n {vdd} 989.05n 0 993n 0 993.05n {vdd} 1077n {vdd} 1077.05n 0 1201n 0 1201.05n {vdd} 1249n {vdd} 1249.05n 0 1293n 0 1293.05n {vdd} 1341n {vdd} 1341.05n 0 1657n 0 1657.05n {vdd} 1737n {vdd} 1737.05n 0 1781n 0 1781.05n {vdd} 1821n {vdd} 1821.05n 0 1905n 0 1905.05n {vdd} 1945n {vdd} 1945.05n 0 2153n 0 2153.05n {vdd} 2233n {vdd} 2233.05n 0)
xthand0_1 a_thand0_1 b_thand0_1 c_thand0_1 d_thand0_1 z_thand0_1 vpwr vgnd thand0_1
cz_thand0_1 z_thand0_1 0 5f
ihold_thand0_1 0 xthand0_1.zb pwl(0 0 1.3n 0 1.35n -2e-6 40.95n -2e-6 41n 0 57.3n 0 57.35n 2e-6 96.95n 2e-6 97n 0 97.3n 0 97.35n 2e-6 136.95n 2e-6 137n 0 141.3n 0 141.35n -2e-6 180.95n -2e-6 181n 0 197.3n 0 197.35n 2e-6 236.95n 2e-6 237n 0 237.3n 0 237.35n 2e-6 276.95n 2e-6 277n 0 281.3n 0 281.35n -2e-6 320.95n -2e-6 321n 0 321.3n 0 321.35n -2e-6 360.95n -2e-6 361n 0 373.3n 0 373.35n 2e-6 412.95n 2e-6 413n 0 413.3n 0 413.35n 2e-6 452.95n 2e-6 453n 0 457.3n 0 457.35n -2e-6 496.95n -2e-6 497n 0 497.3n 0 497.35n -2e-6 536.95n -2e-6 537n 0 549.3n 0 549.35n 2e-6 588.95n 2e-6 589n 0 589.3n 0 589.35n 2e-6 628.95n 2e-6 629n 0 633.3n 0 633.35n -2e-6 672.95n -2e-6 673n 0 681.3n 0 681.35n 2e-6 720.95n 2e-6 721n 0 721.3n 0 721.35n 2e-6 760.95n 2e-6 761n 0 765.3n 0 765.35n -2e-6 804.95n -2e-6 805n 0 805.3n 0 805.35n -2e-6 844.95n -2e-6 845n 0 853.3n 0 853.35n 2e-6 892.95n 2e-6 893n 0 897.3n 0 897.35n -2e-6 936.95n -2e-6 937n 0 949.3n 0 949.35n 2e-6 988.95n 2e-6 989n 0 993.3n 0 993.35n -2e-6 1032.95n -2e-6 1033n 0 1033.3n 0 1033.35n -2e-6 1072.95n -2e-6 1073n 0 1077.3n 0 1077.35n 2e-6 1116.95n 2e-6 1117n 0 1117.3n 0 1117.35n 2e-6 1156.95n 2e-6 1157n 0 1161.3n 0 1161.35n -2e-6 1200.95n -2e-6 1201n 0 1201.3n 0 1201.35n -2e-6 1240.95n -2e-6 1241n 0 1249.3n 0 1249.35n 2e-6 1288.95n 2e-6 1289n 0 1293.3n 0 1293.35n -2e-6 1332.95n -2e-6 1333n 0 1345.3n 0 1345.35n 2e-6 1384.95n 2e-6 1385n 0 1389.3n 0 1389.35n -2e-6 1428.95n -2e-6 1429n 0 1429.3n 0 1429.35n -2e-6 1468.95n -2e-6 1469n 0 1477.3n 0 1477.35n 2e-6 1516.95n 2e-6 1517n 0 1521.3n 0 1521.35n -2e-6 1560.95n -2e-6 1561n 0 1573.3n 0 1573.35n 2e-6 1612.95n 2e-6 1613n 0 1617.3n 0 1617.35n -2e-6 1656.95n -2e-6 1657n 0 1657.3n 0 1657.35n -2e-6 1696.95n -2e-6 1697n 0 1697.3n 0 1697.35n -2e-6 1736.95n -2e-6 1737n 0 1741.3n 0 1741.35n -2e-6 1780.95n -2e-6 1781n 0 1781.3n 0 1781.35n -2e-6 1820.95n -2e-6 1821n 0 1821.3n 0 1821.35n -2e-6 1860.95n -2e-6 1861n 0 1865.3n 0 1865.35n -2e-6 1904.95n -2e-6 1905n 0 1905.3n 0 1905.35n -2e-6 1944.95n -2e-6 1945n 0 1945.3n 0 1945.35n -2e-6 1984.95n -2e-6 1985n 0 1989.3n 0 1989.35n -2e-6 2028.95n -2e-6 2029n 0 2029.3n 0 2029.35n -2e-6 2068.95n -2e-6 2069n 0 2069.3n 0 2069.35n -2e-6 2108.95n -2e-6 2109n 0 2113.3n 0 2113.35n -2e-6 2152.95n -2e-6 2153n 0 2153.3n 0 2153.35n -2e-6 2192.95n -2e-6 2193n 0 2193.3n 0 2193.35n -2e-6 2232.95n -2e-6 2233n 0 2237.3n 0 2237.35n -2e-6 2276.95n -2e-6 2277n 0 2277.3n 0 2277.35n -2e-6 2316.95n -2e-6 2317n 0 2317.3n 0 2317.35n -2e-6 2356.95n -2e-6 2357n 0)
*@ step th24comp_1 0 1n 41n A 1 1
*@ step th24comp_1 1 41n 81n B 1 1
*@ step th24comp_1 2 81n 85n C 1 0
*@ step th24comp_1 3 85n 89n D 1 0
*@ step th24comp_1 4 89n 93n A 0 0
*@ step th24comp_1 5 93n 133n B 0 1
*@ step th24comp_1 6 133n 173n C 0 1
*@ step th24comp_1 7 173n 177n D 0 0
*@ step th24comp_1 8 177n 217n B 1 1
*@ step th24comp_1 9 217n 257n A 1 1
*@ step th24comp_1 10 257n 261n D 1 0
*@ step th24comp_1 11 261n 265n C 1 0
*@ step th24comp_1 12 265n 269n B 0 0
*@ step th24comp_1 13 269n 309n A 0 1
*@ step th24comp_1 14 309n 349n D 0 1
*@ step th24comp_1 15 349n 353n C 0 0
*@ step th24comp_1 16 353n 393n C 1 1
*@ step th24comp_1 17 393n 397n A 1 0
*@ step th24comp_1 18 397n 401n D 1 0
*@ step th24comp_1 19 401n 405n B 1 0
*@ step th24comp_1 20 405n 409n C 0 0
*@ step th24comp_1 21 409n 413n A 0 0
*@ step th24comp_1 22 413n 453n D 0 1
*@ step th24comp_1 23 453n 457n B 0 0
*@ step th24comp_1 24 457n 497n D 1 1
*@ step th24comp_1 25 497n 501n B 1 0
*@ step th24comp_1 26 501n 505n C 1 0
*@ step th24comp_1 27 505n 509n A 1 0
*@ step th24comp_1 28 509n 513n D 0 0
*@ step th24comp_1 29 513n 517n B 0 0
*@ step th24comp_1 30 517n 557n C 0 1
*@ step th24comp_1 31 557n 561n A 0 0
*@ step th24comp_1 32 561n 601n B 1 1
*@ step th24comp_1 33 601n 605n C 1 0
*@ step th24comp_1 34 605n 609n D 1 0
*@ step th24comp_1 35 609n 613n C 0 0
*@ step th24comp_1 36 613n 653n B 0 1
*@ step th24comp_1 37 653n 657n D 0 0
*@ step th24comp_1 38 657n 697n C 1 1
*@ step th24comp_1 39 697n 737n D 1 1
*@ step th24comp_1 40 737n 741n B 1 0
*@ step th24comp_1 41 741n 745n D 0 0
*@ step th24comp_1 42 745n 785n B 0 1
*@ step th24comp_1 43 785n 789n C 0 0
*@ step th24comp_1 44 789n 829n A 1 1
*@ step th24comp_1 45 829n 833n D 1 0
*@ step th24comp_1 46 833n 837n C 1 0
*@ step th24comp_1 47 837n 841n C 0 0
*@ step th24comp_1 48 841n 881n A 0 1
*@ step th24comp_1 49 881n 885n D 0 0
*@ step th24comp_1 50 885n 925n D 1 1
*@ step th24comp_1 51 925n 965n C 1 1
*@ step th24comp_1 52 965n 969n A 1 0
*@ step th24comp_1 53 969n 973n D 0 0
*@ step th24comp_1 54 973n 1013n A 0 1
*@ step th24comp_1 55 1013n 1017n C 0 0
*@ step th24comp_1 56 1017n 1057n B 1 1
*@ step th24comp_1 57 1057n 1061n D 1 0
*@ step th24comp_1 58 1061n 1065n A 1 0
*@ step th24comp_1 59 1065n 1069n B 0 0
*@ step th24comp_1 60 1069n 1109n D 0 1
*@ step th24comp_1 61 1109n 1113n A 0 0
*@ step th24comp_1 62 1113n 1153n D 1 1
*@ step th24comp_1 63 1153n 1157n A 1 0
*@ step th24comp_1 64 1157n 1161n B 1 0
*@ step th24comp_1 65 1161n 1201n D 0 1
*@ step th24comp_1 66 1201n 1241n A 0 1
*@ step th24comp_1 67 1241n 1245n B 0 0
*@ step th24comp_1 68 1245n 1285n A 1 1
*@ step th24comp_1 69 1285n 1289n C 1 0
*@ step th24comp_1 70 1289n 1293n B 1 0
*@ step th24comp_1 71 1293n 1297n A 0 0
*@ step th24comp_1 72 1297n 1337n C 0 1
*@ step th24comp_1 73 1337n 1341n B 0 0
*@ step th24comp_1 74 1341n 1381n C 1 1
*@ step th24comp_1 75 1381n 1385n B 1 0
*@ step th24comp_1 76 1385n 1389n A 1 0
*@ step th24comp_1 77 1389n 1429n C 0 1
*@ step th24comp_1 78 1429n 1469n B 0 1
*@ step th24comp_1 79 1469n 1473n A 0 0
*@ step th24comp_1 80 1473n 1513n C 1 1
*@ step th24comp_1 81 1513n 1553n D 1 1
*@ step th24comp_1 82 1553n 1593n C 0 1
*@ step th24comp_1 83 1593n 1597n D 0 0
*@ step th24comp_1 84 1597n 1637n C 1 1
*@ step th24comp_1 85 1637n 1677n D 1 1
*@ step th24comp_1 86 1677n 1717n D 0 1
*@ step th24comp_1 87 1717n 1721n C 0 0
*@ step th24comp_1 88 1721n 1761n A 1 1
*@ step th24comp_1 89 1761n 1801n B 1 1
*@ step th24comp_1 90 1801n 1841n A 0 1
*@ step th24comp_1 91 1841n 1845n B 0 0
*@ step th24comp_1 92 1845n 1885n A 1 1
*@ step th24comp_1 93 1885n 1925n B 1 1
*@ step th24comp_1 94 1925n 1965n B 0 1
*@ step th24comp_1 95 1965n 1969n A 0 0
* th24comp_1
va_th24comp_1 a_th24comp_1 0 pwl(0 0 1n 0 1.05n {vdd} 89n {vdd} 89.05n 0 217n 0 217.05n {vdd} 269n {vdd} 269.05n 0 393n 0 393.05n {vdd} 409n {vdd} 409.05n 0 505n 0 505.05n {vdd} 557n {vdd} 557.05n 0 789n 0 789.05n {vdd} 841n {vdd} 841.05n 0 965n 0 965.05n {vdd} 973n {vdd} 973.05n 0 1061n 0 1061.05n {vdd} 1109n {vdd} 1109.05n 0 1153n 0 1153.05n {vdd} 1201n {vdd} 1201.05n 0 1245n 0 1245.05n {vdd} 1293n {vdd} 1293.05n 0 1385n 0 1385.05n {vdd} 1469n {vdd} 1469.05n 0 1721n 0 1721.05n {vdd} 1801n {vdd} 1801.05n 0 1845n 0 1845.05n {vdd} 1965n {vdd} 1965.05n 0)
vb_th24comp_1 b_th24comp_1 0 pwl(0 0 41n 0 41.05n {vdd} 93n {vdd} 93.05n 0 177n 0 177.05n {vdd} 265n {vdd} 265.05n 0 401n 0 401.05n {vdd} 453n {vdd} 453.05n 0 497n 0 497.05n {vdd} 513n {vdd} 513.05n 0 561n 0 561.05n {vdd} 613n {vdd} 613.05n 0 737n 0 737.05n {vdd} 745n {vdd} 745.05n 0 1017n 0 1017.05n {vdd} 1065n {vdd} 1065.05n 0 1157n 0 1157.05n {vdd} 1241n {vdd} 1241.05n 0 1289n 0 1289.05n {vdd} 1337n {vdd} 1337.05n 0 1381n 0 1381.05n {vdd} 1429n {vdd} 1429.05n 0 1761n 0 1761.05n {vdd} 1841n {vdd} 1841.05n 0 1885n 0 1885.05n {vdd} 1925n {vdd} 1925.05n 0)
vc_th24comp_1 c_th24comp_1 0 pwl(0 0 81n 0 81.05n {vdd} 133n {vdd} 133.05n 0 261n 0 261.05n {vdd} 349n {vdd} 349.05n 0 353n 0 353.05n {vdd} 405n {vdd} 405.05n 0 501n 0 501.05n {vdd} 517n {vdd} 517.05n 0 601n 0 601.05n {vdd} 609n {vdd} 609.05n 0 657n 0 657.05n {vdd} 785n {vdd} 785.05n 0 833n 0 833.05n {vdd} 837n {vdd} 837.05n 0 925n 0 925.05n {vdd} 1013n {vdd} 1013.05n 0 1285n 0 1285.05n {vdd} 1297n {vdd} 1297.05n 0 1341n 0 1341.05n {vdd} 1389n {vdd} 1389.05n 0 1473n 0 1473.05n {vdd} 1553n {vdd} 1553.05n 0 1597n 0 1597.05n {vdd} 1717n {vdd} 1717.05n 0)
vd_th24comp_1 d_th24comp_1 0 pwl(0 0 85n 0 85.05n {vdd} 173n {vdd} 173.05n 0 257n 0 257.05n {vdd} 309n {vdd} 309.05n 0 397n 0 397.05n {vdd} 413n {vdd} 413.05n 0 457n 0 457.05n {vdd} 509n {vdd} 509.05n 0 605n 0 605.05n {vdd} 653n {vdd} 653.05n 0 697n 0 697.05n {vdd} 741n {vdd} 741.05n 0 829n 0 829.05n {vdd} 881n {vdd} 881.05n 0 885n 0 885.05n {vdd} 969n {vdd} 969.05n 0 1057n 0 1057.05n {vdd} 1069n {vdd} 1069.05n 0 1113n 0 1113.05n {vdd} 1161n {vdd} 1161.05n 0 1513n 0 1513.05n {vdd} 1593n {vdd} 1593.05n 0 1637n 0 1637.05n {vdd} 1677n {vdd} 1677.05n 0)
xth24comp_1 a_th24comp_1 b_th24comp_1 c_th24comp_1 d_th24comp_1 z_th24comp_1 vpwr vgnd th24comp_1
cz_th24comp_1 z_th24comp_1 0 5f
ihold_th24comp_1 0 xth24comp_1.zb pwl(0 0 1.3n 0 1.35n -2e-6 40.95n -2e-6 41n 0 41.3n 0 41.35n -2e-6 80.95n -2e-6 81n 0 93.3n 0 93.35n 2e-6 132.95n 2e-6 133n 0 133.3n 0 133.35n 2e-6 172.95n 2e-6 173n 0 177.3n 0 177.35n -2e-6 216.95n -2e-6 217n 0 217.3n 0 217.35n -2e-6 256.95n -2e-6 257n 0 269.3n 0 269.35n 2e-6 308.95n 2e-6 309n 0 309.3n 0 309.35n 2e-6 348.95n 2e-6 349n 0 353.3n 0 353.35n -2e-6 392.95n -2e-6 393n 0 413.3n 0 413.35n 2e-6 452.95n 2e-6 453n 0 457.3n 0 457.35n -2e-6 496.95n -2e-6 497n 0 517.3n 0 517.35n 2e-6 556.95n 2e-6 557n 0 561.3n 0 561.35n -2e-6 600.95n -2e-6 601n 0 613.3n 0 613.35n 2e-6 652.95n 2e-6 653n 0 657.3n 0 657.35n -2e-6 696.95n -2e-6 697n 0 697.3n 0 697.35n -2e-6 736.95n -2e-6 737n 0 745.3n 0 745.35n 2e-6 784.95n 2e-6 785n 0 789.3n 0 789.35n -2e-6 828.95n -2e-6 829n 0 841.3n 0 841.35n 2e-6 880.95n 2e-6 881n 0 885.3n 0 885.35n -2e-6 924.95n -2e-6 925n 0 925.3n 0 925.35n -2e-6 964.95n -2e-6 965n 0 973.3n 0 973.35n 2e-6 1012.95n 2e-6 1013n 0 1017.3n 0 1017.35n -2e-6 1056.95n -2e-6 1057n 0 1069.3n 0 1069.35n 2e-6 1108.95n 2e-6 1109n 0 1113.3n 0 1113.35n -2e-6 1152.95n -2e-6 1153n 0 1161.3n 0 1161.35n 2e-6 1200.95n 2e-6 1201n 0 1201.3n 0 1201.35n 2e-6 1240.95n 2e-6 1241n 0 1245.3n 0 1245.35n -2e-6 1284.95n -2e-6 1285n 0 1297.3n 0 1297.35n 2e-6 1336.95n 2e-6 1337n 0 1341.3n 0 1341.35n -2e-6 1380.95n -2e-6 1381n 0 1389.3n 0 1389.35n 2e-6 1428.95n 2e-6 1429n 0 1429.3n 0 1429.35n 2e-6 1468.95n 2e-6 1469n 0 1473.3n 0 1473.35n -2e-6 1512.95n -2e-6 1513n 0 1513.3n 0 1513.35n -2e-6 1552.95n -2e-6 1553n 0 1553.3n 0 1553.35n -2e-6 1592.95n -2e-6 1593n 0 1597.3n 0 1597.35n -2e-6 1636.95n -2e-6 1637n 0 1637.3n 0 1637.35n -2e-6 1676.95n -2e-6 1677n 0 1677.3n 0 1677.35n -2e-6 1716.95n -2e-6 1717n 0 1721.3n 0 1721.35n -2e-6 1760.95n -2e-6 1761n 0 1761.3n 0 1761.35n -2e-6 1800.95n -2e-6 1801n 0 1801.3n 0 1801.35n -2e-6 1840.95n -2e-6 1841n 0 1845.3n 0 1845.35n -2e-6 1884.95n -2e-6 1885n 0 1885.3n 0 1885.35n -2e-6 1924.95n -2e-6 1925n 0 1925.3n 0 1925.35n -2e-6 1964.95n -2e-6 1965n 0)
.tran 0.2n 2406n
.control
set wr_singlescale
set wr_vecnames
run
wrdata wavefront.data v(z_th22_1) v(z_th23_1) v(z_th34w2_1) v(z_thand0_1) v(z_th24comp_1)
.endc
.end
