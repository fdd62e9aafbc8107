/* ebufn_8 at tt with its disable tables, for the disable gate's tests. Z is indexed by total net capacitance, its 0.011 pF included. */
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
                    index_2 ("0.0115, 0.016, 0.061, 0.461");
                    values ("0.15, 0.16, 0.22, 0.60", \
                            "0.20, 0.21, 0.27, 0.65", \
                            "0.45, 0.46, 0.52, 0.90");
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
