/* epav_lpflow_inputisolatch_1.lib : written by make sample from the run at e9b1c45 */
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
    lu_table_template ("del_1_7_7") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2, 3, 4, 5, 6, 7");
        index_2("1, 2, 3, 4, 5, 6, 7");
    }
    lu_table_template ("del_1_9_11") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2, 3, 4, 5, 6, 7, 8, 9");
        index_2("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11");
    }
    lu_table_template ("del_1_10_8") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2, 3, 4, 5, 6, 7, 8, 9, 10");
        index_2("1, 2, 3, 4, 5, 6, 7, 8");
    }
    lu_table_template ("del_1_10_9") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2, 3, 4, 5, 6, 7, 8, 9, 10");
        index_2("1, 2, 3, 4, 5, 6, 7, 8, 9");
    }
    lu_table_template ("vio_6_6") {
        variable_1 : "related_pin_transition";
        variable_2 : "constrained_pin_transition";
        index_1("1, 2, 3, 4, 5, 6");
        index_2("1, 2, 3, 4, 5, 6");
    }
    lu_table_template ("vio_7_3") {
        variable_1 : "related_pin_transition";
        variable_2 : "constrained_pin_transition";
        index_1("1, 2, 3, 4, 5, 6, 7");
        index_2("1, 2, 3");
    }
    lu_table_template ("vio_7_9") {
        variable_1 : "related_pin_transition";
        variable_2 : "constrained_pin_transition";
        index_1("1, 2, 3, 4, 5, 6, 7");
        index_2("1, 2, 3, 4, 5, 6, 7, 8, 9");
    }
    lu_table_template ("vio_9_9") {
        variable_1 : "related_pin_transition";
        variable_2 : "constrained_pin_transition";
        index_1("1, 2, 3, 4, 5, 6, 7, 8, 9");
        index_2("1, 2, 3, 4, 5, 6, 7, 8, 9");
    }
    lu_table_template ("constraint_5") {
        variable_1 : "related_pin_transition";
        index_1("1, 2, 3, 4, 5");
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

    cell ("sky130_fd_sc_hd__lpflow_inputisolatch_1") {
        area : 13.7632;
        ocv_derate ("epav_lpflow_inputisolatch_1") {
            ocv_derate_factors ("aocv_depth_distance_18x6") {
                rf_type : "rise_and_fall";
                derate_type : "early";
                path_type : "clock_and_data";
                values("0.8828196904, 0.8817906864, 0.880770563, 0.8787560626, 0.8767744911, 0.8745325518", \
                       "0.9178938331, 0.9164294447, 0.9149902783, 0.9099382305, 0.9045671733, 0.8994827054", \
                       "0.9331665847, 0.9313745438, 0.9283810377, 0.9217486495, 0.9156360744, 0.9099374104", \
                       "0.942209941, 0.9398422249, 0.9358487586, 0.9285281208, 0.9218906072, 0.9157745586", \
                       "0.9483590162, 0.9451892661, 0.9408367042, 0.9329742317, 0.925941836, 0.9195216197", \
                       "0.9528876888, 0.9490924509, 0.9444353729, 0.9361319622, 0.9287902765, 0.9221377936", \
                       "0.9564018219, 0.9520890277, 0.9471686985, 0.9384978316, 0.9309066789, 0.9240707084", \
                       "0.9592312161, 0.9544739511, 0.9493227541, 0.940340068, 0.9325431121, 0.9255583721", \
                       "0.9615727807, 0.956424142, 0.9510681919, 0.941817058, 0.9338472402, 0.9267393658", \
                       "0.9635522986, 0.958052865, 0.9525136646, 0.9430286749, 0.9349115085, 0.9276999892", \
                       "0.9652543786, 0.9594363541, 0.9537319043, 0.9440411643, 0.9357968387, 0.9284968495", \
                       "0.9667383069, 0.9606279984, 0.9547735735, 0.9449002728, 0.9365450536, 0.9291686474", \
                       "0.9680470258, 0.9616664157, 0.9556751233, 0.945638647, 0.9371858399, 0.9297427532", \
                       "0.9692125047, 0.9625802985, 0.9564634953, 0.9462802309, 0.9377408646, 0.9302390776", \
                       "0.9702591007, 0.9633914528, 0.9571590602, 0.9468429976, 0.9382263188, 0.9306724552", \
                       "0.9712057408, 0.9641167745, 0.9577775229, 0.9473407084, 0.9386545487, 0.9310541676", \
                       "0.9764987434, 0.9679971771, 0.9610234817, 0.9499086277, 0.9408466215, 0.9329992627", \
                       "0.9796512812, 0.9701312966, 0.9627567985, 0.9512466485, 0.9419765348, 0.9339957899");
            }
            ocv_derate_factors ("aocv_depth_distance_18x6") {
                rf_type : "rise_and_fall";
                derate_type : "late";
                path_type : "clock_and_data";
                values("1.11718031, 1.118209314, 1.119229437, 1.121243937, 1.123225509, 1.125467448", \
                       "1.082106167, 1.083570555, 1.085009722, 1.090061769, 1.095432827, 1.100517295", \
                       "1.066833415, 1.068625456, 1.071618962, 1.078251351, 1.084363926, 1.09006259", \
                       "1.057790059, 1.060157775, 1.064151241, 1.071471879, 1.078109393, 1.084225441", \
                       "1.051640984, 1.054810734, 1.059163296, 1.067025768, 1.074058164, 1.08047838", \
                       "1.047112311, 1.050907549, 1.055564627, 1.063868038, 1.071209723, 1.077862206", \
                       "1.043598178, 1.047910972, 1.052831302, 1.061502168, 1.069093321, 1.075929292", \
                       "1.040768784, 1.045526049, 1.050677246, 1.059659932, 1.067456888, 1.074441628", \
                       "1.038427219, 1.043575858, 1.048931808, 1.058182942, 1.06615276, 1.073260634", \
                       "1.036447701, 1.041947135, 1.047486335, 1.056971325, 1.065088491, 1.072300011", \
                       "1.034745621, 1.040563646, 1.046268096, 1.055958836, 1.064203161, 1.071503151", \
                       "1.033261693, 1.039372002, 1.045226426, 1.055099727, 1.063454946, 1.070831353", \
                       "1.031952974, 1.038333584, 1.044324877, 1.054361353, 1.06281416, 1.070257247", \
                       "1.030787495, 1.037419702, 1.043536505, 1.053719769, 1.062259135, 1.069760922", \
                       "1.029740899, 1.036608547, 1.04284094, 1.053157002, 1.061773681, 1.069327545", \
                       "1.028794259, 1.035883225, 1.042222477, 1.052659292, 1.061345451, 1.068945832", \
                       "1.023501257, 1.032002823, 1.038976518, 1.050091372, 1.059153379, 1.067000737", \
                       "1.020348719, 1.029868703, 1.037243201, 1.048753352, 1.058023465, 1.06600421");
            }
        }
        ocv_derate_group : "epav_lpflow_inputisolatch_1";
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
        latch ("IQ", "IQ_N") {
            data_in : "D";
            enable : "SLEEP_B";
        }
        pin ("D") {
            direction : "input";
            capacitance : 0.001281516667;
            rise_capacitance : 0.001287838889;
            fall_capacitance : 0.001275194444;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "SLEEP_B";
                timing_type : "setup_falling";
                violation_delay_degrade_pct : 10;
                rise_constraint ("vio_9_9") {
                    index_1("0.01, 0.1325, 0.19375, 0.255, 0.3775, 0.5, 0.75, 1, 1.5");
                    index_2("0.01, 0.1325, 0.255, 0.3775, 0.5, 0.75, 1, 1.25, 1.5");
                    values("0.004901071344, 0.04160906389, 0.07138681205, 0.09319574637, 0.1101241983, 0.1351502523, 0.1523615853, 0.16383597, 0.171970857", \
                           "-0.04710416661, -0.01334271976, 0.01451716431, 0.03586308986, 0.05263674153, 0.07797099662, 0.09500273434, 0.1069724253, 0.1148132692", \
                           "-0.0701265931, -0.03697106535, -0.009874961596, 0.01093341344, 0.02745199199, 0.05274657585, 0.06996434888, 0.08197048144, 0.09025426494", \
                           "-0.09006551921, -0.05751152645, -0.03100753413, -0.01064876261, 0.005731644531, 0.03085317848, 0.04810100472, 0.05995844133, 0.06821029244", \
                           "-0.1240434054, -0.09260909973, -0.06733129555, -0.04740070252, -0.03160067658, -0.007236895607, 0.0100594854, 0.02240424808, 0.03079911913", \
                           "-0.1532411994, -0.1228394759, -0.09853459278, -0.07902130514, -0.0634456782, -0.03962581297, -0.02251317306, -0.0103993151, -0.002118732382", \
                           "-0.204173375, -0.1757100595, -0.1529425131, -0.1342381209, -0.1191451602, -0.09611282591, -0.07974258082, -0.06746350672, -0.05909477128", \
                           "-0.2482048187, -0.2214583174, -0.2001069339, -0.1823835744, -0.1673349877, -0.1448392234, -0.1286427573, -0.1170949764, -0.10877115", \
                           "-0.3258966835, -0.302418852, -0.2828831014, -0.2666330225, -0.2522683625, -0.2304728988, -0.2149467462, -0.2035513979, -0.1956789723");
                }
                fall_constraint ("vio_7_3") {
                    index_1("0.01, 0.1325, 0.255, 0.3775, 0.5, 1, 1.5");
                    index_2("0.01, 0.5, 1.5");
                    values("0.1721872128, 0.3328965908, 0.572351338", \
                           "0.1309612752, 0.2920167899, 0.5294305405", \
                           "0.1063560482, 0.2664799137, 0.5010739035", \
                           "0.08760139713, 0.2467004651, 0.4791205873", \
                           "0.07920824858, 0.229373753, 0.4596650978", \
                           "0.05533787892, 0.1761910834, 0.3946924385", \
                           "0.03779315138, 0.138615591, 0.3379239435");
                }
            }
            timing () {
                related_pin : "SLEEP_B";
                timing_type : "hold_falling";
                violation_delay_degrade_pct : 10;
                rise_constraint ("vio_7_9") {
                    index_1("0.01, 0.1325, 0.255, 0.3775, 0.5, 1, 1.5");
                    index_2("0.01, 0.1325, 0.255, 0.3775, 0.5, 0.75, 1, 1.25, 1.5");
                    values("0.004355497768, -0.0309815623, -0.05761730759, -0.07672965856, -0.09137849811, -0.1122508557, -0.1255526085, -0.1341085149, -0.1394095912", \
                           "0.05678726905, 0.0234258864, -0.001692223291, -0.02018720766, -0.0345956379, -0.05564605121, -0.06921369955, -0.07760125452, -0.08285802601", \
                           "0.09950575818, 0.06740726259, 0.04328707451, 0.02548254862, 0.01151803535, -0.009015387145, -0.02264189905, -0.03140769265, -0.03668445837", \
                           "0.1337351421, 0.1025706487, 0.07926582421, 0.06189866097, 0.04829425222, 0.02816529646, 0.01479070682, 0.006007984652, 0.0006866748925", \
                           "0.1630520236, 0.1329761197, 0.1103432816, 0.09318105275, 0.07993904694, 0.06033079129, 0.04715730528, 0.03819194465, 0.03296272389", \
                           "0.2596283389, 0.2326203195, 0.2119842117, 0.1959934693, 0.1833696929, 0.164685053, 0.1524356085, 0.1440077885, 0.1389517869", \
                           "0.3388944639, 0.3141908441, 0.2950495234, 0.2798807029, 0.2679381558, 0.25, 0.2381073305, 0.2301996661, 0.225165479");
                }
                fall_constraint ("vio_6_6") {
                    index_1("0.01, 0.1325, 0.255, 0.5, 1, 1.5");
                    index_2("0.01, 0.07125, 0.1325, 0.255, 0.5, 1.5");
                    values("-0.1328605946, -0.1556122446, -0.1760581242, -0.2165180889, -0.2894544881, -0.5112102478", \
                           "-0.09485467476, -0.1176604131, -0.13824283, -0.1790373501, -0.251753899, -0.4712800827", \
                           "-0.07273108555, -0.09531049671, -0.1158115995, -0.1562298342, -0.2281463863, -0.4450685637", \
                           "-0.04200911806, -0.06402505352, -0.08345392294, -0.1219496078, -0.192070645, -0.4050755861", \
                           "0.004840850205, -0.01606700225, -0.03337258706, -0.06718006711, -0.1331215414, -0.3404187215", \
                           "0.0494209239, 0.02852486041, 0.01189554561, -0.01971146527, -0.08126012542, -0.28397712");
                }
            }
        }
        pin ("SLEEP_B") {
            direction : "input";
            capacitance : 0.001234927778;
            rise_capacitance : 0.001235266667;
            fall_capacitance : 0.001234588889;
            clock : "true";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "SLEEP_B";
                timing_type : "min_pulse_width";
                violation_delay_degrade_pct : 10;
                rise_constraint ("constraint_5") {
                    index_1("0.01, 0.255, 0.5, 1, 1.5");
                    values("0.1669775154, 0.1525530594, 0.1656990483, 0.1827058904, 0.1781398808");
                }
            }
        }
        pin ("Q") {
            direction : "output";
            function : "IQ";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            max_capacitance : 0.162058;
            timing () {
                related_pin : "D";
                timing_type : "combinational";
                timing_sense : "positive_unate";
                cell_rise ("del_1_7_7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2("0.0005, 0.00131045, 0.00343455, 0.00900162, 0.0235923, 0.0618331, 0.162058");
                    values("0.08911156, 0.09916498, 0.1202648, 0.1658887, 0.2750095, 0.5572336, 1.295211", \
                           "0.09277209, 0.1028258, 0.1239256, 0.1695503, 0.2786779, 0.5609032, 1.298878", \
                           "0.1009596, 0.1110129, 0.1321056, 0.1777051, 0.2868344, 0.5690803, 1.307065", \
                           "0.1201737, 0.1302239, 0.1512766, 0.1968044, 0.3059294, 0.5882667, 1.326318", \
                           "0.1558282, 0.1666638, 0.1886459, 0.2347951, 0.3440342, 0.6264844, 1.364675", \
                           "0.2045224, 0.2174161, 0.2418976, 0.2899399, 0.3996629, 0.6824423, 1.420762", \
                           "0.2484972, 0.2658999, 0.2970948, 0.3505802, 0.4616547, 0.7441856, 1.483024");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2("0.0005, 0.00131045, 0.00343455, 0.00900162, 0.0235923, 0.0618331, 0.162058");
                    values("0.2100431, 0.223944, 0.2493979, 0.2893981, 0.3562032, 0.4907835, 0.8150368", \
                           "0.2153341, 0.2292341, 0.2546897, 0.2946938, 0.3615031, 0.4960856, 0.820337", \
                           "0.2265553, 0.240449, 0.2658955, 0.305896, 0.372707, 0.507291, 0.8315453", \
                           "0.2499169, 0.26381, 0.2892504, 0.3292339, 0.3960432, 0.5306336, 0.8548909", \
                           "0.3025608, 0.3164365, 0.3418392, 0.3817923, 0.4486189, 0.5832542, 0.9075289", \
                           "0.4111392, 0.426208, 0.4534959, 0.4954942, 0.5640013, 0.699468, 1.023912", \
                           "0.6058776, 0.6237219, 0.6559568, 0.7043103, 0.7792533, 0.9200858, 1.246739");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2("0.0005, 0.00131045, 0.00343455, 0.00900162, 0.0235923, 0.0618331, 0.162058");
                    values("0.02069988, 0.02971541, 0.05165149, 0.106399, 0.2558919, 0.656429, 1.707599", \
                           "0.02070329, 0.02971764, 0.05165282, 0.1063995, 0.255892, 0.6564298, 1.707598", \
                           "0.02070428, 0.02972119, 0.05165821, 0.1064092, 0.2558934, 0.65643, 1.707599", \
                           "0.02087059, 0.0298572, 0.05176065, 0.1064754, 0.2559047, 0.6564318, 1.7076", \
                           "0.02340217, 0.03240644, 0.0539534, 0.1077046, 0.2561766, 0.6564572, 1.707604", \
                           "0.02988175, 0.03894444, 0.05968906, 0.1111877, 0.2574157, 0.6569139, 1.707658", \
                           "0.04241771, 0.05352959, 0.07439656, 0.1206531, 0.2600968, 0.6575677, 1.708314");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2("0.0005, 0.00131045, 0.00343455, 0.00900162, 0.0235923, 0.0618331, 0.162058");
                    values("0.03517885, 0.04399538, 0.05836414, 0.08109252, 0.1350131, 0.2823281, 0.6946339", \
                           "0.03517991, 0.04399604, 0.05836479, 0.08109202, 0.1350126, 0.2823288, 0.6946343", \
                           "0.03518093, 0.04399865, 0.05837008, 0.0810975, 0.1350146, 0.2823299, 0.6946349", \
                           "0.03517959, 0.04399824, 0.05837178, 0.08112071, 0.1350355, 0.2823339, 0.6946351", \
                           "0.03519026, 0.04402428, 0.0584372, 0.08122461, 0.1350904, 0.2823534, 0.6946393", \
                           "0.03983776, 0.04904979, 0.06361001, 0.08561865, 0.1379516, 0.2835138, 0.6948827", \
                           "0.05065281, 0.06129037, 0.07750939, 0.09943834, 0.1499158, 0.2917323, 0.6980881");
                }
                ocv_sigma_cell_rise ("del_1_10_9") {
                    sigma_type : "early_and_late";
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 1.0753715, 1.5");
                    index_2("0.0005, 0.00131045, 0.00343455, 0.00900162, 0.0235923, 0.0427127, 0.0618331, 0.11194555, 0.162058");
                    values("0.002861860477, 0.003035604345, 0.003364826164, 0.003943815492, 0.005740544334, 0.008677145701, 0.01182069867, 0.02033695667, 0.02897289429", \
                           "0.003347534063, 0.003521815831, 0.00383772204, 0.004393538413, 0.006122750103, 0.008945755056, 0.01201945121, 0.02044655597, 0.02904629619", \
                           "0.004520576648, 0.004687941244, 0.004983868075, 0.005469159062, 0.006891370537, 0.009413770807, 0.01236161623, 0.02064396696, 0.02918059046", \
                           "0.007622357623, 0.00774524855, 0.007985484654, 0.008361516024, 0.009381171021, 0.01145622031, 0.01398193825, 0.02166032507, 0.02991274656", \
                           "0.01185672786, 0.01193251137, 0.012064501, 0.01228199107, 0.01299242162, 0.01452232833, 0.01658985663, 0.02342136108, 0.03120552698", \
                           "0.01609494487, 0.01617149227, 0.01630729494, 0.01650406996, 0.01700304499, 0.01820710453, 0.01989761997, 0.02587645872, 0.03309211969", \
                           "0.02569479946, 0.02577796354, 0.02592339448, 0.02611640064, 0.02648459093, 0.02723260864, 0.02839588221, 0.03287851469, 0.03882549921", \
                           "0.03502841857, 0.03512764211, 0.03529355599, 0.0354984641, 0.0357986246, 0.0363809094, 0.03722465324, 0.04075850602, 0.04570204225", \
                           "0.05565964803, 0.05581489948, 0.05606666064, 0.05633648478, 0.05657482177, 0.05694734686, 0.05752245839, 0.05983610845, 0.06332444151", \
                           "0.07560170703, 0.07581439315, 0.07617760975, 0.07656297092, 0.07679575514, 0.07720058538, 0.07763032743, 0.07968845018, 0.08236255377");
                }
                ocv_sigma_cell_fall ("del_1_9_11") {
                    sigma_type : "early_and_late";
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.466527, 0.650743, 1.0753715, 1.5");
                    index_2("0.0005, 0.00131045, 0.00343455, 0.006218085, 0.00900162, 0.01629696, 0.0235923, 0.0427127, 0.0618331, 0.11194555, 0.162058");
                    values("0.007995644102, 0.008474227104, 0.008921228847, 0.008939933231, 0.009083817066, 0.009701292685, 0.01039600459, 0.01238235441, 0.01456708516, 0.02091412846, 0.02752823441", \
                           "0.007995650095, 0.008474622664, 0.008921550912, 0.00894144884, 0.009085763306, 0.009702527656, 0.01040148821, 0.01238549899, 0.01457585675, 0.02091644535, 0.02752989832", \
                           "0.00802873863, 0.008506414554, 0.0089563306, 0.008976771518, 0.009120148189, 0.00973439947, 0.01042950062, 0.01241719185, 0.01458241211, 0.02094646018, 0.02754883761", \
                           "0.008125244843, 0.008597792537, 0.009048242007, 0.00907233358, 0.009215560315, 0.009828465995, 0.01052011156, 0.01249295069, 0.01466387122, 0.02098367674, 0.02757840495", \
                           "0.008548425223, 0.009000359729, 0.009439715577, 0.009470401208, 0.009607041365, 0.0101981453, 0.0108689224, 0.01279326977, 0.01492214428, 0.02116380392, 0.02771687357", \
                           "0.01005027982, 0.01040456182, 0.01066678931, 0.01057597395, 0.01064503037, 0.01113909532, 0.01174849355, 0.0135554887, 0.01559627919, 0.02168017651, 0.02816214448", \
                           "0.01194253216, 0.01226755528, 0.01248550822, 0.01235789304, 0.01236936118, 0.01273487676, 0.01322173292, 0.0148075327, 0.0166973798, 0.02252115475, 0.02888513254", \
                           "0.01712187453, 0.01740636434, 0.01754473919, 0.01728226864, 0.0172548874, 0.01745140622, 0.01780224672, 0.01902012737, 0.02054976359, 0.02551410277, 0.03140734458", \
                           "0.02339821241, 0.02363631418, 0.02365374453, 0.0233109536, 0.02317007627, 0.02321497641, 0.02343862061, 0.02433686636, 0.02553977982, 0.0297670769, 0.03501588151");
                }
                ocv_sigma_rise_transition ("del_1_10_9") {
                    sigma_type : "early_and_late";
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 1.0753715, 1.5");
                    index_2("0.0005, 0.00131045, 0.00343455, 0.00900162, 0.0235923, 0.0427127, 0.0618331, 0.11194555, 0.162058");
                    values("0.000452676712, 0.0006117433982, 0.0009807959281, 0.002121732038, 0.005625565755, 0.01017576896, 0.01468338353, 0.02649127792, 0.03829826965", \
                           "0.0004563947045, 0.0006104831231, 0.0009819285519, 0.002129139176, 0.005633027971, 0.01017224724, 0.01468988172, 0.0264920661, 0.03829541384", \
                           "0.0004528962526, 0.0006092632553, 0.000980129429, 0.002123853772, 0.005631859396, 0.01016537893, 0.01468913454, 0.02649287223, 0.03829372874", \
                           "0.0003596353082, 0.0005459990221, 0.0009549138562, 0.002116285862, 0.005619294813, 0.01017032014, 0.01468207265, 0.02649201404, 0.03829608052", \
                           "0.0002975876459, 0.000461429956, 0.0008637017412, 0.002084519851, 0.005624873753, 0.01017688339, 0.0146875656, 0.02648764043, 0.03829475352", \
                           "0.0002801721436, 0.0004498358793, 0.0008501582156, 0.002052542971, 0.005610259237, 0.01016328395, 0.01468940176, 0.02648963425, 0.03829696877", \
                           "0.0002677559412, 0.0004151183263, 0.0007999241555, 0.002004999963, 0.005581918148, 0.01014905296, 0.01469027396, 0.02648606784, 0.03829149036", \
                           "0.0003190017908, 0.0004244136267, 0.0007545342527, 0.001940588331, 0.005582308098, 0.01015012958, 0.01467608701, 0.02648031736, 0.03829854193", \
                           "0.0005531793475, 0.0005975253089, 0.000755999128, 0.001772337475, 0.005488363693, 0.01013402513, 0.01466983616, 0.02648246835, 0.03828528179", \
                           "0.0008107877762, 0.0008552484376, 0.0009267687019, 0.001639056611, 0.005384129641, 0.01009773869, 0.01465311271, 0.02650452993, 0.03831757659");
                }
                ocv_sigma_fall_transition ("del_1_9_11") {
                    sigma_type : "early_and_late";
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.466527, 0.650743, 1.0753715, 1.5");
                    index_2("0.0005, 0.00131045, 0.00343455, 0.006218085, 0.00900162, 0.01629696, 0.0235923, 0.0427127, 0.0618331, 0.11194555, 0.162058");
                    values("0.001244236798, 0.001323869106, 0.001147657406, 0.001292957885, 0.001358632293, 0.002207225261, 0.003537413258, 0.00718534477, 0.01091007925, 0.0207136331, 0.03020580077", \
                           "0.001244890297, 0.001322944629, 0.001147635998, 0.001294242027, 0.001359774207, 0.002206703537, 0.003544556, 0.007179191048, 0.01091051382, 0.02069115746, 0.03019522536", \
                           "0.001245207779, 0.001323414268, 0.001149913669, 0.001292489598, 0.001358507266, 0.002208045082, 0.003541893659, 0.007183226561, 0.01090986135, 0.02070672117, 0.03019456714", \
                           "0.001245168951, 0.001323961944, 0.001149255683, 0.001292161029, 0.001358154102, 0.002204784582, 0.003543333466, 0.007185128658, 0.01089384331, 0.02069779331, 0.03020347032", \
                           "0.001238161183, 0.00131576968, 0.001138489152, 0.001288518528, 0.001356059255, 0.002197749157, 0.003542398071, 0.007183700838, 0.01090181274, 0.02069732618, 0.03020076982", \
                           "0.001109538687, 0.001140251961, 0.001045347305, 0.001253138911, 0.001265595204, 0.002040334959, 0.003411217014, 0.007113758912, 0.01087040498, 0.02067771367, 0.03020146379", \
                           "0.001146733625, 0.001158982453, 0.001110962009, 0.001364734787, 0.001303953549, 0.001823519344, 0.003186996239, 0.00693966153, 0.01074535252, 0.02063259933, 0.03016327107", \
                           "0.001244454427, 0.001263514957, 0.001360072029, 0.001782569952, 0.001595725669, 0.001550799443, 0.00283924608, 0.006640182114, 0.01045469847, 0.02034053379, 0.02992695733", \
                           "0.001435070797, 0.001364456284, 0.001781743858, 0.002332555701, 0.002156010545, 0.001482084273, 0.002525692768, 0.006302794271, 0.01014307749, 0.0201248356, 0.02983333231");
                }
            }
            timing () {
                related_pin : "SLEEP_B";
                timing_type : "rising_edge";
                timing_sense : "non_unate";
                cell_rise ("del_1_7_7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2("0.0005, 0.00131045, 0.00343455, 0.00900162, 0.0235923, 0.0618331, 0.162058");
                    values("0.1345913, 0.1446434, 0.1656868, 0.2112843, 0.3203491, 0.6026012, 1.340629", \
                           "0.1392008, 0.149253, 0.1702962, 0.2158935, 0.3249587, 0.6072109, 1.34524", \
                           "0.149488, 0.159541, 0.1805873, 0.2261851, 0.3352499, 0.6175007, 1.35553", \
                           "0.1657197, 0.1757726, 0.1968186, 0.2424343, 0.3515059, 0.6337517, 1.371779", \
                           "0.1859482, 0.1960003, 0.2170434, 0.2626572, 0.3718027, 0.654057, 1.392079", \
                           "0.2046279, 0.2146811, 0.2357182, 0.2813359, 0.3904665, 0.6730122, 1.411013", \
                           "0.2009013, 0.2109649, 0.2320046, 0.2776288, 0.3867529, 0.6691468, 1.408812");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2("0.0005, 0.00131045, 0.00343455, 0.00900162, 0.0235923, 0.0618331, 0.162058");
                    values("0.2040287, 0.2179601, 0.243453, 0.2835293, 0.3503515, 0.4849205, 0.8091652", \
                           "0.2084701, 0.2223951, 0.247883, 0.2879588, 0.3547822, 0.4893526, 0.8135955", \
                           "0.2179344, 0.2318449, 0.257316, 0.297385, 0.3642091, 0.4987802, 0.8230256", \
                           "0.2337944, 0.2476962, 0.2731506, 0.3132048, 0.3800239, 0.514594, 0.8388384", \
                           "0.2547894, 0.2686968, 0.2941462, 0.3341883, 0.4010029, 0.5355996, 0.8598395", \
                           "0.276102, 0.290021, 0.3154905, 0.3555455, 0.4223932, 0.5570204, 0.8813877", \
                           "0.2830639, 0.296991, 0.3224509, 0.3624826, 0.4293611, 0.5640369, 0.8883944");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2("0.0005, 0.00131045, 0.00343455, 0.00900162, 0.0235923, 0.0618331, 0.162058");
                    values("0.0207202, 0.0296902, 0.05164328, 0.1064511, 0.2558993, 0.6564274, 1.707599", \
                           "0.02072325, 0.02969283, 0.05164474, 0.1064517, 0.2558996, 0.6564282, 1.707598", \
                           "0.02072316, 0.02969387, 0.05165075, 0.1064543, 0.2559, 0.6564285, 1.707599", \
                           "0.02072525, 0.02969307, 0.05164978, 0.106464, 0.2559013, 0.6564301, 1.707599", \
                           "0.02072275, 0.02969353, 0.0516474, 0.1064591, 0.2559184, 0.6564356, 1.707602", \
                           "0.02073519, 0.02969363, 0.05164971, 0.106463, 0.2559002, 0.6564369, 1.70761", \
                           "0.02077835, 0.02972516, 0.05167278, 0.1064703, 0.2559045, 0.6564675, 1.707647");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2("0.0005, 0.00131045, 0.00343455, 0.00900162, 0.0235923, 0.0618331, 0.162058");
                    values("0.03518282, 0.04398978, 0.0583268, 0.08104806, 0.1349961, 0.2823235, 0.6946329", \
                           "0.03518356, 0.04399033, 0.05832698, 0.08104746, 0.1349963, 0.2823244, 0.6946333", \
                           "0.03518462, 0.04399168, 0.05832822, 0.08105043, 0.1349988, 0.2823249, 0.6946337", \
                           "0.0351852, 0.04399179, 0.0583302, 0.08105628, 0.1350156, 0.2823289, 0.6946343", \
                           "0.03526604, 0.04405196, 0.05836858, 0.08108798, 0.135031, 0.2823685, 0.694642", \
                           "0.03527636, 0.04409417, 0.05844357, 0.0811785, 0.1351103, 0.2824113, 0.6946569", \
                           "0.0353326, 0.04415937, 0.05852766, 0.08128635, 0.1351791, 0.2824342, 0.6946652");
                }
                ocv_sigma_cell_rise ("del_1_10_9") {
                    sigma_type : "early_and_late";
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 1.0753715, 1.5");
                    index_2("0.0005, 0.00131045, 0.00343455, 0.00900162, 0.0235923, 0.0427127, 0.0618331, 0.11194555, 0.162058");
                    values("0.003190777613, 0.003318776695, 0.003574581163, 0.004108196593, 0.005824758235, 0.008707288503, 0.01182490139, 0.02031243634, 0.02893636748", \
                           "0.003389013723, 0.00350924466, 0.003749213037, 0.004234630374, 0.005970844245, 0.008869303105, 0.01192862551, 0.02034745605, 0.02894312052", \
                           "0.004167470847, 0.004264502934, 0.00446278557, 0.00488812926, 0.00630958271, 0.008952087906, 0.01201112844, 0.02043113241, 0.02902921938", \
                           "0.007440632216, 0.007493687844, 0.007604692053, 0.007853319259, 0.008765889746, 0.01104498087, 0.01368997403, 0.02153646961, 0.02987146379", \
                           "0.01144359449, 0.01147783453, 0.01155102932, 0.01171734078, 0.0124521435, 0.01411745258, 0.0162500619, 0.02320817397, 0.03106787239", \
                           "0.015429679, 0.01545351377, 0.01550426592, 0.01562701763, 0.01615159638, 0.01751029468, 0.01927069588, 0.02541623563, 0.03274846295", \
                           "0.02439694075, 0.0244107542, 0.02444051196, 0.02451557607, 0.0248605954, 0.02565993485, 0.02687142426, 0.03152478053, 0.0376518237", \
                           "0.03305780938, 0.03306725192, 0.03308723183, 0.03313997309, 0.03338869976, 0.03402078695, 0.03494855367, 0.03864783207, 0.04379459597", \
                           "0.0521400521, 0.05214529342, 0.05215583294, 0.05218627968, 0.05233194975, 0.05266588415, 0.05326449724, 0.05545019909, 0.05937544318", \
                           "0.07011752047, 0.07012161656, 0.07012974493, 0.07015250864, 0.07026704823, 0.07053751305, 0.07059975144, 0.07243853669, 0.07524335952");
                }
                ocv_sigma_cell_fall ("del_1_10_8") {
                    sigma_type : "early_and_late";
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 1.0753715, 1.5");
                    index_2("0.0005, 0.00131045, 0.00343455, 0.00900162, 0.0235923, 0.0618331, 0.11194555, 0.162058");
                    values("0.008020371993, 0.008482226607, 0.008895507655, 0.009031042175, 0.01031607702, 0.01453845085, 0.02090021151, 0.02752538306", \
                           "0.008120694324, 0.008576223428, 0.008982041831, 0.009117994428, 0.01041567039, 0.01458860506, 0.02090466408, 0.0275124729", \
                           "0.008483235979, 0.008920274137, 0.009306245669, 0.009433534086, 0.01067617773, 0.01475215375, 0.02106313659, 0.02766555781", \
                           "0.01049103952, 0.01084861303, 0.01115975865, 0.01126155645, 0.01233340228, 0.01603556184, 0.02193009931, 0.02824063055", \
                           "0.0136727023, 0.01395209436, 0.0141886826, 0.0142654754, 0.01512587399, 0.0182537482, 0.0236116418, 0.02961235616", \
                           "0.01725137418, 0.01746409076, 0.01763931886, 0.01769220168, 0.01839431994, 0.02105012417, 0.02589225364, 0.03143450013", \
                           "0.02578073499, 0.02593430696, 0.0260510446, 0.02608466459, 0.02656991391, 0.0284638473, 0.03218904504, 0.03677985574", \
                           "0.03431082445, 0.0344280973, 0.03451049378, 0.03453117884, 0.03490009615, 0.03637208383, 0.03935321407, 0.04316261473", \
                           "0.05350843212, 0.05358572654, 0.05362763782, 0.05363089972, 0.05387077113, 0.05481681607, 0.05682433302, 0.05952625525", \
                           "0.07142612099, 0.07148182118, 0.07154383118, 0.07154001223, 0.07167806547, 0.07241887653, 0.0738605979, 0.07605877887");
                }
                ocv_sigma_rise_transition ("del_1_10_9") {
                    sigma_type : "early_and_late";
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 1.0753715, 1.5");
                    index_2("0.0005, 0.00131045, 0.00343455, 0.00900162, 0.0235923, 0.0427127, 0.0618331, 0.11194555, 0.162058");
                    values("0.000452720713, 0.0006084225267, 0.0009800624752, 0.002122177943, 0.005632874422, 0.01017451737, 0.01468639268, 0.02649125894, 0.03829758913", \
                           "0.0004532238753, 0.0006062961631, 0.0009817086665, 0.002123045534, 0.005627630178, 0.01017740984, 0.01467740221, 0.02648791742, 0.03829165328", \
                           "0.0004514194883, 0.0006068566138, 0.000980213022, 0.002122604119, 0.005626588559, 0.01016805708, 0.01467803351, 0.02648982454, 0.03829440207", \
                           "0.0004520953491, 0.0006064977319, 0.0009802888474, 0.002118199462, 0.005620585059, 0.01016159632, 0.01466861825, 0.02648798801, 0.03829954265", \
                           "0.0004535992985, 0.0006070320714, 0.0009822572214, 0.002121032775, 0.005630666559, 0.01016746481, 0.01467845204, 0.0264898412, 0.03830041834", \
                           "0.0004520053415, 0.0006044032219, 0.0009814260262, 0.002122799638, 0.005627813068, 0.01017104569, 0.01468646787, 0.02648880652, 0.03830182455", \
                           "0.0004520166103, 0.0006044713974, 0.0009805036284, 0.00212638516, 0.005619226335, 0.01017199419, 0.01467846534, 0.02649011476, 0.03829228981", \
                           "0.000451112148, 0.0006020103947, 0.0009769345495, 0.002120113735, 0.00562389514, 0.01017930946, 0.01467050488, 0.02649027843, 0.038292868", \
                           "0.0004497733719, 0.000601010693, 0.0009796343849, 0.002121858738, 0.005631338637, 0.01015851766, 0.01467828528, 0.02650969699, 0.03823202306", \
                           "0.000448940708, 0.0006007634552, 0.0009747236487, 0.002111945614, 0.005606578582, 0.0101396807, 0.01467227486, 0.02647424312, 0.03835834654");
                }
                ocv_sigma_fall_transition ("del_1_10_8") {
                    sigma_type : "early_and_late";
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 1.0753715, 1.5");
                    index_2("0.0005, 0.00131045, 0.00343455, 0.00900162, 0.0235923, 0.0618331, 0.11194555, 0.162058");
                    values("0.001239244916, 0.001315632924, 0.001147673257, 0.001359522742, 0.003545693752, 0.01091215044, 0.02071221809, 0.03020663717", \
                           "0.001240482092, 0.001315232644, 0.001147354616, 0.001356106308, 0.003534726502, 0.01089443589, 0.02068929056, 0.03019878215", \
                           "0.00124084937, 0.001315265322, 0.001148618461, 0.001355862658, 0.003541301599, 0.01089730499, 0.02069832207, 0.03019408935", \
                           "0.001240135232, 0.001315471569, 0.001148679737, 0.001356191945, 0.003544834163, 0.01090390331, 0.02068863307, 0.03019274448", \
                           "0.001241108455, 0.001314815798, 0.00114836065, 0.001355318833, 0.003541494524, 0.01090872076, 0.02069786412, 0.03019778646", \
                           "0.001230173157, 0.001305240334, 0.001144564478, 0.001356446983, 0.003541370304, 0.01092012438, 0.02071378573, 0.03020616", \
                           "0.001243604222, 0.001316951238, 0.001155707697, 0.001360870629, 0.003535661363, 0.01089900477, 0.02070566725, 0.03019397509", \
                           "0.001242487604, 0.001315921951, 0.001151530397, 0.001353585784, 0.003535820255, 0.01088954727, 0.02069810882, 0.03020351023", \
                           "0.001241360866, 0.001312848462, 0.001149053107, 0.001360849544, 0.003538245524, 0.01086713748, 0.02061665033, 0.03018592428", \
                           "0.00125076979, 0.001339755486, 0.001175293469, 0.001337098043, 0.003459908286, 0.01073785073, 0.02041937988, 0.03000644598");
                }
            }
        }
    }
}
