/* ---------------------------------------------------------------------------
 * header_good.lib    made-up header with distinct thresholds and units
 * --------------------------------------------------------------------------- */

library ("header_good") {
    delay_model : "table_lookup";
    time_unit : "1ps";
    voltage_unit : "1mV";
    current_unit : "1uA";
    leakage_power_unit : "1pW";
    pulling_resistance_unit : "1ohm";
    capacitive_load_unit(1.0, "ff");
    input_threshold_pct_rise : 45.0;
    input_threshold_pct_fall : 55.0;
    output_threshold_pct_rise : 40.0;
    output_threshold_pct_fall : 60.0;
    slew_lower_threshold_pct_rise : 10.0;
    slew_upper_threshold_pct_rise : 90.0;
    slew_lower_threshold_pct_fall : 30.0;
    slew_upper_threshold_pct_fall : 70.0;
    slew_derate_from_library : 0.5;
    nom_process : 1.0;
    nom_temperature : -12.5;
    nom_voltage : 1500.0;
    lu_table_template ("grid_3_2") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("1, 2, 3");
        index_2 ("1, 2");
    }
}
