namespace eval ::soloseed::verilog {}

# comments become the newlines they held, so line numbers stay right
proc ::soloseed::verilog::strip_comments {text} {
    set result {}
    set position 0
    foreach span [regexp -all -inline -indices {/\*.*?\*/|//[^\n]*} $text] {
        lassign $span start end
        append result [string range $text $position [expr {$start - 1}]]
        append result [regsub -all {[^\n]} [string range $text $start $end] {}]
        set position [expr {$end + 1}]
    }
    append result [string range $text $position end]
}

# statements end at ';', each with the line it starts on
proc ::soloseed::verilog::statements {text} {
    set result {}
    set position 0
    set line 1
    foreach span [regexp -all -inline -indices {[^;]*;|[^;]+$} $text] {
        lassign $span start end
        set statement [string range $text $start $end]
        set lead [regexp -inline {^\s*} $statement]
        set first [expr {$line + [regexp -all \n $lead]}]
        incr line [regexp -all \n $statement]
        set statement [string trim $statement]
        if {$statement ne ""} {
            lappend result [list $statement $first]
        }
    }
    return $result
}

proc ::soloseed::verilog::names {text path line} {
    set names {}
    foreach name [split $text ,] {
        set name [string trim $name]
        if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $name]} {
            ::soloseed::fail "$path:$line: '$name' is not a plain net name (buses and escaped names are not read)"
        }
        lappend names $name
    }
    return $names
}

proc ::soloseed::verilog::instance {statement path line} {
    set pattern {^([A-Za-z_][A-Za-z0-9_]*)\s+([A-Za-z_][A-Za-z0-9_]*)\s*\((.*)\)\s*;$}
    if {![regexp $pattern $statement -> cell name body]} {
        ::soloseed::fail "$path:$line: statement not read: [string range $statement 0 60]"
    }
    set connections {}
    set body [string trim $body]
    if {$body ne ""} {
        foreach item [split $body ,] {
            if {![regexp {^\s*\.([A-Za-z_][A-Za-z0-9_]*)\s*\(\s*([A-Za-z_][A-Za-z0-9_]*)?\s*\)\s*$} $item -> pin net]} {
                ::soloseed::fail "$path:$line: connection '[string trim $item]' of $name is not .PIN(NET) or .PIN()"
            }
            if {[dict exists $connections $pin]} {
                ::soloseed::fail "$path:$line: pin $pin of $name is connected twice"
            }
            dict set connections $pin $net
        }
    }
    dict create name $name cell $cell connections $connections line $line
}

# one flat module of cell instances with named connections
proc ::soloseed::verilog::read_netlist {path} {
    set items [statements [strip_comments [::soloseed::read_text $path]]]
    lassign [lindex $items 0] header line
    if {![regexp {^module\s+([A-Za-z_][A-Za-z0-9_]*)\s*\(([^)]*)\)\s*;$} $header -> module port_text]} {
        ::soloseed::fail "$path:$line: the file does not open with 'module NAME (PORTS);'"
    }
    set ports {}
    foreach port [names $port_text $path $line] {
        dict set ports $port {}
    }
    set wires {}
    set instances {}
    set ended 0
    foreach item [lrange $items 1 end] {
        lassign $item statement line
        if {$ended} {
            ::soloseed::fail "$path:$line: text after endmodule"
        }
        if {[regexp {^endmodule(.*)$} $statement -> rest]} {
            if {[string trim $rest] ne ""} {
                ::soloseed::fail "$path:$line: text after endmodule"
            }
            set ended 1
            continue
        }
        if {[regexp {^(input|output|wire)\s+(.*);$} $statement -> kind list]} {
            foreach name [names $list $path $line] {
                if {$kind eq "wire"} {
                    lappend wires $name
                } elseif {![dict exists $ports $name]} {
                    ::soloseed::fail "$path:$line: $kind $name is not in the port list"
                } else {
                    dict set ports $name $kind
                }
            }
            continue
        }
        lappend instances [instance $statement $path $line]
    }
    if {!$ended} {
        ::soloseed::fail "$path: module $module has no endmodule"
    }
    dict for {port direction} $ports {
        if {$direction eq ""} {
            ::soloseed::fail "$path: port $port has no direction"
        }
    }
    set known [concat [dict keys $ports] $wires]
    foreach instance $instances {
        dict for {pin net} [dict get $instance connections] {
            if {$net ne "" && $net ni $known} {
                ::soloseed::fail "$path:[dict get $instance line]: net $net of [dict get $instance name] is not declared"
            }
        }
    }
    dict create path $path module $module ports $ports wires $wires instances $instances
}
