/* Grading case tt_10y, written by the SNAG project with write_cases.py. */
library ("case_tt_10y") {
    delay_model : "table_lookup";
    time_unit : "1ns";
    capacitive_load_unit (1, "pf");
    cell ("sky130_fd_sc_hd__inv_1") {
        pin ("A") {
            direction : "input";
            capacitance : 0.002;
        }
        pin ("Y") {
            direction : "output";
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("delay_template_2x2") {
                    index_1 ("0.01, 1.4");
                    index_2 ("0.0005, 0.05");
                    values ("0.0035, 0.031", \
                            "0.101, 0.201");
                }
                cell_fall ("delay_template_2x2") {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.0005, 0.05");
                    values ("-0.13, 0.01", \
                            "0.02, 0.08");
                }
                rise_transition ("delay_template_2x2") {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.0005, 0.05");
                    values ("0.011, 0.043", \
                            "0.101, 0.302");
                }
                fall_transition ("delay_template_2x2") {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.0005, 0.05");
                    values ("0.008, 0.03", \
                            "0.09, 0.25");
                }
            }
        }
    }
    cell ("sky130_fd_sc_hd__nand2_1") {
        pin ("A") {
            direction : "input";
            capacitance : 0.002;
        }
        pin ("B") {
            direction : "input";
            capacitance : 0.002;
        }
        pin ("Y") {
            direction : "output";
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("delay_template_2x2") {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.0005, 0.05");
                    values ("0.10519, 0.104", \
                            "0.103, 0.102");
                }
                cell_fall ("delay_template_2x2") {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.0005, 0.05");
                    values ("0.02, 0.05", \
                            "0.06, 0.09");
                }
                rise_transition ("delay_template_2x2") {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.0005, 0.05");
                    values ("0.01, 0.04", \
                            "0.1, 0.3");
                }
                fall_transition ("delay_template_2x2") {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.0005, 0.05");
                    values ("0.01, 0.04", \
                            "0.1, 0.3");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("delay_template_2x2") {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.0005, 0.05");
                    values ("0.10521, 0.104", \
                            "0.103, 0.102");
                }
                cell_fall ("delay_template_2x2") {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.0005, 0.05");
                    values ("0.02, 0.05", \
                            "0.06, 0.09");
                }
                rise_transition ("delay_template_2x2") {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.0005, 0.05");
                    values ("0.01, 0.04", \
                            "0.1, 0.3");
                }
                fall_transition ("delay_template_2x2") {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.0005, 0.05");
                    values ("0.01, 0.04", \
                            "0.1, 0.3");
                }
            }
        }
    }
    cell ("sky130_fd_sc_hd__buf_1") {
        pin ("A") {
            direction : "input";
            capacitance : 0.002;
        }
        pin ("X") {
            direction : "output";
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("delay_template_2x2") {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.0005, 0.05");
                    values ("0.052, 0.104", \
                            "0.208, 0.312");
                }
                cell_fall ("delay_template_2x2") {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.0005, 0.05");
                    values ("0.055, 0.11", \
                            "0.22, 0.33");
                }
                rise_transition ("delay_template_2x2") {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.0005, 0.05");
                    values ("0.01, 0.04", \
                            "0.1, 0.3");
                }
                fall_transition ("delay_template_2x2") {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.0005, 0.05");
                    values ("0.01, 0.04", \
                            "0.1, 0.3");
                }
            }
        }
    }
    cell ("sky130_fd_sc_hd__nand3b_1") {
        pin ("A_N") {
            direction : "input";
            capacitance : 0.002;
        }
        pin ("B") {
            direction : "input";
            capacitance : 0.002;
        }
        pin ("C") {
            direction : "input";
            capacitance : 0.002;
        }
        pin ("Y") {
            direction : "output";
            timing () {
                related_pin : "A_N";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("delay_template_2x2") {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.0005, 0.05");
                    values ("0.0503, 0.1003", \
                            "0.2003, 0.3003");
                }
                cell_fall ("delay_template_2x2") {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.0005, 0.05");
                    values ("0.054, 0.108", \
                            "0.216, 0.324");
                }
                rise_transition ("delay_template_2x2") {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.0005, 0.05");
                    values ("0.01, 0.04", \
                            "0.1, 0.3");
                }
                fall_transition ("delay_template_2x2") {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.0005, 0.05");
                    values ("0.01, 0.04", \
                            "0.1, 0.3");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("delay_template_2x2") {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.0005, 0.05");
                    values ("0.05, 0.1", \
                            "0.2, 0.3");
                }
                cell_fall ("delay_template_2x2") {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.0005, 0.05");
                    values ("0.02, 0.05", \
                            "0.06, 0.09");
                }
                rise_transition ("delay_template_2x2") {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.0005, 0.05");
                    values ("0.01, 0.04", \
                            "0.1, 0.3");
                }
                fall_transition ("delay_template_2x2") {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.0005, 0.05");
                    values ("0.01, 0.04", \
                            "0.1, 0.3");
                }
            }
            timing () {
                related_pin : "C";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("delay_template_2x2") {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.0005, 0.05");
                    values ("0.05, 0.1", \
                            "0.2, 0.3");
                }
                cell_fall ("delay_template_2x2") {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.0005, 0.05");
                    values ("0.02, 0.05", \
                            "0.06, 0.09");
                }
                rise_transition ("delay_template_2x2") {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.0005, 0.05");
                    values ("0.01, 0.04", \
                            "0.1, 0.3");
                }
                fall_transition ("delay_template_2x2") {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.0005, 0.05");
                    values ("0.01, 0.04", \
                            "0.1, 0.3");
                }
            }
        }
    }
    cell ("sky130_fd_sc_hd__ebufn_8") {
        pin ("A") {
            direction : "input";
            capacitance : 0.002;
        }
        pin ("TE_B") {
            direction : "input";
            capacitance : 0.002;
        }
        pin ("Z") {
            direction : "output";
            capacitance : 0.0116897;
            function : "A";
            three_state : "TE_B";
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("delay_template_2x2") {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.0121897, 0.0616897");
                    values ("0.11, 0.21", \
                            "0.31, 0.41");
                }
                cell_fall ("delay_template_2x2") {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.0121897, 0.0616897");
                    values ("0.1, 0.2", \
                            "0.3, 0.4");
                }
                rise_transition ("delay_template_2x2") {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.0121897, 0.0616897");
                    values ("0.012, 0.042", \
                            "0.102, 0.302");
                }
                fall_transition ("delay_template_2x2") {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.0121897, 0.0616897");
                    values ("0.01, 0.04", \
                            "0.1, 0.3");
                }
            }
            timing () {
                related_pin : "TE_B";
                timing_sense : "negative_unate";
                timing_type : "three_state_enable";
                cell_rise ("delay_template_2x2") {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.0121897, 0.0616897");
                    values ("0.12, 0.22", \
                            "0.32, 0.42");
                }
                cell_fall ("delay_template_2x2") {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.0121897, 0.0616897");
                    values ("0.1, 0.2", \
                            "0.3, 0.4");
                }
                rise_transition ("delay_template_2x2") {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.0121897, 0.0616897");
                    values ("0.01, 0.04", \
                            "0.1, 0.3");
                }
                fall_transition ("delay_template_2x2") {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.0121897, 0.0616897");
                    values ("0.01, 0.04", \
                            "0.1, 0.3");
                }
            }
            timing () {
                related_pin : "TE_B";
                timing_sense : "positive_unate";
                timing_type : "three_state_disable";
                cell_rise ("delay_template_2x2") {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.0121897, 0.0616897");
                    values ("0.03, 0.03", \
                            "0.05, 0.05");
                }
                cell_fall ("delay_template_2x2") {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.0121897, 0.0616897");
                    values ("0.03, 0.03", \
                            "0.05, 0.05");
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
    cell ("sky130_fd_sc_hd__mux2i_1") {
        pin ("A0") {
            direction : "input";
            capacitance : 0.002;
        }
        pin ("A1") {
            direction : "input";
            capacitance : 0.002;
        }
        pin ("S") {
            direction : "input";
            capacitance : 0.002;
        }
        pin ("Y") {
            direction : "output";
            timing () {
                related_pin : "A0";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                when : "!A1&!S";
                cell_rise ("delay_template_2x2") {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.0005, 0.05");
                    values ("0.103, 0.103", \
                            "0.103, 0.103");
                }
                cell_fall ("delay_template_2x2") {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.0005, 0.05");
                    values ("0.02, 0.05", \
                            "0.06, 0.09");
                }
                rise_transition ("delay_template_2x2") {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.0005, 0.05");
                    values ("0.01, 0.04", \
                            "0.1, 0.3");
                }
                fall_transition ("delay_template_2x2") {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.0005, 0.05");
                    values ("0.01, 0.04", \
                            "0.1, 0.3");
                }
            }
            timing () {
                related_pin : "A0";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                when : "A1&!S";
                cell_rise ("delay_template_2x2") {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.0005, 0.05");
                    values ("0.109, 0.109", \
                            "0.109, 0.109");
                }
                cell_fall ("delay_template_2x2") {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.0005, 0.05");
                    values ("0.02, 0.05", \
                            "0.06, 0.09");
                }
                rise_transition ("delay_template_2x2") {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.0005, 0.05");
                    values ("0.01, 0.04", \
                            "0.1, 0.3");
                }
                fall_transition ("delay_template_2x2") {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.0005, 0.05");
                    values ("0.01, 0.04", \
                            "0.1, 0.3");
                }
            }
            timing () {
                related_pin : "A1";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                when : "!A0&S";
                cell_rise ("delay_template_2x2") {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.0005, 0.05");
                    values ("0.1, 0.1", \
                            "0.1, 0.1");
                }
                cell_fall ("delay_template_2x2") {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.0005, 0.05");
                    values ("0.02, 0.05", \
                            "0.06, 0.09");
                }
                rise_transition ("delay_template_2x2") {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.0005, 0.05");
                    values ("0.01, 0.04", \
                            "0.1, 0.3");
                }
                fall_transition ("delay_template_2x2") {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.0005, 0.05");
                    values ("0.01, 0.04", \
                            "0.1, 0.3");
                }
            }
            timing () {
                related_pin : "A1";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                when : "A0&S";
                cell_rise ("delay_template_2x2") {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.0005, 0.05");
                    values ("0.1, 0.1", \
                            "0.1, 0.1");
                }
                cell_fall ("delay_template_2x2") {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.0005, 0.05");
                    values ("0.02, 0.05", \
                            "0.06, 0.09");
                }
                rise_transition ("delay_template_2x2") {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.0005, 0.05");
                    values ("0.01, 0.04", \
                            "0.1, 0.3");
                }
                fall_transition ("delay_template_2x2") {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.0005, 0.05");
                    values ("0.01, 0.04", \
                            "0.1, 0.3");
                }
            }
            timing () {
                related_pin : "S";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                when : "A0&!A1";
                cell_rise ("delay_template_2x2") {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.0005, 0.05");
                    values ("0.054, 0.108", \
                            "0.216, 0.324");
                }
                cell_fall ("delay_template_2x2") {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.0005, 0.05");
                    values ("0.05, 0.1", \
                            "0.2, 0.3");
                }
                rise_transition ("delay_template_2x2") {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.0005, 0.05");
                    values ("0.01, 0.04", \
                            "0.1, 0.3");
                }
                fall_transition ("delay_template_2x2") {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.0005, 0.05");
                    values ("0.01, 0.04", \
                            "0.1, 0.3");
                }
            }
            timing () {
                related_pin : "S";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                when : "!A0&A1";
                cell_rise ("delay_template_2x2") {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.0005, 0.05");
                    values ("0.051, 0.102", \
                            "0.204, 0.306");
                }
                cell_fall ("delay_template_2x2") {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.0005, 0.05");
                    values ("0.05, 0.1", \
                            "0.2, 0.3");
                }
                rise_transition ("delay_template_2x2") {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.0005, 0.05");
                    values ("0.01, 0.04", \
                            "0.1, 0.3");
                }
                fall_transition ("delay_template_2x2") {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.0005, 0.05");
                    values ("0.01, 0.04", \
                            "0.1, 0.3");
                }
            }
        }
    }
    cell ("sky130_fd_sc_hd__fa_1") {
        pin ("A") {
            direction : "input";
            capacitance : 0.002;
        }
        pin ("COUT") {
            direction : "output";
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                when : "!B&CIN";
                cell_rise ("delay_template_2x2") {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.0005, 0.05");
                    values ("0.05, 0.1", \
                            "0.2, 0.3");
                }
                cell_fall ("delay_template_2x2") {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.0005, 0.05");
                    values ("0.05, 0.1", \
                            "0.2, 0.3");
                }
                rise_transition ("delay_template_2x2") {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.0005, 0.05");
                    values ("0.01, 0.04", \
                            "0.1, 0.3");
                }
                fall_transition ("delay_template_2x2") {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.0005, 0.05");
                    values ("0.01, 0.04", \
                            "0.1, 0.3");
                }
            }
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                when : "B&!CIN";
                cell_rise ("delay_template_2x2") {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.0005, 0.05");
                    values ("0.05, 0.1", \
                            "0.2, 0.3");
                }
                cell_fall ("delay_template_2x2") {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.0005, 0.05");
                    values ("0.05, 0.1", \
                            "0.2, 0.3");
                }
                rise_transition ("delay_template_2x2") {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.0005, 0.05");
                    values ("0.01, 0.04", \
                            "0.1, 0.3");
                }
                fall_transition ("delay_template_2x2") {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.0005, 0.05");
                    values ("0.01, 0.04", \
                            "0.1, 0.3");
                }
            }
        }
        pin ("SUM") {
            direction : "output";
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                when : "!B&!CIN";
                cell_rise ("delay_template_2x2") {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.0005, 0.05");
                    values ("0.1, 0.2", \
                            "0.3, 0.4");
                }
                cell_fall ("delay_template_2x2") {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.0005, 0.05");
                    values ("0.102, 0.204", \
                            "0.306, 0.408");
                }
                rise_transition ("delay_template_2x2") {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.0005, 0.05");
                    values ("0.01, 0.04", \
                            "0.1, 0.3");
                }
                fall_transition ("delay_template_2x2") {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.0005, 0.05");
                    values ("0.01, 0.04", \
                            "0.1, 0.3");
                }
            }
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                when : "!B&CIN";
                cell_rise ("delay_template_2x2") {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.0005, 0.05");
                    values ("0.1, 0.2", \
                            "0.3, 0.4");
                }
                cell_fall ("delay_template_2x2") {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.0005, 0.05");
                    values ("0.11, 0.22", \
                            "0.33, 0.44");
                }
                rise_transition ("delay_template_2x2") {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.0005, 0.05");
                    values ("0.01, 0.04", \
                            "0.1, 0.3");
                }
                fall_transition ("delay_template_2x2") {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.0005, 0.05");
                    values ("0.01, 0.04", \
                            "0.1, 0.3");
                }
            }
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                when : "B&!CIN";
                cell_rise ("delay_template_2x2") {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.0005, 0.05");
                    values ("0.1, 0.2", \
                            "0.3, 0.4");
                }
                cell_fall ("delay_template_2x2") {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.0005, 0.05");
                    values ("0.106, 0.212", \
                            "0.318, 0.424");
                }
                rise_transition ("delay_template_2x2") {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.0005, 0.05");
                    values ("0.01, 0.04", \
                            "0.1, 0.3");
                }
                fall_transition ("delay_template_2x2") {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.0005, 0.05");
                    values ("0.01, 0.04", \
                            "0.1, 0.3");
                }
            }
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                when : "B&CIN";
                cell_rise ("delay_template_2x2") {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.0005, 0.05");
                    values ("0.1, 0.2", \
                            "0.3, 0.4");
                }
                cell_fall ("delay_template_2x2") {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.0005, 0.05");
                    values ("0.104, 0.208", \
                            "0.312, 0.416");
                }
                rise_transition ("delay_template_2x2") {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.0005, 0.05");
                    values ("0.01, 0.04", \
                            "0.1, 0.3");
                }
                fall_transition ("delay_template_2x2") {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.0005, 0.05");
                    values ("0.01, 0.04", \
                            "0.1, 0.3");
                }
            }
        }
    }
}
