echo SOLOSEED_BEGIN point=@ID@
alter cload_@TO@ = @LOAD@
@SETUP_A@
tran @TSTEP@ @TRUN@ 0 @TMAX@
meas tran delay trig v(@FROM@) val=@IN_HALF@ td=@TOPEN0@ rise=1 targ v(@TO@) val=@OUT_RISE@ td=@TOPEN0@ rise=1
meas tran slew trig v(@TO@) val=@SLEW_RISE_TRIG@ td=@TOPEN0@ rise=1 targ v(@TO@) val=@SLEW_RISE_TARG@ td=@TOPEN0@ rise=1
meas tran charge integ i(vpin_@FROM@) from=@TOPEN0@ to=@STOP@
meas tran level_start find v(@TO@) at=@TOPEN0@
meas tran level_end find v(@TO@) at=@STOP@
@ENERGY@
echo SOLOSEED_EDGE point=@ID@ edge=a delay=$&delay slew=$&slew charge=$&charge level_start=$&level_start level_end=$&level_end @ENERGY_FIELDS@
destroy all
@SETUP_B@
tran @TSTEP@ @TRUN@ 0 @TMAX@
meas tran delay trig v(@FROM@) val=@IN_HALF@ td=@TOPEN0@ rise=1 targ v(@TO@) val=@OUT_FALL@ td=@TOPEN0@ fall=1
meas tran slew trig v(@TO@) val=@SLEW_FALL_TRIG@ td=@TOPEN0@ fall=1 targ v(@TO@) val=@SLEW_FALL_TARG@ td=@TOPEN0@ fall=1
* the enable's falling charge, read on the edge that closes the latch
meas tran charge integ i(vpin_@FROM@) from=@T1@ to=@TDATA0@
meas tran level_start find v(@TO@) at=@TOPEN0@
meas tran level_end find v(@TO@) at=@STOP@
@ENERGY@
echo SOLOSEED_EDGE point=@ID@ edge=b delay=$&delay slew=$&slew charge=$&charge level_start=$&level_start level_end=$&level_end @ENERGY_FIELDS@
destroy all
