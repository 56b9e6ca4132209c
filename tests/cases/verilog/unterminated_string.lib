/* Test input for tests/verilog.test, standing for the ss corner. The values are made up for the test. */
/* A related_pin string of th22_1 is not closed. */
library ("acorn_ss_th22") {
    delay_model : table_lookup;
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    leakage_power_unit : "1nW";
    capacitive_load_unit (1, pf);
    nom_process : 1.0;
    nom_voltage : 1.6;
    nom_temperature : 100.0;
    voltage_map ("VPWR", 1.6);
    voltage_map ("VGND", 0.0);
    operating_conditions ("ss") {
        process : 1.0;
        voltage : 1.6;
        temperature : 100.0;
    }
    default_operating_conditions : "ss";
    lu_table_template ("delay_template") {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1 ("0.02, 0.06, 0.15, 0.4");
        index_2 ("0.001, 0.004, 0.012, 0.03");
    }
    power_lut_template ("energy_template") {
        variable_1 : input_transition_time;
        variable_2 : total_output_net_capacitance;
        index_1 ("0.02, 0.4");
        index_2 ("0.001, 0.03");
    }
    cell ("th22_1") {
        area : 3.680;
        pg_pin ("VPWR") {
            voltage_name : "VPWR";
            pg_type : primary_power;
        }
        pg_pin ("VGND") {
            voltage_name : "VGND";
            pg_type : primary_ground;
        }
        leakage_power () {
            value : 0.0850;
        }
        statetable ("A B", "IQ") {
            table : "L L : - : L, \
                     L H : - : N, \
                     H L : - : N, \
                     H H : - : H";
        }
        pin ("A") {
            direction : input;
            capacitance : 0.0017;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("B") {
            direction : input;
            capacitance : 0.0019;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("Z") {
            direction : output;
            state_function : "IQ";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "A";
                timing_type : combinational_rise;
                timing_sense : positive_unate;
                cell_rise ("delay_template") {
                    index_1 ("0.02, 0.06, 0.15, 0.4");
                    index_2 ("0.001, 0.004, 0.012, 0.03");
                    values ("0.1428, 0.1841, 0.2942, 0.5421", \
                            "0.1771, 0.2194, 0.3323, 0.5863", \
                            "0.2544, 0.2990, 0.4180, 0.6857", \
                            "0.4690, 0.5200, 0.6560, 0.9620");
                }
                rise_transition ("delay_template") {
                    index_1 ("0.02, 0.06, 0.15, 0.4");
                    index_2 ("0.001, 0.004, 0.012, 0.03");
                    values ("0.0986, 0.1598, 0.3230, 0.6902", \
                            "0.1530, 0.2142, 0.3774, 0.7446", \
                            "0.2754, 0.3366, 0.4998, 0.8670", \
                            "0.6154, 0.6766, 0.8398, 1.2070");
                }
            }
            timing () {
                related_pin : "A";
                timing_type : combinational_fall;
                timing_sense : positive_unate;
                cell_fall ("delay_template") {
                    index_1 ("0.02, 0.06, 0.15, 0.4");
                    index_2 ("0.001, 0.004, 0.012, 0.03");
                    values ("0.1190, 0.1501, 0.2330, 0.4197", \
                            "0.1465, 0.1786, 0.2643, 0.4571", \
                            "0.2085, 0.2429, 0.3347, 0.5413", \
                            "0.3806, 0.4214, 0.5302, 0.7750");
                }
                fall_transition ("delay_template") {
                    index_1 ("0.02, 0.06, 0.15, 0.4");
                    index_2 ("0.001, 0.004, 0.012, 0.03");
                    values ("0.0986, 0.1598, 0.3230, 0.6902", \
                            "0.1530, 0.2142, 0.3774, 0.7446", \
                            "0.2754, 0.3366, 0.4998, 0.8670", \
                            "0.6154, 0.6766, 0.8398, 1.2070");
                }
            }
            timing () {
                related_pin : "B;
                timing_type : combinational_rise;
                timing_sense : positive_unate;
                cell_rise ("delay_template") {
                    index_1 ("0.02, 0.06, 0.15, 0.4");
                    index_2 ("0.001, 0.004, 0.012, 0.03");
                    values ("0.1683, 0.2096, 0.3197, 0.5676", \
                            "0.2026, 0.2449, 0.3578, 0.6118", \
                            "0.2799, 0.3245, 0.4435, 0.7113", \
                            "0.4945, 0.5455, 0.6815, 0.9875");
                }
                rise_transition ("delay_template") {
                    index_1 ("0.02, 0.06, 0.15, 0.4");
                    index_2 ("0.001, 0.004, 0.012, 0.03");
                    values ("0.0986, 0.1598, 0.3230, 0.6902", \
                            "0.1530, 0.2142, 0.3774, 0.7446", \
                            "0.2754, 0.3366, 0.4998, 0.8670", \
                            "0.6154, 0.6766, 0.8398, 1.2070");
                }
            }
            timing () {
                related_pin : "B";
                timing_type : combinational_fall;
                timing_sense : positive_unate;
                cell_fall ("delay_template") {
                    index_1 ("0.02, 0.06, 0.15, 0.4");
                    index_2 ("0.001, 0.004, 0.012, 0.03");
                    values ("0.1445, 0.1756, 0.2585, 0.4452", \
                            "0.1720, 0.2041, 0.2898, 0.4826", \
                            "0.2340, 0.2684, 0.3602, 0.5667", \
                            "0.4061, 0.4469, 0.5557, 0.8005");
                }
                fall_transition ("delay_template") {
                    index_1 ("0.02, 0.06, 0.15, 0.4");
                    index_2 ("0.001, 0.004, 0.012, 0.03");
                    values ("0.0986, 0.1598, 0.3230, 0.6902", \
                            "0.1530, 0.2142, 0.3774, 0.7446", \
                            "0.2754, 0.3366, 0.4998, 0.8670", \
                            "0.6154, 0.6766, 0.8398, 1.2070");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_template") {
                    index_1 ("0.02, 0.4");
                    index_2 ("0.001, 0.03");
                    values ("0.0011, 0.0013", \
                            "0.0015, 0.0018");
                }
                fall_power ("energy_template") {
                    index_1 ("0.02, 0.4");
                    index_2 ("0.001, 0.03");
                    values ("0.0011, 0.0013", \
                            "0.0015, 0.0018");
                }
            }
            internal_power () {
                related_pin : "B";
                rise_power ("energy_template") {
                    index_1 ("0.02, 0.4");
                    index_2 ("0.001, 0.03");
                    values ("0.0011, 0.0013", \
                            "0.0015, 0.0018");
                }
                fall_power ("energy_template") {
                    index_1 ("0.02, 0.4");
                    index_2 ("0.001, 0.03");
                    values ("0.0011, 0.0013", \
                            "0.0015, 0.0018");
                }
            }
        }
    }
}
