# console, reports and deck digests of the rc case, with paths and timings masked
proc char_record {root build} {
    set masks [list $build @BUILD@]
    set text {}
    foreach {run cells} {1 {rc_stage iso_good rc_slow} 2 {rc_stage iso_good} 3 rc_stage} {
        catch {exec [info nameofexecutable] [file join $root tests cases char_rc.tcl] $root $build $cells 2>@1} console
        set console [regsub -all -line {ran in [0-9.]+ s$} [string map $masks $console] {ran in - s}]
        append text "run $run console\n$console\n"
        foreach report {summary.tsv failures.tsv} {
            set rows [soloseed::read_text [file join $build char test_corner $report]]
            append text "run $run $report\n[regsub -all -line {^# seconds\t.*$} $rows "# seconds\t-"]"
        }
        if {$run > 1} {
            continue
        }
        append text "run $run decks\n"
        foreach deck [lsort [glob [file join $build run test_corner * * deck.sp]]] {
            set name [file join {*}[lrange [file split $deck] end-2 end-1]]
            set deck [regsub -line {^\.lib "[^"]*"} [soloseed::read_text $deck] {.lib "@MODELS@"}]
            append text "$name [soloseed::sha256_text $deck]\n"
        }
    }
    return $text
}
