* usc_xor2_1 -- USCAL two-input XOR on sky130A, sized like its twin
* sky130_fd_sc_hd__xor2_1 (w/l in um; nfets 0.65/0.15, hvt pfets
* 1.00/0.15): a NOR of A and B makes nor1 (pull-up stack A next to VPWR,
* B next to nor1), then X = !((A&B) | nor1): pull-down a stack A next to
* VGND and B next to X (stack node n1) beside nor1's nfet; pull-up A and
* B in parallel from VPWR to p2, then nor1's pfet from p2 to X.  Stress
* parameters (sa, sb, sd in um) are the twin's, device by device.
*
* Lines starting "*@" describe the cell to USCAL; Liberty's own names:
*@ twin    sky130_fd_sc_hd__xor2_1
*@ pin     A  input
*@ pin     B  input
*@ pin     X  output  (A&!B) | (!A&B)
*@ pg_pin  VPWR primary_power
*@ pg_pin  VGND primary_ground
*@ pg_pin  VPB  nwell
*@ pg_pin  VNB  pwell
.subckt usc_xor2_1 A B VGND VNB VPB VPWR X
XMN0 nor1 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 sa=0.265 sb=0.265 sd=0.28
XMN1 nor1 B VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 sa=0.265 sb=0.265 sd=0.28
XMN2 n1 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 sa=0.265 sb=0.265 sd=0.28
XMN3 X B n1 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 sa=0.265 sb=0.265 sd=0.28
XMN4 X nor1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 sa=0.265 sb=0.265 sd=0.28
XMP0 p1 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 sa=0.265 sb=0.265 sd=0.28
XMP1 nor1 B p1 VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 sa=0.265 sb=0.265 sd=0.28
XMP2 p2 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 sa=0.265 sb=0.265 sd=0.28
XMP3 p2 B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 sa=0.265 sb=0.265 sd=0.28
XMP4 X nor1 p2 VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 sa=0.265 sb=0.265 sd=0.28
.ends usc_xor2_1
