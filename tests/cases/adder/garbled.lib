/* Test input for tests/adder.test: slow_carry.lib cut off inside a cell, so its groups are never closed. */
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
