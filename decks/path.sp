* soloseed path @PATH@ at @CORNER@
.lib "@MODELS@" @SECTION@
.temp @TEMP@
.option method=gear reltol=1e-3 trtol=0.15 chgtol=1e-16 noinit klu

@SUBCKTS@

@SUPPLIES@
@SOURCES@
@INSTANCES@
cload_end @TO@ 0 1f

.control
echo SOLOSEED_LOADED
@POINTS@
echo SOLOSEED_END points=@COUNT@
quit
.endc
.end
