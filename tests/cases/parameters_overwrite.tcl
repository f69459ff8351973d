parameters depth

# the flow overwrites its own parameter, so a -D depth would be lost
set depth 3
puts "depth=$depth"
