# Read Liberty files as cell types only (read_liberty -lib): CRELL_LIBS, one path per line.
yosys -import
source [file join [file dirname [info script]] common.tcl]

foreach lib [crell_lines CRELL_LIBS] { read_liberty -lib $lib }
