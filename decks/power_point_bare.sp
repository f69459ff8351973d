echo SOLOSEED_BEGIN point=@ID@
@SETUP_A@
tran @TSTEP_A@ @TRUN_A@ 0 @TMAX_A@
@ENERGY_A@
meas tran charge integ i(vpin_@FROM@) from=@FROM_A@ to=@UNTIL_A@
echo SOLOSEED_PIN point=@ID@ edge=a charge=$&charge @ENERGY_FIELDS_A@
destroy all
@SETUP_B@
tran @TSTEP_B@ @TRUN_B@ 0 @TMAX_B@
@ENERGY_B@
meas tran charge integ i(vpin_@FROM@) from=@FROM_B@ to=@UNTIL_B@
echo SOLOSEED_PIN point=@ID@ edge=b charge=$&charge @ENERGY_FIELDS_B@
destroy all
