proc acorn::gates::th33 {} {
    dict create name th33 threshold 3 weights {A 1 B 1 C 1} pins {A B C} set {A*B*C} \
        wn 0.42 wp 1.00
}
