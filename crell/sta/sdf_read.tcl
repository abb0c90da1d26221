# Crell STA driver: a fresh session reads a block's SDF ($env(CRELL_SDF)) under the same
# constraints ($env(CRELL_SDC)), then prints every arc's delay as annotated (crell_sdf_arcs,
# sdf_write.tcl) and report_annotated_delay's count of cell arcs.
set crell_sdf_procs_only 1
source [file join [file dirname [info script]] sdf_write.tcl]
source [file join [file dirname [info script]] read_libs.tcl]
read_verilog $env(CRELL_NETLIST)
link_design $env(CRELL_TOP)
read_sdc $env(CRELL_SDC)
if {[info exists env(CRELL_SPEF)]} { read_spef $env(CRELL_SPEF) }
read_sdf $env(CRELL_SDF)
crell_sdf_arcs
puts "@annotated"
report_annotated_delay -cell -report_unannotated
