# subcircuit text with continuation lines joined, and its ports in order
proc ::soloseed::read_subckt {path cell} {
    set text "\n[regsub -all {\n\+} [read_text $path] { }]"
    set quoted [regsub -all {[^A-Za-z0-9_]} $cell {\\&}]
    set pattern [string map [list @CELL@ $quoted] {(?i)\n\.subckt[ \t]+@CELL@[ \t\n]}]
    if {![regexp -indices $pattern $text span]} {
        fail "$path: no subcircuit $cell"
    }
    set start [expr {[lindex $span 0] + 1}]
    if {![regexp -indices -start $start {(?i)\n\.ends[^\n]*} $text ending]} {
        fail "$path: subcircuit $cell has no .ends"
    }
    set body [string range $text $start [lindex $ending 1]]
    set first [lindex [split $body \n] 0]
    set ports {}
    foreach word [lrange [regexp -all -inline {\S+} $first] 2 end] {
        if {[string first = $word] >= 0} {
            break
        }
        lappend ports $word
    }
    dict create text $body ports $ports source $path
}
