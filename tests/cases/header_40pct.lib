/* ---------------------------------------------------------------------------
 * header_40pct.lib    header with 40% delay and 30/70% slew thresholds
 * --------------------------------------------------------------------------- */

library (header_40pct) {
    delay_model                   : table_lookup ;
    time_unit                     : "1ns" ;
    voltage_unit                  : "1V" ;
    current_unit                  : "1mA" ;
    leakage_power_unit            : "1nW" ;
    pulling_resistance_unit       : "1kohm" ;
    capacitive_load_unit (1, "pf") ;

    nom_process                   : 1.0 ;
    nom_temperature               : 25.0 ;
    nom_voltage                   : 1.80 ;

    /* delay thresholds */
    input_threshold_pct_rise      : 40.0 ;
    input_threshold_pct_fall      : 40.0 ;
    output_threshold_pct_rise     : 40.0 ;
    output_threshold_pct_fall     : 40.0 ;

    /* slew thresholds */
    slew_lower_threshold_pct_rise : 30.0 ;
    slew_upper_threshold_pct_rise : 70.0 ;
    slew_lower_threshold_pct_fall : 30.0 ;
    slew_upper_threshold_pct_fall : 70.0 ;
    slew_derate_from_library      : 0.5 ;
}
