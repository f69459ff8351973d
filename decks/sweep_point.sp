echo SOLOSEED_BEGIN offset=@OFFSET@
alter @vd[pwl] = [ @D_SHAPE@ ]
alter @vsleep[pwl] = [ @SLEEP_SHAPE@ ]
tran @STEP@ @STOP@ 0 @STEP@
let last = length(v(q)) - 1
let stored = v(q)[last]
let glitch = vecmax(abs(v(q) - @OLD@))
let crossed = 0
let delay = 0
* q only reaches the band after crossing its midpoint, so this meas cannot fail
if abs(stored - @NEW@) le @BAND@
  meas tran qdelay trig v(d) val=@HALF@ @DIRECTION@=1 targ v(q) val=@HALF@ @DIRECTION@=1
  let crossed = 1
  let delay = qdelay
end
echo SOLOSEED_@MARKER@ trial=@TRIAL@ offset=@OFFSET@ stored=$&stored crossed=$&crossed delay=$&delay glitch=$&glitch
destroy all
