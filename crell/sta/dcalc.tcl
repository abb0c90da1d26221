# Crell STA driver: delay calculation at given points.
# $env(CRELL_POINTS) lines: instance input_pin output_pin input_port output_port slew load
# (slew and load in the library's units).  Each point has its own instance and ports.
source [file join [file dirname [info script]] read_libs.tcl]
read_verilog $env(CRELL_NETLIST)
link_design $env(CRELL_TOP)
set fh [open $env(CRELL_POINTS)]
set points [split [string trim [read $fh]] "\n"]
close $fh
foreach p $points {
  lassign $p inst from to in_port out_port slew load
  set_input_transition $slew [get_ports $in_port]
  set_load $load [get_ports $out_port]
}
foreach p $points {
  lassign $p inst from to in_port out_port slew load
  puts "@point $inst"
  report_dcalc -from $inst/$from -to $inst/$to -digits 6
}
