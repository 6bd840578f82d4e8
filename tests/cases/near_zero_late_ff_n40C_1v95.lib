/* ---------------------------------------------------------------------------
 * near_zero_late_ff_n40C_1v95.lib    made-up cells, one fall past the walk
 * --------------------------------------------------------------------------- */

library ("near_zero_ff_n40C_1v95") {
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
    nom_voltage : 1.95;
    default_max_transition : 1.5;
    lu_table_template ("grid_3_3") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("1, 2, 3");
        index_2 ("1, 2, 3");
    }

    cell ("small_inv") {
        area : 3.75;
        pin ("A") {
            direction : "input";
            capacitance : 0.002;
            max_transition : 1.5;
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            max_capacitance : 0.05;
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("grid_3_3") {
                    index_1 ("0.1, 0.6, 1.5");
                    index_2 ("0.0005, 0.005, 0.05");
                    values ("0.0200, 0.0500, 0.2500", \
                            "0.0600, 0.0900, 0.3000", \
                            "0.1200, 0.1500, 0.3500");
                }
                cell_fall ("grid_3_3") {
                    index_1 ("0.1, 0.6, 1.5");
                    index_2 ("0.0005, 0.005, 0.05");
                    values ("0.0150, 0.0400, 0.0010", \
                            "-0.0100, 0.0015, 0.1500", \
                            "-0.1200, -0.0600, 0.1000");
                }
                rise_transition ("grid_3_3") {
                    index_1 ("0.1, 0.6, 1.5");
                    index_2 ("0.0005, 0.005, 0.05");
                    values ("0.0200, 0.0600, 0.4000", \
                            "0.0500, 0.0900, 0.4200", \
                            "0.1000, 0.1400, 0.4500");
                }
                fall_transition ("grid_3_3") {
                    index_1 ("0.1, 0.6, 1.5");
                    index_2 ("0.0005, 0.005, 0.05");
                    values ("0.0150, 0.0500, 0.3000", \
                            "0.0400, 0.0800, 0.3200", \
                            "0.0900, 0.1200, 0.3500");
                }
            }
        }
    }

    cell ("small_tbuf") {
        area : 10.0;
        pin ("A") {
            direction : "input";
            capacitance : 0.002;
        }
        pin ("TE_B") {
            direction : "input";
            capacitance : 0.003;
        }
        pin ("Z") {
            direction : "output";
            function : "(A)";
            three_state : "(TE_B)";
            capacitance : 0.005;
            max_capacitance : 0.01;
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("grid_3_3") {
                    index_1 ("0.1, 0.6, 1.5");
                    index_2 ("0.0055, 0.01, 0.055");
                    values ("0.0900, 0.1200, 0.3000", \
                            "0.1500, 0.1800, 0.3600", \
                            "0.2500, 0.2800, 0.4600");
                }
                cell_fall ("grid_3_3") {
                    index_1 ("0.1, 0.6, 1.5");
                    index_2 ("0.0055, 0.01, 0.055");
                    values ("0.0800, 0.1100, 0.2800", \
                            "0.1400, 0.1700, 0.3400", \
                            "0.2400, 0.2700, 0.4400");
                }
                rise_transition ("grid_3_3") {
                    index_1 ("0.1, 0.6, 1.5");
                    index_2 ("0.0055, 0.01, 0.055");
                    values ("0.0300, 0.0500, 0.2000", \
                            "0.0400, 0.0600, 0.2100", \
                            "0.0600, 0.0800, 0.2300");
                }
                fall_transition ("grid_3_3") {
                    index_1 ("0.1, 0.6, 1.5");
                    index_2 ("0.0055, 0.01, 0.055");
                    values ("0.0250, 0.0450, 0.1900", \
                            "0.0350, 0.0550, 0.2000", \
                            "0.0550, 0.0750, 0.2200");
                }
            }
            timing () {
                related_pin : "TE_B";
                timing_sense : "negative_unate";
                timing_type : "three_state_enable";
                cell_rise ("grid_3_3") {
                    index_1 ("0.1, 0.6, 1.5");
                    index_2 ("0.0055, 0.01, 0.055");
                    values ("0.0300, 0.0600, 0.2500", \
                            "0.0100, 0.0400, 0.2300", \
                            "0.0010, 0.0300, 0.2200");
                }
                cell_fall ("grid_3_3") {
                    index_1 ("0.1, 0.6, 1.5");
                    index_2 ("0.0055, 0.01, 0.055");
                    values ("0.0400, 0.0700, 0.2600", \
                            "0.0200, 0.0500, 0.2400", \
                            "0.0100, 0.0400, 0.2300");
                }
                rise_transition ("grid_3_3") {
                    index_1 ("0.1, 0.6, 1.5");
                    index_2 ("0.0055, 0.01, 0.055");
                    values ("0.0300, 0.0500, 0.2000", \
                            "0.0400, 0.0600, 0.2100", \
                            "0.0600, 0.0800, 0.2300");
                }
                fall_transition ("grid_3_3") {
                    index_1 ("0.1, 0.6, 1.5");
                    index_2 ("0.0055, 0.01, 0.055");
                    values ("0.0250, 0.0450, 0.1900", \
                            "0.0350, 0.0550, 0.2000", \
                            "0.0550, 0.0750, 0.2200");
                }
            }
            timing () {
                related_pin : "TE_B";
                timing_sense : "positive_unate";
                timing_type : "three_state_disable";
                cell_rise ("grid_3_3") {
                    index_1 ("0.1, 0.6, 1.5");
                    index_2 ("0.0055, 0.01, 0.055");
                    values ("0.0300, 0.0300, 0.0300", \
                            "0.0050, 0.0050, 0.0050", \
                            "-0.0600, -0.0600, -0.0600");
                }
                cell_fall ("grid_3_3") {
                    index_1 ("0.1, 0.6, 1.5");
                    index_2 ("0.0055, 0.01, 0.055");
                    values ("0.0200, 0.0200, 0.0200", \
                            "-0.0050, -0.0050, -0.0050", \
                            "-0.0700, -0.0700, -0.0700");
                }
                fall_transition ("scalar") {
                    values ("0.0000000000");
                }
                rise_transition ("scalar") {
                    values ("0.0000000000");
                }
            }
        }
    }
}
