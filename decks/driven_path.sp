* soloseed driven path @PATH@ at @CORNER@
.lib "@MODELS@" @SECTION@
.temp @TEMP@
.option method=gear reltol=1e-3 trtol=0.15 chgtol=1e-16 noinit klu

@SUBCKTS@

@SUPPLIES@
vport port 0 pwl(0 0 1 0)
xdriver @DRIVER_PORTS@ @DRIVER@
xstage @STAGE_PORTS@ @CELL@
vsense x sense 0
@RECEIVERS@

.control
echo SOLOSEED_LOADED
@POINTS@
echo SOLOSEED_END points=@COUNT@
quit
.endc
.end
