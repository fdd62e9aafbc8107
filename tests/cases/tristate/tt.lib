/* ebufn_8 at tt with every timing group of Z, for the tests of the three-state gate. Z is indexed by total net capacitance, its 0.011 pF included. */
library ("snag_sky130_fd_sc_hd__tt") {
    delay_model : "table_lookup";
    time_unit : "1ns";
    capacitive_load_unit (1, "pf");
    cell ("sky130_fd_sc_hd__ebufn_8") {
        area : 17.5168;
        pin ("A") {
            direction : "input";
            capacitance : 0.0024;
        }
        pin ("TE_B") {
            direction : "input";
            capacitance : 0.0068;
        }
        pin ("Z") {
            direction : "output";
            function : "A";
            three_state : "TE_B";
            capacitance : 0.0110;
            max_capacitance : 0.461;
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("delay_template_3x4") {
                    index_1 ("0.01, 0.12, 1.5");
                    index_2 ("0.0115, 0.02, 0.09, 0.511");
                    values ("0.15, 0.16, 0.22, 0.60", \
                            "0.20, 0.21, 0.27, 0.65", \
                            "0.45, 0.46, 0.52, 0.90");
                }
                cell_fall ("delay_template_3x4") {
                    index_1 ("0.01, 0.12, 1.5");
                    index_2 ("0.0115, 0.02, 0.09, 0.511");
                    values ("0.13, 0.14, 0.19, 0.52", \
                            "0.18, 0.19, 0.24, 0.57", \
                            "0.43, 0.44, 0.49, 0.82");
                }
                rise_transition ("delay_template_3x4") {
                    index_1 ("0.01, 0.12, 1.5");
                    index_2 ("0.0115, 0.02, 0.09, 0.511");
                    values ("0.031, 0.041, 0.11, 0.81", \
                            "0.051, 0.061, 0.13, 0.83", \
                            "0.311, 0.321, 0.39, 1.09");
                }
                fall_transition ("delay_template_3x4") {
                    index_1 ("0.01, 0.12, 1.5");
                    index_2 ("0.0115, 0.02, 0.09, 0.511");
                    values ("0.027, 0.037, 0.09, 0.67", \
                            "0.047, 0.057, 0.11, 0.69", \
                            "0.287, 0.297, 0.35, 0.93");
                }
            }
            timing () {
                related_pin : "TE_B";
                timing_sense : "negative_unate";
                timing_type : "three_state_enable";
                cell_rise ("delay_template_3x4") {
                    index_1 ("0.01, 0.12, 1.5");
                    index_2 ("0.0115, 0.016, 0.061, 0.461");
                    values ("0.110, 0.115, 0.16, 0.50", \
                            "0.160, 0.165, 0.21, 0.55", \
                            "0.410, 0.415, 0.46, 0.80");
                }
                cell_fall ("delay_template_3x4") {
                    index_1 ("0.01, 0.12, 1.5");
                    index_2 ("0.0115, 0.016, 0.061, 0.461");
                    values ("0.140, 0.145, 0.19, 0.47", \
                            "0.190, 0.195, 0.24, 0.52", \
                            "0.440, 0.445, 0.49, 0.77");
                }
                rise_transition ("delay_template_3x4") {
                    index_1 ("0.01, 0.12, 1.5");
                    index_2 ("0.0115, 0.016, 0.061, 0.461");
                    values ("0.033, 0.043, 0.12, 0.84", \
                            "0.053, 0.063, 0.14, 0.86", \
                            "0.313, 0.323, 0.40, 1.12");
                }
                fall_transition ("delay_template_3x4") {
                    index_1 ("0.01, 0.12, 1.5");
                    index_2 ("0.0115, 0.016, 0.061, 0.461");
                    values ("0.029, 0.039, 0.10, 0.69", \
                            "0.049, 0.059, 0.12, 0.71", \
                            "0.289, 0.299, 0.36, 0.95");
                }
            }
            timing () {
                related_pin : "TE_B";
                timing_sense : "positive_unate";
                timing_type : "three_state_disable";
                cell_rise ("delay_template_3x4") {
                    index_1 ("0.01, 0.12, 1.5");
                    index_2 ("0.0115, 0.016, 0.061, 0.461");
                    values ("0.090, 0.090, 0.091, 0.092", \
                            "0.140, 0.140, 0.141, 0.142", \
                            "0.420, 0.420, 0.421, 0.422");
                }
                cell_fall ("delay_template_3x4") {
                    index_1 ("0.01, 0.12, 1.5");
                    index_2 ("0.0115, 0.016, 0.061, 0.461");
                    values ("0.120, 0.120, 0.121, 0.122", \
                            "0.170, 0.170, 0.171, 0.172", \
                            "0.450, 0.450, 0.451, 0.452");
                }
                rise_transition ("scalar") {
                    values ("0.0");
                }
                fall_transition ("scalar") {
                    values ("0.0");
                }
            }
        }
    }
}
