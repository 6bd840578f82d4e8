/* ---------------------------------------------------------------------------
 * liberty_cells.lib    made-up cells for the Liberty reader
 * --------------------------------------------------------------------------- */

library ("liberty_cells") {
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
    nom_temperature : 25.0;
    nom_voltage : 1.8;
    lu_table_template ("grid_3_2") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("1, 2, 3");
        index_2 ("1, 2");
    }
    lu_table_template ("grid_load_first") {
        variable_1 : "total_output_net_capacitance";
        variable_2 : "input_net_transition";
        index_1 ("1, 2");
        index_2 ("1, 2, 3");
    }
    lu_table_template ("ramp_load") {
        variable_1 : "total_output_net_capacitance";
        index_1 ("1, 2, 3, 4");
    }

    cell ("small_inv") {
        area : 2.5;
        cell_footprint : "small_inv";
        pin ("A") {
            direction : "input";
            capacitance : 0.25;
            rise_capacitance : 0.5;
            fall_capacitance : 0.125;
            max_transition : 3.0;
        }
        pin ("Y") {
            direction : "output";
            function : "!A";
            max_capacitance : 2.0;
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("grid_3_2") {
                    index_1 ("0.1, 0.2, 0.4");
                    index_2 ("0.01, 0.03");
                    values ("11, 12", \
                            "21, 22", \
                            "31, 32");
                }
                cell_fall ("grid_3_2") {
                    values ("1, 2", "3, 4", "5, 6");
                }
                rise_transition ("grid_3_2") {
                    index_1 ("0.1, 0.2, 0.4");
                    index_2 ("0.01, 0.03");
                    values ("1, 2", "3, 4", "5, 6");
                }
                fall_transition ("grid_3_2") {
                    index_1 ("0.1, 0.2, 0.4");
                    index_2 ("0.01, 0.03");
                    values ("1, 2", "3, 4", "5, 6");
                }
            }
        }
    }

    cell ("small_short_row") {
        area : 1.0;
        pin ("A") {
            direction : "input";
        }
        pin ("Y") {
            direction : "output";
            function : "!A";
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                cell_rise ("grid_3_2") {
                    values ("1, 2", "3", "5, 6");
                }
            }
        }
    }

    cell ("small_extra_row") {
        area : 1.0;
        pin ("A") {
            direction : "input";
        }
        pin ("Y") {
            direction : "output";
            function : "!A";
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                fall_transition ("grid_3_2") {
                    values ("1, 2", "3, 4", "5, 6", "7, 8");
                }
            }
        }
    }

    cell ("small_bad_number") {
        area : 1.0;
        pin ("A") {
            direction : "input";
        }
        pin ("Y") {
            direction : "output";
            function : "!A";
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                cell_fall ("grid_3_2") {
                    values ("1, 2", "3, x", "5, 6");
                }
            }
        }
    }

    cell ("small_unsorted") {
        area : 1.0;
        pin ("A") {
            direction : "input";
        }
        pin ("Y") {
            direction : "output";
            function : "!A";
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                cell_rise ("grid_3_2") {
                    index_1 ("0.1, 0.4, 0.2");
                    values ("1, 2", "3, 4", "5, 6");
                }
            }
        }
    }

    cell ("small_buf") {
        area : 3.0;
        pin ("A") {
            direction : "input";
            clock : "true";
        }
        pin ("X") {
            direction : "output";
            function : "A";
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                cell_rise ("grid_load_first") {
                    values ("1, 2, 3", "4, 5, 6");
                }
                cell_fall ("ramp_load") {
                    values ("1, 3, 7, 15");
                }
            }
        }
    }

    cell ("small_flop") {
        area : 9.0;
        ff ("IQ", "IQN") {
            next_state : "D";
            clocked_on : "CLK";
        }
        pin ("CLK") {
            direction : "input";
            clock : "true";
        }
        pin ("D") {
            direction : "input";
        }
        pin ("Q") {
            direction : "output";
            function : "IQ";
        }
    }
}
