/* ---------------------------------------------------------------------------
 * supply_ss_n40C_1v28.lib    made-up buffer at ss_n40C_1v28
 * --------------------------------------------------------------------------- */

library ("supply_ss_n40C_1v28") {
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
    nom_voltage : 1.28;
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
                    index_2 ("0.002, 0.005, 0.05");
                    values ("0.11427, 0.13177, 0.39425", \
                            "0.18506, 0.20615, 0.5225", \
                            "0.893, 0.95, 1.805");
                }
                cell_fall ("grid_3_3") {
                    index_1 ("0.01, 0.1, 1");
                    index_2 ("0.002, 0.005, 0.05");
                    values ("0.09154, 0.10631, 0.32775", \
                            "0.14592, 0.1653, 0.456", \
                            "0.6897, 0.75525, 1.7385");
                }
                rise_transition ("grid_3_3") {
                    index_1 ("0.01, 0.1, 1");
                    index_2 ("0.002, 0.005, 0.05");
                    values ("0.07832, 0.11314, 0.63555", \
                            "0.23598, 0.27645, 0.8835", \
                            "1.8126, 1.9095, 3.363");
                }
                fall_transition ("grid_3_3") {
                    index_1 ("0.01, 0.1, 1");
                    index_2 ("0.002, 0.005, 0.05");
                    values ("0.06319, 0.09243, 0.53105", \
                            "0.20444, 0.24035, 0.779", \
                            "1.6169, 1.7195, 3.2585");
                }
            }
        }
    }
}
