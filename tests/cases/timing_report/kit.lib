/* Shipped-library stand-in for the timing kit proof. Every value is made up. */
library ("casework_tt_025C_1v80") {
    technology (cmos) ;
    delay_model : table_lookup ;
    time_unit : "1ns" ;
    voltage_unit : "1V" ;
    current_unit : "1mA" ;
    leakage_power_unit : "1nW" ;
    pulling_resistance_unit : "1kohm" ;
    capacitive_load_unit (1, pf) ;
    input_threshold_pct_rise : 50 ;
    input_threshold_pct_fall : 50 ;
    output_threshold_pct_rise : 50 ;
    output_threshold_pct_fall : 50 ;
    slew_lower_threshold_pct_rise : 20 ;
    slew_lower_threshold_pct_fall : 20 ;
    slew_upper_threshold_pct_rise : 80 ;
    slew_upper_threshold_pct_fall : 80 ;
    slew_derate_from_library : 1 ;
    nom_process : 1 ;
    nom_temperature : 25 ;
    nom_voltage : 1.8 ;
    default_operating_conditions : "tt_025C_1v80" ;
    operating_conditions ("tt_025C_1v80") {
        process : 1 ;
        voltage : 1.8 ;
        temperature : 25 ;
    }
    lu_table_template ("del_2_2") {
        variable_1 : "input_net_transition" ;
        variable_2 : "total_output_net_capacitance" ;
        index_1 ("1, 2") ;
        index_2 ("1, 2") ;
    }

    cell ("sky130_fd_sc_hd__case_a21oi") {
        pin (A1, A2, B1) {
            direction : input ;
        }
        pin (Y) {
            direction : output ;
            function : "!((A1&A2) | B1)" ;
            timing () {
                related_pin : "B1" ;
                timing_sense : negative_unate ;
                timing_type : combinational ;
                cell_fall ("del_2_2") {
                    index_1 ("0.1, 0.4") ;
                    index_2 ("0.01, 0.04") ;
                    values ("0.1, 0.2", \
                            "0.2, 0.4") ;
                }
                cell_rise ("del_2_2") {
                    index_1 ("0.1, 0.4") ;
                    index_2 ("0.01, 0.04") ;
                    values ("0.1, 0.2", \
                            "0.2, 0.4") ;
                }
                fall_transition ("del_2_2") {
                    index_1 ("0.1, 0.4") ;
                    index_2 ("0.01, 0.04") ;
                    values ("0.05, 0.1", \
                            "0.1, 0.2") ;
                }
                rise_transition ("del_2_2") {
                    index_1 ("0.1, 0.4") ;
                    index_2 ("0.01, 0.04") ;
                    values ("0.05, 0.1", \
                            "0.1, 0.2") ;
                }
            }
        }
    }
    cell ("sky130_fd_sc_hd__case_zero") {
        pin (A1, A2, B1) {
            direction : input ;
        }
        pin (Y) {
            direction : output ;
            function : "!((A1&A2) | B1)" ;
            timing () {
                related_pin : "B1" ;
                timing_sense : negative_unate ;
                timing_type : combinational ;
                cell_fall ("del_2_2") {
                    index_1 ("0.1, 0.4") ;
                    index_2 ("0.01, 0.04") ;
                    values ("0.1, 0.0", \
                            "0.2, 0.4") ;
                }
                cell_rise ("del_2_2") {
                    index_1 ("0.1, 0.4") ;
                    index_2 ("0.01, 0.04") ;
                    values ("0.1, 0.2", \
                            "0.2, 0.4") ;
                }
                fall_transition ("del_2_2") {
                    index_1 ("0.1, 0.4") ;
                    index_2 ("0.01, 0.04") ;
                    values ("0.05, 0.1", \
                            "0.1, 0.2") ;
                }
                rise_transition ("del_2_2") {
                    index_1 ("0.1, 0.4") ;
                    index_2 ("0.01, 0.04") ;
                    values ("0.05, 0.1", \
                            "0.1, 0.2") ;
                }
            }
        }
    }
    cell ("sky130_fd_sc_hd__case_negative") {
        pin (A1, A2, B1) {
            direction : input ;
        }
        pin (Y) {
            direction : output ;
            function : "!((A1&A2) | B1)" ;
            timing () {
                related_pin : "B1" ;
                timing_sense : negative_unate ;
                timing_type : combinational ;
                cell_fall ("del_2_2") {
                    index_1 ("0.1, 0.4") ;
                    index_2 ("0.01, 0.04") ;
                    values ("0.1, 0.2", \
                            "0.2, 0.4") ;
                }
                cell_rise ("del_2_2") {
                    index_1 ("0.1, 0.4") ;
                    index_2 ("0.01, 0.04") ;
                    values ("0.1, 0.2", \
                            "0.2, 0.4") ;
                }
                fall_transition ("del_2_2") {
                    index_1 ("0.1, 0.4") ;
                    index_2 ("0.01, 0.04") ;
                    values ("0.05, 0.1", \
                            "-0.01, 0.2") ;
                }
                rise_transition ("del_2_2") {
                    index_1 ("0.1, 0.4") ;
                    index_2 ("0.01, 0.04") ;
                    values ("0.05, 0.1", \
                            "0.1, 0.2") ;
                }
            }
        }
    }
    cell ("sky130_fd_sc_hd__case_xor2") {
        pin (A, B) {
            direction : input ;
        }
        pin (X) {
            direction : output ;
            function : "(A^B)" ;
            timing () {
                related_pin : "A" ;
                timing_sense : positive_unate ;
                cell_rise ("del_2_2") {
                    index_1 ("0.1, 0.4") ;
                    index_2 ("0.01, 0.04") ;
                    values ("0.1, 0.2", \
                            "0.2, 0.4") ;
                }
            }
            timing () {
                related_pin : "A" ;
                timing_sense : negative_unate ;
                cell_rise ("del_2_2") {
                    index_1 ("0.1, 0.4") ;
                    index_2 ("0.01, 0.04") ;
                    values ("0.1, 0.2", \
                            "0.2, 0.4") ;
                }
            }
        }
    }
    cell ("sky130_fd_sc_hd__case_nand2") {
        pin (A, B) {
            direction : input ;
        }
        pin (Y) {
            direction : output ;
            function : "!(A&B)" ;
            timing () {
                related_pin : "A" ;
                timing_sense : negative_unate ;
                cell_rise ("del_2_2") {
                    index_1 ("0.1, 0.4") ;
                    index_2 ("0.01, 0.04") ;
                    values ("0.1, 0.2", \
                            "0.2, 0.4") ;
                }
            }
            timing () {
                related_pin : "B" ;
                timing_sense : negative_unate ;
                cell_rise ("del_2_2") {
                    index_1 ("0.1, 0.4") ;
                    index_2 ("0.01, 0.04") ;
                    values ("0.1, 0.2", \
                            "0.2, 0.4") ;
                }
            }
        }
    }
    cell ("sky130_fd_sc_hd__case_fine") {
        pin (A) {
            direction : input ;
        }
        pin (Y) {
            direction : output ;
            function : "!A" ;
            timing () {
                related_pin : "A" ;
                timing_sense : negative_unate ;
                timing_type : combinational ;
                cell_rise ("del_2_2") {
                    index_1 ("0.1, 0.4") ;
                    index_2 ("0.00187299, 0.04") ;
                    values ("0.1, 0.2", \
                            "0.2, 0.4") ;
                }
                cell_fall ("del_2_2") {
                    index_1 ("0.1, 0.4") ;
                    index_2 ("0.00187299, 0.04") ;
                    values ("0.1, 0.2", \
                            "0.2, 0.4") ;
                }
                rise_transition ("del_2_2") {
                    index_1 ("0.1, 0.4") ;
                    index_2 ("0.00187299, 0.04") ;
                    values ("0.05, 0.1", \
                            "0.1, 0.2") ;
                }
                fall_transition ("del_2_2") {
                    index_1 ("0.1, 0.4") ;
                    index_2 ("0.00187299, 0.04") ;
                    values ("0.05, 0.1", \
                            "0.1, 0.2") ;
                }
            }
        }
    }
}
