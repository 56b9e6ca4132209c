proc acorn::gates::th34w2 {} {
    dict create name th34w2 threshold 3 weights {A 2 B 1 C 1 D 1} pins {A B C D} \
        set {A*(B+C+D)+B*C*D} wn 0.60 wp 1.10
}
