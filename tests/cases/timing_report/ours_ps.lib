/* Our own library in the writer's layout, for the timing gate's reader. Every value is made up. */
library ("pincouple_casework__tt_025C_1v80") {
    delay_model : "table_lookup";
    time_unit : "1ps";
    capacitive_load_unit (1, "ff");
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
                    index_1 ("100.0000000, 250.0000000, 400.0000000");
                    index_2 ("10.0000000, 25.0000000, 40.0000000");
                    values ("110.0000000, 9000.0000000, 160.0000000", \
                        "9000.0000000, 9000.0000000, 9000.0000000", \
                        "210.0000000, 9000.0000000, 400.0000000");
                }
                cell_fall ("pincouple_delay_3x3") {
                    index_1 ("100.0000000, 250.0000000, 400.0000000");
                    index_2 ("10.0000000, 25.0000000, 40.0000000");
                    values ("90.0000000, 9000.0000000, 260.0000000", \
                        "9000.0000000, 9000.0000000, 9000.0000000", \
                        "190.0000000, 9000.0000000, 460.0000000");
                }
                rise_transition ("pincouple_delay_3x3") {
                    index_1 ("100.0000000, 250.0000000, 400.0000000");
                    index_2 ("10.0000000, 25.0000000, 40.0000000");
                    values ("51.0000000, 9000.0000000, 96.0000000", \
                        "9000.0000000, 9000.0000000, 9000.0000000", \
                        "106.0000000, 9000.0000000, 184.0000000");
                }
                fall_transition ("pincouple_delay_3x3") {
                    index_1 ("100.0000000, 250.0000000, 400.0000000");
                    index_2 ("10.0000000, 25.0000000, 40.0000000");
                    values ("52.0000000, 9000.0000000, 104.0000000", \
                        "9000.0000000, 9000.0000000, 9000.0000000", \
                        "98.0000000, 9000.0000000, 300.0000000");
                }
            }
        }
    }
}
