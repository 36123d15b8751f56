/* two classes for ABC: the NAND pair and the inverter */
library (case_classes) {
    time_unit : "1ns";
    capacitive_load_unit (1, "pf");
    cell (case_nand_small) {
        area : 3.75;
        pin (A) { direction : input; capacitance : 0.002; }
        pin (B) { direction : input; capacitance : 0.002; }
        pin (Y) { direction : output; function : "!(A & B)"; }
    }
    cell (case_inverter) {
        area : 3.75;
        pin (A) { direction : input; capacitance : 0.002; }
        pin (Y) { direction : output; function : "!A"; }
    }
    cell (case_three_state) {
        area : 10;
        pin (A) { direction : input; capacitance : 0.002; }
        pin (TE_B) { direction : input; capacitance : 0.003; }
        pin (Z) { direction : output; function : "A"; three_state : "TE_B"; }
    }
    cell (case_flop) {
        area : 20;
        ff (IQ, IQ_N) { clocked_on : "CLK"; next_state : "D"; }
        pin (CLK) { direction : input; clock : true; capacitance : 0.002; }
        pin (D) { direction : input; capacitance : 0.002; }
        pin (Q) { direction : output; function : "IQ"; }
    }
    cell (case_nand_large) {
        area : 6.25;
        pin (A) { direction : input; capacitance : 0.004; }
        pin (B) { direction : input; capacitance : 0.004; }
        pin (Y) { direction : output; function : "(A B)'"; }
    }
    cell (case_avoided) {
        area : 5;
        dont_use : false;
        pin (A) { direction : input; capacitance : 0.002; }
        pin (B) { direction : input; capacitance : 0.002; }
        pin (X) { direction : output; function : "A | B"; }
    }
}
