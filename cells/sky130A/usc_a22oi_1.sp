* usc_a22oi_1 -- USCAL 2-2 AND-OR-invert on sky130A, Y = !((A1&A2)|(B1&B2)),
* sized like its twin sky130_fd_sc_hd__a22oi_1 (w/l in um): pull-down two
* series stacks of nfets 0.65/0.15, A1 and B1 next to the output Y, A2 and
* B2 next to VGND (stack nodes n1, n2); pull-up hvt pfets 1.00/0.15, A1 and
* A2 in parallel from VPWR to p1, then B1 and B2 in parallel from p1 to Y.
* Stress parameters (sa, sb, sd in um) are the twin's, device by device.
*
* Lines starting "*@" describe the cell to USCAL; Liberty's own names:
*@ twin    sky130_fd_sc_hd__a22oi_1
*@ pin     A1 input
*@ pin     A2 input
*@ pin     B1 input
*@ pin     B2 input
*@ pin     Y  output  (!A1&!B1) | (!A1&!B2) | (!A2&!B1) | (!A2&!B2)
*@ pg_pin  VPWR primary_power
*@ pg_pin  VGND primary_ground
*@ pg_pin  VPB  nwell
*@ pg_pin  VNB  pwell
.subckt usc_a22oi_1 A1 A2 B1 B2 VGND VNB VPB VPWR Y
XMN0 Y A1 n1 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 sa=0.265 sb=0.265 sd=0.28
XMN1 n1 A2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 sa=0.265 sb=0.265 sd=0.28
XMN2 Y B1 n2 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 sa=0.265 sb=0.265 sd=0.28
XMN3 n2 B2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 sa=0.265 sb=0.265 sd=0.28
XMP0 p1 A1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 sa=0.265 sb=0.265 sd=0.28
XMP1 p1 A2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 sa=0.265 sb=0.265 sd=0.28
XMP2 Y B1 p1 VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 sa=0.265 sb=0.265 sd=0.28
XMP3 Y B2 p1 VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 sa=0.265 sb=0.265 sd=0.28
.ends usc_a22oi_1
