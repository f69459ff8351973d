echo SOLOSEED_BEGIN point=@ID@
alter @vport[pwl] = [ @SHAPE@ ]
tran @TSTEP@ @TRUN@ 0 @TMAX@
meas tran driver trig v(port) val=@PORT_MID@ td=@T1@ @PORT_EDGE@=1 targ v(a) val=@A_MID@ td=@T1@ @EDGE@=1
meas tran path trig v(port) val=@PORT_MID@ td=@T1@ @PORT_EDGE@=1 targ v(x) val=@X_MID@ td=@T1@ @OUT_EDGE@=1
meas tran slew trig v(a) val=@SLEW_TRIG@ td=@T1@ @EDGE@=1 targ v(a) val=@SLEW_TARG@ td=@T1@ @EDGE@=1
meas tran charge integ i(vsense) from=@T1@ to=@STOP@
meas tran level_start find v(x) at=@T1@
meas tran level_end find v(x) at=@STOP@
meas tran input_end find v(a) at=@STOP@
echo SOLOSEED_DRIVEN point=@ID@ edge=@EDGE@ driver=$&driver path=$&path slew=$&slew charge=$&charge level_start=$&level_start level_end=$&level_end input_end=$&input_end
destroy all
