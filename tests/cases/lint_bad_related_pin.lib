/* lint_bad_related_pin.lib --
 *
 * Broken copy of uscal_sample.lib for tests/lint.test,
 * made by tests/cases/make_cases.tcl; numbers as in the sample.
 * One defect: related_pin names B, which is no pin of the cell.
 */
library ("uscal_bad_related_pin") {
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
            capacitance : 0.002056572;
            rise_capacitance : 0.002056389;
            fall_capacitance : 0.002056756;
            max_transition : 1.5;
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "B";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("usc_del_3x4") {
                    index_1("0.01, 0.122474, 1.5");
                    index_2("0.0005, 0.00356533, 0.0254232, 0.181284");
                    values("0.01722511, 0.04178527, 0.2038576, 1.351021", \
                        "0.05410076, 0.09163554, 0.2548676, 1.403266", \
                        "0.2448162, 0.3845434, 0.8077457, 2.047784");
                }
                rise_transition ("usc_del_3x4") {
                    index_1("0.01, 0.122474, 1.5");
                    index_2("0.0005, 0.00356533, 0.0254232, 0.181284");
                    values("0.01129404, 0.04347253, 0.2727349, 1.907444", \
                        "0.02872383, 0.05427858, 0.2727351, 1.907444", \
                        "0.1339869, 0.2316396, 0.5008063, 1.908198");
                }
                cell_fall ("usc_del_3x4") {
                    index_1("0.01, 0.122474, 1.5");
                    index_2("0.0005, 0.00356533, 0.0254232, 0.181284");
                    values("0.01027126, 0.0208634, 0.09134158, 0.5918735", \
                        "0.02149424, 0.04977171, 0.1341063, 0.634692", \
                        "-0.06283368, 0.04890818, 0.36827, 1.162946");
                }
                fall_transition ("usc_del_3x4") {
                    index_1("0.01, 0.122474, 1.5");
                    index_2("0.0005, 0.00356533, 0.0254232, 0.181284");
                    values("0.004513213, 0.01743084, 0.1097482, 0.7681204", \
                        "0.02009567, 0.03729561, 0.1122717, 0.7681203", \
                        "0.1185585, 0.1854152, 0.3695207, 0.8968285");
                }
            }
            max_capacitance : 0.181284;
        }
    }
}
