/* liberty_small.lib : made-up library for the shipped reader tests */
library ("nokit_small") {
    define(violation_delay_degrade_pct,timing,string);
    technology("cmos");
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    leakage_power_unit : "1nW";
    pulling_resistance_unit : "1kohm";
    capacitive_load_unit(1.0, "pf");
    default_operating_conditions : "nominal";
    operating_conditions ("nominal") {
        process : 1.0;
        voltage : 1.5;
        temperature : 30.0;
    }
    wire_load("Tiny") {
        capacitance : 2.5e-05;
        resistance : 0.05;
        slope : 4.0;
        fanout_length( 1, 10.0);
    }
    default_wire_load : "Tiny";
    power_lut_template ("power_2") {
        variable_1 : "input_transition_time";
        index_1("1, 2");
    }
    lu_table_template ("grid_2_3") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2");
        index_2("1, 2, 3");
    }
    lu_table_template ("hold_3") {
        variable_1 : "related_pin_transition";
        index_1("0.02, 0.2, 0.9");
    }
    lu_table_template ("ramp_template") {
        variable_1 : "input_net_transition";
        variable_2 : "normalized_voltage";
        index_1("1, 2");
        index_2("1, 2");
    }
    normalized_driver_waveform ("ramp_template") {
        index_1("0.02, 0.1, 0.4");
        index_2("0.0, 0.5, 1.0");
        driver_waveform_name : "ramp";
        values("0.0, 0.02, 0.05", \
            "0.0, 0.08, 0.2", \
            "0.0, 0.35, 0.7");
    }
    voltage_map("GND", 0.0);
    voltage_map("PWR", 1.5);
    voltage_map("PWRK", 1.5);
    nom_process : 1.0;
    nom_temperature : 30.0;
    nom_voltage : 1.5;
    input_threshold_pct_fall : 45.0;
    input_threshold_pct_rise : 55.0;
    output_threshold_pct_fall : 40.0;
    output_threshold_pct_rise : 60.0;
    slew_derate_from_library : 0.75;
    slew_lower_threshold_pct_fall : 15.0;
    slew_lower_threshold_pct_rise : 10.0;
    slew_upper_threshold_pct_fall : 85.0;
    slew_upper_threshold_pct_rise : 90.0;

    cell ("nokit_inv") {
        area : 1.25;
        pg_pin ("GND") {
            pg_type : "primary_ground";
            voltage_name : "GND";
        }
        pg_pin ("PWR") {
            pg_type : "primary_power";
            voltage_name : "PWR";
        }
        pin ("IN") {
            direction : "input";
            capacitance : 0.002;
            rise_capacitance : 0.0021;
            fall_capacitance : 0.0019;
            related_power_pin : "PWR";
            related_ground_pin : "GND";
        }
        pin ("OUT") {
            direction : "output";
            function : "(!IN)";
            related_power_pin : "PWR";
            related_ground_pin : "GND";
            timing () {
                related_pin : "IN";
                timing_sense : "negative_unate";
                cell_rise ("grid_2_3") {
                    index_1("0.01, 0.3");
                    index_2("0.001, 0.01, 0.1");
                    values("0.011, 0.022, 0.133", \
                        "0.044, 0.055, 0.166");
                }
                cell_fall ("grid_2_3") {
                    values("0.012, 0.023, 0.134", \
                        "0.045, 0.056, 0.167");
                }
            }
        }
    }

    cell ("nokit_keeper") {
        area : 2.5;
        pg_pin ("GND") {
            pg_type : "primary_ground";
            voltage_name : "GND";
        }
        pg_pin ("PWRK") {
            pg_type : "backup_power";
            voltage_name : "PWRK";
        }
        pin ("CK") {
            direction : "input";
            capacitance : 0.003;
        }
        pin ("D") {
            direction : "input";
            capacitance : 0.001;
            timing () {
                related_pin : "CK";
                timing_type : "hold_rising";
                violation_delay_degrade_pct : "10.0";
                rise_constraint ("hold_3") {
                    values("-0.01, -0.02, -0.03");
                }
            }
        }
    }
}
