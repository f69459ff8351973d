echo SOLOSEED_BEGIN point=@ID@
alter cload_@TO@ = @LOAD@
@SETUP_A@
tran @TSTEP_A@ @TRUN_A@ 0 @TMAX_A@
@ENERGY_A@
meas tran level_start find v(@TO@) at=@FROM_A@
meas tran level_end find v(@TO@) at=@UNTIL_A@
meas tran level_low min v(@TO@) from=@FROM_A@ to=@UNTIL_A@
meas tran level_high max v(@TO@) from=@FROM_A@ to=@UNTIL_A@
echo SOLOSEED_INPUT point=@ID@ edge=a level_start=$&level_start level_end=$&level_end level_low=$&level_low level_high=$&level_high @ENERGY_FIELDS_A@
destroy all
@SETUP_B@
tran @TSTEP_B@ @TRUN_B@ 0 @TMAX_B@
@ENERGY_B@
meas tran level_start find v(@TO@) at=@FROM_B@
meas tran level_end find v(@TO@) at=@UNTIL_B@
meas tran level_low min v(@TO@) from=@FROM_B@ to=@UNTIL_B@
meas tran level_high max v(@TO@) from=@FROM_B@ to=@UNTIL_B@
echo SOLOSEED_INPUT point=@ID@ edge=b level_start=$&level_start level_end=$&level_end level_low=$&level_low level_high=$&level_high @ENERGY_FIELDS_B@
destroy all
