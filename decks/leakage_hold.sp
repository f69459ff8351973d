echo SOLOSEED_BEGIN point=@ID@
option gmin=@LEAKAGE_GMIN@ abstol=@LEAKAGE_ABSTOL@
@SETUP@
tran @TSTEP@ @HOLD@ 0 @TMAX@
@CHARGES@
meas tran level_end find v(@TO@) at=@HOLD@
echo SOLOSEED_HOLD point=@ID@ edge=hold level_end=$&level_end @FIELDS@
destroy all
option gmin=@DECK_GMIN@ abstol=@DECK_ABSTOL@
