// USCAL path netlist (templates/path.v): {{DESCRIPTION}}
module {{TOP}} (in, out);
  input in;
  output out;
{{WIRES}}
{{INSTANCES}}
endmodule
