* twin_disagree.cdl -- written by the project for tests/cells.test: a CDL
* whose twin usc_twin_stack has two devices that a netlist transistor
* cannot tell apart (same model, w, l, and an internal gate) but that
* disagree on sa, so matching must fail rather than pick one.
.SUBCKT usc_twin_stack A VGND VNB VPB VPWR Y
MMI0 an A VGND VNB nfet_01v8 m=1 w=0.65 l=0.15 sa=0.265
+ sb=0.265 sd=0.28
MMI1 an A VPWR VPB pfet_01v8_hvt m=1 w=1.0 l=0.15 sa=0.265
+ sb=0.265 sd=0.28
MMN0 Y an x1 VNB nfet_01v8 m=1 w=0.65 l=0.15 sa=0.265 sb=0.265 sd=0.28
MMN1 x1 an VGND VNB nfet_01v8 m=1 w=0.65 l=0.15 sa=0.3 sb=0.265 sd=0.28
MMP0 Y an VPWR VPB pfet_01v8_hvt m=2 w=1.0 l=0.15 sa=0.265
+ sb=0.265 sd=0.28
.ENDS usc_twin_stack
