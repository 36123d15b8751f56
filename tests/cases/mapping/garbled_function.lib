library (case_garbled_function) {
    time_unit : "1ns";
    capacitive_load_unit (1, "pf");
    cell (case_nand) {
        area : 3.75;
        pin (A) { direction : input; capacitance : 0.002; }
        pin (B) { direction : input; capacitance : 0.002; }
        pin (Y) { direction : output; function : "!(A &)"; }
    }
}
