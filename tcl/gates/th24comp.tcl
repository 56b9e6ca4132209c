proc acorn::gates::th24comp {} {
    dict create name th24comp equation {A*C+B*C+A*D+B*D} pins {A B C D} \
        set {(A+B)*(C+D)} wn 0.42 wp 1.10
}
