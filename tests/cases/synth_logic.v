// synth_logic.v -- mapper test design that needs more than an inverter:
// nand, and-or-invert, inverting mux and xor, as the project's cell set
// provides them.
module usc_synth_logic (
    input  wire a, b, c, d, s,
    output wire y_nand,
    output wire y_aoi,
    output wire y_muxi,
    output wire y_xor,
    output wire y_and3
);
    assign y_nand = ~(a & b);
    assign y_aoi  = ~((a & b) | (c & d));
    assign y_muxi = ~(s ? b : a);
    assign y_xor  = a ^ c;
    assign y_and3 = a & b & c;
endmodule
