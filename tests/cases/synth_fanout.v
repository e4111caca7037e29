// synth_fanout.v -- mapper test design for the sizing rule of
// synth_size.tcl (an inverter keeps usc_inv_1 up to 4 inputs, takes
// usc_inv_4 past them; an output port counts as one input).  Each
// complement below is one inverter in the mapped netlist, with its fanout:
//   ~a: four nand2 inputs                 4, at the limit: usc_inv_1
//   ~c: five nand2 inputs                 5, just past it: usc_inv_4
//   ~e: three nand2 inputs and port ne    4, at the limit: usc_inv_1
//   ~f: four nand2 inputs and port nf     5, just past it: usc_inv_4
module usc_synth_fanout (
    input  wire       a,
    input  wire       c,
    input  wire       e,
    input  wire       f,
    input  wire [3:0] b,
    input  wire [4:0] d,
    input  wire [2:0] g,
    input  wire [3:0] h,
    output wire [3:0] y,
    output wire [4:0] z,
    output wire [2:0] u,
    output wire [3:0] v,
    output wire       ne,
    output wire       nf
);
    assign y  = {4{a}} | ~b;
    assign z  = {5{c}} | ~d;
    assign u  = {3{e}} | ~g;
    assign v  = {4{f}} | ~h;
    assign ne = ~e;
    assign nf = ~f;
endmodule
