# run as magic -dnull -noconsole -rcfile KIT_MAGICRC extract.tcl in the run folder,
# with SOLOSEED_CELL and SOLOSEED_MAG set
set cell $env(SOLOSEED_CELL)
set folder [pwd]

# the kit's view is loaded read-only and every .ext file goes to the run folder, because Magic
# otherwise writes beside the .mag in the kit's own tree
if {[catch {
    load $env(SOLOSEED_MAG)
    cellname writeable $cell false
    extract path $folder

    # coupling and area capacitance, no resistance
    extract style ngspice()
    extract no resistance
    extract do capacitance
    extract do coupling
    extract no unique
    extract all

    ext2spice hierarchy off
    ext2spice format ngspice
    ext2spice scale off
    ext2spice cthresh 0
    ext2spice rthresh 0
    ext2spice subcircuit top on
    ext2spice -o [file join $folder raw.spice]
} message]} {
    puts "SOLOSEED_EXTRACT_FAILED $message"
} else {
    puts "SOLOSEED_EXTRACTED $cell"
}
quit -noprompt
