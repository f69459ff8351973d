echo SOLOSEED_BEGIN point=@ID@
alter cload_@TO@ = @LOAD@
@SETUP_A@
tran @TSTEP_A@ @TRUN_A@ 0 @TMAX_A@
meas tran delay trig v(@FROM@) val=@IN_A@ td=@T1@ rise=1 targ v(@TO@) val=@OUT_A@ td=@T1@ @OUT_EDGE_A@=1
meas tran slew trig v(@TO@) val=@SLEW_A_TRIG@ td=@T1@ @OUT_EDGE_A@=1 targ v(@TO@) val=@SLEW_A_TARG@ td=@T1@ @OUT_EDGE_A@=1
meas tran charge integ i(vpin_@FROM@) from=@T1@ to=@STOP_A@
meas tran level_start find v(@TO@) at=@T1@
meas tran level_end find v(@TO@) at=@STOP_A@
@ENERGY_A@
echo SOLOSEED_EDGE point=@ID@ edge=a delay=$&delay slew=$&slew charge=$&charge level_start=$&level_start level_end=$&level_end @ENERGY_FIELDS_A@
destroy all
@SETUP_B@
tran @TSTEP_B@ @TRUN_B@ 0 @TMAX_B@
meas tran delay trig v(@FROM@) val=@IN_B@ td=@T1@ fall=1 targ v(@TO@) val=@OUT_B@ td=@T1@ @OUT_EDGE_B@=1
meas tran slew trig v(@TO@) val=@SLEW_B_TRIG@ td=@T1@ @OUT_EDGE_B@=1 targ v(@TO@) val=@SLEW_B_TARG@ td=@T1@ @OUT_EDGE_B@=1
meas tran charge integ i(vpin_@FROM@) from=@T1@ to=@STOP_B@
meas tran level_start find v(@TO@) at=@T1@
meas tran level_end find v(@TO@) at=@STOP_B@
@ENERGY_B@
echo SOLOSEED_EDGE point=@ID@ edge=b delay=$&delay slew=$&slew charge=$&charge level_start=$&level_start level_end=$&level_end @ENERGY_FIELDS_B@
destroy all
