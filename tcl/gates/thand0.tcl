proc acorn::gates::thand0 {} {
    dict create name thand0 equation {A*B+B*C+A*D} pins {A B C D} \
        set {A*(B+D)+B*C} wn 0.42 wp 1.10
}
