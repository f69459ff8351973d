* soloseed kit corner check of @CELL@, @FROM@ to @TO@ at @CORNER@
.lib "@MODELS@" @SECTION@
.temp @TEMP@
.option reltol=1e-4 abstol=1e-13 vntol=1e-7

@SUBCKT@

@RAILS@
@HELD@
vdrive @FROM@ 0 pwl(0 @V_START@ @T_START@ @V_START@ @T_END@ @V_END@)
xcheck @PORTS@ @CELL@
cout @TO@ 0 @LOAD@

.tran @TSTEP@ @TSTOP@ 0 @TMAX@
.meas tran check_delay trig v(@FROM@) val=@V_IN@ @IN_EDGE@=1 targ v(@TO@) val=@V_OUT@ @OUT_EDGE@=1
.end
