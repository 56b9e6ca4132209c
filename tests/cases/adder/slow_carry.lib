/* Test input for tests/adder.test. The values are made up: every table is flat, so a path's delay is the sum of its stage delays. */
/* The carry stage (th23_1 B) is slower than the sum stage (th34w2_1 A), DATA 0.9 and 0.3 ns, NULL 0.5 and 0.2 ns. */
library ("slow_carry") {
    delay_model : table_lookup;
    time_unit : "1ns";
    voltage_unit : "1V";
    capacitive_load_unit (1, pf);
    nom_voltage : 1.8;
    nom_temperature : 25.0;
    lu_table_template ("flat") {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1 ("0.01, 1.5");
        index_2 ("0.0005, 0.15");
    }
    cell ("th23_1") {
        pin ("A") {
            direction : input;
            capacitance : 0.004;
        }
        pin ("B") {
            direction : input;
            capacitance : 0.007;
        }
        pin ("C") {
            direction : input;
            capacitance : 0.007;
        }
        pin ("Z") {
            direction : output;
            timing () {
                related_pin : "B";
                timing_type : "combinational_rise";
                cell_rise ("flat") {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.0005, 0.15");
                    values ("0.9, 0.9", "0.9, 0.9");
                }
                rise_transition ("flat") {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.0005, 0.15");
                    values ("0.2, 0.2", "0.2, 0.2");
                }
            }
            timing () {
                related_pin : "B";
                timing_type : "combinational_fall";
                cell_fall ("flat") {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.0005, 0.15");
                    values ("0.5, 0.5", "0.5, 0.5");
                }
                fall_transition ("flat") {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.0005, 0.15");
                    values ("0.2, 0.2", "0.2, 0.2");
                }
            }
        }
    }
    cell ("th34w2_1") {
        pin ("A") {
            direction : input;
            capacitance : 0.005;
        }
        pin ("B") {
            direction : input;
            capacitance : 0.007;
        }
        pin ("C") {
            direction : input;
            capacitance : 0.007;
        }
        pin ("D") {
            direction : input;
            capacitance : 0.007;
        }
        pin ("Z") {
            direction : output;
            timing () {
                related_pin : "A";
                timing_type : "combinational_rise";
                cell_rise ("flat") {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.0005, 0.15");
                    values ("0.3, 0.3", "0.3, 0.3");
                }
                rise_transition ("flat") {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.0005, 0.15");
                    values ("0.2, 0.2", "0.2, 0.2");
                }
            }
            timing () {
                related_pin : "A";
                timing_type : "combinational_fall";
                cell_fall ("flat") {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.0005, 0.15");
                    values ("0.2, 0.2", "0.2, 0.2");
                }
                fall_transition ("flat") {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.0005, 0.15");
                    values ("0.2, 0.2", "0.2, 0.2");
                }
            }
        }
    }
}
