let bis_edge = @CLOSE@ - ($bis_x)
let bis_start = bis_edge - @HALF_RAMP@
let bis_end = bis_edge + @HALF_RAMP@
alter @vpin_@DATA@[pwl] = [ 0 @OLD@ $&bis_start @OLD@ $&bis_end @NEW@ @TRUN@ @NEW@ ]
tran @TSTEP@ @TRUN@ 0 @TMAX@
meas tran bis_level find v(@TO@) at=@STOP@
set bis_pass = 0
if abs($&bis_level - @NEW@) lt @TOLERANCE@
  meas tran bis_delay trig v(@DATA@) val=@HALF@ @DATA_EDGE@=1 targ v(@TO@) val=@HALF@ @DATA_EDGE@=1
  if $&bis_delay le @PUSH_OUT@ * $bis_reference
    set bis_pass = 1
  end
end
destroy all
