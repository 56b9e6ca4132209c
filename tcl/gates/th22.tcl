proc acorn::gates::th22 {} {
    dict create name th22 threshold 2 weights {A 1 B 1} pins {A B} set {A*B} wn 0.50 wp 1.00
}
