echo SOLOSEED_START seed=@SEED@
setseed @SEED@
reset
@POINTS@
echo SOLOSEED_DONE seed=@SEED@
destroy all
