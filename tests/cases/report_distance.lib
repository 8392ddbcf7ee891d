/* report_distance.lib : made-up derates by depth and distance for the variation report */
library ("report_distance") {
    technology("cmos");
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    pulling_resistance_unit : "1kohm";
    leakage_power_unit : "1nW";
    capacitive_load_unit(1, "pf");
    distance_unit : "1um";

    ocv_table_template ("aocv_depth_distance_5x4") {
        variable_1 : "path_depth";
        variable_2 : "path_distance";
        index_1("1, 2, 4, 8, 16");
        index_2("0, 500, 1000, 2000");
    }

    ocv_table_template ("aocv_depth_5") {
        variable_1 : "path_depth";
        index_1("1, 2, 4, 8, 16");
    }

    /* depth 8 from mean 200 ps, local variance 4 ps^2 and g_8 2 ps */
    cell ("nokit_inv") {
        area : 4;
        ocv_derate ("nokit_inv_derates") {
            ocv_derate_factors ("aocv_depth_distance_5x4") {
                rf_type : "rise_and_fall";
                derate_type : "early";
                path_type : "clock_and_data";
                values("0.8800, 0.8755, 0.8712, 0.8628", \
                       "0.9195, 0.9150, 0.9108, 0.9024", \
                       "0.9462, 0.9414, 0.9367, 0.9280", \
                       "0.9700, 0.9664590, 0.9632577, 0.9575736", \
                       "0.9812, 0.9760, 0.9718, 0.9646");
            }
            ocv_derate_factors ("aocv_depth_distance_5x4") {
                rf_type : "rise_and_fall";
                derate_type : "late";
                path_type : "clock_and_data";
                values("1.1210, 1.1250, 1.1290, 1.1370", \
                       "1.0810, 1.0852, 1.0894, 1.0976", \
                       "1.0540, 1.0588, 1.0634, 1.0722", \
                       "1.0300, 1.0335410, 1.0367423, 1.0424264", \
                       "1.0190, 1.0239, 1.0280, 1.0351");
            }
        }
        ocv_derate_group : "nokit_inv_derates";
    }

    cell ("nokit_buf") {
        area : 6;
        ocv_derate ("nokit_buf_derates") {
            ocv_derate_factors ("aocv_depth_5") {
                rf_type : "rise_and_fall";
                derate_type : "early";
                path_type : "clock_and_data";
                values("0.921, 0.941, 0.956, 0.969, 0.978");
            }
            ocv_derate_factors ("aocv_depth_5") {
                rf_type : "rise_and_fall";
                derate_type : "late";
                path_type : "clock_and_data";
                values("1.079, 1.059, 1.044, 1.031, 1.022");
            }
        }
        ocv_derate_group : "nokit_buf_derates";
    }
}
