* stand-in latch of B-sources for the held leakage states

* transparent while SLEEP_B is high. While it is low, s and s_n hold each other through an inverter of gain 3,
* and an operating point from all nodes at 0 settles with s at 0.
.subckt power_latch D SLEEP_B Q VPWR VGND
.func open(e) {min(max((e - 0.6) / 0.6, 0), 1)}
.func invert(x) {1.8 * min(max((1.2 - x) / 0.6, 0), 1)}
bs sdrive VGND v=open(v(SLEEP_B,VGND))*v(D,VGND)+(1-open(v(SLEEP_B,VGND)))*(1.8-v(s_n,VGND))
rs sdrive s 1k
cs s VGND 1f
bn ndrive VGND v=invert(v(s,VGND))
rn ndrive s_n 1k
cn s_n VGND 1f
bq Q VGND v=v(s,VGND)

* leakage
rleak VPWR VGND 1g
.ends
