# Crell STA driver: the delay of a fixed path through each arc of a cell's pin.
# The path: in port -> driver inverter -> the cell's pin -> the cell's output -> next-stage
# inverter -> out port.  $env(CRELL_PATHS) lines, one per arc:
#   instance pin output sense table in_port in_edge pin_edge out_edge out_port slew load side...
# (edges rise/fall; slew and load in the library's units; side: the cell's other input pins).
source [file join [file dirname [info script]] read_libs.tcl]
read_verilog $env(CRELL_NETLIST)
link_design $env(CRELL_TOP)
set fh [open $env(CRELL_PATHS)]
set arcs [split [string trim [read $fh]] "\n"]
close $fh
# a virtual clock starts every path at 0 on its in port; out ports have no required time,
# so the paths are reported as unconstrained
create_clock -name crell_vclk -period 1000
foreach a $arcs {
  lassign $a inst pin out sense table in_port in_edge pin_edge out_edge out_port slew load
  set_input_delay 0 -clock crell_vclk [get_ports $in_port]
  set_input_transition $slew [get_ports $in_port]
  set_load $load [get_ports $out_port]
  # OpenSTA keeps the largest slew over all arcs into a pin: timed, the side pins' arcs (from
  # ports whose slew the path does not set) could set the slew the next stage sees, so they
  # are disabled.  A non-unate pin's two senses still share it (the larger of theirs).
  foreach side [lrange $a 12 end] {
    set_disable_timing -from $side -to $out [get_cells $inst]
  }
}
# one arc's block: its header line, then OpenSTA's path with the arc's edges
proc crell_path_report {a} {
  lassign $a inst pin out sense table in_port in_edge pin_edge out_edge out_port
  puts "@path $inst $pin $sense $table"
  report_checks -path_delay max -${in_edge}_from [get_ports $in_port] \
    -${pin_edge}_through [get_pins $inst/$pin] -${out_edge}_through [get_pins $inst/$out] \
    -to [get_ports $out_port] -unconstrained -format full \
    -fields {capacitance slew input_pin} -digits 6
}
foreach a $arcs {
  crell_path_report $a
}
