# lint_names.tcl --
#
#	Data for lint.tcl: the Liberty attribute and group names known per
#	group type, and the allowed values of the enumerated attributes.
#	Taken from the Liberty reference manual's attribute lists and
#	checked against every name the kits' shipped hd libraries use.  A
#	define(NAME, GROUP, TYPE) statement in a library adds NAME to GROUP.
#	A name not listed here for its group is reported as unknown, which
#	catches misspellings that OpenSTA silently ignores.

namespace eval ::uscal::lint {
    # Attributes of every table group (cell_rise, rise_power, ...).
    variable tableAttrs {index_1 index_2 index_3 index_4 values sigma_type
	reference_time}
    # Pin attributes, shared by pin, bus and bundle.
    variable pinAttrs {
	direction capacitance rise_capacitance fall_capacitance
	rise_capacitance_range fall_capacitance_range function three_state
	x_function state_function internal_node max_capacitance
	min_capacitance max_transition min_transition max_fanout min_fanout
	fanout_load clock clock_gate_clock_pin clock_gate_enable_pin
	clock_gate_out_pin clock_gate_test_pin clock_gate_obs_pin
	related_power_pin related_ground_pin related_bias_pin
	power_down_function signal_type test_output_only nextstate_type
	input_signal_level output_signal_level is_pad pin_func_type
	driver_type driver_waveform driver_waveform_rise driver_waveform_fall
	input_voltage output_voltage is_isolated isolation_cell_data_pin
	isolation_cell_enable_pin level_shifter_data_pin
	level_shifter_enable_pin always_on min_period min_pulse_width_high
	min_pulse_width_low dont_fault inverted_output prefer_tied
	pulling_resistance pulling_current hysteresis input_map
	connection_class complementary_pin fault_model has_builtin_pad
	multicell_pad_pin is_unconnected members bus_type
	alive_during_power_up alive_during_partial_power_down is_unbuffered
	switch_pin map_to_logic input_threshold_pct_rise
	input_threshold_pct_fall output_threshold_pct_rise
	output_threshold_pct_fall slew_lower_threshold_pct_rise
	slew_lower_threshold_pct_fall slew_upper_threshold_pct_rise
	slew_upper_threshold_pct_fall clock_isolation_cell_clock_pin
	retention_pin antenna_diode_related_power_pins
	antenna_diode_related_ground_pins rise_current_slope_before_threshold
	rise_current_slope_after_threshold fall_current_slope_before_threshold
	fall_current_slope_after_threshold rise_time_before_threshold
	rise_time_after_threshold fall_time_before_threshold
	fall_time_after_threshold is_analog capacitance_range
	max_input_noise_width min_input_noise_width
    }
    # Child groups of pin, bus and bundle.
    variable pinGroups {
	timing internal_power receiver_capacitance min_pulse_width
	minimum_period tlatch electromigration ccsn_first_stage
	ccsn_last_stage input_ccb output_ccb pin max_trans max_cap
	hyperbolic_noise_above_high hyperbolic_noise_below_low
	hyperbolic_noise_high hyperbolic_noise_low noise_immunity_above_high
	noise_immunity_below_low noise_immunity_high noise_immunity_low
	dc_current
    }
    # Table groups: any of these holds index_N and values.
    variable tableGroups {
	cell_rise cell_fall rise_transition fall_transition rise_constraint
	fall_constraint rise_propagation fall_propagation retaining_rise
	retaining_fall retain_rise_slew retain_fall_slew rise_power
	fall_power power receiver_capacitance1_rise
	receiver_capacitance1_fall receiver_capacitance2_rise
	receiver_capacitance2_fall receiver_capacitance_rise
	receiver_capacitance_fall ocv_sigma_cell_rise ocv_sigma_cell_fall
	ocv_sigma_rise_transition ocv_sigma_fall_transition
	ocv_sigma_rise_constraint ocv_sigma_fall_constraint
	cell_degradation steady_state_current_high steady_state_current_low
	steady_state_current_tristate propagated_noise_height_above_high
	propagated_noise_height_below_low propagated_noise_height_high
	propagated_noise_height_low propagated_noise_width_above_high
	propagated_noise_width_below_low propagated_noise_width_high
	propagated_noise_width_low propagated_noise_peak_time_ratio_above_high
	propagated_noise_peak_time_ratio_below_low
	propagated_noise_peak_time_ratio_high
	propagated_noise_peak_time_ratio_low fall_pulse_width rise_pulse_width
	normalized_driver_waveform vector max_trans max_cap
	noise_immunity_above_high noise_immunity_below_low
	noise_immunity_high noise_immunity_low
	em_max_toggle_rate
    }
    # Timing types of the Liberty reference.
    variable timingTypes {
	combinational combinational_rise combinational_fall
	three_state_disable three_state_disable_rise three_state_disable_fall
	three_state_enable three_state_enable_rise three_state_enable_fall
	rising_edge falling_edge preset clear hold_rising hold_falling
	setup_rising setup_falling recovery_rising recovery_falling
	skew_rising skew_falling removal_rising removal_falling
	min_pulse_width minimum_period max_clock_tree_path
	min_clock_tree_path non_seq_setup_rising non_seq_setup_falling
	non_seq_hold_rising non_seq_hold_falling nochange_high_high
	nochange_high_low nochange_low_high nochange_low_low
    }
    # Timing types that are delay arcs (and so need a timing_sense).
    variable delayTypes {
	combinational combinational_rise combinational_fall
	three_state_disable three_state_disable_rise three_state_disable_fall
	three_state_enable three_state_enable_rise three_state_enable_fall
	rising_edge falling_edge preset clear
    }
    variable timingSenses {positive_unate negative_unate non_unate}
    variable directions {input output inout internal}
    variable pgTypes {
	primary_power primary_ground backup_power backup_ground
	internal_power internal_ground pwell nwell deeppwell deepnwell
    }

