# Procedures shared by the scripts that read ngspice's output. Each script
# that sources this file defines its own fail.

# The log to read: the first argument, or run.log in signoff's run folder
proc post_log {arguments} {
    if {[llength $arguments] > 0} {
        return [lindex $arguments 0]
    }
    if {[info exists ::env(SIGNOFF_DIR)]} {
        return [file join $::env(SIGNOFF_DIR) run.log]
    }
    fail "no log named and SIGNOFF_DIR unset"
}

# "name = value" lines of a file
proc read_values {path} {
    if {[catch {open $path} source]} {
        fail "cannot read $path"
    }
    set values [dict create]
    foreach line [split [read $source] \n] {
        if {[regexp {^(\S+) = (\S+)$} $line -> name value]} {
            if {![string is double -strict $value]} {
                fail "unreadable value for $name in $path: $value"
            }
            dict set values $name $value
        }
    }
    close $source
    return $values
}
