echo SOLOSEED_START seed=0
alterparam mc_mm_switch=0
reset
@POINTS@
echo SOLOSEED_DONE seed=0
destroy all
alterparam mc_mm_switch=1
