.SUBCKT no_equals A Y VGND VNB
MI1 Y A VGND VNB nfet_01v8 m=4 w 0.65 l=0.15
.ENDS

.SUBCKT word_value A Y VGND VNB
MI1 Y A VGND VNB nfet_01v8 m=4 w=wide l=0.15
.ENDS

.SUBCKT short_line A Y VGND VNB
MI1 Y A VGND nfet_01v8
.ENDS

.SUBCKT resistor A Y
rI1 A Y sky130_fd_pr__res_generic_po
.ENDS

.SUBCKT unknown_key A Y VGND VNB
MI1 Y A VGND VNB nfet_01v8 w=0.65 l=0.15 delvto=0.1
.ENDS

.SUBCKT no_ends A Y VGND VNB
MI1 Y A VGND VNB nfet_01v8 w=0.65 l=0.15
