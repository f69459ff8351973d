source $env(SOLOSEED_STA_SETUP)
set_cmd_units -time ns -capacitance pF -digits 6
foreach library $liberty {
    read_liberty $library
}
read_verilog $netlist
link_design $top
