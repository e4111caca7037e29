* usc_nand2_2 -- USCAL two-input NAND of two fingers on sky130A, sized
* like its twin sky130_fd_sc_hd__nand2_2 (w/l in um, one line per finger):
* pull-down a series stack of nfets 0.65/0.15, A next to the output Y and
* B next to VGND, two fingers each sharing the stack node n1; pull-up two
* parallel hvt pfets 1.00/0.15 per input.  Stress parameters (sa, sb, sd
* in um) are the twin's, device by device.
*
* Lines starting "*@" describe the cell to USCAL; Liberty's own names:
*@ twin    sky130_fd_sc_hd__nand2_2
*@ pin     A  input
*@ pin     B  input
*@ pin     Y  output  (!A) | (!B)
*@ pg_pin  VPWR primary_power
*@ pg_pin  VGND primary_ground
*@ pg_pin  VPB  nwell
*@ pg_pin  VNB  pwell
.subckt usc_nand2_2 A B VGND VNB VPB VPWR Y
XMN0 Y A n1 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 sa=0.265 sb=0.265 sd=0.28
XMN1 Y A n1 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 sa=0.265 sb=0.265 sd=0.28
XMN2 n1 B VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 sa=0.265 sb=0.265 sd=0.28
XMN3 n1 B VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 sa=0.265 sb=0.265 sd=0.28
XMP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 sa=0.265 sb=0.265 sd=0.28
XMP1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 sa=0.265 sb=0.265 sd=0.28
XMP2 Y B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 sa=0.265 sb=0.265 sd=0.28
XMP3 Y B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 sa=0.265 sb=0.265 sd=0.28
.ends usc_nand2_2
