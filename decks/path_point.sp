echo SOLOSEED_BEGIN point=@ID@
alter cload_end = @LOAD@
alter @vport_@FROM_PORT@[pwl] = [ @SHAPE@ ]
tran @TSTEP@ @TRUN@ 0 @TMAX@
meas tran delay trig v(@FROM@) val=@IN@ td=@T1@ @IN_EDGE@=1 targ v(@TO@) val=@OUT@ td=@T1@ @OUT_EDGE@=1
meas tran slew trig v(@TO@) val=@SLEW_TRIG@ td=@T1@ @OUT_EDGE@=1 targ v(@TO@) val=@SLEW_TARG@ td=@T1@ @OUT_EDGE@=1
meas tran level_start find v(@TO@) at=@T1@
meas tran level_end find v(@TO@) at=@STOP@
echo SOLOSEED_PATH point=@ID@ edge=@IN_EDGE@ delay=$&delay slew=$&slew level_start=$&level_start level_end=$&level_end
destroy all
