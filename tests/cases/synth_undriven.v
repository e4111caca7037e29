// synth_undriven.v -- mapper test design with an output nothing drives,
// on which Yosys warns: the mapper must fail on the warning.
module usc_synth_undriven (
    input  wire a,
    output wire y,
    output wire z
);
    assign y = ~a;
endmodule
