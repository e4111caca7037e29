// synth_inv_wrong.v -- a mapped netlist of usc_synth_inv (synth_inv.v)
// with one inverter missing on q[2], for the test that the equivalence
// proof fails.
module usc_synth_inv(a, d, y1, y2, y3, q);
  input a;
  input [3:0] d;
  output y1;
  output y2;
  output y3;
  output [3:0] q;
  usc_inv_1 u0 (.A(a), .Y(y1));
  usc_inv_1 u1 (.A(d[0]), .Y(q[0]));
  usc_inv_1 u2 (.A(d[1]), .Y(q[1]));
  usc_inv_1 u4 (.A(d[3]), .Y(q[3]));
  assign q[2] = d[2];
  assign y2 = a;
  assign y3 = y1;
endmodule
