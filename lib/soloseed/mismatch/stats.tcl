namespace eval ::soloseed::stats {
    variable statuses {ok failed timed_out}
    variable run_keys {cell corner samples first_seed lanes processes}
    variable ps_per_unit 1000.0
    # index values of a sigma table match the nominal index to this relative part
    variable index_tolerance 1e-6
}

# count, mean, sigma with n - 1 and the three-sigma bounds
proc ::soloseed::stats::summary {values} {
    if {[llength $values] < 2} {
        ::soloseed::fail "statistics need at least two values, got [llength $values]"
    }
    set total 0.0
    foreach value $values {
        if {![::soloseed::is_number $value]} {
            ::soloseed::fail "statistics: '$value' is not a number"
        }
        set total [expr {$total + $value}]
    }
    set count [llength $values]
    set mean [expr {$total / $count}]
    set squares 0.0
    foreach value $values {
        set squares [expr {$squares + ($value - $mean) ** 2}]
    }
    set sigma [expr {sqrt($squares / ($count - 1))}]
    dict create count $count mean $mean sigma $sigma \
        lower [expr {$mean - 3 * $sigma}] upper [expr {$mean + 3 * $sigma}]
}

proc ::soloseed::stats::file_lines {path} {
    set lines [split [::soloseed::read_text $path] \n]
    if {[lindex $lines end] eq ""} {
        set lines [lrange $lines 0 end-1]
    }
    if {[llength $lines] == 0} {
        ::soloseed::fail "$path: the file is empty"
    }
    return $lines
}

# ARC/SLEW/LOAD/FIGURE, with ARC as related pin and output pin
proc ::soloseed::stats::column_parts {column} {
    if {![regexp {^([^/-]+)-([^/-]+)/([^/]+)/([^/]+)/([a-z_]+)$} $column -> related output slew load figure]
            || ![::soloseed::is_number $slew] || ![::soloseed::is_number $load]
            || $figure ni $::soloseed::table_figures} {
        return {}
    }
    dict create arc $related-$output related $related output $output slew $slew load $load figure $figure
}

proc ::soloseed::stats::read_header {line path} {
    set names [split $line ,]
    if {[lrange $names 0 3] ne {seed lane status reason} || [llength $names] < 5} {
        ::soloseed::fail "$path:1: the header does not open with seed,lane,status,reason and a column"
    }
    set columns [lrange $names 4 end]
    foreach column $columns {
        if {[column_parts $column] eq ""} {
            ::soloseed::fail "$path:1: column '$column' is not ARC/SLEW/LOAD/FIGURE"
        }
    }
    if {[llength [lsort -unique $columns]] != [llength $columns]} {
        ::soloseed::fail "$path:1: a column is named twice"
    }
    return $columns
}

