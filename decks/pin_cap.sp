* soloseed pin capacitance of @CELL@ at @CORNER@
.lib "@MODELS@" @SECTION@
.temp @TEMP@
.option method=gear reltol=1e-4 trtol=0.15 chgtol=1e-18 noinit klu

@SUBCKT@

@SUPPLIES@
@DRIVERS@
xdut @PORTS@ @CELL@
@LOADS@

.control
echo SOLOSEED_LOADED
@POINTS@
echo SOLOSEED_END points=@COUNT@
quit
.endc
.end
