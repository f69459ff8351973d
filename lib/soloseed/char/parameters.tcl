namespace eval ::soloseed::parameters {
    # the flow file, its -D definitions, the names it declared, and why a run was refused
    variable flow {}
    variable defines {}
    variable declared {}
    variable refused {}
}
namespace eval ::soloseed {
    namespace export parameters
}

proc ::soloseed::parameters::start {path definitions} {
    variable flow $path
    variable defines $definitions
    variable declared {}
    variable refused {}
}

proc ::soloseed::parameters::refuse {message} {
    variable refused $message
    ::soloseed::fail $message
}

proc ::soloseed::parameters::reads {} {
    variable declared
    expr {[llength $declared] ? [join [lsort $declared] {, }] : "no parameter"}
}

# a write trace on a defined name: the flow would overwrite the value given on the command line
proc ::soloseed::parameters::overwritten {name args} {
    variable flow
    refuse "$flow sets $name itself, so -D $name has no effect; it reads [reads]"
}

# a flow's first command: the names that it and the files it sources read, each set from -D where given
proc ::soloseed::parameters {args} {
    variable parameters::flow
    variable parameters::defines
    lappend parameters::declared {*}$args
    set unread {}
    foreach name [dict keys $defines] {
        if {$name ni $parameters::declared} {
            lappend unread $name
        }
    }
    if {[llength $unread]} {
        parameters::refuse "$flow does not read [join $unread {, }]; it reads [parameters::reads]"
    }
    foreach name $args {
        if {[dict exists $defines $name]} {
            set variable [uplevel 1 [list namespace current]]::$name
            set $variable [dict get $defines $name]
            trace add variable $variable write [list ::soloseed::parameters::overwritten $name]
        }
    }
}

# after the flow: definitions given to a flow that declared nothing were never read
proc ::soloseed::parameters::finish {} {
    variable flow
    variable defines
    variable declared
    if {[dict size $defines] && ![llength $declared]} {
        refuse "$flow does not read [join [dict keys $defines] {, }]; it reads no parameter"
    }
}
