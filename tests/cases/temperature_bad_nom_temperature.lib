/* ---------------------------------------------------------------------------
 * temperature_bad_nom_temperature.lib    buffer whose nom_temperature is not a number
 * --------------------------------------------------------------------------- */

library ("supply_ss_n40C_1v60") {
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    leakage_power_unit : "1nW";
    pulling_resistance_unit : "1kohm";
    capacitive_load_unit(1.0, "pf");
    input_threshold_pct_rise : 50.0;
    input_threshold_pct_fall : 50.0;
    output_threshold_pct_rise : 50.0;
    output_threshold_pct_fall : 50.0;
    slew_lower_threshold_pct_rise : 20.0;
    slew_upper_threshold_pct_rise : 80.0;
    slew_lower_threshold_pct_fall : 20.0;
    slew_upper_threshold_pct_fall : 80.0;
    slew_derate_from_library : 1.0;
    nom_process : 1.0;
    nom_temperature : cold;
    nom_voltage : 1.60;
    lu_table_template ("grid_3_3") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("1, 2, 3");
        index_2 ("1, 2, 3");
    }

    cell ("small_buf") {
        area : 3.75;
        pin ("A") {
            direction : "input";
            capacitance : 0.002;
        }
        pin ("X") {
            direction : "output";
            function : "A";
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("grid_3_3") {
                    index_1 ("0.01, 0.2, 0.8");
                    index_2 ("0.001, 0.02, 0.06");
                    values ("0.05707, 0.1154, 0.2382", \
                            "0.1344, 0.218, 0.394", \
                            "0.3786, 0.542, 0.886");
                }
                cell_fall ("grid_3_3") {
                    index_1 ("0.01, 0.2, 0.8");
                    index_2 ("0.001, 0.02, 0.06");
                    values ("0.04559, 0.0948, 0.1984", \
                            "0.1043, 0.186, 0.358", \
                            "0.2897, 0.474, 0.862");
                }
                rise_transition ("grid_3_3") {
                    index_1 ("0.01, 0.2, 0.8");
                    index_2 ("0.001, 0.02, 0.06");
                    values ("0.03511, 0.1512, 0.3956", \
                            "0.2082, 0.364, 0.692", \
                            "0.7548, 1.036, 1.628");
                }
                fall_transition ("grid_3_3") {
                    index_1 ("0.01, 0.2, 0.8");
                    index_2 ("0.001, 0.02, 0.06");
                    values ("0.02813, 0.1256, 0.3308", \
                            "0.1826, 0.327, 0.631", \
                            "0.6704, 0.963, 1.579");
                }
            }
        }
    }
}
