/* Cells named inside comments ahead of their real groups.
   Every value is made up, and the commented copies hold other values than the real groups. */
library ("casework_tt_025C_1v80") {
    capacitive_load_unit (1, ff) ;

    /* cell ("sky130_fd_sc_hd__casework_inv_1") { pin (A) { direction : input ; capacitance : 9 ; } } */
    /* An older inv_1, kept as a comment:
    cell ("sky130_fd_sc_hd__casework_inv_1") {
        pin (A) {
            direction : input ;
            capacitance : 8 ;
            rise_capacitance : 8.5 ;
            fall_capacitance : 7.5 ;
        }
    }
    */
    cell ("sky130_fd_sc_hd__casework_inv_1") {
        pin (A) {
            direction : input ;
            capacitance : 1 ;
            rise_capacitance : 1.25 ;
            fall_capacitance : 0.75 ;
        }
        pin (Y) {
            direction : output ;
            function : "!A" ;
        }
    }

    /* the buffer */ cell ("sky130_fd_sc_hd__casework_buf_1") { /* a comment left open
        */
        pin (A) { direction : input ; capacitance : 2 ; rise_capacitance : 2.25 ; fall_capacitance : 1.75 ; }
        pin (X) { direction : output ; function : "A" ; }
    }

    /* No and2_1 is built here.
    cell ("sky130_fd_sc_hd__casework_and2_1") { */
}
