# Crell STA driver: a mapped block's leakage in one standby vector.
# $env(CRELL_SDC): the vector's constraints (crell.block writes it): the corner's operating
# conditions and set_case_analysis on every primary input; no clock.  report_power gives the
# block's total, report_power -instances each instance's leakage from the Liberty `when` groups
# that OpenSTA's case analysis selects.
source [file join [file dirname [info script]] read_libs.tcl]
read_verilog $env(CRELL_NETLIST)
link_design $env(CRELL_TOP)
read_sdc $env(CRELL_SDC)
puts "@total"
report_power -digits 8
puts "@instances"
report_power -instances [get_cells *] -digits 8
puts "@end"