    # Known simple/complex attribute names per group type.
    variable groupAttrs [dict create]
    # Known child group types per group type.
    variable groupKids [dict create]

    dict set groupAttrs library {
	bus_naming_style comment date revision delay_model technology
	library_features time_unit voltage_unit current_unit
	capacitive_load_unit pulling_resistance_unit leakage_power_unit
	distance_unit nom_process nom_temperature nom_voltage
	input_threshold_pct_rise input_threshold_pct_fall
	output_threshold_pct_rise output_threshold_pct_fall
	slew_lower_threshold_pct_rise slew_lower_threshold_pct_fall
	slew_upper_threshold_pct_rise slew_upper_threshold_pct_fall
	slew_derate_from_library default_cell_leakage_power
	default_fanout_load default_inout_pin_cap default_input_pin_cap
	default_output_pin_cap default_max_transition default_max_capacitance
	default_max_fanout default_operating_conditions default_wire_load
	default_wire_load_mode default_wire_load_area
	default_wire_load_capacitance default_wire_load_resistance
	default_wire_load_selection default_leakage_power_density
	default_connection_class default_threshold_voltage_group
	default_max_utilization default_min_porosity default_intrinsic_rise
	default_intrinsic_fall default_inout_pin_rise_res
	default_inout_pin_fall_res default_output_pin_rise_res
	default_output_pin_fall_res default_slope_rise default_slope_fall
	default_rc_rise_coefficient default_rc_fall_coefficient
	default_value_selection_method default_part
	in_place_swap_mode simulation voltage_map define define_group
	define_cell_area piece_type piece_define routing_layers
	soft_error_rate_confidence em_temp_degradation_factor
	input_voltage_range output_voltage_range power_supply_namestring
	preferred_output_pad_slew_rate_control
	preferred_output_pad_voltage preferred_input_pad_voltage
	receiver_capacitance_rise_threshold_pct
	receiver_capacitance_fall_threshold_pct
	is_soi library_type
    }
    dict set groupKids library {
	cell scaled_cell lu_table_template power_lut_template
	output_current_template operating_conditions wire_load
	wire_load_selection wire_load_table normalized_driver_waveform type
	input_voltage output_voltage scaling_factors timing_range
	pg_current_template base_curves compact_lut_template
	em_lut_template sensitization user_parameters char_config
	fall_net_delay rise_net_delay fall_transition_degradation
	rise_transition_degradation model dc_current_template
	iv_lut_template noise_lut_template propagation_lut_template
	maxcap_lut_template maxtrans_lut_template ocv_table_template
	power_supply
    }
    dict set groupAttrs cell {
	area cell_footprint cell_leakage_power dont_touch dont_use
	interface_timing is_clock_gating_cell clock_gating_integrated_cell
	map_only pad_cell switch_cell_type is_level_shifter
	level_shifter_type is_isolation_cell always_on input_voltage_range
	output_voltage_range retention_cell preferred single_bit_degenerate
	timing_model_type driver_waveform driver_waveform_rise
	driver_waveform_fall power_cell_type handle_negative_constraint
	sensitization_master is_macro_cell auxiliary_pad_cell dont_fault
	is_memory_cell user_function_class is_clock_isolation_cell
	antenna_diode_type is_pad pin_equal pin_opposite
	contention_condition em_temp_degradation_factor is_filler_cell
	is_tap_cell is_decap_cell threshold_voltage_group scaling_factors
	clock_gating_flag fpga_domain_style geometry_print
	pad_type vhdl_name cell_leakage_power_unit base_name
	enable_clock_gating_check is_three_state
    }
    dict set groupKids cell {
	pin bus bundle pg_pin ff latch ff_bank latch_bank statetable
	leakage_power internal_power test_cell mode_definition
	dynamic_current leakage_current intrinsic_parasitic lut
	routing_track type generated_clock functional_yield_metric
	retention_condition clock_condition
    }
    dict set groupAttrs test_cell {}
    dict set groupKids test_cell {pin bus bundle ff latch ff_bank latch_bank
	statetable}
    dict set groupAttrs pin $pinAttrs
    dict set groupKids pin $pinGroups
    dict set groupAttrs bus $pinAttrs
    dict set groupKids bus $pinGroups
    dict set groupAttrs bundle $pinAttrs
    dict set groupKids bundle $pinGroups
    dict set groupAttrs pg_pin {
	pg_type voltage_name related_bias_pin physical_connection direction
	user_pg_type std_cell_main_rail pg_function switch_function is_pad
	permit_power_down alive_during_power_up
	alive_during_partial_power_down
    }
    dict set groupKids pg_pin {}
    dict set groupAttrs timing {
	related_pin related_output_pin related_bus_pins
	related_bus_equivalent timing_sense timing_type when sdf_cond
	sdf_cond_start sdf_cond_end sdf_edges when_start when_end mode
	fpga_arc_condition interdependence_id default_timing tied_off
	rise_resistance fall_resistance intrinsic_rise intrinsic_fall
	slope_rise slope_fall steady_state_resistance_above_high
	steady_state_resistance_below_low steady_state_resistance_high
	steady_state_resistance_low edge_rate_sensitivity_f0
	edge_rate_sensitivity_f1 edge_rate_sensitivity_r0
	edge_rate_sensitivity_r1 rise_delay_intercept fall_delay_intercept
	rise_pin_resistance fall_pin_resistance sensitization_master
	pin_name_map wave_rise wave_fall wave_rise_sampling_index
	wave_fall_sampling_index active_input_ccb_subset
    }
    dict set groupKids timing {
	cell_rise cell_fall rise_transition fall_transition rise_constraint
	fall_constraint rise_propagation fall_propagation retaining_rise
	retaining_fall retain_rise_slew retain_fall_slew output_current_rise
	output_current_fall receiver_capacitance1_rise
	receiver_capacitance1_fall receiver_capacitance2_rise
	receiver_capacitance2_fall ccsn_first_stage ccsn_last_stage
	ocv_sigma_cell_rise ocv_sigma_cell_fall ocv_sigma_rise_transition
	ocv_sigma_fall_transition ocv_sigma_rise_constraint
	ocv_sigma_fall_constraint cell_degradation compact_ccs_rise
	compact_ccs_fall steady_state_current_high steady_state_current_low
	steady_state_current_tristate noise_immunity_above_high
	noise_immunity_below_low noise_immunity_high noise_immunity_low
	propagated_noise_height_above_high propagated_noise_height_below_low
	propagated_noise_height_high propagated_noise_height_low
	propagated_noise_width_above_high propagated_noise_width_below_low
	propagated_noise_width_high propagated_noise_width_low
	propagated_noise_peak_time_ratio_above_high
	propagated_noise_peak_time_ratio_below_low
	propagated_noise_peak_time_ratio_high
	propagated_noise_peak_time_ratio_low
	output_voltage_rise output_voltage_fall
    }
    dict set groupAttrs internal_power {
	related_pin when related_pg_pin power_level equal_or_opposite_output
	falling_together_group rising_together_group switching_interval
	switching_together_group mode related_input related_outputs
    }
    dict set groupKids internal_power {rise_power fall_power power}
    dict set groupAttrs leakage_power {
	value when related_pg_pin power_level mode
    }
    dict set groupKids leakage_power {}
    dict set groupAttrs operating_conditions {
	process temperature voltage tree_type calc_mode parameter1
	parameter2 parameter3 parameter4 parameter5 power_rail
    }
    dict set groupKids operating_conditions {}
    dict set groupAttrs wire_load {area capacitance resistance slope
	fanout_length}
    dict set groupKids wire_load {}
    dict set groupAttrs wire_load_selection {wire_load_from_area}
    dict set groupKids wire_load_selection {}
    foreach t {lu_table_template power_lut_template output_current_template
	pg_current_template compact_lut_template em_lut_template
	iv_lut_template noise_lut_template propagation_lut_template
	maxcap_lut_template maxtrans_lut_template ocv_table_template
	dc_current_template} {
	dict set groupAttrs $t {variable_1 variable_2 variable_3 variable_4
	    index_1 index_2 index_3 index_4 base_curves_group}
	dict set groupKids $t {}
    }
    dict set groupAttrs ff {
	clocked_on clocked_on_also next_state clear preset
	clear_preset_var1 clear_preset_var2 power_down_function
    }
    dict set groupAttrs ff_bank [dict get $groupAttrs ff]
    dict set groupAttrs latch {
	enable enable_also data_in clear preset clear_preset_var1
	clear_preset_var2 power_down_function
    }
    dict set groupAttrs latch_bank [dict get $groupAttrs latch]
    dict set groupAttrs statetable {table}
    foreach t {ff ff_bank latch latch_bank statetable} {
	dict set groupKids $t {}
    }
    dict set groupAttrs type {base_type bit_from bit_to bit_width data_type
	downto}
    dict set groupKids type {}
    dict set groupAttrs input_voltage {vil vih vimin vimax}
    dict set groupAttrs output_voltage {vol voh vomin vomax}
    # CCS and CCS noise containers of vector tables.
    foreach t {output_current_rise output_current_fall output_voltage_rise
	output_voltage_fall propagated_noise_high propagated_noise_low} {
	dict set groupAttrs $t {}
	dict set groupKids $t {vector}
    }
    dict set groupAttrs min_pulse_width {constraint_high constraint_low
	when sdf_cond}
    dict set groupAttrs minimum_period {constraint when sdf_cond}
    dict set groupAttrs ccsn_first_stage {is_needed is_inverting
	stage_type miller_cap_rise miller_cap_fall related_ccb_node when
	mode}
    dict set groupKids ccsn_first_stage {dc_current output_voltage_rise
	output_voltage_fall propagated_noise_low propagated_noise_high}
    dict set groupAttrs ccsn_last_stage [dict get $groupAttrs ccsn_first_stage]
    dict set groupKids ccsn_last_stage [dict get $groupKids ccsn_first_stage]
    dict set groupAttrs receiver_capacitance {when mode}
    dict set groupKids receiver_capacitance {receiver_capacitance1_rise
	receiver_capacitance1_fall receiver_capacitance2_rise
	receiver_capacitance2_fall}
    dict set groupAttrs mode_definition {}
    dict set groupKids mode_definition {mode_value}
    dict set groupAttrs mode_value {when sdf_cond}
    dict set groupAttrs generated_clock {clock_pin master_pin divided_by
	multiplied_by invert duty_cycle edges shifts}
    dict set groupAttrs scaling_factors {}
    dict set groupAttrs timing_range {faster_factor slower_factor}
    dict set groupAttrs power_supply {default_power_rail power_rail}
    foreach t $tableGroups {
	if {![dict exists $groupAttrs $t]} {
	    dict set groupAttrs $t $tableAttrs
	    dict set groupKids $t {}
	}
    }
    dict set groupAttrs normalized_driver_waveform [concat $tableAttrs \
	driver_waveform_name]
    dict set groupAttrs vector $tableAttrs
    # Groups with no child groups listed have none.
    foreach t [dict keys $groupAttrs] {
	if {![dict exists $groupKids $t]} {
	    dict set groupKids $t {}
	}
    }
}
