// synth_inv.v -- mapper test design an inverter-only library implements:
// chained inversions (odd and even) and a bus of inverters.
module usc_synth_inv (
    input  wire       a,
    input  wire [3:0] d,
    output wire       y1,
    output wire       y2,
    output wire       y3,
    output wire [3:0] q
);
    wire n1 = ~a;
    wire n2 = ~n1;
    wire n3 = ~n2;
    assign y1 = n1;
    assign y2 = n2;
    assign y3 = n3;
    assign q  = ~d;
endmodule
