* Garbled device lines, one per cell; each conversion must throw

.SUBCKT missing_node A Y VGND VNB
MN1 Y A VGND nfet_01v8 m=1 w=0.42 l=0.15 mult=1
.ENDS missing_node

.SUBCKT bare_parameter A Y VGND VNB
MN1 Y A VGND VNB nfet_01v8 m=1 w=0.42 l=0.15 mult=1
+ sa=0.265 sb
.ENDS bare_parameter

.SUBCKT text_width A Y VGND VNB
MN1 Y A VGND VNB nfet_01v8 m=1 w=wide l=0.15 mult=1
.ENDS text_width

.SUBCKT suffixed_width A Y VGND VNB
MN1 Y A VGND VNB nfet_01v8 m=1 w=0.42u l=0.15 mult=1
.ENDS suffixed_width

.SUBCKT fraction_m A Y VGND VNB
MN1 Y A VGND VNB nfet_01v8 m=1.5 w=0.42 l=0.15 mult=1
.ENDS fraction_m

.SUBCKT resistor A Y
R1 A Y short
.ENDS resistor
