// synth_adder_mux.v -- mapper test design that needs every combinational
// cell of the USCAL set: a 4-bit adder with carry in and out, and a 4:1
// mux tree, 4 bits wide, that selects the sum, either operand or a fourth
// word d.  Plain RTL; mapped by `abc -g' (synth.tcl) onto nand2, xor2,
// a22oi, mux2i and inverters, one inverter of which drives more than four
// inputs and is sized to usc_inv_4 (synth_size.tcl).
module usc_synth_adder_mux (
    input  wire [3:0] a,
    input  wire [3:0] b,
    input  wire       ci,
    input  wire [3:0] d,
    input  wire [1:0] sel,
    output wire [3:0] sum,
    output wire       co,
    output wire [3:0] y
);
    assign {co, sum} = a + b + ci;

    // Two levels of 2:1 muxes: sel[0] picks within a pair, sel[1] the pair.
    wire [3:0] m0 = sel[0] ? a : sum;
    wire [3:0] m1 = sel[0] ? d : b;
    assign y = sel[1] ? m1 : m0;
endmodule
