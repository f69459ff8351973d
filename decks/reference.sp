* soloseed mismatch reference sample @SEED@ of @CELL@ at @CORNER@
.lib "@MODELS@" @SECTION@
.temp @TEMP@
.option method=gear reltol=1e-3 trtol=0.15 chgtol=1e-16 noinit klu
.option seed=@SEED@

@SUBCKT@

@SUPPLIES@
@SOURCES@
xdut @PORTS@ @CELL@
@LOADS@

.control
echo SOLOSEED_LOADED
echo SOLOSEED_START seed=@SEED@
@POINTS@
echo SOLOSEED_DONE seed=@SEED@
echo SOLOSEED_END points=@COUNT@
quit
.endc
.end
