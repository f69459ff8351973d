echo SOLOSEED_BEGIN point=@ID@
option gmin=@LEAKAGE_GMIN@
@SETUP@
tran @TSTEP@ @HOLD@ 0 @TMAX@
@CHARGES@
echo SOLOSEED_HOLD point=@ID@ edge=hold @FIELDS@
destroy all
option gmin=@DECK_GMIN@
