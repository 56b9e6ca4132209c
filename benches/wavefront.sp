* wavefront bench: th22_1, th23_1, th34w2_1, thand0_1, th24comp_1 through DATA and NULL wavefronts
* written by benches/wavefront.tcl from the gate table; do not edit
* hold steps of 14 ns: three times the longest flip time of Zb, 4.433 ns in th34w2_1
*@ hold 14
*@ switch 4.0
vpwr vpwr 0 {vdd}
vgnd vgnd 0 0
*@ step th22_1 0 1n 15n A 1 1
*@ step th22_1 1 15n 19n B 1 0
*@ step th22_1 2 19n 33n A 0 1
*@ step th22_1 3 33n 37n B 0 0
*@ step th22_1 4 37n 51n B 1 1
*@ step th22_1 5 51n 55n A 1 0
*@ step th22_1 6 55n 69n B 0 1
*@ step th22_1 7 69n 73n A 0 0
*@ step th22_1 8 73n 87n B 1 1
*@ step th22_1 9 87n 91n B 0 0
*@ step th22_1 10 91n 105n A 1 1
*@ step th22_1 11 105n 109n A 0 0
* th22_1
va_th22_1 a_th22_1 0 pwl(0 0 1n 0 1.05n {vdd} 19n {vdd} 19.05n 0 51n 0 51.05n {vdd} 69n {vdd} 69.05n 0 91n 0 91.05n {vdd} 105n {vdd} 105.05n 0)
vb_th22_1 b_th22_1 0 pwl(0 0 15n 0 15.05n {vdd} 33n {vdd} 33.05n 0 37n 0 37.05n {vdd} 55n {vdd} 55.05n 0 73n 0 73.05n {vdd} 87n {vdd} 87.05n 0)
xth22_1 a_th22_1 b_th22_1 z_th22_1 vpwr vgnd th22_1
cz_th22_1 z_th22_1 0 5f
ihold_th22_1 0 xth22_1.zb pwl(0 0 1.3n 0 1.35n -2e-6 14.95n -2e-6 15n 0 19.3n 0 19.35n 2e-6 32.95n 2e-6 33n 0 37.3n 0 37.35n -2e-6 50.95n -2e-6 51n 0 55.3n 0 55.35n 2e-6 68.95n 2e-6 69n 0 73.3n 0 73.35n -2e-6 86.95n -2e-6 87n 0 91.3n 0 91.35n -2e-6 104.95n -2e-6 105n 0)
*@ step th23_1 0 1n 15n A 1 1
*@ step th23_1 1 15n 19n B 1 0
*@ step th23_1 2 19n 23n C 1 0
*@ step th23_1 3 23n 27n A 0 0
*@ step th23_1 4 27n 41n B 0 1
*@ step th23_1 5 41n 45n C 0 0
*@ step th23_1 6 45n 59n B 1 1
*@ step th23_1 7 59n 63n C 1 0
*@ step th23_1 8 63n 67n A 1 0
*@ step th23_1 9 67n 71n B 0 0
*@ step th23_1 10 71n 85n C 0 1
*@ step th23_1 11 85n 89n A 0 0
*@ step th23_1 12 89n 103n C 1 1
*@ step th23_1 13 103n 107n A 1 0
*@ step th23_1 14 107n 111n B 1 0
*@ step th23_1 15 111n 115n C 0 0
*@ step th23_1 16 115n 129n A 0 1
*@ step th23_1 17 129n 133n B 0 0
*@ step th23_1 18 133n 147n C 1 1
*@ step th23_1 19 147n 151n B 1 0
*@ step th23_1 20 151n 165n C 0 1
*@ step th23_1 21 165n 169n B 0 0
*@ step th23_1 22 169n 183n A 1 1
*@ step th23_1 23 183n 187n C 1 0
*@ step th23_1 24 187n 201n A 0 1
*@ step th23_1 25 201n 205n C 0 0
*@ step th23_1 26 205n 219n B 1 1
*@ step th23_1 27 219n 223n A 1 0
*@ step th23_1 28 223n 237n B 0 1
*@ step th23_1 29 237n 241n A 0 0
*@ step th23_1 30 241n 255n C 1 1
*@ step th23_1 31 255n 259n C 0 0
*@ step th23_1 32 259n 273n B 1 1
*@ step th23_1 33 273n 277n B 0 0
*@ step th23_1 34 277n 291n A 1 1
*@ step th23_1 35 291n 295n A 0 0
* th23_1
va_th23_1 a_th23_1 0 pwl(0 0 1n 0 1.05n {vdd} 23n {vdd} 23.05n 0 63n 0 63.05n {vdd} 85n {vdd} 85.05n 0 103n 0 103.05n {vdd} 115n {vdd} 115.05n 0 169n 0 169.05n {vdd} 187n {vdd} 187.05n 0 219n 0 219.05n {vdd} 237n {vdd} 237.05n 0 277n 0 277.05n {vdd} 291n {vdd} 291.05n 0)
vb_th23_1 b_th23_1 0 pwl(0 0 15n 0 15.05n {vdd} 27n {vdd} 27.05n 0 45n 0 45.05n {vdd} 67n {vdd} 67.05n 0 107n 0 107.05n {vdd} 129n {vdd} 129.05n 0 147n 0 147.05n {vdd} 165n {vdd} 165.05n 0 205n 0 205.05n {vdd} 223n {vdd} 223.05n 0 259n 0 259.05n {vdd} 273n {vdd} 273.05n 0)
vc_th23_1 c_th23_1 0 pwl(0 0 19n 0 19.05n {vdd} 41n {vdd} 41.05n 0 59n 0 59.05n {vdd} 71n {vdd} 71.05n 0 89n 0 89.05n {vdd} 111n {vdd} 111.05n 0 133n 0 133.05n {vdd} 151n {vdd} 151.05n 0 183n 0 183.05n {vdd} 201n {vdd} 201.05n 0 241n 0 241.05n {vdd} 255n {vdd} 255.05n 0)
xth23_1 a_th23_1 b_th23_1 c_th23_1 z_th23_1 vpwr vgnd th23_1
cz_th23_1 z_th23_1 0 5f
ihold_th23_1 0 xth23_1.zb pwl(0 0 1.3n 0 1.35n -2e-6 14.95n -2e-6 15n 0 27.3n 0 27.35n 2e-6 40.95n 2e-6 41n 0 45.3n 0 45.35n -2e-6 58.95n -2e-6 59n 0 71.3n 0 71.35n 2e-6 84.95n 2e-6 85n 0 89.3n 0 89.35n -2e-6 102.95n -2e-6 103n 0 115.3n 0 115.35n 2e-6 128.95n 2e-6 129n 0 133.3n 0 133.35n -2e-6 146.95n -2e-6 147n 0 151.3n 0 151.35n 2e-6 164.95n 2e-6 165n 0 169.3n 0 169.35n -2e-6 182.95n -2e-6 183n 0 187.3n 0 187.35n 2e-6 200.95n 2e-6 201n 0 205.3n 0 205.35n -2e-6 218.95n -2e-6 219n 0 223.3n 0 223.35n 2e-6 236.95n 2e-6 237n 0 241.3n 0 241.35n -2e-6 254.95n -2e-6 255n 0 259.3n 0 259.35n -2e-6 272.95n -2e-6 273n 0 277.3n 0 277.35n -2e-6 290.95n -2e-6 291n 0)
*@ step th34w2_1 0 1n 15n A 1 1
*@ step th34w2_1 1 15n 19n B 1 0
*@ step th34w2_1 2 19n 23n C 1 0
*@ step th34w2_1 3 23n 27n D 1 0
*@ step th34w2_1 4 27n 31n A 0 0
*@ step th34w2_1 5 31n 45n B 0 1
*@ step th34w2_1 6 45n 59n C 0 1
*@ step th34w2_1 7 59n 63n D 0 0
*@ step th34w2_1 8 63n 77n B 1 1
*@ step th34w2_1 9 77n 81n A 1 0
*@ step th34w2_1 10 81n 85n D 1 0
*@ step th34w2_1 11 85n 89n C 1 0
*@ step th34w2_1 12 89n 93n B 0 0
*@ step th34w2_1 13 93n 107n A 0 1
*@ step th34w2_1 14 107n 121n D 0 1
*@ step th34w2_1 15 121n 125n C 0 0
*@ step th34w2_1 16 125n 139n C 1 1
*@ step th34w2_1 17 139n 143n A 1 0
*@ step th34w2_1 18 143n 147n D 1 0
*@ step th34w2_1 19 147n 151n B 1 0
*@ step th34w2_1 20 151n 155n C 0 0
*@ step th34w2_1 21 155n 169n A 0 1
*@ step th34w2_1 22 169n 183n D 0 1
*@ step th34w2_1 23 183n 187n B 0 0
*@ step th34w2_1 24 187n 201n D 1 1
*@ step th34w2_1 25 201n 215n B 1 1
*@ step th34w2_1 26 215n 219n C 1 0
*@ step th34w2_1 27 219n 223n A 1 0
*@ step th34w2_1 28 223n 227n D 0 0
*@ step th34w2_1 29 227n 231n B 0 0
*@ step th34w2_1 30 231n 245n C 0 1
*@ step th34w2_1 31 245n 249n A 0 0
*@ step th34w2_1 32 249n 263n B 1 1
*@ step th34w2_1 33 263n 277n C 1 1
*@ step th34w2_1 34 277n 281n D 1 0
*@ step th34w2_1 35 281n 295n C 0 1
*@ step th34w2_1 36 295n 309n B 0 1
*@ step th34w2_1 37 309n 313n D 0 0
*@ step th34w2_1 38 313n 327n C 1 1
*@ step th34w2_1 39 327n 341n D 1 1
*@ step th34w2_1 40 341n 345n B 1 0
*@ step th34w2_1 41 345n 359n D 0 1
*@ step th34w2_1 42 359n 373n B 0 1
*@ step th34w2_1 43 373n 377n C 0 0
*@ step th34w2_1 44 377n 391n A 1 1
*@ step th34w2_1 45 391n 395n D 1 0
*@ step th34w2_1 46 395n 399n C 1 0
*@ step th34w2_1 47 399n 403n C 0 0
*@ step th34w2_1 48 403n 417n A 0 1
*@ step th34w2_1 49 417n 421n D 0 0
*@ step th34w2_1 50 421n 435n D 1 1
*@ step th34w2_1 51 435n 449n C 1 1
*@ step th34w2_1 52 449n 453n A 1 0
*@ step th34w2_1 53 453n 457n D 0 0
*@ step th34w2_1 54 457n 471n A 0 1
*@ step th34w2_1 55 471n 475n C 0 0
*@ step th34w2_1 56 475n 489n B 1 1
*@ step th34w2_1 57 489n 503n D 1 1
*@ step th34w2_1 58 503n 507n A 1 0
*@ step th34w2_1 59 507n 511n B 0 0
*@ step th34w2_1 60 511n 525n D 0 1
*@ step th34w2_1 61 525n 529n A 0 0
*@ step th34w2_1 62 529n 543n D 1 1
*@ step th34w2_1 63 543n 547n A 1 0
*@ step th34w2_1 64 547n 551n B 1 0
*@ step th34w2_1 65 551n 555n D 0 0
*@ step th34w2_1 66 555n 569n A 0 1
*@ step th34w2_1 67 569n 573n B 0 0
*@ step th34w2_1 68 573n 587n A 1 1
*@ step th34w2_1 69 587n 591n C 1 0
*@ step th34w2_1 70 591n 595n B 1 0
*@ step th34w2_1 71 595n 609n A 0 1
*@ step th34w2_1 72 609n 623n C 0 1
*@ step th34w2_1 73 623n 627n B 0 0
*@ step th34w2_1 74 627n 641n C 1 1
*@ step th34w2_1 75 641n 655n B 1 1
*@ step th34w2_1 76 655n 659n A 1 0
*@ step th34w2_1 77 659n 663n C 0 0
*@ step th34w2_1 78 663n 677n B 0 1
*@ step th34w2_1 79 677n 681n A 0 0
*@ step th34w2_1 80 681n 695n C 1 1
*@ step th34w2_1 81 695n 709n D 1 1
*@ step th34w2_1 82 709n 723n C 0 1
*@ step th34w2_1 83 723n 727n D 0 0
*@ step th34w2_1 84 727n 741n C 1 1
*@ step th34w2_1 85 741n 755n D 1 1
*@ step th34w2_1 86 755n 769n D 0 1
*@ step th34w2_1 87 769n 773n C 0 0
*@ step th34w2_1 88 773n 787n B 1 1
*@ step th34w2_1 89 787n 801n D 1 1
*@ step th34w2_1 90 801n 815n D 0 1
*@ step th34w2_1 91 815n 819n B 0 0
*@ step th34w2_1 92 819n 833n B 1 1
*@ step th34w2_1 93 833n 847n D 1 1
*@ step th34w2_1 94 847n 861n B 0 1
*@ step th34w2_1 95 861n 865n D 0 0
*@ step th34w2_1 96 865n 879n B 1 1
*@ step th34w2_1 97 879n 893n C 1 1
*@ step th34w2_1 98 893n 907n B 0 1
*@ step th34w2_1 99 907n 911n C 0 0
*@ step th34w2_1 100 911n 925n B 1 1
*@ step th34w2_1 101 925n 939n C 1 1
*@ step th34w2_1 102 939n 953n C 0 1
*@ step th34w2_1 103 953n 957n B 0 0
*@ step th34w2_1 104 957n 971n A 1 1
*@ step th34w2_1 105 971n 975n A 0 0
* th34w2_1
va_th34w2_1 a_th34w2_1 0 pwl(0 0 1n 0 1.05n {vdd} 27n {vdd} 27.05n 0 77n 0 77.05n {vdd} 93n {vdd} 93.05n 0 139n 0 139.05n {vdd} 155n {vdd} 155.05n 0 219n 0 219.05n {vdd} 245n {vdd} 245.05n 0 377n 0 377.05n {vdd} 403n {vdd} 403.05n 0 449n 0 449.05n {vdd} 457n {vdd} 457.05n 0 503n 0 503.05n {vdd} 525n {vdd} 525.05n 0 543n 0 543.05n {vdd} 555n {vdd} 555.05n 0 573n 0 573.05n {vdd} 595n {vdd} 595.05n 0 655n 0 655.05n {vdd} 677n {vdd} 677.05n 0 957n 0 957.05n {vdd} 971n {vdd} 971.05n 0)
vb_th34w2_1 b_th34w2_1 0 pwl(0 0 15n 0 15.05n {vdd} 31n {vdd} 31.05n 0 63n 0 63.05n {vdd} 89n {vdd} 89.05n 0 147n 0 147.05n {vdd} 183n {vdd} 183.05n 0 201n 0 201.05n {vdd} 227n {vdd} 227.05n 0 249n 0 249.05n {vdd} 295n {vdd} 295.05n 0 341n 0 341.05n {vdd} 359n {vdd} 359.05n 0 475n 0 475.05n {vdd} 507n {vdd} 507.05n 0 547n 0 547.05n {vdd} 569n {vdd} 569.05n 0 591n 0 591.05n {vdd} 623n {vdd} 623.05n 0 641n 0 641.05n {vdd} 663n {vdd} 663.05n 0 773n 0 773.05n {vdd} 815n {vdd} 815.05n 0 819n 0 819.05n {vdd} 847n {vdd} 847.05n 0 865n 0 865.05n {vdd} 893n {vdd} 893.05n 0 911n 0 911.05n {vdd} 953n {vdd} 953.05n 0)
vc_th34w2_1 c_th34w2_1 0 pwl(0 0 19n 0 19.05n {vdd} 45n {vdd} 45.05n 0 85n 0 85.05n {vdd} 121n {vdd} 121.05n 0 125n 0 125.05n {vdd} 151n {vdd} 151.05n 0 215n 0 215.05n {vdd} 231n {vdd} 231.05n 0 263n 0 263.05n {vdd} 281n {vdd} 281.05n 0 313n 0 313.05n {vdd} 373n {vdd} 373.05n 0 395n 0 395.05n {vdd} 399n {vdd} 399.05n 0 435n 0 435.05n {vdd} 471n {vdd} 471.05n 0 587n 0 587.05n {vdd} 609n {vdd} 609.05n 0 627n 0 627.05n {vdd} 659n {vdd} 659.05n 0 681n 0 681.05n {vdd} 709n {vdd} 709.05n 0 727n 0 727.05n {vdd} 769n {vdd} 769.05n 0 879n 0 879.05n {vdd} 907n {vdd} 907.05n 0 925n 0 925.05n {vdd} 939n {vdd} 939.05n 0)
vd_th34w2_1 d_th34w2_1 0 pwl(0 0 23n 0 23.05n {vdd} 59n {vdd} 59.05n 0 81n 0 81.05n {vdd} 107n {vdd} 107.05n 0 143n 0 143.05n {vdd} 169n {vdd} 169.05n 0 187n 0 187.05n {vdd} 223n {vdd} 223.05n 0 277n 0 277.05n {vdd} 309n {vdd} 309.05n 0 327n 0 327.05n {vdd} 345n {vdd} 345.05n 0 391n 0 391.05n {vdd} 417n {vdd} 417.05n 0 421n 0 421.05n {vdd} 453n {vdd} 453.05n 0 489n 0 489.05n {vdd} 511n {vdd} 511.05n 0 529n 0 529.05n {vdd} 551n {vdd} 551.05n 0 695n 0 695.05n {vdd} 723n {vdd} 723.05n 0 741n 0 741.05n {vdd} 755n {vdd} 755.05n 0 787n 0 787.05n {vdd} 801n {vdd} 801.05n 0 833n 0 833.05n {vdd} 861n {vdd} 861.05n 0)
xth34w2_1 a_th34w2_1 b_th34w2_1 c_th34w2_1 d_th34w2_1 z_th34w2_1 vpwr vgnd th34w2_1
cz_th34w2_1 z_th34w2_1 0 5f
ihold_th34w2_1 0 xth34w2_1.zb pwl(0 0 1.3n 0 1.35n -2e-6 14.95n -2e-6 15n 0 31.3n 0 31.35n 2e-6 44.95n 2e-6 45n 0 45.3n 0 45.35n 2e-6 58.95n 2e-6 59n 0 63.3n 0 63.35n -2e-6 76.95n -2e-6 77n 0 93.3n 0 93.35n 2e-6 106.95n 2e-6 107n 0 107.3n 0 107.35n 2e-6 120.95n 2e-6 121n 0 125.3n 0 125.35n -2e-6 138.95n -2e-6 139n 0 155.3n 0 155.35n 2e-6 168.95n 2e-6 169n 0 169.3n 0 169.35n 2e-6 182.95n 2e-6 183n 0 187.3n 0 187.35n -2e-6 200.95n -2e-6 201n 0 201.3n 0 201.35n -2e-6 214.95n -2e-6 215n 0 231.3n 0 231.35n 2e-6 244.95n 2e-6 245n 0 249.3n 0 249.35n -2e-6 262.95n -2e-6 263n 0 263.3n 0 263.35n -2e-6 276.95n -2e-6 277n 0 281.3n 0 281.35n 2e-6 294.95n 2e-6 295n 0 295.3n 0 295.35n 2e-6 308.95n 2e-6 309n 0 313.3n 0 313.35n -2e-6 326.95n -2e-6 327n 0 327.3n 0 327.35n -2e-6 340.95n -2e-6 341n 0 345.3n 0 345.35n 2e-6 358.95n 2e-6 359n 0 359.3n 0 359.35n 2e-6 372.95n 2e-6 373n 0 377.3n 0 377.35n -2e-6 390.95n -2e-6 391n 0 403.3n 0 403.35n 2e-6 416.95n 2e-6 417n 0 421.3n 0 421.35n -2e-6 434.95n -2e-6 435n 0 435.3n 0 435.35n -2e-6 448.95n -2e-6 449n 0 457.3n 0 457.35n 2e-6 470.95n 2e-6 471n 0 475.3n 0 475.35n -2e-6 488.95n -2e-6 489n 0 489.3n 0 489.35n -2e-6 502.95n -2e-6 503n 0 511.3n 0 511.35n 2e-6 524.95n 2e-6 525n 0 529.3n 0 529.35n -2e-6 542.95n -2e-6 543n 0 555.3n 0 555.35n 2e-6 568.95n 2e-6 569n 0 573.3n 0 573.35n -2e-6 586.95n -2e-6 587n 0 595.3n 0 595.35n 2e-6 608.95n 2e-6 609n 0 609.3n 0 609.35n 2e-6 622.95n 2e-6 623n 0 627.3n 0 627.35n -2e-6 640.95n -2e-6 641n 0 641.3n 0 641.35n -2e-6 654.95n -2e-6 655n 0 663.3n 0 663.35n 2e-6 676.95n 2e-6 677n 0 681.3n 0 681.35n -2e-6 694.95n -2e-6 695n 0 695.3n 0 695.35n -2e-6 708.95n -2e-6 709n 0 709.3n 0 709.35n -2e-6 722.95n -2e-6 723n 0 727.3n 0 727.35n -2e-6 740.95n -2e-6 741n 0 741.3n 0 741.35n -2e-6 754.95n -2e-6 755n 0 755.3n 0 755.35n -2e-6 768.95n -2e-6 769n 0 773.3n 0 773.35n -2e-6 786.95n -2e-6 787n 0 787.3n 0 787.35n -2e-6 800.95n -2e-6 801n 0 801.3n 0 801.35n -2e-6 814.95n -2e-6 815n 0 819.3n 0 819.35n -2e-6 832.95n -2e-6 833n 0 833.3n 0 833.35n -2e-6 846.95n -2e-6 847n 0 847.3n 0 847.35n -2e-6 860.95n -2e-6 861n 0 865.3n 0 865.35n -2e-6 878.95n -2e-6 879n 0 879.3n 0 879.35n -2e-6 892.95n -2e-6 893n 0 893.3n 0 893.35n -2e-6 906.95n -2e-6 907n 0 911.3n 0 911.35n -2e-6 924.95n -2e-6 925n 0 925.3n 0 925.35n -2e-6 938.95n -2e-6 939n 0 939.3n 0 939.35n -2e-6 952.95n -2e-6 953n 0 957.3n 0 957.35n -2e-6 970.95n -2e-6 971n 0)
*@ step thand0_1 0 1n 15n A 1 1
*@ step thand0_1 1 15n 19n B 1 0
*@ step thand0_1 2 19n 23n C 1 0
*@ step thand0_1 3 23n 27n D 1 0
*@ step thand0_1 4 27n 31n A 0 0
*@ step thand0_1 5 31n 45n B 0 1
*@ step thand0_1 6 45n 59n C 0 1
*@ step thand0_1 7 59n 63n D 0 0
*@ step thand0_1 8 63n 77n B 1 1
*@ step thand0_1 9 77n 81n A 1 0
*@ step thand0_1 10 81n 85n D 1 0
*@ step thand0_1 11 85n 89n C 1 0
*@ step thand0_1 12 89n 93n B 0 0
*@ step thand0_1 13 93n 107n A 0 1
*@ step thand0_1 14 107n 121n D 0 1
*@ step thand0_1 15 121n 125n C 0 0
*@ step thand0_1 16 125n 139n C 1 1
*@ step thand0_1 17 139n 153n A 1 1
*@ step thand0_1 18 153n 157n D 1 0
*@ step thand0_1 19 157n 161n B 1 0
*@ step thand0_1 20 161n 165n C 0 0
*@ step thand0_1 21 165n 179n A 0 1
*@ step thand0_1 22 179n 193n D 0 1
*@ step thand0_1 23 193n 197n B 0 0
*@ step thand0_1 24 197n 211n D 1 1
*@ step thand0_1 25 211n 225n B 1 1
*@ step thand0_1 26 225n 229n C 1 0
*@ step thand0_1 27 229n 233n A 1 0
*@ step thand0_1 28 233n 237n D 0 0
*@ step thand0_1 29 237n 251n B 0 1
*@ step thand0_1 30 251n 265n C 0 1
*@ step thand0_1 31 265n 269n A 0 0
*@ step thand0_1 32 269n 283n B 1 1
*@ step thand0_1 33 283n 287n C 1 0
*@ step thand0_1 34 287n 291n D 1 0
*@ step thand0_1 35 291n 305n C 0 1
*@ step thand0_1 36 305n 319n B 0 1
*@ step thand0_1 37 319n 323n D 0 0
*@ step thand0_1 38 323n 337n C 1 1
*@ step thand0_1 39 337n 351n D 1 1
*@ step thand0_1 40 351n 355n B 1 0
*@ step thand0_1 41 355n 359n D 0 0
*@ step thand0_1 42 359n 373n B 0 1
*@ step thand0_1 43 373n 377n C 0 0
*@ step thand0_1 44 377n 391n A 1 1
*@ step thand0_1 45 391n 395n D 1 0
*@ step thand0_1 46 395n 399n C 1 0
*@ step thand0_1 47 399n 403n C 0 0
*@ step thand0_1 48 403n 417n A 0 1
*@ step thand0_1 49 417n 421n D 0 0
*@ step thand0_1 50 421n 435n D 1 1
*@ step thand0_1 51 435n 449n C 1 1
*@ step thand0_1 52 449n 453n A 1 0
*@ step thand0_1 53 453n 467n D 0 1
*@ step thand0_1 54 467n 481n A 0 1
*@ step thand0_1 55 481n 485n C 0 0
*@ step thand0_1 56 485n 499n B 1 1
*@ step thand0_1 57 499n 513n D 1 1
*@ step thand0_1 58 513n 517n A 1 0
*@ step thand0_1 59 517n 521n B 0 0
*@ step thand0_1 60 521n 535n D 0 1
*@ step thand0_1 61 535n 539n A 0 0
*@ step thand0_1 62 539n 553n D 1 1
*@ step thand0_1 63 553n 557n A 1 0
*@ step thand0_1 64 557n 561n B 1 0
*@ step thand0_1 65 561n 565n D 0 0
*@ step thand0_1 66 565n 579n A 0 1
*@ step thand0_1 67 579n 583n B 0 0
*@ step thand0_1 68 583n 597n A 1 1
*@ step thand0_1 69 597n 611n C 1 1
*@ step thand0_1 70 611n 615n B 1 0
*@ step thand0_1 71 615n 619n A 0 0
*@ step thand0_1 72 619n 633n C 0 1
*@ step thand0_1 73 633n 637n B 0 0
*@ step thand0_1 74 637n 651n C 1 1
*@ step thand0_1 75 651n 655n B 1 0
*@ step thand0_1 76 655n 659n A 1 0
*@ step thand0_1 77 659n 663n C 0 0
*@ step thand0_1 78 663n 677n B 0 1
*@ step thand0_1 79 677n 681n A 0 0
*@ step thand0_1 80 681n 695n C 1 1
*@ step thand0_1 81 695n 709n D 1 1
*@ step thand0_1 82 709n 723n C 0 1
*@ step thand0_1 83 723n 727n D 0 0
*@ step thand0_1 84 727n 741n C 1 1
*@ step thand0_1 85 741n 755n D 1 1
*@ step thand0_1 86 755n 769n D 0 1
*@ step thand0_1 87 769n 773n C 0 0
*@ step thand0_1 88 773n 787n B 1 1
*@ step thand0_1 89 787n 801n D 1 1
*@ step thand0_1 90 801n 815n D 0 1
*@ step thand0_1 91 815n 819n B 0 0
*@ step thand0_1 92 819n 833n A 1 1
*@ step thand0_1 93 833n 847n C 1 1
*@ step thand0_1 94 847n 861n C 0 1
*@ step thand0_1 95 861n 865n A 0 0
*@ step thand0_1 96 865n 879n B 1 1
*@ step thand0_1 97 879n 893n D 1 1
*@ step thand0_1 98 893n 907n B 0 1
*@ step thand0_1 99 907n 911n D 0 0
*@ step thand0_1 100 911n 925n A 1 1
*@ step thand0_1 101 925n 939n C 1 1
*@ step thand0_1 102 939n 953n A 0 1
*@ step thand0_1 103 953n 957n C 0 0
* thand0_1
va_thand0_1 a_thand0_1 0 pwl(0 0 1n 0 1.05n {vdd} 27n {vdd} 27.05n 0 77n 0 77.05n {vdd} 93n {vdd} 93.05n 0 139n 0 139.05n {vdd} 165n {vdd} 165.05n 0 229n 0 229.05n {vdd} 265n {vdd} 265.05n 0 377n 0 377.05n {vdd} 403n {vdd} 403.05n 0 449n 0 449.05n {vdd} 467n {vdd} 467.05n 0 513n 0 513.05n {vdd} 535n {vdd} 535.05n 0 553n 0 553.05n {vdd} 565n {vdd} 565.05n 0 583n 0 583.05n {vdd} 615n {vdd} 615.05n 0 655n 0 655.05n {vdd} 677n {vdd} 677.05n 0 819n 0 819.05n {vdd} 861n {vdd} 861.05n 0 911n 0 911.05n {vdd} 939n {vdd} 939.05n 0)
vb_thand0_1 b_thand0_1 0 pwl(0 0 15n 0 15.05n {vdd} 31n {vdd} 31.05n 0 63n 0 63.05n {vdd} 89n {vdd} 89.05n 0 157n 0 157.05n {vdd} 193n {vdd} 193.05n 0 211n 0 211.05n {vdd} 237n {vdd} 237.05n 0 269n 0 269.05n {vdd} 305n {vdd} 305.05n 0 351n 0 351.05n {vdd} 359n {vdd} 359.05n 0 485n 0 485.05n {vdd} 517n {vdd} 517.05n 0 557n 0 557.05n {vdd} 579n {vdd} 579.05n 0 611n 0 611.05n {vdd} 633n {vdd} 633.05n 0 651n 0 651.05n {vdd} 663n {vdd} 663.05n 0 773n 0 773.05n {vdd} 815n {vdd} 815.05n 0 865n 0 865.05n {vdd} 893n {vdd} 893.05n 0)
vc_thand0_1 c_thand0_1 0 pwl(0 0 19n 0 19.05n {vdd} 45n {vdd} 45.05n 0 85n 0 85.05n {vdd} 121n {vdd} 121.05n 0 125n 0 125.05n {vdd} 161n {vdd} 161.05n 0 225n 0 225.05n {vdd} 251n {vdd} 251.05n 0 283n 0 283.05n {vdd} 291n {vdd} 291.05n 0 323n 0 323.05n {vdd} 373n {vdd} 373.05n 0 395n 0 395.05n {vdd} 399n {vdd} 399.05n 0 435n 0 435.05n {vdd} 481n {vdd} 481.05n 0 597n 0 597.05n {vdd} 619n {vdd} 619.05n 0 637n 0 637.05n {vdd} 659n {vdd} 659.05n 0 681n 0 681.05n {vdd} 709n {vdd} 709.05n 0 727n 0 727.05n {vdd} 769n {vdd} 769.05n 0 833n 0 833.05n {vdd} 847n {vdd} 847.05n 0 925n 0 925.05n {vdd} 953n {vdd} 953.05n 0)
vd_thand0_1 d_thand0_1 0 pwl(0 0 23n 0 23.05n {vdd} 59n {vdd} 59.05n 0 81n 0 81.05n {vdd} 107n {vdd} 107.05n 0 153n 0 153.05n {vdd} 179n {vdd} 179.05n 0 197n 0 197.05n {vdd} 233n {vdd} 233.05n 0 287n 0 287.05n {vdd} 319n {vdd} 319.05n 0 337n 0 337.05n {vdd} 355n {vdd} 355.05n 0 391n 0 391.05n {vdd} 417n {vdd} 417.05n 0 421n 0 421.05n {vdd} 453n {vdd} 453.05n 0 499n 0 499.05n {vdd} 521n {vdd} 521.05n 0 539n 0 539.05n {vdd} 561n {vdd} 561.05n 0 695n 0 695.05n {vdd} 723n {vdd} 723.05n 0 741n 0 741.05n {vdd} 755n {vdd} 755.05n 0 787n 0 787.05n {vdd} 801n {vdd} 801.05n 0 879n 0 879.05n {vdd} 907n {vdd} 907.05n 0)
xthand0_1 a_thand0_1 b_thand0_1 c_thand0_1 d_thand0_1 z_thand0_1 vpwr vgnd thand0_1
cz_thand0_1 z_thand0_1 0 5f
ihold_thand0_1 0 xthand0_1.zb pwl(0 0 1.3n 0 1.35n -2e-6 14.95n -2e-6 15n 0 31.3n 0 31.35n 2e-6 44.95n 2e-6 45n 0 45.3n 0 45.35n 2e-6 58.95n 2e-6 59n 0 63.3n 0 63.35n -2e-6 76.95n -2e-6 77n 0 93.3n 0 93.35n 2e-6 106.95n 2e-6 107n 0 107.3n 0 107.35n 2e-6 120.95n 2e-6 121n 0 125.3n 0 125.35n -2e-6 138.95n -2e-6 139n 0 139.3n 0 139.35n -2e-6 152.95n -2e-6 153n 0 165.3n 0 165.35n 2e-6 178.95n 2e-6 179n 0 179.3n 0 179.35n 2e-6 192.95n 2e-6 193n 0 197.3n 0 197.35n -2e-6 210.95n -2e-6 211n 0 211.3n 0 211.35n -2e-6 224.95n -2e-6 225n 0 237.3n 0 237.35n 2e-6 250.95n 2e-6 251n 0 251.3n 0 251.35n 2e-6 264.95n 2e-6 265n 0 269.3n 0 269.35n -2e-6 282.95n -2e-6 283n 0 291.3n 0 291.35n 2e-6 304.95n 2e-6 305n 0 305.3n 0 305.35n 2e-6 318.95n 2e-6 319n 0 323.3n 0 323.35n -2e-6 336.95n -2e-6 337n 0 337.3n 0 337.35n -2e-6 350.95n -2e-6 351n 0 359.3n 0 359.35n 2e-6 372.95n 2e-6 373n 0 377.3n 0 377.35n -2e-6 390.95n -2e-6 391n 0 403.3n 0 403.35n 2e-6 416.95n 2e-6 417n 0 421.3n 0 421.35n -2e-6 434.95n -2e-6 435n 0 435.3n 0 435.35n -2e-6 448.95n -2e-6 449n 0 453.3n 0 453.35n 2e-6 466.95n 2e-6 467n 0 467.3n 0 467.35n 2e-6 480.95n 2e-6 481n 0 485.3n 0 485.35n -2e-6 498.95n -2e-6 499n 0 499.3n 0 499.35n -2e-6 512.95n -2e-6 513n 0 521.3n 0 521.35n 2e-6 534.95n 2e-6 535n 0 539.3n 0 539.35n -2e-6 552.95n -2e-6 553n 0 565.3n 0 565.35n 2e-6 578.95n 2e-6 579n 0 583.3n 0 583.35n -2e-6 596.95n -2e-6 597n 0 597.3n 0 597.35n -2e-6 610.95n -2e-6 611n 0 619.3n 0 619.35n 2e-6 632.95n 2e-6 633n 0 637.3n 0 637.35n -2e-6 650.95n -2e-6 651n 0 663.3n 0 663.35n 2e-6 676.95n 2e-6 677n 0 681.3n 0 681.35n -2e-6 694.95n -2e-6 695n 0 695.3n 0 695.35n -2e-6 708.95n -2e-6 709n 0 709.3n 0 709.35n -2e-6 722.95n -2e-6 723n 0 727.3n 0 727.35n -2e-6 740.95n -2e-6 741n 0 741.3n 0 741.35n -2e-6 754.95n -2e-6 755n 0 755.3n 0 755.35n -2e-6 768.95n -2e-6 769n 0 773.3n 0 773.35n -2e-6 786.95n -2e-6 787n 0 787.3n 0 787.35n -2e-6 800.95n -2e-6 801n 0 801.3n 0 801.35n -2e-6 814.95n -2e-6 815n 0 819.3n 0 819.35n -2e-6 832.95n -2e-6 833n 0 833.3n 0 833.35n -2e-6 846.95n -2e-6 847n 0 847.3n 0 847.35n -2e-6 860.95n -2e-6 861n 0 865.3n 0 865.35n -2e-6 878.95n -2e-6 879n 0 879.3n 0 879.35n -2e-6 892.95n -2e-6 893n 0 893.3n 0 893.35n -2e-6 906.95n -2e-6 907n 0 911.3n 0 911.35n -2e-6 924.95n -2e-6 925n 0 925.3n 0 925.35n -2e-6 938.95n -2e-6 939n 0 939.3n 0 939.35n -2e-6 952.95n -2e-6 953n 0)
*@ step th24comp_1 0 1n 15n A 1 1
*@ step th24comp_1 1 15n 29n B 1 1
*@ step th24comp_1 2 29n 33n C 1 0
*@ step th24comp_1 3 33n 37n D 1 0
*@ step th24comp_1 4 37n 41n A 0 0
*@ step th24comp_1 5 41n 55n B 0 1
*@ step th24comp_1 6 55n 69n C 0 1
*@ step th24comp_1 7 69n 73n D 0 0
*@ step th24comp_1 8 73n 87n B 1 1
*@ step th24comp_1 9 87n 101n A 1 1
*@ step th24comp_1 10 101n 105n D 1 0
*@ step th24comp_1 11 105n 109n C 1 0
*@ step th24comp_1 12 109n 113n B 0 0
*@ step th24comp_1 13 113n 127n A 0 1
*@ step th24comp_1 14 127n 141n D 0 1
*@ step th24comp_1 15 141n 145n C 0 0
*@ step th24comp_1 16 145n 159n C 1 1
*@ step th24comp_1 17 159n 163n A 1 0
*@ step th24comp_1 18 163n 167n D 1 0
*@ step th24comp_1 19 167n 171n B 1 0
*@ step th24comp_1 20 171n 175n C 0 0
*@ step th24comp_1 21 175n 179n A 0 0
*@ step th24comp_1 22 179n 193n D 0 1
*@ step th24comp_1 23 193n 197n B 0 0
*@ step th24comp_1 24 197n 211n D 1 1
*@ step th24comp_1 25 211n 215n B 1 0
*@ step th24comp_1 26 215n 219n C 1 0
*@ step th24comp_1 27 219n 223n A 1 0
*@ step th24comp_1 28 223n 227n D 0 0
*@ step th24comp_1 29 227n 231n B 0 0
*@ step th24comp_1 30 231n 245n C 0 1
*@ step th24comp_1 31 245n 249n A 0 0
*@ step th24comp_1 32 249n 263n B 1 1
*@ step th24comp_1 33 263n 267n C 1 0
*@ step th24comp_1 34 267n 271n D 1 0
*@ step th24comp_1 35 271n 275n C 0 0
*@ step th24comp_1 36 275n 289n B 0 1
*@ step th24comp_1 37 289n 293n D 0 0
*@ step th24comp_1 38 293n 307n C 1 1
*@ step th24comp_1 39 307n 321n D 1 1
*@ step th24comp_1 40 321n 325n B 1 0
*@ step th24comp_1 41 325n 329n D 0 0
*@ step th24comp_1 42 329n 343n B 0 1
*@ step th24comp_1 43 343n 347n C 0 0
*@ step th24comp_1 44 347n 361n A 1 1
*@ step th24comp_1 45 361n 365n D 1 0
*@ step th24comp_1 46 365n 369n C 1 0
*@ step th24comp_1 47 369n 373n C 0 0
*@ step th24comp_1 48 373n 387n A 0 1
*@ step th24comp_1 49 387n 391n D 0 0
*@ step th24comp_1 50 391n 405n D 1 1
*@ step th24comp_1 51 405n 419n C 1 1
*@ step th24comp_1 52 419n 423n A 1 0
*@ step th24comp_1 53 423n 427n D 0 0
*@ step th24comp_1 54 427n 441n A 0 1
*@ step th24comp_1 55 441n 445n C 0 0
*@ step th24comp_1 56 445n 459n B 1 1
*@ step th24comp_1 57 459n 463n D 1 0
*@ step th24comp_1 58 463n 467n A 1 0
*@ step th24comp_1 59 467n 471n B 0 0
*@ step th24comp_1 60 471n 485n D 0 1
*@ step th24comp_1 61 485n 489n A 0 0
*@ step th24comp_1 62 489n 503n D 1 1
*@ step th24comp_1 63 503n 507n A 1 0
*@ step th24comp_1 64 507n 511n B 1 0
*@ step th24comp_1 65 511n 525n D 0 1
*@ step th24comp_1 66 525n 539n A 0 1
*@ step th24comp_1 67 539n 543n B 0 0
*@ step th24comp_1 68 543n 557n A 1 1
*@ step th24comp_1 69 557n 561n C 1 0
*@ step th24comp_1 70 561n 565n B 1 0
*@ step th24comp_1 71 565n 569n A 0 0
*@ step th24comp_1 72 569n 583n C 0 1
*@ step th24comp_1 73 583n 587n B 0 0
*@ step th24comp_1 74 587n 601n C 1 1
*@ step th24comp_1 75 601n 605n B 1 0
*@ step th24comp_1 76 605n 609n A 1 0
*@ step th24comp_1 77 609n 623n C 0 1
*@ step th24comp_1 78 623n 637n B 0 1
*@ step th24comp_1 79 637n 641n A 0 0
*@ step th24comp_1 80 641n 655n C 1 1
*@ step th24comp_1 81 655n 669n D 1 1
*@ step th24comp_1 82 669n 683n C 0 1
*@ step th24comp_1 83 683n 687n D 0 0
*@ step th24comp_1 84 687n 701n C 1 1
*@ step th24comp_1 85 701n 715n D 1 1
*@ step th24comp_1 86 715n 729n D 0 1
*@ step th24comp_1 87 729n 733n C 0 0
*@ step th24comp_1 88 733n 747n A 1 1
*@ step th24comp_1 89 747n 761n B 1 1
*@ step th24comp_1 90 761n 775n A 0 1
*@ step th24comp_1 91 775n 779n B 0 0
*@ step th24comp_1 92 779n 793n A 1 1
*@ step th24comp_1 93 793n 807n B 1 1
*@ step th24comp_1 94 807n 821n B 0 1
*@ step th24comp_1 95 821n 825n A 0 0
* th24comp_1
va_th24comp_1 a_th24comp_1 0 pwl(0 0 1n 0 1.05n {vdd} 37n {vdd} 37.05n 0 87n 0 87.05n {vdd} 113n {vdd} 113.05n 0 159n 0 159.05n {vdd} 175n {vdd} 175.05n 0 219n 0 219.05n {vdd} 245n {vdd} 245.05n 0 347n 0 347.05n {vdd} 373n {vdd} 373.05n 0 419n 0 419.05n {vdd} 427n {vdd} 427.05n 0 463n 0 463.05n {vdd} 485n {vdd} 485.05n 0 503n 0 503.05n {vdd} 525n {vdd} 525.05n 0 543n 0 543.05n {vdd} 565n {vdd} 565.05n 0 605n 0 605.05n {vdd} 637n {vdd} 637.05n 0 733n 0 733.05n {vdd} 761n {vdd} 761.05n 0 779n 0 779.05n {vdd} 821n {vdd} 821.05n 0)
vb_th24comp_1 b_th24comp_1 0 pwl(0 0 15n 0 15.05n {vdd} 41n {vdd} 41.05n 0 73n 0 73.05n {vdd} 109n {vdd} 109.05n 0 167n 0 167.05n {vdd} 193n {vdd} 193.05n 0 211n 0 211.05n {vdd} 227n {vdd} 227.05n 0 249n 0 249.05n {vdd} 275n {vdd} 275.05n 0 321n 0 321.05n {vdd} 329n {vdd} 329.05n 0 445n 0 445.05n {vdd} 467n {vdd} 467.05n 0 507n 0 507.05n {vdd} 539n {vdd} 539.05n 0 561n 0 561.05n {vdd} 583n {vdd} 583.05n 0 601n 0 601.05n {vdd} 623n {vdd} 623.05n 0 747n 0 747.05n {vdd} 775n {vdd} 775.05n 0 793n 0 793.05n {vdd} 807n {vdd} 807.05n 0)
vc_th24comp_1 c_th24comp_1 0 pwl(0 0 29n 0 29.05n {vdd} 55n {vdd} 55.05n 0 105n 0 105.05n {vdd} 141n {vdd} 141.05n 0 145n 0 145.05n {vdd} 171n {vdd} 171.05n 0 215n 0 215.05n {vdd} 231n {vdd} 231.05n 0 263n 0 263.05n {vdd} 271n {vdd} 271.05n 0 293n 0 293.05n {vdd} 343n {vdd} 343.05n 0 365n 0 365.05n {vdd} 369n {vdd} 369.05n 0 405n 0 405.05n {vdd} 441n {vdd} 441.05n 0 557n 0 557.05n {vdd} 569n {vdd} 569.05n 0 587n 0 587.05n {vdd} 609n {vdd} 609.05n 0 641n 0 641.05n {vdd} 669n {vdd} 669.05n 0 687n 0 687.05n {vdd} 729n {vdd} 729.05n 0)
vd_th24comp_1 d_th24comp_1 0 pwl(0 0 33n 0 33.05n {vdd} 69n {vdd} 69.05n 0 101n 0 101.05n {vdd} 127n {vdd} 127.05n 0 163n 0 163.05n {vdd} 179n {vdd} 179.05n 0 197n 0 197.05n {vdd} 223n {vdd} 223.05n 0 267n 0 267.05n {vdd} 289n {vdd} 289.05n 0 307n 0 307.05n {vdd} 325n {vdd} 325.05n 0 361n 0 361.05n {vdd} 387n {vdd} 387.05n 0 391n 0 391.05n {vdd} 423n {vdd} 423.05n 0 459n 0 459.05n {vdd} 471n {vdd} 471.05n 0 489n 0 489.05n {vdd} 511n {vdd} 511.05n 0 655n 0 655.05n {vdd} 683n {vdd} 683.05n 0 701n 0 701.05n {vdd} 715n {vdd} 715.05n 0)
xth24comp_1 a_th24comp_1 b_th24comp_1 c_th24comp_1 d_th24comp_1 z_th24comp_1 vpwr vgnd th24comp_1
cz_th24comp_1 z_th24comp_1 0 5f
ihold_th24comp_1 0 xth24comp_1.zb pwl(0 0 1.3n 0 1.35n -2e-6 14.95n -2e-6 15n 0 15.3n 0 15.35n -2e-6 28.95n -2e-6 29n 0 41.3n 0 41.35n 2e-6 54.95n 2e-6 55n 0 55.3n 0 55.35n 2e-6 68.95n 2e-6 69n 0 73.3n 0 73.35n -2e-6 86.95n -2e-6 87n 0 87.3n 0 87.35n -2e-6 100.95n -2e-6 101n 0 113.3n 0 113.35n 2e-6 126.95n 2e-6 127n 0 127.3n 0 127.35n 2e-6 140.95n 2e-6 141n 0 145.3n 0 145.35n -2e-6 158.95n -2e-6 159n 0 179.3n 0 179.35n 2e-6 192.95n 2e-6 193n 0 197.3n 0 197.35n -2e-6 210.95n -2e-6 211n 0 231.3n 0 231.35n 2e-6 244.95n 2e-6 245n 0 249.3n 0 249.35n -2e-6 262.95n -2e-6 263n 0 275.3n 0 275.35n 2e-6 288.95n 2e-6 289n 0 293.3n 0 293.35n -2e-6 306.95n -2e-6 307n 0 307.3n 0 307.35n -2e-6 320.95n -2e-6 321n 0 329.3n 0 329.35n 2e-6 342.95n 2e-6 343n 0 347.3n 0 347.35n -2e-6 360.95n -2e-6 361n 0 373.3n 0 373.35n 2e-6 386.95n 2e-6 387n 0 391.3n 0 391.35n -2e-6 404.95n -2e-6 405n 0 405.3n 0 405.35n -2e-6 418.95n -2e-6 419n 0 427.3n 0 427.35n 2e-6 440.95n 2e-6 441n 0 445.3n 0 445.35n -2e-6 458.95n -2e-6 459n 0 471.3n 0 471.35n 2e-6 484.95n 2e-6 485n 0 489.3n 0 489.35n -2e-6 502.95n -2e-6 503n 0 511.3n 0 511.35n 2e-6 524.95n 2e-6 525n 0 525.3n 0 525.35n 2e-6 538.95n 2e-6 539n 0 543.3n 0 543.35n -2e-6 556.95n -2e-6 557n 0 569.3n 0 569.35n 2e-6 582.95n 2e-6 583n 0 587.3n 0 587.35n -2e-6 600.95n -2e-6 601n 0 609.3n 0 609.35n 2e-6 622.95n 2e-6 623n 0 623.3n 0 623.35n 2e-6 636.95n 2e-6 637n 0 641.3n 0 641.35n -2e-6 654.95n -2e-6 655n 0 655.3n 0 655.35n -2e-6 668.95n -2e-6 669n 0 669.3n 0 669.35n -2e-6 682.95n -2e-6 683n 0 687.3n 0 687.35n -2e-6 700.95n -2e-6 701n 0 701.3n 0 701.35n -2e-6 714.95n -2e-6 715n 0 715.3n 0 715.35n -2e-6 728.95n -2e-6 729n 0 733.3n 0 733.35n -2e-6 746.95n -2e-6 747n 0 747.3n 0 747.35n -2e-6 760.95n -2e-6 761n 0 761.3n 0 761.35n -2e-6 774.95n -2e-6 775n 0 779.3n 0 779.35n -2e-6 792.95n -2e-6 793n 0 793.3n 0 793.35n -2e-6 806.95n -2e-6 807n 0 807.3n 0 807.35n -2e-6 820.95n -2e-6 821n 0)
.tran 0.2n 976n
.control
set wr_singlescale
set wr_vecnames
run
wrdata wavefront.data v(z_th22_1) v(z_th23_1) v(z_th34w2_1) v(z_thand0_1) v(z_th24comp_1)
.endc
.end
