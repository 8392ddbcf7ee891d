/* epav_lpflow_clkinvkapwr_4.lib : written by make sample from the run at e9b1c45 */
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
    distance_unit : "1um";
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
    lu_table_template ("del_1_9_12") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2, 3, 4, 5, 6, 7, 8, 9");
        index_2("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12");
    }
    lu_table_template ("del_1_10_11") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2, 3, 4, 5, 6, 7, 8, 9, 10");
        index_2("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11");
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
    ocv_table_template ("aocv_depth_distance_18x6") {
        variable_1 : "path_depth";
        variable_2 : "path_distance";
        index_1("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13, 14, 15, 16, 24, 32");
        index_2("0, 250, 500, 1000, 1500, 2000");
    }

    cell ("sky130_fd_sc_hd__lpflow_clkinvkapwr_4") {
        area : 8.7584;
        ocv_derate ("epav_lpflow_clkinvkapwr_4") {
            ocv_derate_factors ("aocv_depth_distance_18x6") {
                rf_type : "rise_and_fall";
                derate_type : "early";
                path_type : "clock_and_data";
                values("0.8732529368, 0.8720710895, 0.8709000609, 0.8685893059, 0.8663184876, 0.8640856042", \
                       "0.9184431795, 0.9163478434, 0.9143037245, 0.9103552103, 0.9065734246, 0.9029388767", \
                       "0.9358504154, 0.9330865817, 0.9304324653, 0.9254070073, 0.9206993869, 0.9162559859", \
                       "0.9455491173, 0.9422473813, 0.9391244605, 0.933315939, 0.9279743332, 0.9230024068", \
                       "0.951904828, 0.9481481575, 0.9446458533, 0.9382341717, 0.9324281602, 0.9270829956", \
                       "0.9564706161, 0.9523173362, 0.9484979069, 0.9416037336, 0.9354416368, 0.9298185167", \
                       "0.9599505074, 0.9554443603, 0.951353847, 0.9440631201, 0.9376187458, 0.9317804484", \
                       "0.9627145516, 0.9578898401, 0.9535637376, 0.9459403269, 0.9392664009, 0.933256522", \
                       "0.9649778446, 0.9598623574, 0.9553288758, 0.9474217982, 0.9405573784, 0.9343576997", \
                       "0.966874898, 0.9614917081, 0.9567737961, 0.9486216289, 0.9415308466, 0.9349593487", \
                       "0.9684946419, 0.9628632802, 0.9579799532, 0.9496136816, 0.9421278952, 0.9354748303", \
                       "0.9698985028, 0.9640357596, 0.9590030118, 0.9502705684, 0.942645204, 0.935920917", \
                       "0.9711304377, 0.9650509323, 0.9598823849, 0.9508122029, 0.9430974602, 0.9363104507", \
                       "0.9722228342, 0.9659394309, 0.9605981875, 0.9512906549, 0.9434960375, 0.9366533722", \
                       "0.9732001473, 0.9667242687, 0.9611439088, 0.951716281, 0.9438498512, 0.9369574675", \
                       "0.974081232, 0.9674230985, 0.9616347101, 0.9520973174, 0.9441659735, 0.9372289076", \
                       "0.9788865014, 0.9706688578, 0.9642949305, 0.9541314471, 0.9458428554, 0.9386642969", \
                       "0.9815802259, 0.9725151755, 0.9657721885, 0.9552361968, 0.9467453938, 0.9394334409");
            }
            ocv_derate_factors ("aocv_depth_distance_18x6") {
                rf_type : "rise_and_fall";
                derate_type : "late";
                path_type : "clock_and_data";
                values("1.126747063, 1.127928911, 1.129099939, 1.131410694, 1.133681512, 1.135914396", \
                       "1.08155682, 1.083652157, 1.085696276, 1.08964479, 1.093426575, 1.097061123", \
                       "1.064149585, 1.066913418, 1.069567535, 1.074592993, 1.079300613, 1.083744014", \
                       "1.054450883, 1.057752619, 1.060875539, 1.066684061, 1.072025667, 1.076997593", \
                       "1.048095172, 1.051851842, 1.055354147, 1.061765828, 1.06757184, 1.072917004", \
                       "1.043529384, 1.047682664, 1.051502093, 1.058396266, 1.064558363, 1.070181483", \
                       "1.040049493, 1.04455564, 1.048646153, 1.05593688, 1.062381254, 1.068219552", \
                       "1.037285448, 1.04211016, 1.046436262, 1.054059673, 1.060733599, 1.066743478", \
                       "1.035022155, 1.040137643, 1.044671124, 1.052578202, 1.059442622, 1.0656423", \
                       "1.033125102, 1.038508292, 1.043226204, 1.051378371, 1.058469153, 1.065040651", \
                       "1.031505358, 1.03713672, 1.042020047, 1.050386318, 1.057872105, 1.06452517", \
                       "1.030101497, 1.03596424, 1.040996988, 1.049729432, 1.057354796, 1.064079083", \
                       "1.028869562, 1.034949068, 1.040117615, 1.049187797, 1.05690254, 1.063689549", \
                       "1.027777166, 1.034060569, 1.039401812, 1.048709345, 1.056503963, 1.063346628", \
                       "1.026799853, 1.033275731, 1.038856091, 1.048283719, 1.056150149, 1.063042532", \
                       "1.025918768, 1.032576902, 1.03836529, 1.047902683, 1.055834027, 1.062771092", \
                       "1.021113499, 1.029331142, 1.035705069, 1.045868553, 1.054157145, 1.061335703", \
                       "1.018419774, 1.027484824, 1.034227811, 1.044763803, 1.053254606, 1.060566559");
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
                    values("7.685263231e-5, 9.599301295e-5, 0.0001223601223, 0.0001473316383, 0.0002311792704, 0.0003150367686, 0.0005957563548, 0.0008779681579, 0.001852980559, 0.002816342339, 0.0061055338, 0.00939745261", \
                           "0.0001301442639, 0.0001231569366, 0.0001390322208, 0.0001652971671, 0.0002509042329, 0.0003338203811, 0.0006171074044, 0.0009022878436, 0.00187956598, 0.002847591803, 0.006132722056, 0.009418978602", \
                           "0.000250871963, 0.0002577910623, 0.0002668675313, 0.0002738899323, 0.0002921721956, 0.0003788647374, 0.0006630602747, 0.0009555782159, 0.001920839316, 0.002895439773, 0.006181958427, 0.009470143392", \
                           "0.0005675203978, 0.0005570883867, 0.0005594686938, 0.0005662924393, 0.0005905185996, 0.0006097465578, 0.0007774910944, 0.001059175717, 0.002030142916, 0.002981693539, 0.006289182477, 0.009585550841", \
                           "0.001747956448, 0.001561249039, 0.001405660302, 0.001339573719, 0.001290722766, 0.001301875347, 0.001368782716, 0.001431878258, 0.002294509699, 0.003247809509, 0.006557238613, 0.009852566442", \
                           "0.003583960568, 0.003189146446, 0.002773500696, 0.002532053089, 0.002218563312, 0.002151396053, 0.00217622863, 0.002243251184, 0.002588600185, 0.003557241251, 0.006860865534, 0.01015879965", \
                           "0.005585526654, 0.005071181513, 0.004426197068, 0.004004294371, 0.003324430984, 0.003103987201, 0.002996496063, 0.003050509956, 0.003249447834, 0.003876383532, 0.00716834527, 0.01046181587", \
                           "0.01053436526, 0.009672984864, 0.008748110269, 0.007961587062, 0.006460042304, 0.005756564465, 0.005042491793, 0.004944840497, 0.00509535018, 0.005336782061, 0.007859362263, 0.01116179262", \
                           "0.01571737409, 0.01465514569, 0.0133042468, 0.0122858989, 0.01014157464, 0.00892942515, 0.007360630198, 0.007005200553, 0.006972845054, 0.007178178607, 0.008555598628, 0.01185924924");
                }
                ocv_sigma_cell_fall ("del_1_10_11") {
                    sigma_type : "early_and_late";
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 1.0753715, 1.5");
                    index_2("0.0005, 0.00170445, 0.00581031, 0.012808555, 0.0198068, 0.0436631, 0.0675194, 0.1488432, 0.230167, 0.507392, 0.784617");
                    values("0.0003961603458, 0.0004828562091, 0.000744748972, 0.00113553265, 0.001505332116, 0.002732745591, 0.003956167616, 0.00807783338, 0.01220446755, 0.02626905022, 0.04035032661", \
                           "0.0006703892721, 0.0006911229677, 0.0008590757076, 0.001262999735, 0.001641846512, 0.002883731747, 0.004105264515, 0.008266828889, 0.01236816499, 0.02643630191, 0.04051777427", \
                           "0.001433438146, 0.001470400391, 0.001549213331, 0.001608147099, 0.001967294882, 0.003230747055, 0.004461209018, 0.008615561543, 0.0127527731, 0.02682223174, 0.04090360872", \
                           "0.003098625278, 0.003178034439, 0.003337736764, 0.003480533881, 0.003569475712, 0.004033042021, 0.005284086529, 0.00946294552, 0.01361280395, 0.02769772591, 0.0417800397", \
                           "0.004883793398, 0.005029968136, 0.005311279474, 0.005545164797, 0.005686156332, 0.005962549396, 0.006257143166, 0.01043546232, 0.01459477322, 0.02869522435, 0.04277824527", \
                           "0.006542938657, 0.006763516898, 0.007196482223, 0.007546949827, 0.007744815837, 0.008119977336, 0.008342153936, 0.01140178183, 0.0155754179, 0.0296967169, 0.04378172124", \
                           "0.01005046474, 0.01044118689, 0.0112566545, 0.01193780001, 0.01231535276, 0.01296374061, 0.013314738, 0.0140464199, 0.01781591341, 0.03199017248, 0.04608676112", \
                           "0.01320922926, 0.01375177784, 0.01509693535, 0.01626753772, 0.01659937442, 0.01765112947, 0.01815694326, 0.01908542577, 0.02012489776, 0.03426807432, 0.04838046492", \
                           "0.02007427137, 0.02090405793, 0.02280931542, 0.02468233103, 0.02585704321, 0.02798437359, 0.02891951472, 0.03068372366, 0.03128032805, 0.03945808534, 0.0536362157", \
                           "0.0267148404, 0.02777923089, 0.03026536449, 0.0328358241, 0.0344885166, 0.03750150016, 0.03899725587, 0.04139634179, 0.04278155021, 0.04548750773, 0.0588006631");
                }
                ocv_sigma_rise_transition ("del_1_9_12") {
                    sigma_type : "early_and_late";
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.466527, 0.650743, 1.0753715, 1.5");
                    index_2("0.0005, 0.00170445, 0.00375738, 0.00581031, 0.012808555, 0.0198068, 0.0436631, 0.0675194, 0.1488432, 0.230167, 0.507392, 0.784617");
                    values("3.534668109e-5, 5.508643393e-5, 8.705385174e-5, 0.0001201982652, 0.0002298783767, 0.0003431699983, 0.0007397427161, 0.001122845388, 0.002428460294, 0.003726988363, 0.008186290306, 0.01264604108", \
                           "4.494197084e-5, 3.388063364e-5, 5.437720152e-5, 9.346651926e-5, 0.0002327983525, 0.0003458510099, 0.0007316999796, 0.001127389813, 0.002394993378, 0.003674196944, 0.00819034157, 0.01264379913", \
                           "3.46104525e-5, 4.364292738e-5, 4.592906282e-5, 4.432355158e-5, 0.0001522488026, 0.0002785842104, 0.0007379476066, 0.001113017703, 0.002386238632, 0.003695357429, 0.008180398792, 0.01264607529", \
                           "0.0001330176789, 9.688509616e-5, 5.594377301e-5, 3.662306644e-5, 6.352367609e-5, 0.000103436766, 0.0005845881047, 0.001037721438, 0.002397097573, 0.003784949297, 0.008184762082, 0.01264644133", \
                           "0.0006196438775, 0.0006266255435, 0.000568752251, 0.0004970639064, 0.0003041667124, 0.0002151707036, 0.0001845785763, 0.000610302676, 0.002191445963, 0.003764892746, 0.008180219515, 0.01264560906", \
                           "0.001003886996, 0.001128110307, 0.001187339021, 0.001155099686, 0.000909164174, 0.0006896986027, 0.0003409662789, 0.0002817068812, 0.001749653908, 0.003248044811, 0.008192887971, 0.0126466099", \
                           "0.001261669244, 0.001492151484, 0.001687815463, 0.001741060041, 0.001581963077, 0.001314599512, 0.0007387228284, 0.0005004278735, 0.001160854063, 0.002740697166, 0.008177700902, 0.01264477847", \
                           "0.001600669209, 0.002026154857, 0.002503634219, 0.002797074805, 0.003055057621, 0.002873171443, 0.002007859636, 0.001425355541, 0.0007838377886, 0.001683935822, 0.007015459688, 0.01247670175", \
                           "0.00176762991, 0.002365521788, 0.003063733548, 0.003519303264, 0.004200313267, 0.004330596794, 0.003542481155, 0.00271536228, 0.001405442178, 0.001138491825, 0.005881455683, 0.01130031649");
                }
                ocv_sigma_fall_transition ("del_1_10_11") {
                    sigma_type : "early_and_late";
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 1.0753715, 1.5");
                    index_2("0.0005, 0.00170445, 0.00581031, 0.012808555, 0.0198068, 0.0436631, 0.0675194, 0.1488432, 0.230167, 0.507392, 0.784617");
                    values("0.0001707252584, 0.0002516315738, 0.00052653362, 0.0009960299308, 0.001466967065, 0.00306420579, 0.004669474131, 0.01012251551, 0.01558631336, 0.03419884983, 0.05283788659", \
                           "2.171979601e-5, 4.840120625e-5, 0.0004221343718, 0.0009971978089, 0.001465519656, 0.0030663524, 0.004670147473, 0.01012607557, 0.01559041284, 0.03419810644, 0.05283804929", \
                           "6.045128305e-5, 7.288402023e-5, 9.755940443e-5, 0.0005387877249, 0.001146247332, 0.00306803796, 0.004665719109, 0.01011787472, 0.01558396559, 0.03419425621, 0.05283422926", \
                           "0.0001897157063, 0.0001949030645, 0.0002082820175, 0.0002467954456, 0.0002723509178, 0.002083382742, 0.004105731202, 0.01012382969, 0.01558635445, 0.03419737336, 0.05283705449", \
                           "0.0003787529872, 0.0003973714565, 0.000397100826, 0.0004044370947, 0.0004321342482, 0.0009074665762, 0.002867450039, 0.009694048181, 0.01557439462, 0.0341952066, 0.05283124891", \
                           "0.0005473304919, 0.0006023734018, 0.0006262073351, 0.0006071881442, 0.000607037869, 0.0007074028898, 0.001707296846, 0.008472938294, 0.01526611184, 0.03419020535, 0.05283405949", \
                           "0.0008282252723, 0.0009975471063, 0.001178616932, 0.001163662772, 0.001122158213, 0.001107622355, 0.001181113834, 0.005693889149, 0.01247512832, 0.03419590757, 0.05283430768", \
                           "0.001005342196, 0.001281723709, 0.00165569015, 0.001684114636, 0.001752516851, 0.00158242217, 0.001604860792, 0.003155769416, 0.009694930559, 0.03294536617, 0.05283298824", \
                           "0.001270584288, 0.001736203747, 0.002626037823, 0.003121037634, 0.003185464127, 0.0028940872, 0.002745051696, 0.002703427951, 0.004100170957, 0.02645564815, 0.04990054096", \
                           "0.001385370875, 0.001960274407, 0.003254324766, 0.004193234868, 0.004520243137, 0.004500179773, 0.004244863886, 0.00390211299, 0.004023926193, 0.02020600679, 0.04343923342");
                }
            }
        }
    }
}
