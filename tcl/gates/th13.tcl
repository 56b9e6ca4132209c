proc acorn::gates::th13 {} {
    dict create name th13 threshold 1 weights {A 1 B 1 C 1} pins {A B C} set {A+B+C} \
        wn 0.42 wp 1.10
}
