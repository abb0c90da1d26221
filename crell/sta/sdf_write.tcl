# Crell STA driver: a mapped block's SDF, and OpenSTA's own delay of every cell arc.
# $env(CRELL_SDC): the constraints (input transition, output load); the SDF goes to
# $env(CRELL_SDF) at the libraries' corner with $env(CRELL_DIGITS) digits.  crell_sdf_arcs
# prints each arc of each instance as one tab-separated '@arc' line (crell.sta.sdf.read_arcs);
# sdf_read.tcl sources this file for the proc alone (crell_sdf_procs_only set).

# every non-wire arc: instance, cell, from pin, to pin, role, sense, from edge, to edge,
# min and max delay (annotated ones once an SDF is read), annotated (1/0), the arc set's
# sdf_cond and when.  The arc set of a graph edge is the cell's one with the same pins, role,
# edges and when; none or several is printed as sdf_cond '?'.
proc crell_sdf_arcs {} {
  set scene [sta::cmd_scene]
  set sets [dict create]
  foreach inst [get_cells *] {
    set cell [get_property $inst ref_name]
    if {![dict exists $sets $cell]} {
      set conds [dict create]
      foreach s [[get_lib_cells -of_objects $inst] timing_arc_sets] {
        set edges {}
        foreach a [$s timing_arcs] { lappend edges "[$a from_edge_name]>[$a to_edge_name]" }
        dict lappend conds [list [get_name [$s from]] [get_name [$s to]] [$s role] [lsort $edges] [$s when]] [$s sdf_cond]
      }
      dict set sets $cell $conds
    }
    set conds [dict get $sets $cell]
    foreach e [sta::instance_edges $inst] {
      set from [get_name [$e from_pin]]
      set to [get_name [$e to_pin]]
      set edges {}
      foreach a [$e timing_arcs] { lappend edges "[$a from_edge_name]>[$a to_edge_name]" }
      set key [list $from $to [$e role] [lsort $edges] [$e cond]]
      set cond "?"
      if {[dict exists $conds $key] && [llength [dict get $conds $key]] == 1} {
        set cond [lindex [dict get $conds $key] 0]
      }
      foreach a [$e timing_arcs] {
        lassign [$e arc_delay_strings $a 0 9] dmin dmax
        set ann [expr {[$e delay_annotated $a $scene min] && [$e delay_annotated $a $scene max]}]
        puts [join [list @arc [get_full_name $inst] $cell $from $to [$e role] [$e sense] \
                      [$a from_edge_name] [$a to_edge_name] $dmin $dmax $ann $cond [$e cond]] "\t"]
      }
    }
  }
  puts "@unit [sta::unit_scale_abbrev_suffix time]"
  puts "@end"
}
if {[info exists crell_sdf_procs_only]} {
  return
}

source [file join [file dirname [info script]] read_libs.tcl]
read_verilog $env(CRELL_NETLIST)
link_design $env(CRELL_TOP)
read_sdc $env(CRELL_SDC)
if {[info exists env(CRELL_SPEF)]} { read_spef $env(CRELL_SPEF) }
write_sdf -digits $env(CRELL_DIGITS) -no_timestamp $env(CRELL_SDF)
crell_sdf_arcs
