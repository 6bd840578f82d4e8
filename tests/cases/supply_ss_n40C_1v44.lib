/* ---------------------------------------------------------------------------
 * supply_ss_n40C_1v44.lib    made-up buffer at ss_n40C_1v44
 * --------------------------------------------------------------------------- */

library ("supply_ss_n40C_1v44") {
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
    nom_temperature : -40.0;
    nom_voltage : 1.44;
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
                    index_1 ("0.01, 0.1, 1");
                    index_2 ("0.001, 0.01, 0.1");
                    values ("0.07419, 0.11011, 0.4693", \
                            "0.12181, 0.1651, 0.598", \
                            "0.598, 0.715, 1.885");
                }
                cell_fall ("grid_3_3") {
                    index_1 ("0.01, 0.1, 1");
                    index_2 ("0.001, 0.01, 0.1");
                    values ("0.05927, 0.08957, 0.3926", \
                            "0.09542, 0.1352, 0.533", \
                            "0.45695, 0.5915, 1.937");
                }
                rise_transition ("grid_3_3") {
                    index_1 ("0.01, 0.1, 1");
                    index_2 ("0.001, 0.01, 0.1");
                    values ("0.04564, 0.11713, 0.832", \
                            "0.15223, 0.2353, 1.066", \
                            "1.2181, 1.417, 3.406");
                }
                fall_transition ("grid_3_3") {
                    index_1 ("0.01, 0.1, 1");
                    index_2 ("0.001, 0.01, 0.1");
                    values ("0.03657, 0.09659, 0.6968", \
                            "0.13169, 0.2054, 0.9425", \
                            "1.0829, 1.2935, 3.3995");
                }
            }
        }
    }
}
