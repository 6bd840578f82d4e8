/* ---------------------------------------------------------------------------
 * supply_ss_n40C_1v76.lib    made-up buffer at ss_n40C_1v76
 * --------------------------------------------------------------------------- */

library ("supply_ss_n40C_1v76") {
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
    nom_voltage : 1.76;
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
                    index_1 ("0.01, 0.1, 0.5");
                    index_2 ("0.001, 0.01, 0.03");
                    values ("0.04566, 0.06776, 0.11688", \
                            "0.07496, 0.1016, 0.1608", \
                            "0.2052, 0.252, 0.356");
                }
                cell_fall ("grid_3_3") {
                    index_1 ("0.01, 0.1, 0.5");
                    index_2 ("0.001, 0.01, 0.03");
                    values ("0.03647, 0.05512, 0.09656", \
                            "0.05872, 0.0832, 0.1376", \
                            "0.1576, 0.208, 0.32");
                }
                rise_transition ("grid_3_3") {
                    index_1 ("0.01, 0.1, 0.5");
                    index_2 ("0.001, 0.01, 0.03");
                    values ("0.02809, 0.07208, 0.16984", \
                            "0.09368, 0.1448, 0.2584", \
                            "0.3852, 0.468, 0.652");
                }
                fall_transition ("grid_3_3") {
                    index_1 ("0.01, 0.1, 0.5");
                    index_2 ("0.001, 0.01, 0.03");
                    values ("0.0225, 0.05944, 0.14152", \
                            "0.08104, 0.1264, 0.2272", \
                            "0.3412, 0.424, 0.608");
                }
            }
        }
    }
}
