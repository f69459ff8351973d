echo SOLOSEED_BEGIN point=@ID@
option gmin=@LEAKAGE_GMIN@ abstol=@LEAKAGE_ABSTOL@
@SETUP@
tran @TSTEP@ @HOLD@ 0 @TMAX@
@CHARGES@
echo SOLOSEED_HOLD point=@ID@ edge=hold @FIELDS@
destroy all
option gmin=@DECK_GMIN@ abstol=@DECK_ABSTOL@
