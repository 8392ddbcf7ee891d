/* Made-up sigma tables for a trial of the sigma check: each ocv_sigma table is 5% of the size of
   each value of the nominal table beside it, on its index. The check is expected to fail on a value. */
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
    lu_table_template ("del_1_7_7") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2, 3, 4, 5, 6, 7");
        index_2("1, 2, 3, 4, 5, 6, 7");
    }
    lu_table_template ("vio_3_3") {
        variable_1 : "related_pin_transition";
        variable_2 : "constrained_pin_transition";
        index_1("1, 2, 3");
        index_2("1, 2, 3");
    }
    lu_table_template ("constraint_3") {
        variable_1 : "related_pin_transition";
        index_1("1, 2, 3");
    }
    ocv_table_template ("ocv_sigma_template") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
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

    cell ("sky130_fd_sc_hd__lpflow_inputisolatch_1") {
        area : 13.7632;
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
                rise_constraint ("vio_3_3") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.01, 0.5, 1.5");
                    values("0.004901071344, 0.1101241983, 0.171970857", \
                           "-0.1532411994, -0.0634456782, -0.002118732382", \
                           "-0.3258966835, -0.2522683625, -0.1956789723");
                }
                fall_constraint ("vio_3_3") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.01, 0.5, 1.5");
                    values("0.1721872128, 0.3328965908, 0.572351338", \
                           "0.07920824858, 0.229373753, 0.4596650978", \
                           "0.03779315138, 0.138615591, 0.3379239435");
                }
            }
            timing () {
                related_pin : "SLEEP_B";
                timing_type : "hold_falling";
                violation_delay_degrade_pct : 10;
                rise_constraint ("vio_3_3") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.01, 0.5, 1.5");
                    values("0.004355497768, -0.09137849811, -0.1394095912", \
                           "0.1630520236, 0.07993904694, 0.03296272389", \
                           "0.3388944639, 0.2679381558, 0.225165479");
                }
                fall_constraint ("vio_3_3") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.01, 0.5, 1.5");
                    values("-0.1328605946, -0.2894544881, -0.5112102478", \
                           "-0.04200911806, -0.192070645, -0.4050755861", \
                           "0.0494209239, -0.08126012542, -0.28397712");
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
                rise_constraint ("constraint_3") {
                    index_1("0.01, 0.5, 1.5");
                    values("0.1669775154, 0.1656990483, 0.1781398808");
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
                ocv_sigma_cell_rise ("ocv_sigma_template") {
                    sigma_type : "early_and_late";
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2("0.0005, 0.00131045, 0.00343455, 0.00900162, 0.0235923, 0.0618331, 0.162058");
                    values("0.004455578, 0.004958249, 0.00601324, 0.008294435, 0.01375048, 0.02786168, 0.06476055", \
                           "0.004638604, 0.00514129, 0.00619628, 0.008477515, 0.01393389, 0.02804516, 0.0649439", \
                           "0.00504798, 0.005550645, 0.00660528, 0.008885255, 0.01434172, 0.02845401, 0.06535325", \
                           "0.006008685, 0.006511195, 0.00756383, 0.00984022, 0.01529647, 0.02941334, 0.0663159", \
                           "0.00779141, 0.00833319, 0.009432295, 0.01173976, 0.01720171, 0.03132422, 0.06823375", \
                           "0.01022612, 0.01087081, 0.01209488, 0.01449699, 0.01998315, 0.03412212, 0.0710381", \
                           "0.01242486, 0.013295, 0.01485474, 0.01752901, 0.02308274, 0.03720928, 0.0741512");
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
                ocv_sigma_cell_fall ("ocv_sigma_template") {
                    sigma_type : "early_and_late";
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2("0.0005, 0.00131045, 0.00343455, 0.00900162, 0.0235923, 0.0618331, 0.162058");
                    values("0.01050216, 0.0111972, 0.0124699, 0.0144699, 0.01781016, 0.02453917, 0.04075184", \
                           "0.01076671, 0.01146171, 0.01273449, 0.01473469, 0.01807516, 0.02480428, 0.04101685", \
                           "0.01132777, 0.01202245, 0.01329478, 0.0152948, 0.01863535, 0.02536455, 0.04157727", \
                           "0.01249585, 0.0131905, 0.01446252, 0.0164617, 0.01980216, 0.02653168, 0.04274455", \
                           "0.01512804, 0.01582183, 0.01709196, 0.01908962, 0.02243095, 0.02916271, 0.04537645", \
                           "0.02055696, 0.0213104, 0.0226748, 0.02477471, 0.02820007, 0.0349734, 0.0511956", \
                           "0.03029388, 0.0311861, 0.03279784, 0.03521551, 0.03896267, 0.04600429, 0.06233695");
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
                ocv_sigma_rise_transition ("ocv_sigma_template") {
                    sigma_type : "early_and_late";
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2("0.0005, 0.00131045, 0.00343455, 0.00900162, 0.0235923, 0.0618331, 0.162058");
                    values("0.001034994, 0.001485771, 0.002582575, 0.00531995, 0.0127946, 0.03282145, 0.08537995", \
                           "0.001035165, 0.001485882, 0.002582641, 0.005319975, 0.0127946, 0.03282149, 0.0853799", \
                           "0.001035214, 0.00148606, 0.002582911, 0.00532046, 0.01279467, 0.0328215, 0.08537995", \
                           "0.00104353, 0.00149286, 0.002588033, 0.00532377, 0.01279524, 0.03282159, 0.08538", \
                           "0.001170108, 0.001620322, 0.00269767, 0.00538523, 0.01280883, 0.03282286, 0.0853802", \
                           "0.001494088, 0.001947222, 0.002984453, 0.005559385, 0.01287079, 0.0328457, 0.0853829", \
                           "0.002120886, 0.00267648, 0.003719828, 0.006032655, 0.01300484, 0.03287839, 0.0854157");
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
                ocv_sigma_fall_transition ("ocv_sigma_template") {
                    sigma_type : "early_and_late";
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2("0.0005, 0.00131045, 0.00343455, 0.00900162, 0.0235923, 0.0618331, 0.162058");
                    values("0.001758943, 0.002199769, 0.002918207, 0.004054626, 0.006750655, 0.01411641, 0.03473169", \
                           "0.001758996, 0.002199802, 0.00291824, 0.004054601, 0.00675063, 0.01411644, 0.03473172", \
                           "0.001759046, 0.002199933, 0.002918504, 0.004054875, 0.00675073, 0.0141165, 0.03473175", \
                           "0.001758979, 0.002199912, 0.002918589, 0.004056036, 0.006751775, 0.0141167, 0.03473175", \
                           "0.001759513, 0.002201214, 0.00292186, 0.004061231, 0.00675452, 0.01411767, 0.03473196", \
                           "0.001991888, 0.00245249, 0.0031805, 0.004280933, 0.00689758, 0.01417569, 0.03474414", \
                           "0.002532641, 0.003064519, 0.00387547, 0.004971917, 0.00749579, 0.01458662, 0.0349044");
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
                ocv_sigma_cell_rise ("ocv_sigma_template") {
                    sigma_type : "early_and_late";
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2("0.0005, 0.00131045, 0.00343455, 0.00900162, 0.0235923, 0.0618331, 0.162058");
                    values("0.006729565, 0.00723217, 0.00828434, 0.01056422, 0.01601745, 0.03013006, 0.06703145", \
                           "0.00696004, 0.00746265, 0.00851481, 0.01079468, 0.01624794, 0.03036055, 0.067262", \
                           "0.0074744, 0.00797705, 0.009029365, 0.01130926, 0.01676249, 0.03087504, 0.0677765", \
                           "0.008285985, 0.00878863, 0.00984093, 0.01212171, 0.0175753, 0.03168759, 0.06858895", \
                           "0.00929741, 0.009800015, 0.01085217, 0.01313286, 0.01859014, 0.03270285, 0.06960395", \
                           "0.0102314, 0.01073406, 0.01178591, 0.0140668, 0.01952333, 0.03365061, 0.07055065", \
                           "0.01004507, 0.01054825, 0.01160023, 0.01388144, 0.01933765, 0.03345734, 0.0704406");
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
                ocv_sigma_cell_fall ("ocv_sigma_template") {
                    sigma_type : "early_and_late";
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2("0.0005, 0.00131045, 0.00343455, 0.00900162, 0.0235923, 0.0618331, 0.162058");
                    values("0.01020144, 0.01089801, 0.01217265, 0.01417646, 0.01751758, 0.02424603, 0.04045826", \
                           "0.0104235, 0.01111976, 0.01239415, 0.01439794, 0.01773911, 0.02446763, 0.04067978", \
                           "0.01089672, 0.01159225, 0.0128658, 0.01486925, 0.01821046, 0.02493901, 0.04115128", \
                           "0.01168972, 0.01238481, 0.01365753, 0.01566024, 0.0190012, 0.0257297, 0.04194192", \
                           "0.01273947, 0.01343484, 0.01470731, 0.01670942, 0.02005015, 0.02677998, 0.04299198", \
                           "0.0138051, 0.01450105, 0.01577453, 0.01777728, 0.02111966, 0.02785102, 0.04406939", \
                           "0.0141532, 0.01484955, 0.01612254, 0.01812413, 0.02146805, 0.02820184, 0.04441972");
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
                ocv_sigma_rise_transition ("ocv_sigma_template") {
                    sigma_type : "early_and_late";
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2("0.0005, 0.00131045, 0.00343455, 0.00900162, 0.0235923, 0.0618331, 0.162058");
                    values("0.00103601, 0.00148451, 0.002582164, 0.005322555, 0.01279497, 0.03282137, 0.08537995", \
                           "0.001036162, 0.001484642, 0.002582237, 0.005322585, 0.01279498, 0.03282141, 0.0853799", \
                           "0.001036158, 0.001484694, 0.002582538, 0.005322715, 0.012795, 0.03282143, 0.08537995", \
                           "0.001036262, 0.001484654, 0.002582489, 0.0053232, 0.01279507, 0.03282151, 0.08537995", \
                           "0.001036138, 0.001484677, 0.00258237, 0.005322955, 0.01279592, 0.03282178, 0.0853801", \
                           "0.00103676, 0.001484682, 0.002582486, 0.00532315, 0.01279501, 0.03282185, 0.0853805", \
                           "0.001038918, 0.001486258, 0.002583639, 0.005323515, 0.01279523, 0.03282338, 0.08538235");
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
                ocv_sigma_fall_transition ("ocv_sigma_template") {
                    sigma_type : "early_and_late";
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2("0.0005, 0.00131045, 0.00343455, 0.00900162, 0.0235923, 0.0618331, 0.162058");
                    values("0.001759141, 0.002199489, 0.00291634, 0.004052403, 0.006749805, 0.01411618, 0.03473164", \
                           "0.001759178, 0.002199517, 0.002916349, 0.004052373, 0.006749815, 0.01411622, 0.03473167", \
                           "0.001759231, 0.002199584, 0.002916411, 0.004052522, 0.00674994, 0.01411624, 0.03473169", \
                           "0.00175926, 0.00219959, 0.00291651, 0.004052814, 0.00675078, 0.01411645, 0.03473172", \
                           "0.001763302, 0.002202598, 0.002918429, 0.004054399, 0.00675155, 0.01411843, 0.0347321", \
                           "0.001763818, 0.002204709, 0.002922179, 0.004058925, 0.006755515, 0.01412056, 0.03473285", \
                           "0.00176663, 0.002207969, 0.002926383, 0.004064318, 0.006758955, 0.01412171, 0.03473326");
                }
            }
        }
    }
}
