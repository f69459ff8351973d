# a flow that declares no parameters command
puts ran
