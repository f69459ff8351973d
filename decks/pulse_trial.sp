let bis_rise = @OPEN@ - @HALF_RAMP@
let bis_top = @OPEN@ + @HALF_RAMP@
let bis_fall = @OPEN@ + ($bis_x) - @HALF_RAMP@
let bis_closed = @OPEN@ + ($bis_x) + @HALF_RAMP@
let bis_peak_time = @OPEN@ + ($bis_x) / 2
let bis_peak = @LOW_LEVEL@ + (@HIGH_LEVEL@ - @LOW_LEVEL@) * (0.5 + ($bis_x) / @RAMP@ / 2)
* a pulse shorter than the ramp is a triangle that turns back at its middle
if $bis_x ge @RAMP@
  alter @vpin_@ENABLE@[pwl] = [ @CLOSING@ $&bis_rise @LOW_LEVEL@ $&bis_top @HIGH_LEVEL@ $&bis_fall @HIGH_LEVEL@ $&bis_closed @LOW_LEVEL@ @TRUN@ @LOW_LEVEL@ ]
else
  alter @vpin_@ENABLE@[pwl] = [ @CLOSING@ $&bis_rise @LOW_LEVEL@ $&bis_peak_time $&bis_peak $&bis_closed @LOW_LEVEL@ @TRUN@ @LOW_LEVEL@ ]
end
tran @TSTEP@ @TRUN@ 0 @TMAX@
meas tran bis_level find v(@TO@) at=@STOP@
set bis_pass = 0
if abs($&bis_level - @NEW@) lt @TOLERANCE@
  set bis_pass = 1
end
destroy all
