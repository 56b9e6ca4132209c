* test input for tests/wavefront.test: a step line with a time in no unit
*@ step th22_1 0 1 11n A 1 1
