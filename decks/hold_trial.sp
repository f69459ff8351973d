let bis_edge = @CLOSE@ + ($bis_x)
let bis_start = bis_edge - @HALF_RAMP@
let bis_end = bis_edge + @HALF_RAMP@
alter @vpin_@DATA@[pwl] = [ 0 @OLD@ $&bis_start @OLD@ $&bis_end @NEW@ @TRUN@ @NEW@ ]
tran @TSTEP@ @TRUN@ 0 @TMAX@
meas tran bis_level find v(@TO@) at=@STOP@
meas tran bis_peak @PEAK@ v(@TO@) from=0 to=@STOP@
set bis_pass = 0
if abs($&bis_level - @OLD@) lt @TOLERANCE@ & abs($&bis_peak - @OLD@) lt @TOLERANCE@
  set bis_pass = 1
end
destroy all
