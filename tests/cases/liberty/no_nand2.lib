/* Test library of the mapping check without nand2_1, which the check must refuse. */
library ("snag_test_no_nand2") {
    technology ("cmos");
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    leakage_power_unit : "1nW";
    pulling_resistance_unit : "1kohm";
    capacitive_load_unit (1, "pf");
    input_threshold_pct_rise : 50.0;
    input_threshold_pct_fall : 50.0;
    output_threshold_pct_rise : 50.0;
    output_threshold_pct_fall : 50.0;
    slew_lower_threshold_pct_rise : 20.0;
    slew_lower_threshold_pct_fall : 20.0;
    slew_upper_threshold_pct_rise : 80.0;
    slew_upper_threshold_pct_fall : 80.0;
    slew_derate_from_library : 1.0;
    default_max_transition : 1.5;
    nom_process : 1.0;
    nom_voltage : 1.8;
    nom_temperature : 25.0;
    operating_conditions ("tt_025C_1v80") {
        process : 1.0;
        voltage : 1.8;
        temperature : 25.0;
        tree_type : "balanced_tree";
    }
    default_operating_conditions : "tt_025C_1v80";
    voltage_map ("VPWR", 1.8);
    voltage_map ("VGND", 0.0);
    voltage_map ("VPB", 1.8);
    voltage_map ("VNB", 0.0);
    lu_table_template ("delay_template_2x2") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("0.01, 1.5");
        index_2 ("0.0005, 0.05");
    }

    cell ("sky130_fd_sc_hd__inv_1") {
        area : 3.7536;
        cell_leakage_power : 1.5;
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            voltage_name : "VGND";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            voltage_name : "VPWR";
        }
        pin ("A") {
            direction : "input";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            capacitance : 0.0023;
        }
        pin ("Y") {
            direction : "output";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            function : "!A";
            max_capacitance : 0.07;
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("delay_template_2x2") {
                    values ("0.03, 0.55", "0.12, 0.68");
                }
                cell_fall ("delay_template_2x2") {
                    values ("0.02, 0.30", "0.10, 0.42");
                }
                rise_transition ("delay_template_2x2") {
                    values ("0.02, 0.90", "0.25, 0.95");
                }
                fall_transition ("delay_template_2x2") {
                    values ("0.02, 0.45", "0.20, 0.52");
                }
            }
        }
    }

    cell ("sky130_fd_sc_hd__buf_1") {
        area : 3.7536;
        cell_leakage_power : 2.0;
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            voltage_name : "VGND";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            voltage_name : "VPWR";
        }
        pin ("A") {
            direction : "input";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            capacitance : 0.0017;
        }
        pin ("X") {
            direction : "output";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            function : "A";
            max_capacitance : 0.13;
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("delay_template_2x2") {
                    values ("0.08, 0.35", "0.20, 0.48");
                }
                cell_fall ("delay_template_2x2") {
                    values ("0.10, 0.32", "0.28, 0.50");
                }
                rise_transition ("delay_template_2x2") {
                    values ("0.02, 0.48", "0.06, 0.50");
                }
                fall_transition ("delay_template_2x2") {
                    values ("0.02, 0.30", "0.06, 0.33");
                }
            }
        }
    }

    cell ("sky130_fd_sc_hd__nand3b_1") {
        area : 10.0096;
        cell_leakage_power : 3.0;
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            voltage_name : "VGND";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            voltage_name : "VPWR";
        }
        pin ("A_N") {
            direction : "input";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            capacitance : 0.0016;
        }
        pin ("B") {
            direction : "input";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            capacitance : 0.0024;
        }
        pin ("C") {
            direction : "input";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            capacitance : 0.0024;
        }
        pin ("Y") {
            direction : "output";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            function : "!(!A_N&B&C)";
            max_capacitance : 0.06;
            timing () {
                related_pin : "A_N";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("delay_template_2x2") {
                    values ("0.12, 0.70", "0.30, 0.88");
                }
                cell_fall ("delay_template_2x2") {
                    values ("0.14, 0.50", "0.33, 0.70");
                }
                rise_transition ("delay_template_2x2") {
                    values ("0.04, 1.05", "0.08, 1.10");
                }
                fall_transition ("delay_template_2x2") {
                    values ("0.05, 0.80", "0.09, 0.84");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("delay_template_2x2") {
                    values ("0.05, 0.66", "0.16, 0.80");
                }
                cell_fall ("delay_template_2x2") {
                    values ("0.06, 0.48", "0.19, 0.62");
                }
                rise_transition ("delay_template_2x2") {
                    values ("0.04, 1.05", "0.26, 1.10");
                }
                fall_transition ("delay_template_2x2") {
                    values ("0.05, 0.80", "0.25, 0.84");
                }
            }
            timing () {
                related_pin : "C";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("delay_template_2x2") {
                    values ("0.05, 0.65", "0.15, 0.79");
                }
                cell_fall ("delay_template_2x2") {
                    values ("0.06, 0.47", "0.18, 0.60");
                }
                rise_transition ("delay_template_2x2") {
                    values ("0.04, 1.04", "0.25, 1.09");
                }
                fall_transition ("delay_template_2x2") {
                    values ("0.05, 0.79", "0.24, 0.83");
                }
            }
        }
    }

    cell ("sky130_fd_sc_hd__ebufn_8") {
        area : 21.2704;
        cell_leakage_power : 12.0;
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            voltage_name : "VGND";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            voltage_name : "VPWR";
        }
        pin ("A") {
            direction : "input";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            capacitance : 0.0019;
        }
        pin ("TE_B") {
            direction : "input";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            capacitance : 0.0068;
        }
        pin ("Z") {
            direction : "output";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            function : "A";
            three_state : "TE_B";
            capacitance : 0.0110;
            max_capacitance : 0.45;
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("delay_template_2x2") {
                    values ("0.15, 0.22", "0.34, 0.42");
                }
                cell_fall ("delay_template_2x2") {
                    values ("0.18, 0.26", "0.45, 0.55");
                }
                rise_transition ("delay_template_2x2") {
                    values ("0.03, 0.12", "0.07, 0.14");
                }
                fall_transition ("delay_template_2x2") {
                    values ("0.03, 0.10", "0.07, 0.12");
                }
            }
            timing () {
                related_pin : "TE_B";
                timing_sense : "negative_unate";
                timing_type : "three_state_enable";
                cell_rise ("delay_template_2x2") {
                    values ("0.16, 0.24", "0.30, 0.38");
                }
                cell_fall ("delay_template_2x2") {
                    values ("0.20, 0.29", "0.36, 0.45");
                }
                rise_transition ("delay_template_2x2") {
                    values ("0.03, 0.12", "0.05, 0.14");
                }
                fall_transition ("delay_template_2x2") {
                    values ("0.03, 0.10", "0.05, 0.12");
                }
            }
            timing () {
                related_pin : "TE_B";
                timing_sense : "positive_unate";
                timing_type : "three_state_disable";
                cell_rise ("delay_template_2x2") {
                    values ("0.09, 0.09", "0.20, 0.20");
                }
                cell_fall ("delay_template_2x2") {
                    values ("0.12, 0.12", "0.25, 0.25");
                }
            }
        }
    }
}
