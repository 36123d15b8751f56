library ("pincouple_timing_case") {
    delay_model : "table_lookup";
    time_unit : "1ns";
    capacitive_load_unit (1.0, "pf");
    lu_table_template ("delay_2_3") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("1, 2");
        index_2 ("1, 2, 3");
    }
    lu_table_template ("pulse_3") {
        variable_1 : "related_pin_transition";
        index_1 ("1, 2, 3");
    }
/*
    cell ("sky130_fd_sc_hd__case_inv") {
        pin ("Y") {
            timing () {
                related_pin : "A";
                cell_rise ("delay_2_3") {
                    index_1 ("9.0, 9.5");
                    values ("1.0");
                }
            }
        }
    }
*/
    /* cell ("sky130_fd_sc_hd__case_inv") { is the old copy above */
    cell ("sky130_fd_sc_hd__case_inv") {
        pin ("A") {
            direction : "input";
        }
        pin ("Y") {
            direction : "output";
            function : "!A";
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                cell_rise ("delay_2_3") {
                    index_1 ("0.1, 0.2");
                    index_2 ("0.001, 0.01, 0.1");
                    values ("0.11, 0.12, 0.13", \
                            "0.21, 0.22, 0.23");
                }
                rise_transition ("scalar") {
                    values ("0.5");
                }
            }
        }
    }
    cell ("sky130_fd_sc_hd__case_latch") {
        pin ("G") {
            direction : "input";
            timing () {
                related_pin : "G";
                timing_type : "min_pulse_width";
                rise_constraint ("pulse_3") {
                    index_1 ("0.1, 0.5, 1.5");
                    values ("0.3, 0.4, 0.5");
                }
            }
        }
    }
    cell ("sky130_fd_sc_hd__case_garbled") {
        pin ("Y") {
            direction : "output";
            timing () {
                related_pin : "A";
                cell_rise ("delay_2_3") {
                    index_1 ("0.1, 0.2");
                    index_2 ("0.001, 0.01, 0.1");
                    values ("0.11, 0.12, 0.13", \
                            "0.21, 0.22");
                }
            }
        }
    }
    cell ("sky130_fd_sc_hd__case_no_index") {
        pin ("Y") {
            direction : "output";
            timing () {
                related_pin : "A";
                cell_fall ("delay_2_3") {
                    index_1 ("0.1, 0.2");
                    values ("0.11, 0.12, 0.13", \
                            "0.21, 0.22, 0.23");
                }
            }
        }
    }
    cell ("sky130_fd_sc_hd__case_short_pulse") {
        pin ("G") {
            direction : "input";
            timing () {
                related_pin : "G";
                timing_type : "min_pulse_width";
                rise_constraint ("pulse_3") {
                    index_1 ("0.1, 0.5, 1.5");
                    values ("0.3, 0.4");
                }
            }
        }
    }
}
