/* nokit_aocv_distance.lib : made-up cells with depth by distance derates */
library ("nokit_aocv_distance") {
    technology("cmos");
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    pulling_resistance_unit : "1kohm";
    leakage_power_unit : "1nW";
    capacitive_load_unit(1, "pf");
    distance_unit : "1um";
    nom_process : 1;
    nom_temperature : 25;
    nom_voltage : 1.8;
    input_threshold_pct_rise : 50;
    input_threshold_pct_fall : 50;
    output_threshold_pct_rise : 50;
    output_threshold_pct_fall : 50;
    slew_lower_threshold_pct_rise : 20;
    slew_lower_threshold_pct_fall : 20;
    slew_upper_threshold_pct_rise : 80;
    slew_upper_threshold_pct_fall : 80;
    slew_derate_from_library : 1;
    default_max_transition : 1.5;

    lu_table_template ("nokit_delay_2x2") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("0, 0.5");
        index_2("0, 0.1");
    }

    ocv_table_template ("aocv_depth_distance_4x3") {
        variable_1 : "path_depth";
        variable_2 : "path_distance";
        index_1("1, 2, 4, 8");
        index_2("0, 250, 1000");
    }

    ocv_table_template ("aocv_depth_4") {
        variable_1 : "path_depth";
        index_1("1, 2, 4, 8");
    }

    cell ("nokit_inv") {
        area : 4;
        ocv_derate ("nokit_inv_derates") {
            ocv_derate_factors ("aocv_depth_distance_4x3") {
                rf_type : "rise_and_fall";
                derate_type : "early";
                path_type : "clock_and_data";
                values("0.900, 0.872, 0.815", \
                       "0.930, 0.908, 0.863", \
                       "0.950, 0.931, 0.884", \
                       "0.970, 0.949, 0.906");
            }
            ocv_derate_factors ("aocv_depth_distance_4x3") {
                rf_type : "rise_and_fall";
                derate_type : "late";
                path_type : "clock_and_data";
                values("1.100, 1.130, 1.190", \
                       "1.070, 1.094, 1.151", \
                       "1.050, 1.071, 1.122", \
                       "1.030, 1.052, 1.097");
            }
        }
        ocv_derate_group : "nokit_inv_derates";
        pin ("A") {
            direction : "input";
            capacitance : 0.002;
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            max_capacitance : 0.1;
            timing () {
                related_pin : "A";
                timing_type : "combinational";
                timing_sense : "negative_unate";
                cell_rise ("nokit_delay_2x2") {
                    values("0.020, 0.120", \
                           "0.050, 0.150");
                }
                cell_fall ("nokit_delay_2x2") {
                    values("0.016, 0.096", \
                           "0.040, 0.120");
                }
                rise_transition ("nokit_delay_2x2") {
                    values("0.010, 0.210", \
                           "0.030, 0.230");
                }
                fall_transition ("nokit_delay_2x2") {
                    values("0.008, 0.168", \
                           "0.024, 0.184");
                }
            }
        }
    }

    cell ("nokit_buf") {
        area : 6;
        ocv_derate ("nokit_buf_derates") {
            ocv_derate_factors ("aocv_depth_4") {
                rf_type : "rise_and_fall";
                derate_type : "early";
                path_type : "clock_and_data";
                values("0.920, 0.940, 0.955, 0.970");
            }
            ocv_derate_factors ("aocv_depth_4") {
                rf_type : "rise_and_fall";
                derate_type : "late";
                path_type : "clock_and_data";
                values("1.080, 1.060, 1.045, 1.030");
            }
        }
        ocv_derate_group : "nokit_buf_derates";
        pin ("A") {
            direction : "input";
            capacitance : 0.002;
        }
        pin ("X") {
            direction : "output";
            function : "A";
            max_capacitance : 0.1;
            timing () {
                related_pin : "A";
                timing_type : "combinational";
                timing_sense : "positive_unate";
                cell_rise ("nokit_delay_2x2") {
                    values("0.030, 0.130", \
                           "0.060, 0.160");
                }
                cell_fall ("nokit_delay_2x2") {
                    values("0.028, 0.108", \
                           "0.052, 0.132");
                }
                rise_transition ("nokit_delay_2x2") {
                    values("0.010, 0.210", \
                           "0.030, 0.230");
                }
                fall_transition ("nokit_delay_2x2") {
                    values("0.008, 0.168", \
                           "0.024, 0.184");
                }
            }
        }
    }

    cell ("nokit_latch") {
        area : 12;
        ocv_derate ("nokit_latch_derates") {
            ocv_derate_factors ("aocv_depth_distance_4x3") {
                rf_type : "rise_and_fall";
                derate_type : "early";
                path_type : "clock_and_data";
                values("0.890, 0.861, 0.802", \
                       "0.921, 0.898, 0.850", \
                       "0.943, 0.922, 0.874", \
                       "0.962, 0.941, 0.897");
            }
            ocv_derate_factors ("aocv_depth_distance_4x3") {
                rf_type : "rise_and_fall";
                derate_type : "late";
                path_type : "clock_and_data";
                values("1.110, 1.141, 1.203", \
                       "1.079, 1.104, 1.162", \
                       "1.057, 1.080, 1.131", \
                       "1.036, 1.059, 1.104");
            }
        }
        ocv_derate_group : "nokit_latch_derates";
        latch ("IQ", "IQ_N") {
            data_in : "D";
            enable : "GATE";
        }
        pin ("D") {
            direction : "input";
            capacitance : 0.002;
        }
        pin ("GATE") {
            direction : "input";
            clock : true;
            capacitance : 0.002;
        }
        pin ("Q") {
            direction : "output";
            function : "IQ";
            max_capacitance : 0.1;
            timing () {
                related_pin : "GATE";
                timing_type : "rising_edge";
                timing_sense : "non_unate";
                cell_rise ("nokit_delay_2x2") {
                    values("0.080, 0.180", \
                           "0.110, 0.210");
                }
                cell_fall ("nokit_delay_2x2") {
                    values("0.070, 0.150", \
                           "0.094, 0.174");
                }
                rise_transition ("nokit_delay_2x2") {
                    values("0.010, 0.210", \
                           "0.030, 0.230");
                }
                fall_transition ("nokit_delay_2x2") {
                    values("0.008, 0.168", \
                           "0.024, 0.184");
                }
            }
            timing () {
                related_pin : "D";
                timing_type : "combinational";
                timing_sense : "positive_unate";
                cell_rise ("nokit_delay_2x2") {
                    values("0.060, 0.160", \
                           "0.090, 0.190");
                }
                cell_fall ("nokit_delay_2x2") {
                    values("0.050, 0.130", \
                           "0.074, 0.154");
                }
                rise_transition ("nokit_delay_2x2") {
                    values("0.010, 0.210", \
                           "0.030, 0.230");
                }
                fall_transition ("nokit_delay_2x2") {
                    values("0.008, 0.168", \
                           "0.024, 0.184");
                }
            }
        }
    }
}
