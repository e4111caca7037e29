/* lint_misspelt_cap.lib -- broken copy of uscal_sample.lib for tests/lint.test.
 * One defect: capacitance misspelt capacitence.
 * Table numbers are the sample's synthetic placeholders.
 */
library ("uscal_misspelt_cap") {
    technology ("cmos");
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    leakage_power_unit : "1nW";
    pulling_resistance_unit : "1kohm";
    capacitive_load_unit (1.0, "pf");
    nom_process : 1.0;
    nom_temperature : 25.0;
    nom_voltage : 1.8;
    input_threshold_pct_rise : 50.0;
    input_threshold_pct_fall : 50.0;
    output_threshold_pct_rise : 50.0;
    output_threshold_pct_fall : 50.0;
    slew_lower_threshold_pct_rise : 20.0;
    slew_lower_threshold_pct_fall : 20.0;
    slew_upper_threshold_pct_rise : 80.0;
    slew_upper_threshold_pct_fall : 80.0;
    slew_derate_from_library : 1.0;
    default_operating_conditions : "tt_025C_1v80";
    operating_conditions ("tt_025C_1v80") {
        process : 1.0;
        temperature : 25.0;
        voltage : 1.8;
        tree_type : "balanced_tree";
    }
    voltage_map ("VPWR", 1.8);
    voltage_map ("VGND", 0.0);
    voltage_map ("VPB", 1.8);
    voltage_map ("VNB", 0.0);
    lu_table_template ("usc_del_3x4") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("1, 2, 3");
        index_2 ("1, 2, 3, 4");
    }
    cell ("usc_inv_1") {
        area : 3.7536;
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
            capacitence : 0.0023;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            max_capacitance : 0.05;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_fall ("usc_del_3x4") {
                    index_1("0.01, 0.1, 0.5");
                    index_2("0.0005, 0.002, 0.01, 0.05");
                    values("0.016100, 0.023000, 0.059800, 0.243800", \
                        "0.032300, 0.039200, 0.076000, 0.260000", \
                        "0.104300, 0.111200, 0.148000, 0.332000");
                }
                cell_rise ("usc_del_3x4") {
                    index_1("0.01, 0.1, 0.5");
                    index_2("0.0005, 0.002, 0.01, 0.05");
                    values("0.023850, 0.034200, 0.089400, 0.365400", \
                        "0.045450, 0.055800, 0.111000, 0.387000", \
                        "0.141450, 0.151800, 0.207000, 0.483000");
                }
                fall_transition ("usc_del_3x4") {
                    index_1("0.01, 0.1, 0.5");
                    index_2("0.0005, 0.002, 0.01, 0.05");
                    values("0.012300, 0.021600, 0.071200, 0.319200", \
                        "0.023100, 0.032400, 0.082000, 0.330000", \
                        "0.071100, 0.080400, 0.130000, 0.378000");
                }
                rise_transition ("usc_del_3x4") {
                    index_1("0.01, 0.1, 0.5");
                    index_2("0.0005, 0.002, 0.01, 0.05");
                    values("0.018300, 0.032400, 0.107600, 0.483600", \
                        "0.032700, 0.046800, 0.122000, 0.498000", \
                        "0.096700, 0.110800, 0.186000, 0.562000");
                }
            }
        }
    }
}
