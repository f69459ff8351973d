echo SOLOSEED_BEGIN point=@ID@
@SETUP_A@
tran @TSTEP_A@ @TRUN_A@ 0 @TMAX_A@
let driver_current = (v(drive_@PIN@) - v(@PIN@)) / @RESISTANCE@
meas tran charge integ driver_current from=@T1@ to=@STOP_A@
meas tran level_start find v(@PIN@) at=@T1@
meas tran level_end find v(@PIN@) at=@STOP_A@
meas tran current_end find driver_current at=@STOP_A@
echo SOLOSEED_CHARGE point=@ID@ edge=a charge=$&charge level_start=$&level_start level_end=$&level_end current_end=$&current_end
destroy all
@SETUP_B@
tran @TSTEP_B@ @TRUN_B@ 0 @TMAX_B@
let driver_current = (v(drive_@PIN@) - v(@PIN@)) / @RESISTANCE@
meas tran charge integ driver_current from=@T1@ to=@STOP_B@
meas tran level_start find v(@PIN@) at=@T1@
meas tran level_end find v(@PIN@) at=@STOP_B@
meas tran current_end find driver_current at=@STOP_B@
echo SOLOSEED_CHARGE point=@ID@ edge=b charge=$&charge level_start=$&level_start level_end=$&level_end current_end=$&current_end
destroy all
