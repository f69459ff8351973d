namespace eval ::soloseed::cdl {
    variable kept {w l m mult nf sa sb sd ad as pd ps nrd nrs}
    variable dropped {topography area perim}
}

# CDL subcircuit in ngspice form, with its ports in order
proc ::soloseed::read_cdl_subckt {path cell} {
    set statements [cdl::statements $path [read_text $path]]
    set start [cdl::find $statements $cell]
    if {$start < 0} {
        fail "$path: no subcircuit $cell"
    }
    lassign [lindex $statements $start] header_number header
    set ports [cdl::ports $path $header_number $header]
    set text [join [list .subckt $cell {*}$ports]]\n

    foreach statement [lrange $statements $start+1 end] {
        lassign $statement number line
        if {[regexp -nocase {^\.ends\M} $line]} {
            return [dict create text $text.ends ports $ports source $path]
        }
        append text [cdl::device $path $number $line] \n
    }
    fail "$path:$header_number: no .ends after '$header'"
}

# logical lines as {number text} pairs, numbered by their first physical line
proc ::soloseed::cdl::statements {path text} {
    set statements {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {[string index $line 0] eq "+"} {
            if {![llength $statements]} {
                ::soloseed::fail "$path:$number: continuation '$line' has no line before it"
            }
            lset statements end 1 "[lindex $statements end 1] [string range $line 1 end]"
            continue
        }
        lappend statements [list $number $line]
    }
    return $statements
}

proc ::soloseed::cdl::find {statements cell} {
    set index 0
    foreach statement $statements {
        lassign [regexp -all -inline {\S+} [lindex $statement 1]] keyword name
        if {[string equal -nocase $keyword .subckt] && $name eq $cell} {
            return $index
        }
        incr index
    }
    return -1
}

proc ::soloseed::cdl::ports {path number header} {
    set ports [lrange [regexp -all -inline {\S+} $header] 2 end]
    foreach port $ports {
        if {[string first = $port] >= 0} {
            ::soloseed::fail "$path:$number: subcircuit parameters are not supported in '$header'"
        }
    }
    return $ports
}

# M lines become instances of the sky130 model subcircuits
proc ::soloseed::cdl::device {path number line} {
    variable kept
    variable dropped
    set fields [regexp -all -inline {\S+} $line]
    if {![string match -nocase m* $line]} {
        ::soloseed::fail "$path:$number: '$line' is not a MOSFET line"
    }
    if {[llength $fields] < 6} {
        ::soloseed::fail "$path:$number: '$line' lacks a name, four nodes and a model"
    }
    set model [lindex $fields 5]
    if {![string match -nocase sky130_fd_pr__* $model]} {
        set model sky130_fd_pr__$model
    }
    set device [list X[lindex $fields 0] {*}[lrange $fields 1 4] $model]

    foreach parameter [lrange $fields 6 end] {
        if {![regexp {^([^=]+)=([^=]+)$} $parameter -> key value]} {
            ::soloseed::fail "$path:$number: parameter '$parameter' is not key=value in '$line'"
        }
        set key [string tolower $key]
        if {$key ni $kept && $key ni $dropped} {
            ::soloseed::fail "$path:$number: unknown parameter '$key' in '$line'"
        }
        if {![::soloseed::is_number $value] && !($key eq "topography" && $value eq "normal")} {
            ::soloseed::fail "$path:$number: parameter $key has value '$value', not a number, in '$line'"
        }
        if {$key in $kept} {
            lappend device $key=$value
        }
    }
    join $device
}