proc ::soloseed::stats::read_sample {line number path width} {
    variable statuses
    set pattern {^(0|[1-9][0-9]*),([^,"]+),([^,"]*),"((?:[^"]|"")*)"((?:,[^,"]*)*)$}
    if {![regexp $pattern $line -> seed lane status reason rest]} {
        ::soloseed::fail "$path:$number: garbled line: $line"
    }
    if {$status ni $statuses} {
        ::soloseed::fail "$path:$number: unknown status '$status' of seed $seed"
    }
    set values [lrange [split $rest ,] 1 end]
    if {[llength $values] != $width} {
        ::soloseed::fail "$path:$number: seed $seed has [llength $values] values for $width columns"
    }
    foreach value $values {
        if {$status eq "ok" && ![::soloseed::is_number $value]} {
            ::soloseed::fail "$path:$number: seed $seed is ok but holds '$value', not a number"
        }
        if {$status ne "ok" && $value ne ""} {
            ::soloseed::fail "$path:$number: seed $seed is $status but holds the value '$value'"
        }
    }
    list $seed [dict create line $number lane $lane status $status reason [string map {\"\" \"} $reason] values $values]
}

# samples by seed, in the order of the file
proc ::soloseed::stats::read_samples {path} {
    set lines [file_lines $path]
    set columns [read_header [lindex $lines 0] $path]
    set samples {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        lassign [read_sample $line $number $path [llength $columns]] seed sample
        if {[dict exists $samples $seed]} {
            ::soloseed::fail "$path:$number: seed $seed is already given at line [dict get $samples $seed line]"
        }
        dict set samples $seed $sample
    }
    dict create path $path columns $columns samples $samples
}

proc ::soloseed::stats::read_run {path} {
    variable run_keys
    set run [dict create path $path]
    set number 0
    foreach line [file_lines $path] {
        incr number
        if {![regexp {^([a-z_0-9]+) +(\S(?:.*\S)?)$} $line -> key value]} {
            ::soloseed::fail "$path:$number: garbled line: $line"
        }
        if {[dict exists $run $key]} {
            ::soloseed::fail "$path:$number: $key is given twice"
        }
        if {$key in {samples first_seed lanes processes}
                && (![string is integer -strict $value] || $value < 1)} {
            ::soloseed::fail "$path:$number: $key must be an integer of at least 1, not '$value'"
        }
        dict set run $key $value
    }
    foreach key $run_keys {
        if {![dict exists $run $key]} {
            ::soloseed::fail "$path: no $key"
        }
    }
    return $run
}

# ok, failed and timed_out, which must cover sample 0 and every seed of the run exactly
proc ::soloseed::stats::accounting {run samples} {
    set counts [dict create ok 0 failed 0 timed_out 0]
    dict for {seed sample} [dict get $samples samples] {
        dict incr counts [dict get $sample status]
    }
    set count [dict get $run samples]
    set first [dict get $run first_seed]
    set last [expr {$first + $count - 1}]
    set path [dict get $samples path]
    set total [tcl::mathop::+ {*}[dict values $counts]]
    if {$total != $count + 1} {
        ::soloseed::fail [format "%s: ok %d, failed %d and timed_out %d add up to %d, not %d (%d samples and sample 0)" \
            $path {*}[dict values $counts] $total [expr {$count + 1}] $count]
    }
    foreach seed [concat 0 [lmap seed [::soloseed::lseq_count $count] {expr {$first + $seed}}]] {
        if {![dict exists $samples samples $seed]} {
            ::soloseed::fail "$path: seed $seed is missing (run of seeds $first to $last and sample 0)"
        }
    }
    return $counts
}

# the ok values of one column, without sample 0
proc ::soloseed::stats::good_values {samples index} {
    set values {}
    dict for {seed sample} [dict get $samples samples] {
        if {$seed != 0 && [dict get $sample status] eq "ok"} {
            lappend values [lindex [dict get $sample values] $index]
        }
    }
    return $values
}

proc ::soloseed::stats::column_summary {samples index} {
    set column [lindex [dict get $samples columns] $index]
    if {[catch {summary [good_values $samples $index]} result]} {
        ::soloseed::fail "[dict get $samples path]: $column: $result"
    }
    return $result
}

proc ::soloseed::stats::nominal_value {samples index} {
    if {![dict exists $samples samples 0] || [dict get $samples samples 0 status] ne "ok"} {
        return {}
    }
    lindex [dict get $samples samples 0 values] $index
}

# report

proc ::soloseed::stats::run_lines {run} {
    set first [dict get $run first_seed]
    set last [expr {$first + [dict get $run samples] - 1}]
    list "monte carlo run" \
        [format "  %-12s %s" cell [dict get $run cell]] \
        [format "  %-12s %s" corner [dict get $run corner]] \
        [format "  %-12s %s (seeds %d to %d), and sample 0 with mismatch off" samples [dict get $run samples] $first $last] \
        [format "  %-12s %s" first_seed $first] \
        [format "  %-12s %s" lanes [dict get $run lanes]] \
        [format "  %-12s %s" processes [dict get $run processes]]
}

proc ::soloseed::stats::accounting_lines {run counts} {
    set lines [list "accounting"]
    dict for {status count} $counts {
        lappend lines [format "  %-12s %d" $status $count]
    }
    lappend lines [format "  %-12s %d = %d samples + sample 0" total \
        [tcl::mathop::+ {*}[dict values $counts]] [dict get $run samples]]
}

proc ::soloseed::stats::ps {value} {
    variable ps_per_unit
    if {$value eq ""} {
        return -
    }
    format %.4f [expr {$value * $ps_per_unit}]
}

proc ::soloseed::stats::statistics_lines {samples} {
    set format "  %-8s %-11s %-11s %-16s %5s %11s %9s %12s %12s %11s"
    set lines [list "statistics per arc, point and figure (slew in ns, load in pF, times in ps, sigma with n - 1)" \
        [format $format arc slew load figure good mean sigma mean-3sigma mean+3sigma nominal]]
    set index 0
    foreach column [dict get $samples columns] {
        set parts [column_parts $column]
        set found [column_summary $samples $index]
        lappend lines [format $format [dict get $parts arc] [dict get $parts slew] [dict get $parts load] \
            [dict get $parts figure] [dict get $found count] [ps [dict get $found mean]] [ps [dict get $found sigma]] \
            [ps [dict get $found lower]] [ps [dict get $found upper]] [ps [nominal_value $samples $index]]]
        incr index
    }
    return $lines
}

proc ::soloseed::stats::failure_lines {samples} {
    set lines [list "failed and timed-out seeds"]
    foreach seed [lsort -integer [dict keys [dict get $samples samples]]] {
        set sample [dict get $samples samples $seed]
        if {[dict get $sample status] ne "ok"} {
            lappend lines [format "  seed %d, %s, %s: %s" $seed [dict get $sample lane] [dict get $sample status] \
                [dict get $sample reason]]
        }
    }
    if {[llength $lines] == 1} {
        lappend lines "  none"
    }
    return $lines
}

proc ::soloseed::write_mc_report {file args} {
    set options [parse_options write_mc_report {-run {}} $args {-run}]
    set folder [dict get $options -run]
    set run [stats::read_run [file join $folder run.txt]]
    set samples [stats::read_samples [file join $folder samples.csv]]
    set counts [stats::accounting $run $samples]
    set lines [stats::run_lines $run]
    lappend lines "" {*}[stats::accounting_lines $run $counts]
    lappend lines "" "per-device draws were not logged, because stock ngspice 45 has no draw log"
    lappend lines "" {*}[stats::statistics_lines $samples]
    lappend lines "" {*}[stats::failure_lines $samples]
    write_text $file "[join $lines \n]\n"
    return $file
}

# sigma tables

# one cell's sigmas: {cell related_pin output_pin} to index_1, index_2 and tables of rows by figure
proc ::soloseed::stats::sigma_tables {samples {cell {}}} {
    if {$cell eq ""} {
        set cell [file tail [file dirname [file normalize [dict get $samples path]]]]
    }
    set points {}
    set index 0
    foreach column [dict get $samples columns] {
        set parts [column_parts $column]
        set key [list $cell [dict get $parts related] [dict get $parts output]]
        set slew [expr {double([dict get $parts slew])}]
        set load [expr {double([dict get $parts load])}]
        dict set points $key [list $slew $load [dict get $parts figure]] [dict get [column_summary $samples $index] sigma]
        incr index
    }
    set sigmas {}
    dict for {key found} $points {
        dict set sigmas $key [arc_grid $key $found]
    }
    return $sigmas
}

# every slew against every load, for every figure measured at any point
proc ::soloseed::stats::arc_grid {key found} {
    set slews [lsort -real -unique [lmap point [dict keys $found] {lindex $point 0}]]
    set loads [lsort -real -unique [lmap point [dict keys $found] {lindex $point 1}]]
    set figures [lsort -unique [lmap point [dict keys $found] {lindex $point 2}]]
    set tables {}
    foreach figure $figures {
        set rows {}
        foreach slew $slews {
            set row {}
            foreach load $loads {
                if {![dict exists $found [list $slew $load $figure]]} {
                    ::soloseed::fail "arc $key: no $figure at slew $slew and load $load"
                }
                lappend row [dict get $found [list $slew $load $figure]]
            }
            lappend rows $row
        }
        dict set tables $figure $rows
    }
    dict create index_1 $slews index_2 $loads tables $tables
}

proc ::soloseed::stats::line_offset {text line} {
    set offset 0
    for {set number 1} {$number < $line} {incr number} {
        set offset [expr {[string first \n $text $offset] + 1}]
    }
    return $offset
}

# opening and closing brace of the group that a statement at line starts
proc ::soloseed::stats::group_span {blank line name path} {
    set start [line_offset $blank $line]
    if {![regexp -start $start -indices "\\m$name\\s*\\(\[^)\]*\\)\\s*\\\{" $blank span]
            || [::soloseed::line_of $blank [lindex $span 0]] != $line} {
        ::soloseed::fail "$path:$line: no $name group found on this line"
    }
    set open [lindex $span 1]
    list $open [::soloseed::liberty::group_end $blank $open $path]
}

# text goes in before a closing brace, on a line of its own when the brace has one
proc ::soloseed::stats::before_close {blank close} {
    set start [expr {[string last \n $blank $close] + 1}]
    if {[string trim [string range $blank $start [expr {$close - 1}]]] eq ""} {
        return $start
    }
    return $close
}

proc ::soloseed::stats::indent_of {blank line} {
    set start [line_offset $blank $line]
    regexp {^[ \t]*} [string range $blank $start end] indent
    return $indent
}

proc ::soloseed::stats::subset {index} {
    lsort -real -unique [list [lindex $index 0] [lindex $index [expr {[llength $index] / 2}]] [lindex $index end]]
}

proc ::soloseed::stats::same_index {expected given} {
    variable index_tolerance
    if {[llength $expected] != [llength $given]} {
        return 0
    }
    foreach a $expected b $given {
        if {![::soloseed::is_number $b] || abs($a - $b) > $index_tolerance * max(abs($a), abs($b))} {
            return 0
        }
    }
    return 1
}

proc ::soloseed::stats::timing_group {cell related output path} {
    set pins [lmap pin [::soloseed::liberty::find [dict get $cell body] group pin] {
        if {[lindex [dict get $pin args] 0] ne $output} continue
        set pin
    }]
    if {[llength $pins] != 1} {
        ::soloseed::fail "$path: cell [lindex [dict get $cell args] 0] has [llength $pins] pin groups $output"
    }
    set found {}
    foreach timing [::soloseed::liberty::find [dict get [lindex $pins 0] body] group timing] {
        set body [dict get $timing body]
        if {[::soloseed::liberty::attribute $body related_pin] ne $related} {
            continue
        }
        foreach figure {cell_rise cell_fall} {
            if {[llength [::soloseed::liberty::find $body group $figure]]} {
                lappend found $timing
                break
            }
        }
    }
    if {[llength $found] != 1} {
        ::soloseed::fail "$path: cell [lindex [dict get $cell args] 0] has [llength $found] delay timing groups from $related to $output"
    }
    return [lindex $found 0]
}

proc ::soloseed::stats::sigma_text {indent figure template index_1 index_2 rows} {
    set lines [list "${indent}ocv_sigma_$figure (\"$template\") \{" "$indent    sigma_type : early_and_late;" \
        "$indent    index_1 (\"[::soloseed::writer::index_row $index_1]\");" \
        "$indent    index_2 (\"[::soloseed::writer::index_row $index_2]\");"]
    set quoted [lmap row $rows {string cat "\"" [::soloseed::writer::row $row] "\""}]
    lappend lines "$indent    values ([join $quoted ", \\\n$indent        "]);" "$indent\}"
    join $lines \n
}

# the nominal table of a figure against the given sigmas: its subset index and its template
proc ::soloseed::stats::checked_table {timing figure sigma path} {
    set table [lindex [::soloseed::liberty::find [dict get $timing body] group $figure] 0]
    if {$table eq ""} {
        ::soloseed::fail "$path:[dict get $timing line]: sigmas of $figure but no nominal $figure table"
    }
    set nominal [::soloseed::liberty::table_values $table $path]
    set index_1 [subset [dict get $nominal index_1]]
    set index_2 [subset [dict get $nominal index_2]]
    foreach axis {index_1 index_2} {
        if {![same_index [set $axis] [dict get $sigma $axis]]} {
            ::soloseed::fail "$path:[dict get $table line]: sigma $axis [dict get $sigma $axis] is not the subset [set $axis] of $figure"
        }
    }
    set rows [dict get $sigma tables $figure]
    if {[llength $rows] != [llength $index_1]} {
        ::soloseed::fail "$path:[dict get $table line]: [llength $rows] sigma rows of $figure for [llength $index_1] slews"
    }
    foreach row $rows {
        if {[llength $row] != [llength $index_2]} {
            ::soloseed::fail "$path:[dict get $table line]: a sigma row of $figure has [llength $row] values for [llength $index_2] loads"
        }
        foreach value $row {
            if {![::soloseed::is_number $value] || $value < 0} {
                ::soloseed::fail "$path:[dict get $table line]: sigma '$value' of $figure is no number of at least 0"
            }
        }
    }
    dict create index_1 $index_1 index_2 $index_2 rows $rows template [dict get $nominal template] line [dict get $table line]
}

# the sigma tables of one arc and the templates they use, by name and nominal template
proc ::soloseed::stats::arc_insertion {blank timing sigma path} {
    if {[dict size [dict get $sigma tables]] == 0} {
        ::soloseed::fail "$path:[dict get $timing line]: no sigma table for the timing group"
    }
    foreach name [dict keys [dict get $sigma tables]] {
        if {$name ni $::soloseed::table_figures} {
            ::soloseed::fail "$path: no sigma table for figure $name"
        }
    }
    foreach statement [dict get $timing body] {
        if {[string match ocv_* [dict get $statement name]]} {
            ::soloseed::fail "$path:[dict get $statement line]: the timing group holds [dict get $statement name] already"
        }
    }
    set texts {}
    set templates {}
    foreach figure $::soloseed::table_figures {
        if {![dict exists $sigma tables $figure]} {
            continue
        }
        set table [checked_table $timing $figure $sigma $path]
        set name [::soloseed::writer::template_name [llength [dict get $table index_1]] [llength [dict get $table index_2]]]
        dict set templates $name [dict get $table template]
        lappend texts [sigma_text [indent_of $blank [dict get $table line]] $figure $name \
            [dict get $table index_1] [dict get $table index_2] [dict get $table rows]]
    }
    lassign [group_span $blank [dict get $timing line] timing $path] open close
    list [list [before_close $blank $close] "[join $texts \n]\n"] $templates
}

# variables of the library's templates, and where a new one goes
proc ::soloseed::stats::library_templates {blank path} {
    if {![regexp -indices {\n\s*cell\s*\(} $blank first_cell]} {
        ::soloseed::fail "$path: no cell group"
    }
    set header [::soloseed::liberty::parse_library_header [string range $blank 0 [lindex $first_cell 0]] $path]
    set templates {}
    set after [expr {[lindex $first_cell 0] + 1}]
    set indent [indent_of $blank [::soloseed::line_of $blank $after]]
    foreach group [::soloseed::liberty::find [dict get $header body] group lu_table_template] {
        set body [dict get $group body]
        dict set templates [lindex [dict get $group args] 0] \
            [list [::soloseed::liberty::attribute $body variable_1] [::soloseed::liberty::attribute $body variable_2]]
        lassign [group_span $blank [dict get $group line] lu_table_template $path] open close
        set after [expr {[string first \n $blank $close] + 1}]
        set indent [indent_of $blank [dict get $group line]]
    }
    dict create templates $templates after $after indent $indent
}

proc ::soloseed::stats::template_text {indent name variables} {
    lassign [lrange [split $name _] end-1 end] rows columns
    lassign $variables variable_1 variable_2
    set lines [list "${indent}lu_table_template (\"$name\") \{" "$indent    variable_1 : $variable_1;" \
        "$indent    variable_2 : $variable_2;" \
        "$indent    index_1 (\"[join [lmap index [::soloseed::lseq_count $rows] {expr {$index + 1}}] {, }]\");" \
        "$indent    index_2 (\"[join [lmap index [::soloseed::lseq_count $columns] {expr {$index + 1}}] {, }]\");" "$indent\}"]
    return "[join $lines \n]\n"
}

# the sigma templates, each taking the variables of the nominal templates it stands for
proc ::soloseed::stats::template_insertions {library needed path} {
    set known [dict get $library templates]
    set texts {}
    dict for {name nominal_names} $needed {
        set variables [lsort -unique [lmap nominal $nominal_names {
            if {![dict exists $known $nominal]} {
                ::soloseed::fail "$path: table template $nominal is not in the library header"
            }
            dict get $known $nominal
        }]]
        if {[llength $variables] != 1} {
            ::soloseed::fail "$path: the tables behind $name use templates of different variables: [join $variables {; }]"
        }
        set variables [lindex $variables 0]
        if {[dict exists $known $name]} {
            if {[dict get $known $name] ne $variables} {
                ::soloseed::fail "$path: template $name has variables [dict get $known $name], not $variables"
            }
            continue
        }
        append texts [template_text [dict get $library indent] $name $variables]
    }
    if {$texts eq ""} {
        return {}
    }
    list [list [dict get $library after] $texts]
}

proc ::soloseed::write_sigma_liberty {nominal out sigmas} {
    set text [read_text $nominal]
    set blank [liberty::strip_comments $text { }]
    set insertions {}
    set needed {}
    set cells {}
    dict for {key sigma} $sigmas {
        lassign $key cell related output
        if {![dict exists $cells $cell]} {
            lassign [liberty::cell_text $blank $cell $nominal] group line
            dict set cells $cell [lindex [liberty::parse_text $group $nominal $line] 0]
        }
        set timing [stats::timing_group [dict get $cells $cell] $related $output $nominal]
        lassign [stats::arc_insertion $blank $timing $sigma $nominal] insertion templates
        lappend insertions $insertion
        dict for {name template} $templates {
            dict lappend needed $name $template
        }
    }
    lappend insertions {*}[stats::template_insertions [stats::library_templates $blank $nominal] $needed $nominal]
    foreach insertion [lsort -integer -decreasing -index 0 $insertions] {
        lassign $insertion offset insert
        set text [string range $text 0 [expr {$offset - 1}]]$insert[string range $text $offset end]
    }
    write_text $out $text
    return [dict size $sigmas]
}

# OpenSTA with POCV on the sigma library: the report of one path, which must carry a sigma
proc ::soloseed::stats::sta_pocv {library netlist top from to args} {
    set options [::soloseed::parse_options sta_pocv {-slew {} -load {} -edge rise -folder {}} $args {-slew -load}]
    set folder [dict get $options -folder]
    if {$folder eq ""} {
        set folder [file join $::soloseed::root build mc pocv]
    }
    if {[dict get $options -edge] ni {rise fall}} {
        ::soloseed::fail "sta_pocv: -edge must be rise or fall"
    }
    set values [dict create liberty [list [file normalize $library]] netlist [file normalize $netlist] top $top \
        from $from to $to load [dict get $options -load] slew [dict get $options -slew] \
        edge [dict get $options -edge] case {} transparent {} input_delay 0 edges {}]
    set text [::soloseed::paths::run_sta [file join $::soloseed::root sta pocv.tcl] $folder pocv $values]
    set faults [::soloseed::paths::sta_faults $text]
    if {[llength $faults]} {
        ::soloseed::fail "OpenSTA on $library: [lindex $faults 0]"
    }
    set sigmas [lmap {-> sigma} [regexp -all -inline -line {^\s*(\S+)\s+sigma\s*$} $text] {
        if {![::soloseed::is_number $sigma] || $sigma <= 0} continue
        set sigma
    }]
    if {[llength $sigmas] == 0} {
        ::soloseed::fail "OpenSTA on $library: the path from $from to $to shows no sigma"
    }
    string trim $text
}
