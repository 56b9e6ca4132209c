* NULL-wait case: two arcs of th12_1 A
*@ hold 1000
*@ arc th12_1_a_1 th12_1 A 0.01 0.0005
*@ arc th12_1_a_2 th12_1 A 0.1 0.005
