/* aocv_clkinvkapwr_4.lib : the pocv case with made-up depth derates for the AOCV script test */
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
        index_1 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13, 14, 15, 16, 24, 32");
    }

    cell ("sky130_fd_sc_hd__lpflow_clkinvkapwr_4") {
        area : 8.7584;
        ocv_derate ("epav_lpflow_clkinvkapwr_4") {
            ocv_derate_factors ("aocv_depth_18") {
                rf_type : "rise_and_fall";
                derate_type : "early";
                path_type : "clock_and_data";
                values ("0.880000, 0.915147, 0.930718, 0.940000, 0.946334, 0.951010, 0.954644, 0.957574, 0.960000, 0.962053, 0.963819, 0.965359, 0.966718, 0.967929, 0.969016, 0.970000, 0.975505, 0.978787");
            }
            ocv_derate_factors ("aocv_depth_18") {
                rf_type : "rise_and_fall";
                derate_type : "late";
                path_type : "clock_and_data";
                values ("1.120000, 1.084853, 1.069282, 1.060000, 1.053666, 1.048990, 1.045356, 1.042426, 1.040000, 1.037947, 1.036181, 1.034641, 1.033282, 1.032071, 1.030984, 1.030000, 1.024495, 1.021213");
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
                ocv_sigma_cell_rise ("del_1_11_12") {
                    sigma_type : "early_and_late";
                    index_1("0.01, 0.0230506, 0.0531329, 0.08780345, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 1.0753715, 1.5");
                    index_2("0.0005, 0.00170445, 0.00375738, 0.00581031, 0.012808555, 0.0198068, 0.0436631, 0.0675194, 0.1488432, 0.230167, 0.507392, 0.784617");
                    values("0.0005732455, 0.000664788, 0.000811985, 0.000951859, 0.00140451, 0.001843554, 0.003318322, 0.004785149, 0.009776215, 0.01476441, 0.03176568, 0.04876605", \
                           "0.000853004, 0.000963853, 0.001102195, 0.001238069, 0.00169008, 0.002131963, 0.003613251, 0.005083065, 0.01007776, 0.01506714, 0.03206968, 0.04907044", \
                           "0.001269031, 0.00144424, 0.001681473, 0.001875573, 0.002378394, 0.002817194, 0.004300703, 0.00577383, 0.01077412, 0.01576572, 0.03277077, 0.04977233", \
                           "0.001625977, 0.001861855, 0.002180093, 0.002438948, 0.003109657, 0.003621608, 0.005102165, 0.00657535, 0.01157849, 0.01657182, 0.03357914, 0.0505815", \
                           "0.001919542, 0.002207136, 0.002595285, 0.002910579, 0.003723302, 0.004338015, 0.00591001, 0.00738121, 0.01238454, 0.01737886, 0.03438785, 0.05139085", \
                           "0.002476025, 0.002860127, 0.00338216, 0.003807459, 0.00490138, 0.00572234, 0.00773317, 0.00925048, 0.01424819, 0.01924241, 0.03625317, 0.0532572", \
                           "0.002945412, 0.003405588, 0.004036008, 0.00455234, 0.005885105, 0.006884295, 0.009314225, 0.01109414, 0.01611817, 0.02111015, 0.03812015, 0.0551245", \
                           "0.00387408, 0.004467805, 0.00529194, 0.005974645, 0.007757455, 0.009102435, 0.01236228, 0.01472252, 0.02044502, 0.02542776, 0.04242931, 0.05943225", \
                           "0.004692527, 0.00538858, 0.006362355, 0.00717524, 0.00931945, 0.01095081, 0.01491773, 0.01778174, 0.02462714, 0.02975856, 0.04674574, 0.0637446", \
                           "0.00638071, 0.00725464, 0.00849115, 0.009533765, 0.01232506, 0.01448249, 0.01979591, 0.02364618, 0.0327719, 0.03933426, 0.0567173, 0.07370095", \
                           "0.00792598, 0.008933585, 0.01037094, 0.01159072, 0.01488467, 0.01745668, 0.02386499, 0.02854453, 0.03963296, 0.04755447, 0.06671405, 0.0836765");
                }
                ocv_sigma_cell_fall ("del_1_11_12") {
                    sigma_type : "early_and_late";
                    index_1("0.01, 0.0230506, 0.0531329, 0.08780345, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 1.0753715, 1.5");
                    index_2("0.0005, 0.00170445, 0.00375738, 0.00581031, 0.012808555, 0.0198068, 0.0436631, 0.0675194, 0.1488432, 0.230167, 0.507392, 0.784617");
                    values("0.000602638, 0.000702857, 0.0008639735, 0.001016465, 0.001502645, 0.001967624, 0.003516623, 0.0050527, 0.01027459, 0.01549208, 0.03327348, 0.05105355", \
                           "0.0007930965, 0.000909205, 0.001069597, 0.001220136, 0.001711883, 0.002184116, 0.003746458, 0.005287995, 0.01051614, 0.01573561, 0.03351907, 0.05129975", \
                           "0.001039166, 0.001215954, 0.001466371, 0.001677635, 0.002243151, 0.002714573, 0.004286957, 0.005835875, 0.01107458, 0.01629787, 0.0340855, 0.05186745", \
                           "0.001198231, 0.001428999, 0.001754399, 0.002028211, 0.002762434, 0.003334919, 0.004924283, 0.006475475, 0.01172089, 0.01694733, 0.03473883, 0.05252205", \
                           "0.001294037, 0.001570254, 0.001958904, 0.00228537, 0.003159082, 0.003839849, 0.005573215, 0.00712238, 0.01236987, 0.01759834, 0.03539269, 0.053177", \
                           "0.00139075, 0.001753046, 0.00226246, 0.002689798, 0.003830793, 0.004717492, 0.006954005, 0.008635465, 0.01387519, 0.0191044, 0.03690207, 0.0546879", \
                           "0.001393667, 0.001826358, 0.002434975, 0.002945768, 0.004309487, 0.005368205, 0.008033005, 0.01003121, 0.01539198, 0.02061757, 0.03841427, 0.0562006", \
                           "0.001229861, 0.001791806, 0.002583204, 0.003248765, 0.005030355, 0.00641526, 0.00989545, 0.01249724, 0.01891513, 0.02412998, 0.04191046, 0.05969385", \
                           "0.0009451555, 0.001609153, 0.002545789, 0.003335025, 0.00545438, 0.007106385, 0.01126285, 0.01436694, 0.02200269, 0.02767211, 0.04542047, 0.06319575", \
                           "7.897465e-05, 0.0009236175, 0.002119993, 0.003131996, 0.005864715, 0.00800855, 0.0134311, 0.01748766, 0.02744278, 0.03479428, 0.05355985, 0.0712997", \
                           "0.0009354395, 4.703227e-05, 0.00144491, 0.002631094, 0.00584808, 0.00838318, 0.01482931, 0.01966896, 0.03155123, 0.04030869, 0.0617532, 0.07944555");
                }
                ocv_sigma_rise_transition ("del_1_11_12") {
                    sigma_type : "early_and_late";
                    index_1("0.01, 0.0230506, 0.0531329, 0.08780345, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 1.0753715, 1.5");
                    index_2("0.0005, 0.00170445, 0.00375738, 0.00581031, 0.012808555, 0.0198068, 0.0436631, 0.0675194, 0.1488432, 0.230167, 0.507392, 0.784617");
                    values("0.0002699933, 0.0003754402, 0.0005553855, 0.0007352425, 0.00134771, 0.001959775, 0.004045383, 0.006130655, 0.01323857, 0.02034656, 0.04457676, 0.06880685", \
                           "0.0003817345, 0.0004459772, 0.0005856785, 0.000743409, 0.00134774, 0.001959781, 0.004045399, 0.00613066, 0.01323873, 0.02034664, 0.04457668, 0.0688068", \
                           "0.000631153, 0.0007420775, 0.0009027195, 0.001016964, 0.001468757, 0.002004364, 0.004045407, 0.00613071, 0.01323877, 0.0203467, 0.04457677, 0.06880685", \
                           "0.000867523, 0.001005855, 0.001198883, 0.001363449, 0.001802578, 0.002244554, 0.004082268, 0.00613086, 0.01323883, 0.02034674, 0.04457681, 0.06880685", \
                           "0.001080363, 0.001246764, 0.001473783, 0.001663145, 0.002181105, 0.002590334, 0.004242984, 0.006167, 0.0132388, 0.02034682, 0.04457685, 0.06880685", \
                           "0.001502164, 0.001729125, 0.002033471, 0.002280401, 0.002928046, 0.003438939, 0.00488606, 0.006557525, 0.01323921, 0.02034711, 0.04457687, 0.068807", \
                           "0.001864216, 0.00214327, 0.002518093, 0.002820366, 0.003595793, 0.004190249, 0.005742195, 0.007202735, 0.01339185, 0.02034736, 0.04457706, 0.0688071", \
                           "0.002584636, 0.002955856, 0.003465974, 0.003880244, 0.004931811, 0.005712415, 0.007654375, 0.009163625, 0.01441819, 0.02071031, 0.04457785, 0.0688075", \
                           "0.003223908, 0.003663045, 0.004278227, 0.004785015, 0.00608132, 0.007036725, 0.009350395, 0.01108586, 0.01600361, 0.02171394, 0.04457867, 0.06880805", \
                           "0.004561741, 0.005109655, 0.00590095, 0.006569225, 0.00832507, 0.00963708, 0.01275187, 0.01499173, 0.02059529, 0.02537057, 0.0456362, 0.06883515", \
                           "0.005811955, 0.00643117, 0.00734708, 0.008134335, 0.01024621, 0.01185407, 0.01569073, 0.01840989, 0.02497312, 0.03000817, 0.0481342, 0.0698004");
                }
                ocv_sigma_fall_transition ("del_1_11_12") {
                    sigma_type : "early_and_late";
                    index_1("0.01, 0.0230506, 0.0531329, 0.08780345, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 1.0753715, 1.5");
                    index_2("0.0005, 0.00170445, 0.00375738, 0.00581031, 0.012808555, 0.0198068, 0.0436631, 0.0675194, 0.1488432, 0.230167, 0.507392, 0.784617");
                    values("0.0002370781, 0.000338633, 0.0005120425, 0.000685573, 0.001277274, 0.001869048, 0.00388644, 0.00590385, 0.01278104, 0.01965823, 0.04310195, 0.0665457", \
                           "0.0003256321, 0.0003970059, 0.000538069, 0.000693909, 0.001277329, 0.00186907, 0.00388647, 0.00590387, 0.01278105, 0.01965825, 0.04310196, 0.06654565", \
                           "0.0005368445, 0.000658433, 0.000828279, 0.0009722025, 0.001413259, 0.001925388, 0.003886609, 0.00590393, 0.01278108, 0.01965828, 0.04310199, 0.0665457", \
                           "0.000745409, 0.000903291, 0.001120073, 0.001300829, 0.001791254, 0.002211473, 0.003949574, 0.00590421, 0.01278115, 0.01965835, 0.043102, 0.0665457", \
                           "0.0009284615, 0.001118753, 0.001377046, 0.00159007, 0.00216021, 0.002614315, 0.004161738, 0.00597918, 0.01278134, 0.01965844, 0.043102, 0.06654575", \
                           "0.001293804, 0.001547734, 0.001889094, 0.002167331, 0.002897003, 0.00346582, 0.004961493, 0.006508425, 0.01280345, 0.01965865, 0.04310206, 0.0665458", \
                           "0.001614884, 0.001920707, 0.002332119, 0.002666484, 0.003535678, 0.004204697, 0.005922015, 0.00732241, 0.01308401, 0.01966507, 0.04310247, 0.06654585", \
                           "0.002273828, 0.002671586, 0.003211518, 0.003652437, 0.004795161, 0.0056642, 0.00784573, 0.00951325, 0.01448647, 0.02033878, 0.04310257, 0.06654605", \
                           "0.002873141, 0.003340423, 0.003980707, 0.004507113, 0.005877685, 0.006918655, 0.0095047, 0.01145209, 0.01649543, 0.02172767, 0.04316922, 0.0665473", \
                           "0.004145044, 0.004728711, 0.005543495, 0.00622212, 0.008013015, 0.00938231, 0.01276505, 0.01527305, 0.02153432, 0.02637191, 0.04501756, 0.06680055", \
                           "0.005341935, 0.006006305, 0.0069501, 0.00774563, 0.009867135, 0.01150462, 0.01556096, 0.01855208, 0.02591999, 0.03149793, 0.04845478, 0.06856295");
                }
            }
        }
    }
}
