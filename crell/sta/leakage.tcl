# Crell STA driver: leakage per input state.
# One instance per (cell, state), each input on its own port; every input of every
# instance gets set_case_analysis (OpenSTA ignores a partial vector for leakage), then
# report_power -instances gives each instance's leakage from the Liberty `when` groups.
source [file join [file dirname [info script]] read_libs.tcl]
read_verilog $env(CRELL_NETLIST)
link_design $env(CRELL_TOP)
set fh [open $env(CRELL_CASES)]
foreach line [split [string trim [read $fh]] "\n"] {
  lassign $line value port
  set_case_analysis $value [get_ports $port]
}
close $fh
report_power -instances [get_cells *] -digits 8
