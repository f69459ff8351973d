echo SOLOSEED_BEGIN point=@ID@
alter cload_@TO@ = @LOAD@
@SETUP_A@
tran @TSTEP_A@ @TRUN_A@ 0 @TMAX_A@
@ENERGY_A@
meas tran level_end find v(@TO@) at=@UNTIL_A@
echo SOLOSEED_ENERGY point=@ID@ edge=a level_end=$&level_end @ENERGY_FIELDS_A@
destroy all
@SETUP_B@
tran @TSTEP_B@ @TRUN_B@ 0 @TMAX_B@
@ENERGY_B@
meas tran level_end find v(@TO@) at=@UNTIL_B@
echo SOLOSEED_ENERGY point=@ID@ edge=b level_end=$&level_end @ENERGY_FIELDS_B@
destroy all
