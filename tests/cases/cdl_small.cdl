* inverter pair as the kit writes them

.SUBCKT small_inv A VGND VNB VPB VPWR Y
*.PININFO A:I VGND:I VNB:I VPB:I VPWR:I Y:O
MI1 Y A VGND VNB nfet_01v8 m=4 w=0.65 l=0.15 mult=1 sa=0.265
+ sb=0.265 sd=0.28 topography=normal area=0.063 perim=1.14
* dropped from the netlist
MI2 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt m=1 w=1.0 l=0.15
+ mult=2 nf=1 ad=0.26 as=0.26 pd=2.52 ps=2.52 nrd=0.1 nrs=0.1
.ENDS small_inv

.subckt small_inv_2 A VGND VNB VPB VPWR Y UNUSED
MI1 Y A VGND VNB nfet_01v8 w=0.65 l=0.15
MI2 Y A VPWR VPB pfet_01v8_hvt w=1.0 l=0.15
.ends
