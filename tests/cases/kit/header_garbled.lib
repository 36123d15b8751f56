/* The header of our own with an unbalanced quote. */
library ("casework_ss_085C_1v20") {
    define (casework_note, library, string) ;
    technology (cmos) ;
    delay_model : table_lookup ;
    time_unit : "1ps ;
    voltage_unit : "1mV" ;
    current_unit : "1uA" ;
    leakage_power_unit : "1pW" ;
    pulling_resistance_unit : "1ohm" ;
    capacitive_load_unit (1, ff) ;
    input_threshold_pct_rise : 40 ;
    input_threshold_pct_fall : 60 ;
    output_threshold_pct_rise : 45 ;
    output_threshold_pct_fall : 55 ;
    slew_lower_threshold_pct_rise : 10 ;
    slew_lower_threshold_pct_fall : 30 ;
    slew_upper_threshold_pct_rise : 90 ;
    slew_upper_threshold_pct_fall : 70 ;
    slew_derate_from_library : 0.5 ;
    nom_process : 1.5 ;
    nom_temperature : 85 ;
    nom_voltage : 1.2 ;
    voltage_map (VPWR, 1.2) ;
    voltage_map ("VGND", 0) ;
    default_operating_conditions : "slow" ;
    operating_conditions (slow) {
        process : 1.5 ;
        voltage : 1.2 ;
        temperature : 85 ;
    }
    operating_conditions ("fast") {
        process : 0.5 ;
        voltage : 1.32 ;
        temperature : -40 ;
        tree_type : "best_case_tree" ;
    }
    casework_table ("ramp") {
        index_1 ("0.1, 0.2") ;
        values ("1, 2", \
                "3, 4") ;
    }
}
