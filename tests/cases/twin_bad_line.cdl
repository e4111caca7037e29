* twin_bad_line.cdl -- written by the project for tests/cells.test: a CDL
* whose second transistor has no w (the error names this file, line 8).
.SUBCKT usc_twin_bad A VGND VNB VPB VPWR Y
MMN0 Y A VGND VNB nfet_01v8 m=1 w=0.65 l=0.15 sa=0.265
+ sb=0.265 sd=0.28
MMP0 Y A VPWR VPB pfet_01v8_hvt m=1 l=0.15 sa=0.265
+ sb=0.265
+ sd=0.28
.ENDS usc_twin_bad
