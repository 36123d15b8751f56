/* two classes for ABC, which reads the inputs in file order */
library (case_pin_order) {
    time_unit : "1ns";
    capacitive_load_unit (1, "pf");
    cell (case_and_not_ab) {
        area : 5;
        pin (A) { direction : input; capacitance : 0.002; }
        pin (B) { direction : input; capacitance : 0.002; }
        pin (Y) { direction : output; function : "A & !B"; }
    }
    cell (case_and_not_ba) {
        area : 5;
        pin (B) { direction : input; capacitance : 0.002; }
        pin (A) { direction : input; capacitance : 0.002; }
        pin (Y) { direction : output; function : "B & !A"; }
    }
    cell (case_and_not_swapped) {
        area : 5;
        pin (B) { direction : input; capacitance : 0.002; }
        pin (A) { direction : input; capacitance : 0.002; }
        pin (Y) { direction : output; function : "A & !B"; }
    }
}
