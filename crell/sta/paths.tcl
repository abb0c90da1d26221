# Crell STA driver: a mapped block's timed paths, each reported and written as a SPICE deck by
# OpenSTA's write_path_spice (crell.checks.paths replays them in ngspice).
# $env(CRELL_SDC): the timing constraints (a virtual clock, the input transition, the output
# load); $env(CRELL_SPEF): the block's parasitics; $env(CRELL_PATHS): one line per path,
#   name {args}   (report_checks' pin arguments beside -path_delay max: {} for the block's
#                  worst, {-through {u1/Y u2/Y}}, {-rise_through u3/A -fall_through u3/X})
# $env(CRELL_SUBCKTS) and $env(CRELL_MODELS): write_path_spice's cell and model files;
# $env(CRELL_POWER) and $env(CRELL_GROUND): the cells' power and ground pins; $env(CRELL_OUT):
# the folder of the decks (<name>.sp).
source [file join [file dirname [info script]] read_libs.tcl]
read_verilog $env(CRELL_NETLIST)
link_design $env(CRELL_TOP)
read_sdc $env(CRELL_SDC)
read_spef $env(CRELL_SPEF)
set fh [open $env(CRELL_PATHS)]
set paths [split [string trim [read $fh]] "\n"]
close $fh
foreach p $paths {
  lassign $p name more
  set args [concat {-path_delay max} $more]
  puts "@path $name"
  report_checks {*}$args -format full -fields {capacitance slew input_pin} -digits 6
  write_path_spice -path_args $args -spice_file [file join $env(CRELL_OUT) $name.sp] \
    -lib_subckt_file $env(CRELL_SUBCKTS) -model_file $env(CRELL_MODELS) \
    -power $env(CRELL_POWER) -ground $env(CRELL_GROUND) -simulator ngspice
}
puts "@end"
