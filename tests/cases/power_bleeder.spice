* stand-in bleeder of B-sources for the tests of a cell without outputs

* SHORT switches 50 uA from VPWR to VGND: none while SHORT is below 0.6 V, all of it above 1.5 V and a
* straight share between. SHORT carries 2 fF to VGND, and VPWR leaks through 1 G.
.subckt power_bleeder SHORT VPWR VGND
.func up(a) {min(max((a - 0.6) / 0.9, 0), 1)}
cshort SHORT VGND 2f
bbleed VPWR VGND i=50e-6*up(v(SHORT,VGND))
rleak VPWR VGND 1g
.ends
