* stand-in cell of B-sources for the power tests

* buffer from a 1.2 V VIN to VOUT. Pull-ups conduct while A is above 0.6 V and pull-downs while it is below,
* so no current flows through both from a rail to VGND.
.subckt power_stage A X VIN VOUT VGND VPB
.func up(a) {min(max((a - 0.6) / 0.24, 0), 1)}
.func down(a) {min(max((0.6 - a) / 0.24, 0), 1)}
cin A VGND 2f

* output
bxup VOUT X i=1e-4*up(v(A,VGND))*v(VOUT,X)
bxdown X VGND i=1e-4*down(v(A,VGND))*v(X,VGND)

* 10 fF charged from VOUT while the output rises, 5 fF from VIN while the input rises
bnup VOUT nout i=1e-4*up(v(A,VGND))*v(VOUT,nout)
bndown nout VGND i=1e-4*down(v(A,VGND))*v(nout,VGND)
cnout nout VGND 10f
bmup VIN nin i=5e-5*up(v(A,VGND))*v(VIN,nin)
bmdown nin VGND i=5e-5*down(v(A,VGND))*v(nin,VGND)
cnin nin VGND 5f

* leakage
rin VIN VGND 1g
rout VOUT VGND 2g
rpb VPB VGND 3g
rx X VGND 4g
.ends
