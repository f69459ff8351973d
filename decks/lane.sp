* soloseed mismatch lane @LANE@ of @CELL@ at @CORNER@
.lib "@MODELS@" @SECTION@
.temp @TEMP@
.option method=gear reltol=1e-3 trtol=0.15 chgtol=1e-16 noinit klu

@SUBCKT@

@SUPPLIES@
@SOURCES@
xdut @PORTS@ @CELL@
@LOADS@

.control
echo SOLOSEED_LOADED
@SAMPLES@
echo SOLOSEED_END samples=@COUNT@
quit
.endc
.end
