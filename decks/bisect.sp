echo SOLOSEED_BEGIN point=@ID@
alter cload_@TO@ = @LOAD@
set bis_status = 1
set bis_reference = 0
@SOURCES@
@REFERENCE@
set bis_low = @LOW@
set bis_high = @HIGH@
set bis_x = $bis_low
@TRIAL@
set bis_low_pass = $bis_pass
set bis_x = $bis_high
@TRIAL@
set bis_high_pass = $bis_pass
* the bracket is widened once, and a bracket that still does not straddle the answer fails the arc
if $bis_low_pass = 1 | $bis_high_pass = 0
  set bis_low = @WIDE_LOW@
  set bis_high = @WIDE_HIGH@
  set bis_x = $bis_low
  @TRIAL@
  set bis_low_pass = $bis_pass
  set bis_x = $bis_high
  @TRIAL@
  set bis_high_pass = $bis_pass
  if $bis_low_pass = 1 | $bis_high_pass = 0
    set bis_status = 0
  end
end
set bis_bracket_low = $bis_low
set bis_bracket_high = $bis_high
if $bis_status = 1
  repeat @STEPS@
    let bis_middle = ($bis_low + $bis_high) / 2
    set bis_x = "$&bis_middle"
    @TRIAL@
    if $bis_pass = 1
      set bis_high = $bis_x
    else
      set bis_low = $bis_x
    end
  end
end
echo SOLOSEED_BISECT point=@ID@ edge=@EDGE@ value=$bis_high low=$bis_low status=$bis_status reference=$bis_reference bracket_low=$bis_bracket_low bracket_high=$bis_bracket_high
