// design.v -- the design of the power check (tests/power.test): one
// instance of each of the six combinational cells, and a second usc_nand2_2
// at another (slew, load) point, side by side.  Every input pin is driven
// by a port of its own and every output drives a port of its own, so that
// OpenSTA sees each input pin with the transition design.sdc sets on its
// port and each output with the load set there, and nothing else: the
// hand-written ngspice deck power_check.sp drives the same pins with ideal
// sources and loads the same outputs with the same capacitors.  Port
// names: <instance>_<pin>, in lower case.
module power_check (
    input  wire u1_a,
    input  wire u2_a,
    input  wire u3_a, u3_b,
    input  wire u4_a, u4_b,
    input  wire u5_a1, u5_a2, u5_b1, u5_b2,
    input  wire u6_a0, u6_a1, u6_s,
    input  wire u7_a, u7_b,
    output wire u1_y, u2_y, u3_y, u4_y, u5_y, u6_y, u7_x
);
    usc_inv_1   u1 (.A(u1_a), .Y(u1_y));
    usc_inv_4   u2 (.A(u2_a), .Y(u2_y));
    usc_nand2_2 u3 (.A(u3_a), .B(u3_b), .Y(u3_y));
    usc_nand2_2 u4 (.A(u4_a), .B(u4_b), .Y(u4_y));
    usc_a22oi_1 u5 (.A1(u5_a1), .A2(u5_a2), .B1(u5_b1), .B2(u5_b2), .Y(u5_y));
    usc_mux2i_1 u6 (.A0(u6_a0), .A1(u6_a1), .S(u6_s), .Y(u6_y));
    usc_xor2_1  u7 (.A(u7_a), .B(u7_b), .X(u7_x));
endmodule
