proc acorn::gates::th12 {} {
    dict create name th12 threshold 1 weights {A 1 B 1} pins {A B} set {A+B} wn 0.42 wp 1.10
}
