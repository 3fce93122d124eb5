/* Small library for the kit reader tests.
   Rise and fall values differ everywhere so a swap shows. */
library ("kit_small") {
    technology("cmos");
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    leakage_power_unit : "1nW";
    current_unit : "1mA";
    pulling_resistance_unit : "1kohm";
    capacitive_load_unit(1000.0, "ff");
    default_max_transition : 1.25;
    default_operating_conditions : "slow";
    operating_conditions ("fast") {
        voltage : 1.95;
        process : 0.9;
        temperature : -40;
    }
    operating_conditions ("slow") {
        voltage : 1.6 ;
        process : 1.1;
        temperature : 125.0;
        tree_type : "balanced_tree";
    }
    lu_table_template ("vio_2_2") {
        variable_1 : related_pin_transition;
        variable_2 : constrained_pin_transition;
        index_1("0.05, 1.0");
        index_2("0.06, 1.1");
    }
    voltage_map("VPWR", 1.6);
    voltage_map ( VGND , 0.0 ) ;
    input_threshold_pct_fall : 45.0;
    input_threshold_pct_rise : 55.0;
    nom_process : 1.1;
    nom_temperature : 125.0;
    nom_voltage : 1.6;
    output_threshold_pct_fall : 48;
    output_threshold_pct_rise : 52;
    slew_derate_from_library : \
        0.6;
    slew_lower_threshold_pct_fall : 10.0;
    slew_lower_threshold_pct_rise : 30.0;
    slew_upper_threshold_pct_fall : 90.0;
    slew_upper_threshold_pct_rise : 70.0;
    comment : "a string with ; and { } inside";

    cell ("other") {
        area : 1.0;
        pin ("A") { direction : input; }
    }
    cell ("flop") {
        area : 5.5;
        pin ("CLK") {
            direction : "input";
            clock : true;
            max_transition : 1.5;
        }
        pin ("D") {
            direction : "input";
            max_transition : 1.25;
            timing () {
                related_pin : "CLK";
                timing_type : setup_rising;
                rise_constraint ("vio_2_2") {
                    values("0.1, 0.2", \
                           "0.3, 0.4");
                }
                fall_constraint ("vio_2_2") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.02, \
0.6, 1.6");
                    values("1, 2, 3", "4, 5, 6", "7, 8, 9");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "hold_rising";
                rise_constraint ("scalar") { values("0.0"); }
            }
        }
        pin ("Q") {
            direction : output;
            function : "IQ";
            max_capacitance : 0.25;
            timing () {
                related_pin : "CLK";
                timing_sense : non_unate;
                timing_type : rising_edge;
                when : "D & !CLK";
                cell_rise ("del_2_3") {
                    index_1("0.01, 1.5");
                    index_2("0.0005, 0.01, 0.2");
                    values("1, 2, 3", "4, 5, 6");
                }
            }
        }
    }
}
