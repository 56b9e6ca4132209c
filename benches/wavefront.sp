* wavefront bench: th22_1, th23_1, th34w2_1, thand0_1, th24comp_1, th12_1, th13_1, th33_1 through DATA and NULL wavefronts
* written by benches/wavefront.tcl from the gate table; do not edit
* hold steps of 12 ns: three times the longest flip time of Zb, 3.896 ns in th34w2_1
*@ hold 12
*@ switch 4.0
vpwr vpwr 0 {vdd}
vgnd vgnd 0 0
*@ step th22_1 0 1n 13n A 1 1
*@ step th22_1 1 13n 17n B 1 0
*@ step th22_1 2 17n 29n A 0 1
*@ step th22_1 3 29n 33n B 0 0
*@ step th22_1 4 33n 45n B 1 1
*@ step th22_1 5 45n 49n A 1 0
*@ step th22_1 6 49n 61n B 0 1
*@ step th22_1 7 61n 65n A 0 0
*@ step th22_1 8 65n 77n B 1 1
*@ step th22_1 9 77n 81n B 0 0
*@ step th22_1 10 81n 93n A 1 1
*@ step th22_1 11 93n 97n A 0 0
* th22_1
va_th22_1 a_th22_1 0 pwl(0 0 1n 0 1.05n {vdd} 17n {vdd} 17.05n 0 45n 0 45.05n {vdd} 61n {vdd} 61.05n 0 81n 0 81.05n {vdd} 93n {vdd} 93.05n 0)
vb_th22_1 b_th22_1 0 pwl(0 0 13n 0 13.05n {vdd} 29n {vdd} 29.05n 0 33n 0 33.05n {vdd} 49n {vdd} 49.05n 0 65n 0 65.05n {vdd} 77n {vdd} 77.05n 0)
xth22_1 a_th22_1 b_th22_1 z_th22_1 vpwr vgnd th22_1
cz_th22_1 z_th22_1 0 5f
ihold_th22_1 0 xth22_1.zb pwl(0 0 1.3n 0 1.35n -2e-6 12.95n -2e-6 13n 0 17.3n 0 17.35n 2e-6 28.95n 2e-6 29n 0 33.3n 0 33.35n -2e-6 44.95n -2e-6 45n 0 49.3n 0 49.35n 2e-6 60.95n 2e-6 61n 0 65.3n 0 65.35n -2e-6 76.95n -2e-6 77n 0 81.3n 0 81.35n -2e-6 92.95n -2e-6 93n 0)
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
*@ step th34w2_1 0 1n 13n A 1 1
*@ step th34w2_1 1 13n 17n B 1 0
*@ step th34w2_1 2 17n 21n C 1 0
*@ step th34w2_1 3 21n 25n D 1 0
*@ step th34w2_1 4 25n 29n A 0 0
*@ step th34w2_1 5 29n 41n B 0 1
*@ step th34w2_1 6 41n 53n C 0 1
*@ step th34w2_1 7 53n 57n D 0 0
*@ step th34w2_1 8 57n 69n B 1 1
*@ step th34w2_1 9 69n 73n A 1 0
*@ step th34w2_1 10 73n 77n D 1 0
*@ step th34w2_1 11 77n 81n C 1 0
*@ step th34w2_1 12 81n 85n B 0 0
*@ step th34w2_1 13 85n 97n A 0 1
*@ step th34w2_1 14 97n 109n D 0 1
*@ step th34w2_1 15 109n 113n C 0 0
*@ step th34w2_1 16 113n 125n C 1 1
*@ step th34w2_1 17 125n 129n A 1 0
*@ step th34w2_1 18 129n 133n D 1 0
*@ step th34w2_1 19 133n 137n B 1 0
*@ step th34w2_1 20 137n 141n C 0 0
*@ step th34w2_1 21 141n 153n A 0 1
*@ step th34w2_1 22 153n 165n D 0 1
*@ step th34w2_1 23 165n 169n B 0 0
*@ step th34w2_1 24 169n 181n D 1 1
*@ step th34w2_1 25 181n 193n B 1 1
*@ step th34w2_1 26 193n 197n C 1 0
*@ step th34w2_1 27 197n 201n A 1 0
*@ step th34w2_1 28 201n 205n D 0 0
*@ step th34w2_1 29 205n 209n B 0 0
*@ step th34w2_1 30 209n 221n C 0 1
*@ step th34w2_1 31 221n 225n A 0 0
*@ step th34w2_1 32 225n 237n B 1 1
*@ step th34w2_1 33 237n 249n C 1 1
*@ step th34w2_1 34 249n 253n D 1 0
*@ step th34w2_1 35 253n 265n C 0 1
*@ step th34w2_1 36 265n 277n B 0 1
*@ step th34w2_1 37 277n 281n D 0 0
*@ step th34w2_1 38 281n 293n C 1 1
*@ step th34w2_1 39 293n 305n D 1 1
*@ step th34w2_1 40 305n 309n B 1 0
*@ step th34w2_1 41 309n 321n D 0 1
*@ step th34w2_1 42 321n 333n B 0 1
*@ step th34w2_1 43 333n 337n C 0 0
*@ step th34w2_1 44 337n 349n A 1 1
*@ step th34w2_1 45 349n 353n D 1 0
*@ step th34w2_1 46 353n 357n C 1 0
*@ step th34w2_1 47 357n 361n C 0 0
*@ step th34w2_1 48 361n 373n A 0 1
*@ step th34w2_1 49 373n 377n D 0 0
*@ step th34w2_1 50 377n 389n D 1 1
*@ step th34w2_1 51 389n 401n C 1 1
*@ step th34w2_1 52 401n 405n A 1 0
*@ step th34w2_1 53 405n 409n D 0 0
*@ step th34w2_1 54 409n 421n A 0 1
*@ step th34w2_1 55 421n 425n C 0 0
*@ step th34w2_1 56 425n 437n B 1 1
*@ step th34w2_1 57 437n 449n D 1 1
*@ step th34w2_1 58 449n 453n A 1 0
*@ step th34w2_1 59 453n 457n B 0 0
*@ step th34w2_1 60 457n 469n D 0 1
*@ step th34w2_1 61 469n 473n A 0 0
*@ step th34w2_1 62 473n 485n D 1 1
*@ step th34w2_1 63 485n 489n A 1 0
*@ step th34w2_1 64 489n 493n B 1 0
*@ step th34w2_1 65 493n 497n D 0 0
*@ step th34w2_1 66 497n 509n A 0 1
*@ step th34w2_1 67 509n 513n B 0 0
*@ step th34w2_1 68 513n 525n A 1 1
*@ step th34w2_1 69 525n 529n C 1 0
*@ step th34w2_1 70 529n 533n B 1 0
*@ step th34w2_1 71 533n 545n A 0 1
*@ step th34w2_1 72 545n 557n C 0 1
*@ step th34w2_1 73 557n 561n B 0 0
*@ step th34w2_1 74 561n 573n C 1 1
*@ step th34w2_1 75 573n 585n B 1 1
*@ step th34w2_1 76 585n 589n A 1 0
*@ step th34w2_1 77 589n 593n C 0 0
*@ step th34w2_1 78 593n 605n B 0 1
*@ step th34w2_1 79 605n 609n A 0 0
*@ step th34w2_1 80 609n 621n C 1 1
*@ step th34w2_1 81 621n 633n D 1 1
*@ step th34w2_1 82 633n 645n C 0 1
*@ step th34w2_1 83 645n 649n D 0 0
*@ step th34w2_1 84 649n 661n C 1 1
*@ step th34w2_1 85 661n 673n D 1 1
*@ step th34w2_1 86 673n 685n D 0 1
*@ step th34w2_1 87 685n 689n C 0 0
*@ step th34w2_1 88 689n 701n B 1 1
*@ step th34w2_1 89 701n 713n D 1 1
*@ step th34w2_1 90 713n 725n D 0 1
*@ step th34w2_1 91 725n 729n B 0 0
*@ step th34w2_1 92 729n 741n B 1 1
*@ step th34w2_1 93 741n 753n D 1 1
*@ step th34w2_1 94 753n 765n B 0 1
*@ step th34w2_1 95 765n 769n D 0 0
*@ step th34w2_1 96 769n 781n B 1 1
*@ step th34w2_1 97 781n 793n C 1 1
*@ step th34w2_1 98 793n 805n B 0 1
*@ step th34w2_1 99 805n 809n C 0 0
*@ step th34w2_1 100 809n 821n B 1 1
*@ step th34w2_1 101 821n 833n C 1 1
*@ step th34w2_1 102 833n 845n C 0 1
*@ step th34w2_1 103 845n 849n B 0 0
*@ step th34w2_1 104 849n 861n A 1 1
*@ step th34w2_1 105 861n 865n A 0 0
* th34w2_1
va_th34w2_1 a_th34w2_1 0 pwl(0 0 1n 0 1.05n {vdd} 25n {vdd} 25.05n 0 69n 0 69.05n {vdd} 85n {vdd} 85.05n 0 125n 0 125.05n {vdd} 141n {vdd} 141.05n 0 197n 0 197.05n {vdd} 221n {vdd} 221.05n 0 337n 0 337.05n {vdd} 361n {vdd} 361.05n 0 401n 0 401.05n {vdd} 409n {vdd} 409.05n 0 449n 0 449.05n {vdd} 469n {vdd} 469.05n 0 485n 0 485.05n {vdd} 497n {vdd} 497.05n 0 513n 0 513.05n {vdd} 533n {vdd} 533.05n 0 585n 0 585.05n {vdd} 605n {vdd} 605.05n 0 849n 0 849.05n {vdd} 861n {vdd} 861.05n 0)
vb_th34w2_1 b_th34w2_1 0 pwl(0 0 13n 0 13.05n {vdd} 29n {vdd} 29.05n 0 57n 0 57.05n {vdd} 81n {vdd} 81.05n 0 133n 0 133.05n {vdd} 165n {vdd} 165.05n 0 181n 0 181.05n {vdd} 205n {vdd} 205.05n 0 225n 0 225.05n {vdd} 265n {vdd} 265.05n 0 305n 0 305.05n {vdd} 321n {vdd} 321.05n 0 425n 0 425.05n {vdd} 453n {vdd} 453.05n 0 489n 0 489.05n {vdd} 509n {vdd} 509.05n 0 529n 0 529.05n {vdd} 557n {vdd} 557.05n 0 573n 0 573.05n {vdd} 593n {vdd} 593.05n 0 689n 0 689.05n {vdd} 725n {vdd} 725.05n 0 729n 0 729.05n {vdd} 753n {vdd} 753.05n 0 769n 0 769.05n {vdd} 793n {vdd} 793.05n 0 809n 0 809.05n {vdd} 845n {vdd} 845.05n 0)
vc_th34w2_1 c_th34w2_1 0 pwl(0 0 17n 0 17.05n {vdd} 41n {vdd} 41.05n 0 77n 0 77.05n {vdd} 109n {vdd} 109.05n 0 113n 0 113.05n {vdd} 137n {vdd} 137.05n 0 193n 0 193.05n {vdd} 209n {vdd} 209.05n 0 237n 0 237.05n {vdd} 253n {vdd} 253.05n 0 281n 0 281.05n {vdd} 333n {vdd} 333.05n 0 353n 0 353.05n {vdd} 357n {vdd} 357.05n 0 389n 0 389.05n {vdd} 421n {vdd} 421.05n 0 525n 0 525.05n {vdd} 545n {vdd} 545.05n 0 561n 0 561.05n {vdd} 589n {vdd} 589.05n 0 609n 0 609.05n {vdd} 633n {vdd} 633.05n 0 649n 0 649.05n {vdd} 685n {vdd} 685.05n 0 781n 0 781.05n {vdd} 805n {vdd} 805.05n 0 821n 0 821.05n {vdd} 833n {vdd} 833.05n 0)
vd_th34w2_1 d_th34w2_1 0 pwl(0 0 21n 0 21.05n {vdd} 53n {vdd} 53.05n 0 73n 0 73.05n {vdd} 97n {vdd} 97.05n 0 129n 0 129.05n {vdd} 153n {vdd} 153.05n 0 169n 0 169.05n {vdd} 201n {vdd} 201.05n 0 249n 0 249.05n {vdd} 277n {vdd} 277.05n 0 293n 0 293.05n {vdd} 309n {vdd} 309.05n 0 349n 0 349.05n {vdd} 373n {vdd} 373.05n 0 377n 0 377.05n {vdd} 405n {vdd} 405.05n 0 437n 0 437.05n {vdd} 457n {vdd} 457.05n 0 473n 0 473.05n {vdd} 493n {vdd} 493.05n 0 621n 0 621.05n {vdd} 645n {vdd} 645.05n 0 661n 0 661.05n {vdd} 673n {vdd} 673.05n 0 701n 0 701.05n {vdd} 713n {vdd} 713.05n 0 741n 0 741.05n {vdd} 765n {vdd} 765.05n 0)
xth34w2_1 a_th34w2_1 b_th34w2_1 c_th34w2_1 d_th34w2_1 z_th34w2_1 vpwr vgnd th34w2_1
cz_th34w2_1 z_th34w2_1 0 5f
ihold_th34w2_1 0 xth34w2_1.zb pwl(0 0 1.3n 0 1.35n -2e-6 12.95n -2e-6 13n 0 29.3n 0 29.35n 2e-6 40.95n 2e-6 41n 0 41.3n 0 41.35n 2e-6 52.95n 2e-6 53n 0 57.3n 0 57.35n -2e-6 68.95n -2e-6 69n 0 85.3n 0 85.35n 2e-6 96.95n 2e-6 97n 0 97.3n 0 97.35n 2e-6 108.95n 2e-6 109n 0 113.3n 0 113.35n -2e-6 124.95n -2e-6 125n 0 141.3n 0 141.35n 2e-6 152.95n 2e-6 153n 0 153.3n 0 153.35n 2e-6 164.95n 2e-6 165n 0 169.3n 0 169.35n -2e-6 180.95n -2e-6 181n 0 181.3n 0 181.35n -2e-6 192.95n -2e-6 193n 0 209.3n 0 209.35n 2e-6 220.95n 2e-6 221n 0 225.3n 0 225.35n -2e-6 236.95n -2e-6 237n 0 237.3n 0 237.35n -2e-6 248.95n -2e-6 249n 0 253.3n 0 253.35n 2e-6 264.95n 2e-6 265n 0 265.3n 0 265.35n 2e-6 276.95n 2e-6 277n 0 281.3n 0 281.35n -2e-6 292.95n -2e-6 293n 0 293.3n 0 293.35n -2e-6 304.95n -2e-6 305n 0 309.3n 0 309.35n 2e-6 320.95n 2e-6 321n 0 321.3n 0 321.35n 2e-6 332.95n 2e-6 333n 0 337.3n 0 337.35n -2e-6 348.95n -2e-6 349n 0 361.3n 0 361.35n 2e-6 372.95n 2e-6 373n 0 377.3n 0 377.35n -2e-6 388.95n -2e-6 389n 0 389.3n 0 389.35n -2e-6 400.95n -2e-6 401n 0 409.3n 0 409.35n 2e-6 420.95n 2e-6 421n 0 425.3n 0 425.35n -2e-6 436.95n -2e-6 437n 0 437.3n 0 437.35n -2e-6 448.95n -2e-6 449n 0 457.3n 0 457.35n 2e-6 468.95n 2e-6 469n 0 473.3n 0 473.35n -2e-6 484.95n -2e-6 485n 0 497.3n 0 497.35n 2e-6 508.95n 2e-6 509n 0 513.3n 0 513.35n -2e-6 524.95n -2e-6 525n 0 533.3n 0 533.35n 2e-6 544.95n 2e-6 545n 0 545.3n 0 545.35n 2e-6 556.95n 2e-6 557n 0 561.3n 0 561.35n -2e-6 572.95n -2e-6 573n 0 573.3n 0 573.35n -2e-6 584.95n -2e-6 585n 0 593.3n 0 593.35n 2e-6 604.95n 2e-6 605n 0 609.3n 0 609.35n -2e-6 620.95n -2e-6 621n 0 621.3n 0 621.35n -2e-6 632.95n -2e-6 633n 0 633.3n 0 633.35n -2e-6 644.95n -2e-6 645n 0 649.3n 0 649.35n -2e-6 660.95n -2e-6 661n 0 661.3n 0 661.35n -2e-6 672.95n -2e-6 673n 0 673.3n 0 673.35n -2e-6 684.95n -2e-6 685n 0 689.3n 0 689.35n -2e-6 700.95n -2e-6 701n 0 701.3n 0 701.35n -2e-6 712.95n -2e-6 713n 0 713.3n 0 713.35n -2e-6 724.95n -2e-6 725n 0 729.3n 0 729.35n -2e-6 740.95n -2e-6 741n 0 741.3n 0 741.35n -2e-6 752.95n -2e-6 753n 0 753.3n 0 753.35n -2e-6 764.95n -2e-6 765n 0 769.3n 0 769.35n -2e-6 780.95n -2e-6 781n 0 781.3n 0 781.35n -2e-6 792.95n -2e-6 793n 0 793.3n 0 793.35n -2e-6 804.95n -2e-6 805n 0 809.3n 0 809.35n -2e-6 820.95n -2e-6 821n 0 821.3n 0 821.35n -2e-6 832.95n -2e-6 833n 0 833.3n 0 833.35n -2e-6 844.95n -2e-6 845n 0 849.3n 0 849.35n -2e-6 860.95n -2e-6 861n 0)
*@ step thand0_1 0 1n 13n A 1 1
*@ step thand0_1 1 13n 17n B 1 0
*@ step thand0_1 2 17n 21n C 1 0
*@ step thand0_1 3 21n 25n D 1 0
*@ step thand0_1 4 25n 29n A 0 0
*@ step thand0_1 5 29n 41n B 0 1
*@ step thand0_1 6 41n 53n C 0 1
*@ step thand0_1 7 53n 57n D 0 0
*@ step thand0_1 8 57n 69n B 1 1
*@ step thand0_1 9 69n 73n A 1 0
*@ step thand0_1 10 73n 77n D 1 0
*@ step thand0_1 11 77n 81n C 1 0
*@ step thand0_1 12 81n 85n B 0 0
*@ step thand0_1 13 85n 97n A 0 1
*@ step thand0_1 14 97n 109n D 0 1
*@ step thand0_1 15 109n 113n C 0 0
*@ step thand0_1 16 113n 125n C 1 1
*@ step thand0_1 17 125n 137n A 1 1
*@ step thand0_1 18 137n 141n D 1 0
*@ step thand0_1 19 141n 145n B 1 0
*@ step thand0_1 20 145n 149n C 0 0
*@ step thand0_1 21 149n 161n A 0 1
*@ step thand0_1 22 161n 173n D 0 1
*@ step thand0_1 23 173n 177n B 0 0
*@ step thand0_1 24 177n 189n D 1 1
*@ step thand0_1 25 189n 201n B 1 1
*@ step thand0_1 26 201n 205n C 1 0
*@ step thand0_1 27 205n 209n A 1 0
*@ step thand0_1 28 209n 213n D 0 0
*@ step thand0_1 29 213n 225n B 0 1
*@ step thand0_1 30 225n 237n C 0 1
*@ step thand0_1 31 237n 241n A 0 0
*@ step thand0_1 32 241n 253n B 1 1
*@ step thand0_1 33 253n 257n C 1 0
*@ step thand0_1 34 257n 261n D 1 0
*@ step thand0_1 35 261n 273n C 0 1
*@ step thand0_1 36 273n 285n B 0 1
*@ step thand0_1 37 285n 289n D 0 0
*@ step thand0_1 38 289n 301n C 1 1
*@ step thand0_1 39 301n 313n D 1 1
*@ step thand0_1 40 313n 317n B 1 0
*@ step thand0_1 41 317n 321n D 0 0
*@ step thand0_1 42 321n 333n B 0 1
*@ step thand0_1 43 333n 337n C 0 0
*@ step thand0_1 44 337n 349n A 1 1
*@ step thand0_1 45 349n 353n D 1 0
*@ step thand0_1 46 353n 357n C 1 0
*@ step thand0_1 47 357n 361n C 0 0
*@ step thand0_1 48 361n 373n A 0 1
*@ step thand0_1 49 373n 377n D 0 0
*@ step thand0_1 50 377n 389n D 1 1
*@ step thand0_1 51 389n 401n C 1 1
*@ step thand0_1 52 401n 405n A 1 0
*@ step thand0_1 53 405n 417n D 0 1
*@ step thand0_1 54 417n 429n A 0 1
*@ step thand0_1 55 429n 433n C 0 0
*@ step thand0_1 56 433n 445n B 1 1
*@ step thand0_1 57 445n 457n D 1 1
*@ step thand0_1 58 457n 461n A 1 0
*@ step thand0_1 59 461n 465n B 0 0
*@ step thand0_1 60 465n 477n D 0 1
*@ step thand0_1 61 477n 481n A 0 0
*@ step thand0_1 62 481n 493n D 1 1
*@ step thand0_1 63 493n 497n A 1 0
*@ step thand0_1 64 497n 501n B 1 0
*@ step thand0_1 65 501n 505n D 0 0
*@ step thand0_1 66 505n 517n A 0 1
*@ step thand0_1 67 517n 521n B 0 0
*@ step thand0_1 68 521n 533n A 1 1
*@ step thand0_1 69 533n 545n C 1 1
*@ step thand0_1 70 545n 549n B 1 0
*@ step thand0_1 71 549n 553n A 0 0
*@ step thand0_1 72 553n 565n C 0 1
*@ step thand0_1 73 565n 569n B 0 0
*@ step thand0_1 74 569n 581n C 1 1
*@ step thand0_1 75 581n 585n B 1 0
*@ step thand0_1 76 585n 589n A 1 0
*@ step thand0_1 77 589n 593n C 0 0
*@ step thand0_1 78 593n 605n B 0 1
*@ step thand0_1 79 605n 609n A 0 0
*@ step thand0_1 80 609n 621n C 1 1
*@ step thand0_1 81 621n 633n D 1 1
*@ step thand0_1 82 633n 645n C 0 1
*@ step thand0_1 83 645n 649n D 0 0
*@ step thand0_1 84 649n 661n C 1 1
*@ step thand0_1 85 661n 673n D 1 1
*@ step thand0_1 86 673n 685n D 0 1
*@ step thand0_1 87 685n 689n C 0 0
*@ step thand0_1 88 689n 701n B 1 1
*@ step thand0_1 89 701n 713n D 1 1
*@ step thand0_1 90 713n 725n D 0 1
*@ step thand0_1 91 725n 729n B 0 0
*@ step thand0_1 92 729n 741n A 1 1
*@ step thand0_1 93 741n 753n C 1 1
*@ step thand0_1 94 753n 765n C 0 1
*@ step thand0_1 95 765n 769n A 0 0
*@ step thand0_1 96 769n 781n B 1 1
*@ step thand0_1 97 781n 793n D 1 1
*@ step thand0_1 98 793n 805n B 0 1
*@ step thand0_1 99 805n 809n D 0 0
*@ step thand0_1 100 809n 821n A 1 1
*@ step thand0_1 101 821n 833n C 1 1
*@ step thand0_1 102 833n 845n A 0 1
*@ step thand0_1 103 845n 849n C 0 0
* thand0_1
va_thand0_1 a_thand0_1 0 pwl(0 0 1n 0 1.05n {vdd} 25n {vdd} 25.05n 0 69n 0 69.05n {vdd} 85n {vdd} 85.05n 0 125n 0 125.05n {vdd} 149n {vdd} 149.05n 0 205n 0 205.05n {vdd} 237n {vdd} 237.05n 0 337n 0 337.05n {vdd} 361n {vdd} 361.05n 0 401n 0 401.05n {vdd} 417n {vdd} 417.05n 0 457n 0 457.05n {vdd} 477n {vdd} 477.05n 0 493n 0 493.05n {vdd} 505n {vdd} 505.05n 0 521n 0 521.05n {vdd} 549n {vdd} 549.05n 0 585n 0 585.05n {vdd} 605n {vdd} 605.05n 0 729n 0 729.05n {vdd} 765n {vdd} 765.05n 0 809n 0 809.05n {vdd} 833n {vdd} 833.05n 0)
vb_thand0_1 b_thand0_1 0 pwl(0 0 13n 0 13.05n {vdd} 29n {vdd} 29.05n 0 57n 0 57.05n {vdd} 81n {vdd} 81.05n 0 141n 0 141.05n {vdd} 173n {vdd} 173.05n 0 189n 0 189.05n {vdd} 213n {vdd} 213.05n 0 241n 0 241.05n {vdd} 273n {vdd} 273.05n 0 313n 0 313.05n {vdd} 321n {vdd} 321.05n 0 433n 0 433.05n {vdd} 461n {vdd} 461.05n 0 497n 0 497.05n {vdd} 517n {vdd} 517.05n 0 545n 0 545.05n {vdd} 565n {vdd} 565.05n 0 581n 0 581.05n {vdd} 593n {vdd} 593.05n 0 689n 0 689.05n {vdd} 725n {vdd} 725.05n 0 769n 0 769.05n {vdd} 793n {vdd} 793.05n 0)
vc_thand0_1 c_thand0_1 0 pwl(0 0 17n 0 17.05n {vdd} 41n {vdd} 41.05n 0 77n 0 77.05n {vdd} 109n {vdd} 109.05n 0 113n 0 113.05n {vdd} 145n {vdd} 145.05n 0 201n 0 201.05n {vdd} 225n {vdd} 225.05n 0 253n 0 253.05n {vdd} 261n {vdd} 261.05n 0 289n 0 289.05n {vdd} 333n {vdd} 333.05n 0 353n 0 353.05n {vdd} 357n {vdd} 357.05n 0 389n 0 389.05n {vdd} 429n {vdd} 429.05n 0 533n 0 533.05n {vdd} 553n {vdd} 553.05n 0 569n 0 569.05n {vdd} 589n {vdd} 589.05n 0 609n 0 609.05n {vdd} 633n {vdd} 633.05n 0 649n 0 649.05n {vdd} 685n {vdd} 685.05n 0 741n 0 741.05n {vdd} 753n {vdd} 753.05n 0 821n 0 821.05n {vdd} 845n {vdd} 845.05n 0)
vd_thand0_1 d_thand0_1 0 pwl(0 0 21n 0 21.05n {vdd} 53n {vdd} 53.05n 0 73n 0 73.05n {vdd} 97n {vdd} 97.05n 0 137n 0 137.05n {vdd} 161n {vdd} 161.05n 0 177n 0 177.05n {vdd} 209n {vdd} 209.05n 0 257n 0 257.05n {vdd} 285n {vdd} 285.05n 0 301n 0 301.05n {vdd} 317n {vdd} 317.05n 0 349n 0 349.05n {vdd} 373n {vdd} 373.05n 0 377n 0 377.05n {vdd} 405n {vdd} 405.05n 0 445n 0 445.05n {vdd} 465n {vdd} 465.05n 0 481n 0 481.05n {vdd} 501n {vdd} 501.05n 0 621n 0 621.05n {vdd} 645n {vdd} 645.05n 0 661n 0 661.05n {vdd} 673n {vdd} 673.05n 0 701n 0 701.05n {vdd} 713n {vdd} 713.05n 0 781n 0 781.05n {vdd} 805n {vdd} 805.05n 0)
xthand0_1 a_thand0_1 b_thand0_1 c_thand0_1 d_thand0_1 z_thand0_1 vpwr vgnd thand0_1
cz_thand0_1 z_thand0_1 0 5f
ihold_thand0_1 0 xthand0_1.zb pwl(0 0 1.3n 0 1.35n -2e-6 12.95n -2e-6 13n 0 29.3n 0 29.35n 2e-6 40.95n 2e-6 41n 0 41.3n 0 41.35n 2e-6 52.95n 2e-6 53n 0 57.3n 0 57.35n -2e-6 68.95n -2e-6 69n 0 85.3n 0 85.35n 2e-6 96.95n 2e-6 97n 0 97.3n 0 97.35n 2e-6 108.95n 2e-6 109n 0 113.3n 0 113.35n -2e-6 124.95n -2e-6 125n 0 125.3n 0 125.35n -2e-6 136.95n -2e-6 137n 0 149.3n 0 149.35n 2e-6 160.95n 2e-6 161n 0 161.3n 0 161.35n 2e-6 172.95n 2e-6 173n 0 177.3n 0 177.35n -2e-6 188.95n -2e-6 189n 0 189.3n 0 189.35n -2e-6 200.95n -2e-6 201n 0 213.3n 0 213.35n 2e-6 224.95n 2e-6 225n 0 225.3n 0 225.35n 2e-6 236.95n 2e-6 237n 0 241.3n 0 241.35n -2e-6 252.95n -2e-6 253n 0 261.3n 0 261.35n 2e-6 272.95n 2e-6 273n 0 273.3n 0 273.35n 2e-6 284.95n 2e-6 285n 0 289.3n 0 289.35n -2e-6 300.95n -2e-6 301n 0 301.3n 0 301.35n -2e-6 312.95n -2e-6 313n 0 321.3n 0 321.35n 2e-6 332.95n 2e-6 333n 0 337.3n 0 337.35n -2e-6 348.95n -2e-6 349n 0 361.3n 0 361.35n 2e-6 372.95n 2e-6 373n 0 377.3n 0 377.35n -2e-6 388.95n -2e-6 389n 0 389.3n 0 389.35n -2e-6 400.95n -2e-6 401n 0 405.3n 0 405.35n 2e-6 416.95n 2e-6 417n 0 417.3n 0 417.35n 2e-6 428.95n 2e-6 429n 0 433.3n 0 433.35n -2e-6 444.95n -2e-6 445n 0 445.3n 0 445.35n -2e-6 456.95n -2e-6 457n 0 465.3n 0 465.35n 2e-6 476.95n 2e-6 477n 0 481.3n 0 481.35n -2e-6 492.95n -2e-6 493n 0 505.3n 0 505.35n 2e-6 516.95n 2e-6 517n 0 521.3n 0 521.35n -2e-6 532.95n -2e-6 533n 0 533.3n 0 533.35n -2e-6 544.95n -2e-6 545n 0 553.3n 0 553.35n 2e-6 564.95n 2e-6 565n 0 569.3n 0 569.35n -2e-6 580.95n -2e-6 581n 0 593.3n 0 593.35n 2e-6 604.95n 2e-6 605n 0 609.3n 0 609.35n -2e-6 620.95n -2e-6 621n 0 621.3n 0 621.35n -2e-6 632.95n -2e-6 633n 0 633.3n 0 633.35n -2e-6 644.95n -2e-6 645n 0 649.3n 0 649.35n -2e-6 660.95n -2e-6 661n 0 661.3n 0 661.35n -2e-6 672.95n -2e-6 673n 0 673.3n 0 673.35n -2e-6 684.95n -2e-6 685n 0 689.3n 0 689.35n -2e-6 700.95n -2e-6 701n 0 701.3n 0 701.35n -2e-6 712.95n -2e-6 713n 0 713.3n 0 713.35n -2e-6 724.95n -2e-6 725n 0 729.3n 0 729.35n -2e-6 740.95n -2e-6 741n 0 741.3n 0 741.35n -2e-6 752.95n -2e-6 753n 0 753.3n 0 753.35n -2e-6 764.95n -2e-6 765n 0 769.3n 0 769.35n -2e-6 780.95n -2e-6 781n 0 781.3n 0 781.35n -2e-6 792.95n -2e-6 793n 0 793.3n 0 793.35n -2e-6 804.95n -2e-6 805n 0 809.3n 0 809.35n -2e-6 820.95n -2e-6 821n 0 821.3n 0 821.35n -2e-6 832.95n -2e-6 833n 0 833.3n 0 833.35n -2e-6 844.95n -2e-6 845n 0)
*@ step th24comp_1 0 1n 13n A 1 1
*@ step th24comp_1 1 13n 25n B 1 1
*@ step th24comp_1 2 25n 29n C 1 0
*@ step th24comp_1 3 29n 33n D 1 0
*@ step th24comp_1 4 33n 37n A 0 0
*@ step th24comp_1 5 37n 49n B 0 1
*@ step th24comp_1 6 49n 61n C 0 1
*@ step th24comp_1 7 61n 65n D 0 0
*@ step th24comp_1 8 65n 77n B 1 1
*@ step th24comp_1 9 77n 89n A 1 1
*@ step th24comp_1 10 89n 93n D 1 0
*@ step th24comp_1 11 93n 97n C 1 0
*@ step th24comp_1 12 97n 101n B 0 0
*@ step th24comp_1 13 101n 113n A 0 1
*@ step th24comp_1 14 113n 125n D 0 1
*@ step th24comp_1 15 125n 129n C 0 0
*@ step th24comp_1 16 129n 141n C 1 1
*@ step th24comp_1 17 141n 145n A 1 0
*@ step th24comp_1 18 145n 149n D 1 0
*@ step th24comp_1 19 149n 153n B 1 0
*@ step th24comp_1 20 153n 157n C 0 0
*@ step th24comp_1 21 157n 161n A 0 0
*@ step th24comp_1 22 161n 173n D 0 1
*@ step th24comp_1 23 173n 177n B 0 0
*@ step th24comp_1 24 177n 189n D 1 1
*@ step th24comp_1 25 189n 193n B 1 0
*@ step th24comp_1 26 193n 197n C 1 0
*@ step th24comp_1 27 197n 201n A 1 0
*@ step th24comp_1 28 201n 205n D 0 0
*@ step th24comp_1 29 205n 209n B 0 0
*@ step th24comp_1 30 209n 221n C 0 1
*@ step th24comp_1 31 221n 225n A 0 0
*@ step th24comp_1 32 225n 237n B 1 1
*@ step th24comp_1 33 237n 241n C 1 0
*@ step th24comp_1 34 241n 245n D 1 0
*@ step th24comp_1 35 245n 249n C 0 0
*@ step th24comp_1 36 249n 261n B 0 1
*@ step th24comp_1 37 261n 265n D 0 0
*@ step th24comp_1 38 265n 277n C 1 1
*@ step th24comp_1 39 277n 289n D 1 1
*@ step th24comp_1 40 289n 293n B 1 0
*@ step th24comp_1 41 293n 297n D 0 0
*@ step th24comp_1 42 297n 309n B 0 1
*@ step th24comp_1 43 309n 313n C 0 0
*@ step th24comp_1 44 313n 325n A 1 1
*@ step th24comp_1 45 325n 329n D 1 0
*@ step th24comp_1 46 329n 333n C 1 0
*@ step th24comp_1 47 333n 337n C 0 0
*@ step th24comp_1 48 337n 349n A 0 1
*@ step th24comp_1 49 349n 353n D 0 0
*@ step th24comp_1 50 353n 365n D 1 1
*@ step th24comp_1 51 365n 377n C 1 1
*@ step th24comp_1 52 377n 381n A 1 0
*@ step th24comp_1 53 381n 385n D 0 0
*@ step th24comp_1 54 385n 397n A 0 1
*@ step th24comp_1 55 397n 401n C 0 0
*@ step th24comp_1 56 401n 413n B 1 1
*@ step th24comp_1 57 413n 417n D 1 0
*@ step th24comp_1 58 417n 421n A 1 0
*@ step th24comp_1 59 421n 425n B 0 0
*@ step th24comp_1 60 425n 437n D 0 1
*@ step th24comp_1 61 437n 441n A 0 0
*@ step th24comp_1 62 441n 453n D 1 1
*@ step th24comp_1 63 453n 457n A 1 0
*@ step th24comp_1 64 457n 461n B 1 0
*@ step th24comp_1 65 461n 473n D 0 1
*@ step th24comp_1 66 473n 485n A 0 1
*@ step th24comp_1 67 485n 489n B 0 0
*@ step th24comp_1 68 489n 501n A 1 1
*@ step th24comp_1 69 501n 505n C 1 0
*@ step th24comp_1 70 505n 509n B 1 0
*@ step th24comp_1 71 509n 513n A 0 0
*@ step th24comp_1 72 513n 525n C 0 1
*@ step th24comp_1 73 525n 529n B 0 0
*@ step th24comp_1 74 529n 541n C 1 1
*@ step th24comp_1 75 541n 545n B 1 0
*@ step th24comp_1 76 545n 549n A 1 0
*@ step th24comp_1 77 549n 561n C 0 1
*@ step th24comp_1 78 561n 573n B 0 1
*@ step th24comp_1 79 573n 577n A 0 0
*@ step th24comp_1 80 577n 589n C 1 1
*@ step th24comp_1 81 589n 601n D 1 1
*@ step th24comp_1 82 601n 613n C 0 1
*@ step th24comp_1 83 613n 617n D 0 0
*@ step th24comp_1 84 617n 629n C 1 1
*@ step th24comp_1 85 629n 641n D 1 1
*@ step th24comp_1 86 641n 653n D 0 1
*@ step th24comp_1 87 653n 657n C 0 0
*@ step th24comp_1 88 657n 669n A 1 1
*@ step th24comp_1 89 669n 681n B 1 1
*@ step th24comp_1 90 681n 693n A 0 1
*@ step th24comp_1 91 693n 697n B 0 0
*@ step th24comp_1 92 697n 709n A 1 1
*@ step th24comp_1 93 709n 721n B 1 1
*@ step th24comp_1 94 721n 733n B 0 1
*@ step th24comp_1 95 733n 737n A 0 0
* th24comp_1
va_th24comp_1 a_th24comp_1 0 pwl(0 0 1n 0 1.05n {vdd} 33n {vdd} 33.05n 0 77n 0 77.05n {vdd} 101n {vdd} 101.05n 0 141n 0 141.05n {vdd} 157n {vdd} 157.05n 0 197n 0 197.05n {vdd} 221n {vdd} 221.05n 0 313n 0 313.05n {vdd} 337n {vdd} 337.05n 0 377n 0 377.05n {vdd} 385n {vdd} 385.05n 0 417n 0 417.05n {vdd} 437n {vdd} 437.05n 0 453n 0 453.05n {vdd} 473n {vdd} 473.05n 0 489n 0 489.05n {vdd} 509n {vdd} 509.05n 0 545n 0 545.05n {vdd} 573n {vdd} 573.05n 0 657n 0 657.05n {vdd} 681n {vdd} 681.05n 0 697n 0 697.05n {vdd} 733n {vdd} 733.05n 0)
vb_th24comp_1 b_th24comp_1 0 pwl(0 0 13n 0 13.05n {vdd} 37n {vdd} 37.05n 0 65n 0 65.05n {vdd} 97n {vdd} 97.05n 0 149n 0 149.05n {vdd} 173n {vdd} 173.05n 0 189n 0 189.05n {vdd} 205n {vdd} 205.05n 0 225n 0 225.05n {vdd} 249n {vdd} 249.05n 0 289n 0 289.05n {vdd} 297n {vdd} 297.05n 0 401n 0 401.05n {vdd} 421n {vdd} 421.05n 0 457n 0 457.05n {vdd} 485n {vdd} 485.05n 0 505n 0 505.05n {vdd} 525n {vdd} 525.05n 0 541n 0 541.05n {vdd} 561n {vdd} 561.05n 0 669n 0 669.05n {vdd} 693n {vdd} 693.05n 0 709n 0 709.05n {vdd} 721n {vdd} 721.05n 0)
vc_th24comp_1 c_th24comp_1 0 pwl(0 0 25n 0 25.05n {vdd} 49n {vdd} 49.05n 0 93n 0 93.05n {vdd} 125n {vdd} 125.05n 0 129n 0 129.05n {vdd} 153n {vdd} 153.05n 0 193n 0 193.05n {vdd} 209n {vdd} 209.05n 0 237n 0 237.05n {vdd} 245n {vdd} 245.05n 0 265n 0 265.05n {vdd} 309n {vdd} 309.05n 0 329n 0 329.05n {vdd} 333n {vdd} 333.05n 0 365n 0 365.05n {vdd} 397n {vdd} 397.05n 0 501n 0 501.05n {vdd} 513n {vdd} 513.05n 0 529n 0 529.05n {vdd} 549n {vdd} 549.05n 0 577n 0 577.05n {vdd} 601n {vdd} 601.05n 0 617n 0 617.05n {vdd} 653n {vdd} 653.05n 0)
vd_th24comp_1 d_th24comp_1 0 pwl(0 0 29n 0 29.05n {vdd} 61n {vdd} 61.05n 0 89n 0 89.05n {vdd} 113n {vdd} 113.05n 0 145n 0 145.05n {vdd} 161n {vdd} 161.05n 0 177n 0 177.05n {vdd} 201n {vdd} 201.05n 0 241n 0 241.05n {vdd} 261n {vdd} 261.05n 0 277n 0 277.05n {vdd} 293n {vdd} 293.05n 0 325n 0 325.05n {vdd} 349n {vdd} 349.05n 0 353n 0 353.05n {vdd} 381n {vdd} 381.05n 0 413n 0 413.05n {vdd} 425n {vdd} 425.05n 0 441n 0 441.05n {vdd} 461n {vdd} 461.05n 0 589n 0 589.05n {vdd} 613n {vdd} 613.05n 0 629n 0 629.05n {vdd} 641n {vdd} 641.05n 0)
xth24comp_1 a_th24comp_1 b_th24comp_1 c_th24comp_1 d_th24comp_1 z_th24comp_1 vpwr vgnd th24comp_1
cz_th24comp_1 z_th24comp_1 0 5f
ihold_th24comp_1 0 xth24comp_1.zb pwl(0 0 1.3n 0 1.35n -2e-6 12.95n -2e-6 13n 0 13.3n 0 13.35n -2e-6 24.95n -2e-6 25n 0 37.3n 0 37.35n 2e-6 48.95n 2e-6 49n 0 49.3n 0 49.35n 2e-6 60.95n 2e-6 61n 0 65.3n 0 65.35n -2e-6 76.95n -2e-6 77n 0 77.3n 0 77.35n -2e-6 88.95n -2e-6 89n 0 101.3n 0 101.35n 2e-6 112.95n 2e-6 113n 0 113.3n 0 113.35n 2e-6 124.95n 2e-6 125n 0 129.3n 0 129.35n -2e-6 140.95n -2e-6 141n 0 161.3n 0 161.35n 2e-6 172.95n 2e-6 173n 0 177.3n 0 177.35n -2e-6 188.95n -2e-6 189n 0 209.3n 0 209.35n 2e-6 220.95n 2e-6 221n 0 225.3n 0 225.35n -2e-6 236.95n -2e-6 237n 0 249.3n 0 249.35n 2e-6 260.95n 2e-6 261n 0 265.3n 0 265.35n -2e-6 276.95n -2e-6 277n 0 277.3n 0 277.35n -2e-6 288.95n -2e-6 289n 0 297.3n 0 297.35n 2e-6 308.95n 2e-6 309n 0 313.3n 0 313.35n -2e-6 324.95n -2e-6 325n 0 337.3n 0 337.35n 2e-6 348.95n 2e-6 349n 0 353.3n 0 353.35n -2e-6 364.95n -2e-6 365n 0 365.3n 0 365.35n -2e-6 376.95n -2e-6 377n 0 385.3n 0 385.35n 2e-6 396.95n 2e-6 397n 0 401.3n 0 401.35n -2e-6 412.95n -2e-6 413n 0 425.3n 0 425.35n 2e-6 436.95n 2e-6 437n 0 441.3n 0 441.35n -2e-6 452.95n -2e-6 453n 0 461.3n 0 461.35n 2e-6 472.95n 2e-6 473n 0 473.3n 0 473.35n 2e-6 484.95n 2e-6 485n 0 489.3n 0 489.35n -2e-6 500.95n -2e-6 501n 0 513.3n 0 513.35n 2e-6 524.95n 2e-6 525n 0 529.3n 0 529.35n -2e-6 540.95n -2e-6 541n 0 549.3n 0 549.35n 2e-6 560.95n 2e-6 561n 0 561.3n 0 561.35n 2e-6 572.95n 2e-6 573n 0 577.3n 0 577.35n -2e-6 588.95n -2e-6 589n 0 589.3n 0 589.35n -2e-6 600.95n -2e-6 601n 0 601.3n 0 601.35n -2e-6 612.95n -2e-6 613n 0 617.3n 0 617.35n -2e-6 628.95n -2e-6 629n 0 629.3n 0 629.35n -2e-6 640.95n -2e-6 641n 0 641.3n 0 641.35n -2e-6 652.95n -2e-6 653n 0 657.3n 0 657.35n -2e-6 668.95n -2e-6 669n 0 669.3n 0 669.35n -2e-6 680.95n -2e-6 681n 0 681.3n 0 681.35n -2e-6 692.95n -2e-6 693n 0 697.3n 0 697.35n -2e-6 708.95n -2e-6 709n 0 709.3n 0 709.35n -2e-6 720.95n -2e-6 721n 0 721.3n 0 721.35n -2e-6 732.95n -2e-6 733n 0)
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
*@ step th33_1 0 1n 13n A 1 1
*@ step th33_1 1 13n 25n B 1 1
*@ step th33_1 2 25n 29n C 1 0
*@ step th33_1 3 29n 41n A 0 1
*@ step th33_1 4 41n 53n B 0 1
*@ step th33_1 5 53n 57n C 0 0
*@ step th33_1 6 57n 69n B 1 1
*@ step th33_1 7 69n 81n C 1 1
*@ step th33_1 8 81n 85n A 1 0
*@ step th33_1 9 85n 97n B 0 1
*@ step th33_1 10 97n 109n C 0 1
*@ step th33_1 11 109n 113n A 0 0
*@ step th33_1 12 113n 125n C 1 1
*@ step th33_1 13 125n 137n A 1 1
*@ step th33_1 14 137n 141n B 1 0
*@ step th33_1 15 141n 153n C 0 1
*@ step th33_1 16 153n 165n A 0 1
*@ step th33_1 17 165n 169n B 0 0
*@ step th33_1 18 169n 181n C 1 1
*@ step th33_1 19 181n 193n B 1 1
*@ step th33_1 20 193n 205n B 0 1
*@ step th33_1 21 205n 209n C 0 0
*@ step th33_1 22 209n 221n A 1 1
*@ step th33_1 23 221n 233n C 1 1
*@ step th33_1 24 233n 245n C 0 1
*@ step th33_1 25 245n 249n A 0 0
*@ step th33_1 26 249n 261n B 1 1
*@ step th33_1 27 261n 273n A 1 1
*@ step th33_1 28 273n 285n A 0 1
*@ step th33_1 29 285n 289n B 0 0
*@ step th33_1 30 289n 301n B 1 1
*@ step th33_1 31 301n 313n C 1 1
*@ step th33_1 32 313n 325n C 0 1
*@ step th33_1 33 325n 329n B 0 0
*@ step th33_1 34 329n 341n A 1 1
*@ step th33_1 35 341n 353n C 1 1
*@ step th33_1 36 353n 365n A 0 1
*@ step th33_1 37 365n 369n C 0 0
*@ step th33_1 38 369n 381n A 1 1
*@ step th33_1 39 381n 393n B 1 1
*@ step th33_1 40 393n 405n B 0 1
*@ step th33_1 41 405n 409n A 0 0
*@ step th33_1 42 409n 421n A 1 1
*@ step th33_1 43 421n 433n B 1 1
*@ step th33_1 44 433n 437n C 1 0
*@ step th33_1 45 437n 449n A 0 1
*@ step th33_1 46 449n 461n C 0 1
*@ step th33_1 47 461n 465n B 0 0
*@ step th33_1 48 465n 477n A 1 1
*@ step th33_1 49 477n 489n B 1 1
*@ step th33_1 50 489n 493n C 1 0
*@ step th33_1 51 493n 505n B 0 1
*@ step th33_1 52 505n 517n A 0 1
*@ step th33_1 53 517n 521n C 0 0
*@ step th33_1 54 521n 533n A 1 1
*@ step th33_1 55 533n 545n B 1 1
*@ step th33_1 56 545n 549n C 1 0
*@ step th33_1 57 549n 561n C 0 1
*@ step th33_1 58 561n 573n B 0 1
*@ step th33_1 59 573n 577n A 0 0
* th33_1
va_th33_1 a_th33_1 0 pwl(0 0 1n 0 1.05n {vdd} 29n {vdd} 29.05n 0 81n 0 81.05n {vdd} 109n {vdd} 109.05n 0 125n 0 125.05n {vdd} 153n {vdd} 153.05n 0 209n 0 209.05n {vdd} 245n {vdd} 245.05n 0 261n 0 261.05n {vdd} 273n {vdd} 273.05n 0 329n 0 329.05n {vdd} 353n {vdd} 353.05n 0 369n 0 369.05n {vdd} 405n {vdd} 405.05n 0 409n 0 409.05n {vdd} 437n {vdd} 437.05n 0 465n 0 465.05n {vdd} 505n {vdd} 505.05n 0 521n 0 521.05n {vdd} 573n {vdd} 573.05n 0)
vb_th33_1 b_th33_1 0 pwl(0 0 13n 0 13.05n {vdd} 41n {vdd} 41.05n 0 57n 0 57.05n {vdd} 85n {vdd} 85.05n 0 137n 0 137.05n {vdd} 165n {vdd} 165.05n 0 181n 0 181.05n {vdd} 193n {vdd} 193.05n 0 249n 0 249.05n {vdd} 285n {vdd} 285.05n 0 289n 0 289.05n {vdd} 325n {vdd} 325.05n 0 381n 0 381.05n {vdd} 393n {vdd} 393.05n 0 421n 0 421.05n {vdd} 461n {vdd} 461.05n 0 477n 0 477.05n {vdd} 493n {vdd} 493.05n 0 533n 0 533.05n {vdd} 561n {vdd} 561.05n 0)
vc_th33_1 c_th33_1 0 pwl(0 0 25n 0 25.05n {vdd} 53n {vdd} 53.05n 0 69n 0 69.05n {vdd} 97n {vdd} 97.05n 0 113n 0 113.05n {vdd} 141n {vdd} 141.05n 0 169n 0 169.05n {vdd} 205n {vdd} 205.05n 0 221n 0 221.05n {vdd} 233n {vdd} 233.05n 0 301n 0 301.05n {vdd} 313n {vdd} 313.05n 0 341n 0 341.05n {vdd} 365n {vdd} 365.05n 0 433n 0 433.05n {vdd} 449n {vdd} 449.05n 0 489n 0 489.05n {vdd} 517n {vdd} 517.05n 0 545n 0 545.05n {vdd} 549n {vdd} 549.05n 0)
xth33_1 a_th33_1 b_th33_1 c_th33_1 z_th33_1 vpwr vgnd th33_1
cz_th33_1 z_th33_1 0 5f
ihold_th33_1 0 xth33_1.zb pwl(0 0 1.3n 0 1.35n -2e-6 12.95n -2e-6 13n 0 13.3n 0 13.35n -2e-6 24.95n -2e-6 25n 0 29.3n 0 29.35n 2e-6 40.95n 2e-6 41n 0 41.3n 0 41.35n 2e-6 52.95n 2e-6 53n 0 57.3n 0 57.35n -2e-6 68.95n -2e-6 69n 0 69.3n 0 69.35n -2e-6 80.95n -2e-6 81n 0 85.3n 0 85.35n 2e-6 96.95n 2e-6 97n 0 97.3n 0 97.35n 2e-6 108.95n 2e-6 109n 0 113.3n 0 113.35n -2e-6 124.95n -2e-6 125n 0 125.3n 0 125.35n -2e-6 136.95n -2e-6 137n 0 141.3n 0 141.35n 2e-6 152.95n 2e-6 153n 0 153.3n 0 153.35n 2e-6 164.95n 2e-6 165n 0 169.3n 0 169.35n -2e-6 180.95n -2e-6 181n 0 181.3n 0 181.35n -2e-6 192.95n -2e-6 193n 0 193.3n 0 193.35n -2e-6 204.95n -2e-6 205n 0 209.3n 0 209.35n -2e-6 220.95n -2e-6 221n 0 221.3n 0 221.35n -2e-6 232.95n -2e-6 233n 0 233.3n 0 233.35n -2e-6 244.95n -2e-6 245n 0 249.3n 0 249.35n -2e-6 260.95n -2e-6 261n 0 261.3n 0 261.35n -2e-6 272.95n -2e-6 273n 0 273.3n 0 273.35n -2e-6 284.95n -2e-6 285n 0 289.3n 0 289.35n -2e-6 300.95n -2e-6 301n 0 301.3n 0 301.35n -2e-6 312.95n -2e-6 313n 0 313.3n 0 313.35n -2e-6 324.95n -2e-6 325n 0 329.3n 0 329.35n -2e-6 340.95n -2e-6 341n 0 341.3n 0 341.35n -2e-6 352.95n -2e-6 353n 0 353.3n 0 353.35n -2e-6 364.95n -2e-6 365n 0 369.3n 0 369.35n -2e-6 380.95n -2e-6 381n 0 381.3n 0 381.35n -2e-6 392.95n -2e-6 393n 0 393.3n 0 393.35n -2e-6 404.95n -2e-6 405n 0 409.3n 0 409.35n -2e-6 420.95n -2e-6 421n 0 421.3n 0 421.35n -2e-6 432.95n -2e-6 433n 0 437.3n 0 437.35n 2e-6 448.95n 2e-6 449n 0 449.3n 0 449.35n 2e-6 460.95n 2e-6 461n 0 465.3n 0 465.35n -2e-6 476.95n -2e-6 477n 0 477.3n 0 477.35n -2e-6 488.95n -2e-6 489n 0 493.3n 0 493.35n 2e-6 504.95n 2e-6 505n 0 505.3n 0 505.35n 2e-6 516.95n 2e-6 517n 0 521.3n 0 521.35n -2e-6 532.95n -2e-6 533n 0 533.3n 0 533.35n -2e-6 544.95n -2e-6 545n 0 549.3n 0 549.35n 2e-6 560.95n 2e-6 561n 0 561.3n 0 561.35n 2e-6 572.95n 2e-6 573n 0)
.tran 0.2n 866n
.control
set wr_singlescale
set wr_vecnames
run
wrdata wavefront.data v(z_th22_1) v(z_th23_1) v(z_th34w2_1) v(z_thand0_1) v(z_th24comp_1) v(z_th12_1) v(z_th13_1) v(z_th33_1)
.endc
.end
