library ("case") {
    cell ("sky130_fd_sc_hd__maj3_1") {
        area : 10.0096;
        leakage_power () {
            value : 0.002;
            when : "!A&!B&!C";
        }
        pin ("A") {
            capacitance : 0.0027;
            rise_capacitance : 0.0028;
            fall_capacitance : 0.0026;
        }
        pin ("X") {
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.01, 0.2");
                    index_2("0.001, 0.009");
                    values("0.300, 0.400", \
                        "0.500, 0.6x0");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.01, 0.2");
                    index_2("0.001, 0.009");
                    values("0.100, 0.200", \
                        "0.300, 0.400");
                }
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
            }
        }
    }
    cell ("sky130_fd_sc_hd__or2_1") {
        area : 6.256;
    }
}
