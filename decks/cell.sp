* soloseed @CELL@ at @CORNER@, pass @PASS@
.lib "@MODELS@" @SECTION@
.temp @TEMP@
.option method=gear reltol=1e-3 trtol=0.15 chgtol=1e-16 noinit klu

@SUBCKT@

@SUPPLIES@
@SOURCES@
xdut @PORTS@ @CELL@
@LOADS@
@NODESETS@

.control
echo SOLOSEED_LOADED
@POINTS@
echo SOLOSEED_END points=@COUNT@
quit
.endc
.end
