/* uscal_sample.lib --
 *
 * The project's own small Liberty for the tests.  Made by
 *     bin/uscal char --variants plain --out DIR
 *     tclsh tests/cases/make_cases.tcl DIR/uscal_sky130A_tt_025C_1v80.lib
 * Every number is as the characterisation wrote it: ngspice
 * measurements of usc_inv_1 (plain netlist) at sky130A tt_025C_1v80;
 * units, thresholds and operating conditions from the kit's hd header.
 * Renamed uscal_sample; each 7x7 table cut to input slews (rows)
 * 1, 4, 7 and loads (columns) 1, 3, 5, 7 of the grid,
 * on the 3x4 template usc_del_3x4; no value rounded or changed.
 */
library ("uscal_sample") {
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    leakage_power_unit : "1nW";
    current_unit : "1mA";
    pulling_resistance_unit : "1kohm";
    capacitive_load_unit(1.0000000000, "pf");
    default_cell_leakage_power : 0.0000000000;
    default_fanout_load : 1.0000000000;
    default_inout_pin_cap : 0.0000000000;
    default_input_pin_cap : 0.0000000000;
    default_max_transition : 1.5000000000;
    default_output_pin_cap : 0.0000000000;
    default_leakage_power_density : 0.0000000000;
    default_operating_conditions : "tt_025C_1v80";
    operating_conditions ("tt_025C_1v80") {
        voltage : 1.8000000000;
        process : 1.0000000000;
        temperature : 25.000000000;
        tree_type : "balanced_tree";
    }
    in_place_swap_mode : "match_footprint";
    input_threshold_pct_fall : 50.000000000;
    input_threshold_pct_rise : 50.000000000;
    nom_process : 1.0000000000;
    nom_temperature : 25.000000000;
    nom_voltage : 1.8000000000;
    output_threshold_pct_fall : 50.000000000;
    output_threshold_pct_rise : 50.000000000;
    slew_derate_from_library : 1.0000000000;
    slew_lower_threshold_pct_fall : 20.000000000;
    slew_lower_threshold_pct_rise : 20.000000000;
    slew_upper_threshold_pct_fall : 80.00000000;
    slew_upper_threshold_pct_rise : 80.00000000;
    voltage_map("VGND", 0.0000000000);
    voltage_map("VNB", 0.0000000000);
    voltage_map("VPB", 1.8000000000);
    voltage_map("VPWR", 1.8000000000);
    lu_table_template ("usc_del_3x4") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2, 3");
        index_2("1, 2, 3, 4");
    }
    cell ("usc_inv_1") {
        area : 3.7536;
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            voltage_name : "VPWR";
        }
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            voltage_name : "VGND";
        }
        pg_pin ("VPB") {
            pg_type : "nwell";
            voltage_name : "VPB";
        }
        pg_pin ("VNB") {
            pg_type : "pwell";
            voltage_name : "VNB";
        }
        pin ("A") {
            direction : "input";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            capacitance : 0.002208728;
            rise_capacitance : 0.002208233;
            fall_capacitance : 0.002209222;
            max_transition : 1.5;
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            max_capacitance : 0.181284;
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("usc_del_3x4") {
                    index_1("0.01, 0.122474, 1.5");
                    index_2("0.0005, 0.00356533, 0.0254232, 0.181284");
                    values("0.01446962, 0.03353079, 0.1593932, 1.049321", \
                        "0.04456626, 0.08007583, 0.2094158, 1.10033", \
                        "0.1668631, 0.2896352, 0.6872009, 1.73024");
                }
                rise_transition ("usc_del_3x4") {
                    index_1("0.01, 0.122474, 1.5");
                    index_2("0.0005, 0.00356533, 0.0254232, 0.181284");
                    values("0.009006399, 0.03378746, 0.2108723, 1.473712", \
                        "0.02753165, 0.05002286, 0.2108716, 1.473713", \
                        "0.1274939, 0.2158787, 0.474861, 1.491214");
                }
                cell_fall ("usc_del_3x4") {
                    index_1("0.01, 0.122474, 1.5");
                    index_2("0.0005, 0.00356533, 0.0254232, 0.181284");
                    values("0.009976393, 0.01991989, 0.08553635, 0.5508604", \
                        "0.02245976, 0.0490605, 0.1289002, 0.5943311", \
                        "-0.01923964, 0.07915276, 0.3724306, 1.128559");
                }
                fall_transition ("usc_del_3x4") {
                    index_1("0.01, 0.122474, 1.5");
                    index_2("0.0005, 0.00356533, 0.0254232, 0.181284");
                    values("0.004374734, 0.01604164, 0.1009372, 0.7066197", \
                        "0.01901634, 0.03558725, 0.1039432, 0.7066197", \
                        "0.1139704, 0.1750177, 0.3512312, 0.8432114");
                }
            }
        }
    }
}
