namespace eval ::soloseed::cache {
    variable folder {}
    variable version_line {}
    variable model_digests {}
}

proc ::soloseed::cache::set_folder {path} {
    variable folder
    set folder $path
}

proc ::soloseed::cache::ngspice_version {} {
    variable version_line
    if {$version_line eq ""} {
        if {[catch {exec ngspice -v 2>@1} text]} {
            ::soloseed::fail "ngspice -v failed: $text"
        }
        if {![regexp -line {^.*ngspice-[0-9][^\n]*$} $text version_line]} {
            ::soloseed::fail "ngspice -v printed no version line"
        }
        set version_line [string trim $version_line]
    }
    return $version_line
}

# the library file, every file its section includes and every file those include in turn
proc ::soloseed::cache::model_digest {models section} {
    variable model_digests
    set key [list $models $section]
    if {![dict exists $model_digests $key]} {
        set text [::soloseed::read_text $models]
        if {![regexp -indices -line "^\\.lib\\s+$section\\s*\$" $text start]
                || ![regexp -indices -line -start [lindex $start 1] "^\\.endl" $text end]} {
            ::soloseed::fail "$models: no section $section"
        }
        set body [string range $text [lindex $start 1] [lindex $end 0]]
        set files [list $models]
        set queue [included [file dirname $models] $body]
        while {[llength $queue]} {
            set queue [lassign $queue path]
            set path [file normalize $path]
            if {$path in $files} {
                continue
            }
            lappend files $path
            lappend queue {*}[included [file dirname $path] [::soloseed::read_text $path]]
        }
        set parts [lmap path $files {::soloseed::sha256_file $path}]
        dict set model_digests $key [::soloseed::sha256_text [join $parts \n]]
    }
    dict get $model_digests $key
}

proc ::soloseed::cache::included {folder text} {
    set paths {}
    foreach {-> include} [regexp -all -inline -line -nocase {^\.inc(?:lude)?\s+"?([^"\s]+)"?} $text] {
        lappend paths [file join $folder $include]
    }
    return $paths
}

proc ::soloseed::cache::key {deck models section} {
    ::soloseed::sha256_text "$deck\n[ngspice_version]\n[model_digest $models $section]"
}

proc ::soloseed::cache::path {key} {
    variable folder
    file join $folder [string range $key 0 1] $key.markers
}

# an entry is used only when it holds every expected marker and its end line
proc ::soloseed::cache::fetch {key expected} {
    set entry [path $key]
    if {![file exists $entry]} {
        return {}
    }
    set text [::soloseed::read_text $entry]
    if {[catch {::soloseed::check_markers $text $expected}]} {
        return {}
    }
    return $text
}

proc ::soloseed::cache::store {key markers} {
    ::soloseed::write_text [path $key] $markers
}
