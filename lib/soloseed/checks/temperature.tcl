namespace eval ::soloseed {
    namespace export check_temperature
}

# the library's corner and temperature, its library-level comment and the comments above its library group
proc ::soloseed::temperature::library_facts {path} {
    set body [::soloseed::liberty::library_body $path]
    set facts {}
    foreach key {default_operating_conditions nom_temperature} {
        set value [::soloseed::liberty::attribute $body $key]
        if {$value eq ""} {
            ::soloseed::fail "$path: the library has no $key"
        }
        dict set facts $key $value
    }
    if {![::soloseed::is_number [dict get $facts nom_temperature]]} {
        ::soloseed::fail "$path: nom_temperature '[dict get $facts nom_temperature]' is not a number"
    }
    set text [::soloseed::read_text $path]
    set head [string range $text 0 [string first "library" $text]]
    dict set facts comment [::soloseed::liberty::attribute $body comment]
    dict set facts header [lmap {whole inner} [regexp -all -inline {/\*(.*?)\*/} $head] {string trim $inner}]
    return $facts
}

# a line of the results that names the corner as extrapolated
proc ::soloseed::temperature::listed {results corner} {
    foreach line [split [::soloseed::read_text $results] \n] {
        if {[string first $corner $line] >= 0 && [string match -nocase *extrapolated* $line]} {
            return 1
        }
    }
    return 0
}

# where a written library names its temperature as extrapolated: its comment, its header and the results
proc ::soloseed::temperature::named {facts results} {
    set note [note [dict get $facts default_operating_conditions] [dict get $facts nom_temperature]]
    set header_says 0
    foreach comment [dict get $facts header] {
        incr header_says [string match -nocase *extrapolated* $comment]
    }
    dict create comment_note [expr {[dict get $facts comment] eq $note}] \
        comment_says [string match -nocase *extrapolated* [dict get $facts comment]] \
        header_note [expr {$note in [dict get $facts header]}] header_says [expr {$header_says > 0}] \
        results [listed $results [dict get $facts default_operating_conditions]]
}

# past the models' range the library's comment and header comment carry the note and the results list the
# corner as extrapolated; inside it neither the library's comment nor its header says extrapolated
proc ::soloseed::check_temperature {library args} {
    set options [parse_options check_temperature {-results {}} $args {-results}]
    set facts [temperature::library_facts $library]
    set temperature [format %g [dict get $facts nom_temperature]]
    set flagged [temperature::extrapolated $temperature]
    set named [temperature::named $facts [dict get $options -results]]
    set wanted [expr {$flagged ? {comment_note 1 header_note 1 results 1} : {comment_says 0 header_says 0}}]
    set misses {}
    dict for {key value} $wanted {
        if {[dict get $named $key] != $value} {
            lappend misses $key
        }
    }
    puts "soloseed: [dict get $facts default_operating_conditions] at $temperature C is\
        [expr {$flagged ? "outside" : "inside"}] the models' range: [join [lmap {key value} $named {list $key $value}] {, }]"
    if {[llength $misses]} {
        fail "check_temperature: $library at $temperature C fails [join $misses {, }] for a corner\
            [expr {$flagged ? "outside" : "inside"}] the models' range"
    }
    return $flagged
}
