* Small CDL cases for tests/netlist_test.cpp, written in the kit's CDL style

.SUBCKT widths A Y VGND VNB
+ VPB VPWR
*.PININFO A:I Y:O VGND:I VNB:I VPB:I VPWR:I
* nfet_01v8 at the kit's narrow width and on both sides of the 0.42 um bin edge
MN360 Y A n1 VNB nfet_01v8 m=1 w=0.36 l=0.15 mult=1 sa=0.265
+ sb=0.265 sd=0.28 topography=normal area=0.063 perim=1.14
MN415 n1 A n2 VNB nfet_01v8 m=1 w=0.415 l=0.15 mult=1 sa=0.265
+ sb=0.265 sd=0.28 topography=normal area=0.063 perim=1.14
MN420 n2 A n3 VNB nfet_01v8 m=1 w=0.42 l=0.15 mult=1 sa=0.265
+ sb=0.265 sd=0.28 topography=normal area=0.063 perim=1.14
MN425 n3 A VGND VNB nfet_01v8 m=1 w=0.425 l=0.15 mult=1
* a comment between a device and its continuation
+ sa=0.265 sb=0.265 sd=0.28 topography=normal area=0.063 perim=1.14
MP420 Y A VPWR VPB pfet_01v8_hvt m=1 w=0.42 l=0.18 mult=1 sa=0.265
+ sb=0.265 sd=0.28 topography=normal area=0.063 perim=1.14
MP360 Y A VPWR VPB pfet_01v8_hvt m=1 w=0.36 l=0.15 mult=1 sa=0.265
+ sb=0.265 sd=0.28 topography=normal area=0.063 perim=1.14
.ENDS widths

.SUBCKT multiples A Y VGND VNB VPB VPWR
MM2 Y A VGND VNB nfet_01v8 m=2 w=0.65 l=0.15 mult=1
MM2X3 Y A VGND VNB nfet_01v8 m=2 w=0.65 l=0.15 mult=3
MPLAIN Y A VPWR VPB pfet_01v8_hvt w=1.0 l=0.18
.ENDS multiples

.SUBCKT narrow A Y VGND VNB
MN300 Y A VGND VNB nfet_01v8 m=1 w=0.30 l=0.15 mult=1
.ENDS narrow

.SUBCKT narrow_long A Y VGND VNB
MN360L Y A VGND VNB nfet_01v8 m=1 w=0.36 l=0.5 mult=1
.ENDS narrow_long

.SUBCKT unknown A Y VGND VNB
MX Y A VGND VNB nfet_01v8_bogus m=1 w=0.42 l=0.15 mult=1
.ENDS unknown

.SUBCKT models A Y VGND VNB VPB VPWR
MNLVT Y A VGND VNB nfet_01v8_lvt m=1 w=0.42 l=0.15 mult=1
MP Y A VPWR VPB pfet_01v8 m=1 w=0.42 l=0.15 mult=1
MPLVT Y A VPWR VPB pfet_01v8_lvt m=1 w=0.42 l=0.35 mult=1
MNSP Y A VGND VNB special_nfet_01v8 m=1 w=0.36 l=0.15 mult=1
MPSP Y A VPWR VPB special_pfet_01v8_hvt m=1 w=0.36 l=0.15 mult=1
MNPR Y A VGND VNB sky130_fd_pr__nfet_01v8 m=1 w=0.42 l=0.15 mult=1
.ENDS models
