/* ---------------------------------------------------------------------------
 * temperature_ss_100C_1v60.lib    made-up buffer at ss_100C_1v60
 * --------------------------------------------------------------------------- */

library ("temperature_ss_100C_1v60") {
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
    nom_temperature : 100.0;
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
                    values ("0.06106, 0.1235, 0.2549", \
                            "0.1438, 0.2333, 0.4216", \
                            "0.4051, 0.5799, 0.948");
                }
                cell_fall ("grid_3_3") {
                    index_1 ("0.01, 0.2, 0.8");
                    index_2 ("0.001, 0.02, 0.06");
                    values ("0.04878, 0.1014, 0.2123", \
                            "0.1116, 0.199, 0.3831", \
                            "0.31, 0.5072, 0.9223");
                }
                rise_transition ("grid_3_3") {
                    index_1 ("0.01, 0.2, 0.8");
                    index_2 ("0.001, 0.02, 0.06");
                    values ("0.03757, 0.1618, 0.4233", \
                            "0.2228, 0.3895, 0.7404", \
                            "0.8076, 1.109, 1.742");
                }
                fall_transition ("grid_3_3") {
                    index_1 ("0.01, 0.2, 0.8");
                    index_2 ("0.001, 0.02, 0.06");
                    values ("0.0301, 0.1344, 0.354", \
                            "0.1954, 0.3499, 0.6752", \
                            "0.7173, 1.03, 1.69");
                }
            }
        }
    }
}
