# design.sdc -- constraints of the power check design (design.v).  Values
# in the library's units (ns, pF), each an index value of the cell's own
# grid in the written library (the twin's grid), so that OpenSTA reads
# every power table at a grid point and interpolates nothing:
#   input transitions: index_1[2] 0.0531329 ns; u4's index_1[3] 0.122474 ns
#   loads: u1 usc_inv_1 index_2[2], u2 usc_inv_4 index_2[3], u3 usc_nand2_2
#   index_2[2], u4 usc_nand2_2 index_2[3], u5 usc_a22oi_1, u6 usc_mux2i_1
#   and u7 usc_xor2_1 index_2[3].
# No clock: every pin's activity comes from activity.saif.
set_input_transition 0.0531329 [get_ports {u1_a u2_a u3_a u3_b u5_a1 u5_a2 u5_b1 u5_b2 u6_a0 u6_a1 u6_s u7_a u7_b}]
set_input_transition 0.122474 [get_ports {u4_a u4_b}]
set_load 0.00356533 [get_ports u1_y]
set_load 0.0167788 [get_ports u2_y]
set_load 0.00419704 [get_ports u3_y]
set_load 0.0121599 [get_ports u4_y]
set_load 0.00666394 [get_ports u5_y]
set_load 0.0058598 [get_ports u6_y]
set_load 0.00620138 [get_ports u7_x]
