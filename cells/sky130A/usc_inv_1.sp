* usc_inv_1 -- USCAL inverter on sky130A, sized like its twin
* sky130_fd_sc_hd__inv_1 (nfet 0.65/0.15, hvt pfet 1.00/0.15, in um),
* with the twin's stress parameters (sa, sb, sd in um) device by device.
*
* Lines starting "*@" describe the cell to USCAL; Liberty's own names:
*@ twin    sky130_fd_sc_hd__inv_1
*@ pin     A  input
*@ pin     Y  output  (!A)
*@ pg_pin  VPWR primary_power
*@ pg_pin  VGND primary_ground
*@ pg_pin  VPB  nwell
*@ pg_pin  VNB  pwell
.subckt usc_inv_1 A VGND VNB VPB VPWR Y
XMN0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 sa=0.265 sb=0.265 sd=0.28
XMP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 sa=0.265 sb=0.265 sd=0.28
.ends usc_inv_1
