echo SOLOSEED_BEGIN point=@ID@
alter cload_@TO@ = @LOAD@
@SETUP_A@
tran @TSTEP@ @TRUN@ 0 @TMAX@
meas tran level_start find v(@TO@) at=@TDATA0@
meas tran level_end find v(@TO@) at=@STOP@
meas tran level_peak max v(@TO@) from=@TDATA0@ to=@STOP@
echo SOLOSEED_CLAMP point=@ID@ edge=a level_start=$&level_start level_end=$&level_end level_peak=$&level_peak
destroy all
@SETUP_B@
tran @TSTEP@ @TRUN@ 0 @TMAX@
meas tran level_start find v(@TO@) at=@TDATA0@
meas tran level_end find v(@TO@) at=@STOP@
meas tran level_peak min v(@TO@) from=@TDATA0@ to=@STOP@
echo SOLOSEED_CLAMP point=@ID@ edge=b level_start=$&level_start level_end=$&level_end level_peak=$&level_peak
destroy all
