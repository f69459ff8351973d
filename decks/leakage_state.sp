echo SOLOSEED_BEGIN point=@ID@
option gmin=@LEAKAGE_GMIN@ abstol=@LEAKAGE_ABSTOL@
@SETUP@
op
echo SOLOSEED_STATE point=@ID@ edge=op @FIELDS@
destroy all
option gmin=@DECK_GMIN@ abstol=@DECK_ABSTOL@
