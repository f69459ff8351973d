* rc stage whose output follows its own rail

.subckt rc_stage A X VIN VOUT VGND
r1 A node 10k
c1 node VGND 10f
b1 X VGND v=v(node,VGND)*v(VOUT,VGND)/v(VIN,VGND)
.ends

.subckt rc_slow A X VIN VOUT VGND
r1 A node 1meg
c1 node VGND 1p
b1 X VGND v=v(node,VGND)*v(VOUT,VGND)/v(VIN,VGND)
.ends

.subckt iso_good A SLEEP X VPWR VGND
r1 A node 10k
c1 node VGND 10f
r2 SLEEP sleep_node 10k
c2 sleep_node VGND 10f
b1 X VGND v=max(v(node,VGND),v(sleep_node,VGND))
.ends

.subckt iso_leaky A SLEEP X VPWR VGND
r1 A node 10k
c1 node VGND 10f
r2 SLEEP sleep_node 10k
c2 sleep_node VGND 10f
b1 X VGND v=max(v(node,VGND),0.85*v(sleep_node,VGND))
.ends

.subckt iso_kapwr_good A SLEEP X KAPWR VPWR VGND
r1 A node 10k
c1 node VGND 10f
r2 SLEEP sleep_node 10k
c2 sleep_node VGND 10f
b1 X VGND v=min(v(node,VGND),v(KAPWR,VGND))*max(0,1-v(sleep_node,VGND)/v(KAPWR,VGND))
.ends

.subckt iso_kapwr_broken A SLEEP X KAPWR VPWR VGND
r1 A node 10k
c1 node VGND 10f
r2 SLEEP sleep_node 10k
c2 sleep_node VGND 10f
b1 X VGND v=min(v(node,VGND),v(KAPWR,VGND))*max(0,1-v(sleep_node,VGND)*v(VPWR,VGND)/(v(KAPWR,VGND)*v(KAPWR,VGND)))
.ends
