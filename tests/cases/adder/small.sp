* adder test deck: three additions at made-up phase lengths, stimulus left out
*@ corner tt 1.8 2 2
*@ corner ss 1.6 3 3
*@ addition 0 5 9 0
*@ addition 1 15 1 0
*@ addition 2 10 7 1
.end
