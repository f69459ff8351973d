parameters

check_pending [file join $root signoff pending]
