/* epav_lpflow_clkinvkapwr_4.lib : written by make sample from the run at 4537e94 */
library ("epav__tt_025C_1v80") {
    define(def_sim_opt, library, string);
    define(default_arc_mode, library, string);
    define(default_constraint_arc_mode, library, string);
    define(driver_model, library, string);
    define(leakage_sim_opt, library, string);
    define(min_pulse_width_mode, library, string);
    define(simulator, library, string);
    define(switching_power_split_model, library, string);
    define(sim_opt, timing, string);
    define(violation_delay_degrade_pct, timing, string);
    technology("cmos");
    delay_model : "table_lookup";
    bus_naming_style : "%s[%d]";
    time_unit : "1ns";
    voltage_unit : "1V";
    leakage_power_unit : "1nW";
    current_unit : "1mA";
    pulling_resistance_unit : "1kohm";
    capacitive_load_unit(1, "pf");
    revision : 1;
    default_cell_leakage_power : 0;
    default_fanout_load : 1;
    default_inout_pin_cap : 0;
    default_input_pin_cap : 0;
    default_max_transition : 1.5;
    default_output_pin_cap : 0;
    default_arc_mode : "worst_edges";
    default_constraint_arc_mode : "worst";
    default_leakage_power_density : 0;
    default_wire_load_mode : top;
    library_features("report_delay_calculation");
    voltage_map("VSS", 0);
    voltage_map("KAPWR", 1.8);
    voltage_map("LOWLVPWR", 1.8);
    voltage_map("VGND", 0);
    voltage_map("VNB", 0);
    voltage_map("VPB", 1.8);
    voltage_map("VPWR", 1.8);
    voltage_map("VPWRIN", 1.8);
    driver_model : "ramp";
    in_place_swap_mode : "match_footprint";
    input_threshold_pct_fall : 50;
    input_threshold_pct_rise : 50;
    min_pulse_width_mode : "max";
    nom_process : 1;
    nom_temperature : 25;
    nom_voltage : 1.8;
    output_threshold_pct_fall : 50;
    output_threshold_pct_rise : 50;
    simulation : "true";
    slew_derate_from_library : 1;
    slew_lower_threshold_pct_fall : 20;
    slew_lower_threshold_pct_rise : 20;
    slew_upper_threshold_pct_fall : 80;
    slew_upper_threshold_pct_rise : 80;
    switching_power_split_model : "true";
    operating_conditions ("tt_025C_1v80") {
        voltage : 1.8;
        process : 1;
        temperature : 25;
        tree_type : "balanced_tree";
    }
    wire_load ("Small") {
        capacitance : 1.42e-5;
        resistance : 0.0745;
        slope : 8.3631;
        fanout_length(1, 23.2746);
        fanout_length(2, 32.1136);
        fanout_length(3, 48.4862);
        fanout_length(4, 64.0974);
        fanout_length(5, 86.2649);
        fanout_length(6, 84.2649);
    }
    wire_load ("Medium") {
        capacitance : 1.42e-5;
        resistance : 0.0745;
        slope : 8.3631;
        fanout_length(1, 23.2746);
        fanout_length(2, 32.1136);
        fanout_length(3, 48.4862);
        fanout_length(4, 64.0974);
        fanout_length(5, 86.2649);
        fanout_length(6, 84.2649);
    }
    wire_load ("Large") {
        capacitance : 1.42e-5;
        resistance : 0.0745;
        slope : 8.3631;
        fanout_length(1, 23.2746);
        fanout_length(2, 32.1136);
        fanout_length(3, 48.4862);
        fanout_length(4, 64.0974);
        fanout_length(5, 86.2649);
        fanout_length(6, 84.2649);
    }
    wire_load ("Huge") {
        capacitance : 1.42e-5;
        resistance : 0.0745;
        slope : 8.3631;
        fanout_length(1, 23.2746);
        fanout_length(2, 32.1136);
        fanout_length(3, 48.4862);
        fanout_length(4, 64.0974);
        fanout_length(5, 86.2649);
        fanout_length(6, 84.2649);
    }
    lu_table_template ("del_1_9_11") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2, 3, 4, 5, 6, 7, 8, 9");
        index_2("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11");
    }
    lu_table_template ("del_1_9_12") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2, 3, 4, 5, 6, 7, 8, 9");
        index_2("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12");
    }
    lu_table_template ("del_1_11_12") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11");
        index_2("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12");
    }
    lu_table_template ("driver_waveform_template") {
        variable_1 : "input_net_transition";
        variable_2 : "normalized_voltage";
        index_1("1, 2");
        index_2("1, 2");
    }
    normalized_driver_waveform ("driver_waveform_template") {
        index_1("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.5, 0.6507428, 1.5");
        index_2("0, 0.5, 1");
        driver_waveform_name : "ramp";
        values("0, 0.0083333333, 0.016666667", \
               "0, 0.019208818, 0.038417635", \
               "0, 0.04427744, 0.088554881", \
               "0, 0.10206207, 0.20412415", \
               "0, 0.23525901, 0.47051801", \
               "0, 0.41666667, 0.83333333", \
               "0, 0.54228568, 1.0845714", \
               "0, 1.25, 2.5");
    }
    default_operating_conditions : "tt_025C_1v80";
    default_wire_load : "Small";
    ocv_table_template ("aocv_depth_18") {
        variable_1 : "path_depth";
        index_1("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13, 14, 15, 16, 24, 32");
    }

    cell ("sky130_fd_sc_hd__lpflow_clkinvkapwr_4") {
        area : 8.7584;
        ocv_derate ("epav_lpflow_clkinvkapwr_4") {
            ocv_derate_factors ("aocv_depth_18") {
                rf_type : "rise_and_fall";
                derate_type : "early";
                path_type : "clock_and_data";
                values("0.8747278889, 0.9186195104, 0.9357499235, 0.945354271, 0.9516720355, 0.9562222216, 0.9596966765, 0.9624603035, 0.9647257692, 0.9666263469, 0.9682502999, 0.9696586819, 0.9708952367, 0.9719922284, 0.9729740412, 0.9738594903, 0.9787682422, 0.9816615211");
            }
            ocv_derate_factors ("aocv_depth_18") {
                rf_type : "rise_and_fall";
                derate_type : "late";
                path_type : "clock_and_data";
                values("1.125272111, 1.08138049, 1.064250077, 1.054645729, 1.048327964, 1.043777778, 1.040303324, 1.037539697, 1.035274231, 1.033373653, 1.0317497, 1.030341318, 1.029104763, 1.028007772, 1.027025959, 1.02614051, 1.021231758, 1.018338479");
            }
        }
        ocv_derate_group : "epav_lpflow_clkinvkapwr_4";
        pg_pin ("KAPWR") {
            pg_type : "backup_power";
            voltage_name : "KAPWR";
        }
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            voltage_name : "VGND";
        }
        pg_pin ("VNB") {
            pg_type : "pwell";
            voltage_name : "VNB";
        }
        pg_pin ("VPB") {
            pg_type : "nwell";
            voltage_name : "VPB";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            voltage_name : "VPWR";
        }
        pin ("A") {
            direction : "input";
            capacitance : 0.008987166667;
            rise_capacitance : 0.008989777778;
            fall_capacitance : 0.008984555556;
            related_power_pin : "KAPWR";
            related_ground_pin : "VGND";
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            related_power_pin : "KAPWR";
            related_ground_pin : "VGND";
            max_capacitance : 0.784617;
            timing () {
                related_pin : "A";
                timing_type : "combinational";
                timing_sense : "negative_unate";
                cell_rise ("del_1_11_12") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.08780345, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 1.0753715, 1.5");
                    index_2("0.0005, 0.00170445, 0.00375738, 0.00581031, 0.012808555, 0.0198068, 0.0436631, 0.0675194, 0.1488432, 0.230167, 0.507392, 0.784617");
                    values("0.01146491, 0.01329576, 0.0162397, 0.01903718, 0.0280902, 0.03687108, 0.06636644, 0.09570297, 0.1955243, 0.2952881, 0.6353135, 0.9753209", \
                           "0.01706008, 0.01927706, 0.0220439, 0.02476138, 0.03380159, 0.04263925, 0.07226502, 0.1016613, 0.2015551, 0.3013428, 0.6413936, 0.9814088", \
                           "0.02538061, 0.0288848, 0.03362946, 0.03751147, 0.04756788, 0.05634388, 0.08601406, 0.1154766, 0.2154823, 0.3153144, 0.6554153, 0.9954466", \
                           "0.03251953, 0.0372371, 0.04360186, 0.04877895, 0.06219313, 0.07243215, 0.1020433, 0.131507, 0.2315698, 0.3314363, 0.6715828, 1.01163", \
                           "0.03839084, 0.04414272, 0.0519057, 0.05821158, 0.07446604, 0.0867603, 0.1182002, 0.1476242, 0.2476908, 0.3475771, 0.687757, 1.027817", \
                           "0.04952051, 0.05720253, 0.06764319, 0.07614918, 0.09802759, 0.1144468, 0.1546634, 0.1850096, 0.2849638, 0.3848483, 0.7250635, 1.065144", \
                           "0.05890824, 0.06811175, 0.08072017, 0.09104679, 0.1177021, 0.1376859, 0.1862845, 0.2218828, 0.3223633, 0.422203, 0.7624029, 1.10249", \
                           "0.0774816, 0.0893561, 0.1058388, 0.1194929, 0.1551491, 0.1820487, 0.2472456, 0.2944503, 0.4089003, 0.5085552, 0.8485861, 1.188645", \
                           "0.09385054, 0.1077716, 0.1272471, 0.1435048, 0.186389, 0.2190162, 0.2983547, 0.3556348, 0.4925427, 0.5951712, 0.9349147, 1.274892", \
                           "0.1276142, 0.1450928, 0.169823, 0.1906753, 0.2465012, 0.2896498, 0.3959181, 0.4729236, 0.655438, 0.7866852, 1.134346, 1.474019", \
                           "0.1585196, 0.1786717, 0.2074189, 0.2318144, 0.2976933, 0.3491337, 0.4772998, 0.5708906, 0.7926592, 0.9510894, 1.334281, 1.67353");
                }
                cell_fall ("del_1_11_12") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.08780345, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 1.0753715, 1.5");
                    index_2("0.0005, 0.00170445, 0.00375738, 0.00581031, 0.012808555, 0.0198068, 0.0436631, 0.0675194, 0.1488432, 0.230167, 0.507392, 0.784617");
                    values("0.01205276, 0.01405714, 0.01727947, 0.02032929, 0.0300529, 0.03935247, 0.07033247, 0.101054, 0.2054918, 0.3098415, 0.6654695, 1.021071", \
                           "0.01586193, 0.0181841, 0.02139193, 0.02440271, 0.03423765, 0.04368232, 0.07492915, 0.1057599, 0.2103228, 0.3147122, 0.6703813, 1.025995", \
                           "0.02078331, 0.02431908, 0.02932741, 0.0335527, 0.04486302, 0.05429146, 0.08573913, 0.1167175, 0.2214916, 0.3259573, 0.68171, 1.037349", \
                           "0.02396462, 0.02857997, 0.03508798, 0.04056422, 0.05524867, 0.06669838, 0.09848565, 0.1295095, 0.2344177, 0.3389466, 0.6947765, 1.050441", \
                           "0.02588074, 0.03140509, 0.03917808, 0.04570741, 0.06318163, 0.07679697, 0.1114643, 0.1424476, 0.2473974, 0.3519667, 0.7078538, 1.06354", \
                           "0.02781499, 0.03506091, 0.04524919, 0.05379597, 0.07661585, 0.09434983, 0.1390801, 0.1727093, 0.2775038, 0.382088, 0.7380413, 1.093758", \
                           "0.02787333, 0.03652715, 0.04869949, 0.05891536, 0.08618975, 0.1073641, 0.1606601, 0.2006241, 0.3078396, 0.4123513, 0.7682854, 1.124012", \
                           "0.02459722, 0.03583612, 0.05166408, 0.06497529, 0.1006071, 0.1283052, 0.197909, 0.2499447, 0.3783025, 0.4825995, 0.8382092, 1.193877", \
                           "0.01890311, 0.03218306, 0.05091578, 0.0667005, 0.1090876, 0.1421277, 0.225257, 0.2873388, 0.4400538, 0.5534422, 0.9084093, 1.263915", \
                           "0.001579493, 0.01847235, 0.04239987, 0.06263992, 0.1172943, 0.160171, 0.2686219, 0.3497532, 0.5488555, 0.6958855, 1.071197, 1.425994", \
                           "-0.01870879, 0.0009406454, 0.0288982, 0.05262188, 0.1169616, 0.1676636, 0.2965862, 0.3933791, 0.6310246, 0.8061737, 1.235064, 1.588911");
                }
                rise_transition ("del_1_11_12") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.08780345, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 1.0753715, 1.5");
                    index_2("0.0005, 0.00170445, 0.00375738, 0.00581031, 0.012808555, 0.0198068, 0.0436631, 0.0675194, 0.1488432, 0.230167, 0.507392, 0.784617");
                    values("0.005399866, 0.007508804, 0.01110771, 0.01470485, 0.02695419, 0.0391955, 0.08090766, 0.1226131, 0.2647713, 0.4069312, 0.8915351, 1.376137", \
                           "0.00763469, 0.008919543, 0.01171357, 0.01486818, 0.02695479, 0.03919561, 0.08090798, 0.1226132, 0.2647746, 0.4069328, 0.8915335, 1.376136", \
                           "0.01262306, 0.01484155, 0.01805439, 0.02033929, 0.02937515, 0.04008728, 0.08090814, 0.1226142, 0.2647754, 0.406934, 0.8915354, 1.376137", \
                           "0.01735046, 0.0201171, 0.02397766, 0.02726897, 0.03605157, 0.04489108, 0.08164535, 0.1226172, 0.2647765, 0.4069347, 0.8915363, 1.376137", \
                           "0.02160725, 0.02493527, 0.02947566, 0.0332629, 0.0436221, 0.05180668, 0.08485968, 0.12334, 0.264776, 0.4069364, 0.8915371, 1.376137", \
                           "0.03004327, 0.03458251, 0.04066943, 0.04560802, 0.05856093, 0.06877878, 0.0977212, 0.1311505, 0.2647841, 0.4069422, 0.8915374, 1.37614", \
                           "0.03728433, 0.0428654, 0.05036185, 0.05640731, 0.07191585, 0.08380498, 0.1148439, 0.1440547, 0.267837, 0.4069471, 0.8915412, 1.376142", \
                           "0.05169272, 0.05911711, 0.06931948, 0.07760489, 0.09863622, 0.1142483, 0.1530875, 0.1832725, 0.2883637, 0.4142061, 0.8915571, 1.37615", \
                           "0.06447816, 0.07326089, 0.08556453, 0.0957003, 0.1216264, 0.1407345, 0.1870079, 0.2217172, 0.3200723, 0.4342787, 0.8915734, 1.376161", \
                           "0.09123483, 0.1021931, 0.118019, 0.1313845, 0.1665014, 0.1927416, 0.2550373, 0.2998346, 0.4119058, 0.5074114, 0.912724, 1.376703", \
                           "0.1162391, 0.1286234, 0.1469416, 0.1626867, 0.2049242, 0.2370814, 0.3138146, 0.3681978, 0.4994624, 0.6001634, 0.9626839, 1.396008");
                }
                fall_transition ("del_1_11_12") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.08780345, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 1.0753715, 1.5");
                    index_2("0.0005, 0.00170445, 0.00375738, 0.00581031, 0.012808555, 0.0198068, 0.0436631, 0.0675194, 0.1488432, 0.230167, 0.507392, 0.784617");
                    values("0.004741563, 0.006772659, 0.01024085, 0.01371146, 0.02554547, 0.03738096, 0.07772879, 0.118077, 0.2556209, 0.3931645, 0.8620391, 1.330914", \
                           "0.006512642, 0.007940118, 0.01076138, 0.01387818, 0.02554657, 0.0373814, 0.0777294, 0.1180774, 0.2556211, 0.393165, 0.8620392, 1.330913", \
                           "0.01073689, 0.01316866, 0.01656558, 0.01944405, 0.02826517, 0.03850775, 0.07773218, 0.1180786, 0.2556215, 0.3931656, 0.8620397, 1.330914", \
                           "0.01490818, 0.01806582, 0.02240146, 0.02601658, 0.03582508, 0.04422945, 0.07899148, 0.1180842, 0.255623, 0.393167, 0.86204, 1.330914", \
                           "0.01856923, 0.02237506, 0.02754092, 0.03180139, 0.04320419, 0.05228629, 0.08323475, 0.1195836, 0.2556268, 0.3931688, 0.8620401, 1.330915", \
                           "0.02587607, 0.03095468, 0.03778188, 0.04334663, 0.05794005, 0.06931639, 0.09922986, 0.1301685, 0.256069, 0.3931729, 0.8620411, 1.330916", \
                           "0.03229769, 0.03841413, 0.04664237, 0.05332969, 0.07071355, 0.08409394, 0.1184403, 0.1464482, 0.2616802, 0.3933014, 0.8620493, 1.330917", \
                           "0.04547655, 0.05343172, 0.06423035, 0.07304875, 0.09590322, 0.113284, 0.1569146, 0.190265, 0.2897295, 0.4067755, 0.8620513, 1.330921", \
                           "0.05746281, 0.06680846, 0.07961413, 0.09014226, 0.1175537, 0.1383731, 0.190094, 0.2290418, 0.3299086, 0.4345534, 0.8633844, 1.330946", \
                           "0.08290088, 0.09457421, 0.1108699, 0.1244424, 0.1602603, 0.1876462, 0.255301, 0.305461, 0.4306864, 0.5274381, 0.9003511, 1.336011", \
                           "0.1068387, 0.1201261, 0.139002, 0.1549126, 0.1973427, 0.2300923, 0.3112191, 0.3710417, 0.5183998, 0.6299586, 0.9690956, 1.371259");
                }
                ocv_sigma_cell_rise ("del_1_9_12") {
                    sigma_type : "early_and_late";
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.466527, 0.650743, 1.0753715, 1.5");
                    index_2("0.0005, 0.00170445, 0.00375738, 0.00581031, 0.012808555, 0.0198068, 0.0436631, 0.0675194, 0.1488432, 0.230167, 0.507392, 0.784617");
                    values("7.56021903e-5, 9.460604146e-5, 0.000121044856, 0.0001460529045, 0.0002302782185, 0.0003143666083, 0.0005963986593, 0.0008793824855, 0.001853691321, 0.002817699552, 0.006110499443, 0.009404740029", \
                           "0.0001283027875, 0.0001218293706, 0.0001375296152, 0.0001636492138, 0.0002495953337, 0.0003328506445, 0.000616872264, 0.0009020934676, 0.001880160193, 0.002848736322, 0.006136244007, 0.00942797464", \
                           "0.0002519046173, 0.0002577016047, 0.0002662085898, 0.0002729817834, 0.0002915711915, 0.0003780604424, 0.000663212727, 0.0009551964909, 0.001921542619, 0.002896023455, 0.006184930801, 0.00947809832", \
                           "0.0005956384753, 0.0005781218648, 0.0005728406183, 0.0005752723681, 0.0005938495172, 0.0006121404957, 0.0007779497808, 0.001059875546, 0.002031121067, 0.002987062226, 0.00629393904, 0.009590883707", \
                           "0.001835829201, 0.001648908722, 0.001484308636, 0.001406961931, 0.001331058965, 0.001328576409, 0.001380196417, 0.001439192895, 0.002297566808, 0.003253962298, 0.006561381416, 0.009859268962", \
                           "0.003704341768, 0.003322783063, 0.00291548772, 0.002671572285, 0.002326820036, 0.002231672422, 0.002212845766, 0.002263009287, 0.002598441493, 0.003565100871, 0.006869528317, 0.01016764289", \
                           "0.005768701571, 0.005231366789, 0.004610592793, 0.004198182611, 0.003506015424, 0.003253314164, 0.003072736338, 0.003095096029, 0.003272198519, 0.003888575469, 0.007179036816, 0.01047489542", \
                           "0.0105514425, 0.009798011731, 0.00879008648, 0.008288195961, 0.006806932589, 0.006063671713, 0.005252988764, 0.005095323436, 0.005165271739, 0.005374327474, 0.007881947189, 0.01118220353", \
                           "0.01594738274, 0.01487893526, 0.0134767334, 0.01239399101, 0.0103524129, 0.009184242786, 0.007733131749, 0.007280321086, 0.007104079579, 0.00725943135, 0.008590912806, 0.01188743863");
                }
                ocv_sigma_cell_fall ("del_1_9_11") {
                    sigma_type : "early_and_late";
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.2023925, 0.282311, 0.650743, 1.0753715, 1.5");
                    index_2("0.0005, 0.00170445, 0.00581031, 0.012808555, 0.0198068, 0.0436631, 0.0675194, 0.1488432, 0.230167, 0.507392, 0.784617");
                    values("0.0003885317632, 0.0004731986287, 0.0007286570111, 0.001109779823, 0.001470473949, 0.002666657002, 0.003860384836, 0.007879458569, 0.01190278857, 0.02561538719, 0.03958210513", \
                           "0.0006660469962, 0.0006872510512, 0.0008427900771, 0.001236998999, 0.001606446417, 0.002817910146, 0.004008817818, 0.008067796126, 0.01206583549, 0.02578245065, 0.03974809724", \
                           "0.001421958123, 0.001458999475, 0.001538687978, 0.001600297094, 0.001930610606, 0.003163137262, 0.004363059931, 0.008412144404, 0.01244858505, 0.0261663394, 0.04047530785", \
                           "0.003066221282, 0.003147530319, 0.00331002436, 0.003455944278, 0.003546280996, 0.003963773485, 0.00518140627, 0.009258038709, 0.01330395892, 0.0270377491, 0.04100160093", \
                           "0.004817965272, 0.004967291583, 0.005257830094, 0.005499246906, 0.005643590499, 0.00592386482, 0.006191805096, 0.01022519875, 0.01427868476, 0.02802835594, 0.04199269472", \
                           "0.006442697737, 0.006666478351, 0.007110995098, 0.007473650133, 0.007679876869, 0.00806435819, 0.008295016156, 0.01118488219, 0.01525371566, 0.02902444489, 0.04335109639", \
                           "0.01282586438, 0.01353824295, 0.01471993492, 0.01585977717, 0.01646937428, 0.01749331517, 0.01801633778, 0.01896899993, 0.01990042785, 0.03349097293, 0.0475541535", \
                           "0.02012877607, 0.02095245915, 0.02280108936, 0.02468030695, 0.02570330489, 0.02752445879, 0.02842226629, 0.03027419385, 0.03115280431, 0.03863559562, 0.05317756148", \
                           "0.02674227612, 0.02779439376, 0.03025510636, 0.03280826208, 0.03445838583, 0.03747957655, 0.03903441184, 0.04117236426, 0.04231026201, 0.04494454696, 0.05835411179");
                }
                ocv_sigma_rise_transition ("del_1_9_12") {
                    sigma_type : "early_and_late";
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.466527, 0.650743, 1.0753715, 1.5");
                    index_2("0.0005, 0.00170445, 0.00375738, 0.00581031, 0.012808555, 0.0198068, 0.0436631, 0.0675194, 0.1488432, 0.230167, 0.507392, 0.784617");
                    values("3.543600059e-5, 5.481355531e-5, 8.738815073e-5, 0.0001200562242, 0.0002312551982, 0.0003451484222, 0.00073797029, 0.001121254619, 0.002425694611, 0.003731836243, 0.008191403158, 0.01265517379", \
                           "4.32751089e-5, 3.355114909e-5, 5.539284e-5, 9.448269443e-5, 0.0002322786823, 0.0003450618594, 0.0007304394051, 0.001123141362, 0.002408124144, 0.003692213523, 0.008201449889, 0.01265294207", \
                           "3.179828206e-5, 3.983761695e-5, 4.593721817e-5, 4.282011531e-5, 0.0001521085006, 0.0002811025408, 0.0007373300782, 0.001114919716, 0.002399026194, 0.003713219603, 0.008196696928, 0.01265126814", \
                           "0.0001386339257, 0.0001016405039, 5.894185464e-5, 3.840852824e-5, 5.86021909e-5, 9.97978584e-5, 0.0005819745589, 0.001036464722, 0.002403252479, 0.00377168762, 0.008189407563, 0.01265932236", \
                           "0.0006318463694, 0.0006372711158, 0.0005785225178, 0.0005066771831, 0.0003070290968, 0.0002113804578, 0.000172518799, 0.0006030647566, 0.002188924987, 0.003753788397, 0.008190464315, 0.01265651843", \
                           "0.001020582878, 0.001143864904, 0.0011978606, 0.001163864187, 0.0009190619402, 0.0006927316489, 0.0003452428059, 0.0002825531856, 0.001728642257, 0.003239066386, 0.008189924992, 0.01265777534", \
                           "0.001273392108, 0.001508610381, 0.001700659705, 0.001756443445, 0.00159453853, 0.001323576916, 0.0007332920057, 0.0005000421781, 0.001148620267, 0.002753570242, 0.008191235429, 0.01265324347", \
                           "0.001585446407, 0.002030982718, 0.002504993394, 0.002793533777, 0.00304225333, 0.002882146241, 0.002006110183, 0.001432591025, 0.0007712674612, 0.001641282292, 0.007022406007, 0.0124835586", \
                           "0.001709105743, 0.002312318811, 0.003018972534, 0.00347764232, 0.004175913446, 0.004279107235, 0.003559428672, 0.002713299029, 0.001384731269, 0.001110961054, 0.005864549684, 0.01130554474");
                }
                ocv_sigma_fall_transition ("del_1_9_11") {
                    sigma_type : "early_and_late";
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.2023925, 0.282311, 0.650743, 1.0753715, 1.5");
                    index_2("0.0005, 0.00170445, 0.00581031, 0.012808555, 0.0198068, 0.0436631, 0.0675194, 0.1488432, 0.230167, 0.507392, 0.784617");
                    values("0.0001662245208, 0.0002452823937, 0.0005136736927, 0.0009718082532, 0.001427568542, 0.002987470284, 0.004551156649, 0.009869007099, 0.01519376578, 0.03333228592, 0.05181731663", \
                           "2.939152824e-5, 4.134086402e-5, 0.0004033611605, 0.0009706336834, 0.001430276542, 0.002990400448, 0.00455039352, 0.009867767938, 0.01519340992, 0.03333160782, 0.05181402531", \
                           "6.133225197e-5, 7.260204245e-5, 0.0001026765099, 0.0005087889803, 0.001099402445, 0.002985120349, 0.004551425801, 0.009862954671, 0.01518685945, 0.03332387824, 0.05226607757", \
                           "0.0001969548784, 0.0002006853921, 0.0002134503977, 0.000250760392, 0.0002835367016, 0.001992215247, 0.003959605584, 0.009871814427, 0.01518979695, 0.03333101865, 0.05181713717", \
                           "0.0003858606303, 0.0004090201204, 0.0004104145106, 0.0004166814969, 0.0004385341847, 0.0008525171341, 0.002733531933, 0.009389222844, 0.01518374603, 0.03333697869, 0.05181694082", \
                           "0.0005489510472, 0.0006123657759, 0.0006474699913, 0.0006279402012, 0.0006249621056, 0.0007193467095, 0.001594376883, 0.008173701859, 0.01480817099, 0.0333401781, 0.05226675608", \
                           "0.0009971520104, 0.001271561841, 0.001710261618, 0.001814470931, 0.001769664467, 0.001632161275, 0.001636787156, 0.002952398203, 0.009281735325, 0.03181755266, 0.05181639265", \
                           "0.00119125392, 0.00165209892, 0.002547144652, 0.00303771946, 0.003184043951, 0.003063952142, 0.002939858542, 0.002852750102, 0.003844370584, 0.02539227927, 0.04908604166", \
                           "0.001261799465, 0.001823099788, 0.003103974559, 0.00404485051, 0.004387853969, 0.004409328024, 0.00413736128, 0.003948811152, 0.004212079578, 0.01916225835, 0.04262574768");
                }
            }
        }
    }
}
