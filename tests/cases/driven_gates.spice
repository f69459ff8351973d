* stand-in gates of the driven path tests

.subckt follower A VGND VNB VPB VPWR X
e1 X VGND A VGND 1
.ends

.subckt receiver_2f A VGND VNB VPB VPWR Y
c1 A VGND 2f
r1 Y VGND 1meg
.ends

.subckt two_inputs A B VGND VNB VPB VPWR Y
e1 Y VGND A VGND 1
.ends

.subckt no_well A VGND VPWR Y
e1 Y VGND A VGND 1
.ends
