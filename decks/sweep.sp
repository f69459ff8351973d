* soloseed @KIND@ sweep of @CELL@ with D @EDGE@
.lib "@MODELS@" @SECTION@
.temp @TEMP@
.option method=gear reltol=1e-3 trtol=0.15 chgtol=1e-16 noinit klu

@SUBCKT@

vpwr vpwr 0 @SUPPLY@
vd d 0 pwl(0 0 1 0)
vsleep sleep_b 0 pwl(0 0 1 0)
xdut @PORTS@ @CELL@
cq q 0 @LOAD@

.control
echo SOLOSEED_LOADED
@TRIALS@
echo SOLOSEED_END trials=@COUNT@
quit
.endc
.end
