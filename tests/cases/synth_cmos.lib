/* synth_cmos.lib -- function-only Liberty for the mapper tests: the
 * project's cell set by name, pins and Liberty function, with no area and
 * no timing (the mapper needs neither).  The tristate buffer and the latch
 * are there to be left out by the mapper, and read by Yosys without a
 * warning.  usc_inv_1 and usc_inv_4 share a function: the mapper takes
 * the weaker drive and its sizing step (synth_size.tcl) the stronger one
 * for an inverter with a large fanout.  synth.test writes a copy with
 * made-up areas into its run folder for the stat -liberty checks.
 */
library ("usc_synth_cmos") {
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    capacitive_load_unit (1.0, "pf");
    voltage_map ("VPWR", 1.8);
    voltage_map ("VGND", 0.0);
    cell ("usc_inv_1") {
        pg_pin ("VGND") { pg_type : "primary_ground"; voltage_name : "VGND"; }
        pg_pin ("VPWR") { pg_type : "primary_power"; voltage_name : "VPWR"; }
        pin ("A") { direction : "input"; }
        pin ("Y") { direction : "output"; function : "(!A)"; }
    }
    cell ("usc_inv_4") {
        pg_pin ("VGND") { pg_type : "primary_ground"; voltage_name : "VGND"; }
        pg_pin ("VPWR") { pg_type : "primary_power"; voltage_name : "VPWR"; }
        pin ("A") { direction : "input"; }
        pin ("Y") { direction : "output"; function : "(!A)"; }
    }
    cell ("usc_nand2_2") {
        pg_pin ("VGND") { pg_type : "primary_ground"; voltage_name : "VGND"; }
        pg_pin ("VPWR") { pg_type : "primary_power"; voltage_name : "VPWR"; }
        pin ("A") { direction : "input"; }
        pin ("B") { direction : "input"; }
        pin ("Y") { direction : "output"; function : "(!A) | (!B)"; }
    }
    cell ("usc_a22oi_1") {
        pg_pin ("VGND") { pg_type : "primary_ground"; voltage_name : "VGND"; }
        pg_pin ("VPWR") { pg_type : "primary_power"; voltage_name : "VPWR"; }
        pin ("A1") { direction : "input"; }
        pin ("A2") { direction : "input"; }
        pin ("B1") { direction : "input"; }
        pin ("B2") { direction : "input"; }
        pin ("Y") { direction : "output";
            function : "(!A1&!B1) | (!A1&!B2) | (!A2&!B1) | (!A2&!B2)"; }
    }
    cell ("usc_mux2i_1") {
        pg_pin ("VGND") { pg_type : "primary_ground"; voltage_name : "VGND"; }
        pg_pin ("VPWR") { pg_type : "primary_power"; voltage_name : "VPWR"; }
        pin ("A0") { direction : "input"; }
        pin ("A1") { direction : "input"; }
        pin ("S") { direction : "input"; }
        pin ("Y") { direction : "output"; function : "(!A0&!S) | (!A1&S)"; }
    }
    cell ("usc_xor2_1") {
        pg_pin ("VGND") { pg_type : "primary_ground"; voltage_name : "VGND"; }
        pg_pin ("VPWR") { pg_type : "primary_power"; voltage_name : "VPWR"; }
        pin ("A") { direction : "input"; }
        pin ("B") { direction : "input"; }
        pin ("X") { direction : "output"; function : "(A&!B) | (!A&B)"; }
    }
    cell ("usc_ebufn_2") {
        pg_pin ("VGND") { pg_type : "primary_ground"; voltage_name : "VGND"; }
        pg_pin ("VPWR") { pg_type : "primary_power"; voltage_name : "VPWR"; }
        pin ("A") { direction : "input"; }
        pin ("TE_B") { direction : "input"; }
        pin ("Z") { direction : "output"; function : "(A)"; three_state : "(TE_B)"; }
    }
    cell ("usc_dlxtp_1") {
        pg_pin ("VGND") { pg_type : "primary_ground"; voltage_name : "VGND"; }
        pg_pin ("VPWR") { pg_type : "primary_power"; voltage_name : "VPWR"; }
        latch ("IQ", "IQ_N") { enable : "(GATE)"; data_in : "(D)"; }
        pin ("D") { direction : "input"; }
        pin ("GATE") { direction : "input"; }
        pin ("Q") { direction : "output"; function : "(IQ)"; }
    }
}
