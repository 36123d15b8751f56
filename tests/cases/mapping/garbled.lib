library (case_garbled) {
    time_unit : "1ns";
    cell (case_inverter) {
        area : 3.75;
        pin (A) { direction : input; capacitance : 0.002; }
        pin (Y) { direction : output; function : "!A"; }
    
}
