echo SOLOSEED_BEGIN point=@ID@
alter cload_end = @LOAD@
alter @vport_@FROM_PORT@[pwl] = [ @ENABLE@ ]
alter @vport_@DATA_PORT@[pwl] = [ @DATA@ ]
tran @TSTEP@ @TRUN@ 0 @TMAX@
meas tran delay trig v(@FROM@) val=@IN@ td=@OPEN@ rise=1 targ v(@TO@) val=@OUT@ td=@OPEN@ @OUT_EDGE@=1
meas tran slew trig v(@TO@) val=@SLEW_TRIG@ td=@OPEN@ @OUT_EDGE@=1 targ v(@TO@) val=@SLEW_TARG@ td=@OPEN@ @OUT_EDGE@=1
* the output must still hold the stored value when the enable opens, after the data has moved
meas tran level_start find v(@TO@) at=@OPEN@
meas tran level_end find v(@TO@) at=@STOP@
echo SOLOSEED_PATH point=@ID@ edge=rise delay=$&delay slew=$&slew level_start=$&level_start level_end=$&level_end
destroy all
