library ("case") {
    cell ("th12_1") {
        area : 3.7536;
        pin ("A") {
            capacitance : 0.0015;
        }
        pin ("Z") {
            timing () {
                cell_rise ("delay_7x7") {
                    index_1("0.01, 0.2");
                    index_2("0.0005, 0.009");
                    values("0.050, 0.080", \
                        "0.070, 0.090");
                }
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational_rise";
            }
            timing () {
                cell_fall ("delay_7x7") {
                    index_1("0.01, 0.2");
                    index_2("0.0005, 0.009");
                    values("0.100, 0.200", \
                        "0.300, 0.400");
                }
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational_fall";
            }
        }
    }
}
