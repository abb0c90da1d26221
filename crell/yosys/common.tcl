# Helpers shared by the Crell Yosys drivers.

# The non-empty lines of environment variable NAME (lists of files come one per line).
proc crell_lines {name} {
    set out {}
    foreach l [split $::env($name) "\n"] {
        if {[string trim $l] ne ""} { lappend out $l }
    }
    if {[llength $out] == 0} { error "$name is empty" }
    return $out
}
