* usc_mux2i_1 -- USCAL inverting 2:1 multiplexer on sky130A, Y = !(S ? A1 : A0),
* sized like its twin sky130_fd_sc_hd__mux2i_1 (w/l in um; nfets 0.65/0.15,
* hvt pfets 1.00/0.15): an inverter makes s_n from S; pull-down stacks
* A0 over s_n and A1 over S, the data input next to the output Y; pull-up
* stacks S over A0 and s_n over A1, the data input next to Y (stack nodes
* n1, n2, p1, p2).  Stress parameters (sa, sb, sd in um) are the twin's,
* device by device.
*
* Lines starting "*@" describe the cell to USCAL; Liberty's own names:
*@ twin    sky130_fd_sc_hd__mux2i_1
*@ pin     A0 input
*@ pin     A1 input
*@ pin     S  input
*@ pin     Y  output  (!A0&!S) | (!A1&S)
*@ pg_pin  VPWR primary_power
*@ pg_pin  VGND primary_ground
*@ pg_pin  VPB  nwell
*@ pg_pin  VNB  pwell
.subckt usc_mux2i_1 A0 A1 S VGND VNB VPB VPWR Y
XMN0 Y A0 n1 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 sa=0.265 sb=0.265 sd=0.28
XMN1 n1 s_n VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 sa=0.265 sb=0.265 sd=0.28
XMN2 Y A1 n2 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 sa=0.265 sb=0.265 sd=0.28
XMN3 n2 S VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 sa=0.265 sb=0.265 sd=0.28
XMN4 s_n S VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 sa=0.265 sb=0.265 sd=0.28
XMP0 p1 S VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 sa=0.265 sb=0.265 sd=0.28
XMP1 Y A0 p1 VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 sa=0.265 sb=0.265 sd=0.28
XMP2 p2 s_n VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 sa=0.265 sb=0.265 sd=0.28
XMP3 Y A1 p2 VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 sa=0.265 sb=0.265 sd=0.28
XMP4 s_n S VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 sa=0.265 sb=0.265 sd=0.28
.ends usc_mux2i_1
