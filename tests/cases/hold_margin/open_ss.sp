* hold-margin hand check of th23_1 at ss, open
*@ pulse 5.0 50.0
*@ bounds 0.25 64.0
*@ steps 12
*@ times 3.45 3.5 5.0
*@ state th23_1_z1_a th23_1 1
