* The first cell is never closed

.SUBCKT open_cell A Y VGND VNB
MN1 Y A VGND VNB nfet_01v8 m=1 w=0.42 l=0.15 mult=1

.SUBCKT closed_cell A Y VGND VNB
MN1 Y A VGND VNB nfet_01v8 m=1 w=0.42 l=0.15 mult=1
.ENDS closed_cell

.SUBCKT last_cell A Y VGND VNB
MN1 Y A VGND VNB nfet_01v8 m=1 w=0.42 l=0.15 mult=1
