/* Our own library in the writer's layout, for the timing gate's reader. Every value is made up. */
library ("pincouple_casework__tt_025C_1v80") {
    delay_model : "table_lookup";
    time_unit : "1ns";
    capacitive_load_unit (1, "pf");
    lu_table_template ("pincouple_delay_3x3") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("1, 2, 3");
        index_2 ("1, 2, 3");
    }
    cell ("sky130_fd_sc_hd__case_a21oi") {
        pin ("A1") {
            direction : "input";
            capacitance : 0.0020000;
        }
        pin ("A2") {
            direction : "input";
            capacitance : 0.0020000;
        }
        pin ("B1") {
            direction : "input";
            capacitance : 0.0020000;
        }
        pin ("Y") {
            direction : "output";
            timing () {
                related_pin : "B1";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("pincouple_delay_3x3") {
                    index_1 ("0.1000000, 0.2500000, 0.3900000");
                    index_2 ("0.0100000, 0.0250000, 0.0400000");
                    values ("0.1100000, 9.0000000, 0.1600000", \
                        "9.0000000, 9.0000000, 9.0000000", \
                        "0.2100000, 9.0000000, 0.4000000");
                }
                cell_fall ("pincouple_delay_3x3") {
                    index_1 ("0.1000000, 0.2500000, 0.3900000");
                    index_2 ("0.0100000, 0.0250000, 0.0400000");
                    values ("0.0900000, 9.0000000, 0.2600000", \
                        "9.0000000, 9.0000000, 9.0000000", \
                        "0.1900000, 9.0000000, 0.4600000");
                }
                rise_transition ("pincouple_delay_3x3") {
                    index_1 ("0.1000000, 0.2500000, 0.3900000");
                    index_2 ("0.0100000, 0.0250000, 0.0400000");
                    values ("0.0510000, 9.0000000, 0.0960000", \
                        "9.0000000, 9.0000000, 9.0000000", \
                        "0.1060000, 9.0000000, 0.1840000");
                }
                fall_transition ("pincouple_delay_3x3") {
                    index_1 ("0.1000000, 0.2500000, 0.3900000");
                    index_2 ("0.0100000, 0.0250000, 0.0400000");
                    values ("0.0520000, 9.0000000, 0.1040000", \
                        "9.0000000, 9.0000000, 9.0000000", \
                        "0.0980000, 9.0000000, 0.3000000");
                }
            }
        }
    }
}
