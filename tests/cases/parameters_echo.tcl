parameters depth width

puts "depth=$depth"
puts "width [expr {[info exists width] ? $width : {unset}}]"
