proc acorn::gates::th23 {} {
    dict create name th23 threshold 2 weights {A 1 B 1 C 1} pins {A B C} \
        set {A*(B+C)+B*C} wn 0.42 wp 1.00
}
