# Prove a mapped netlist equivalent to its RTL.  Run as:  yosys -c equiv.tcl
# Inputs from the environment (set by crell.yosys.driver):
#   CRELL_RTL     Verilog source files, one per line (gold)
#   CRELL_TOP     top module name
#   CRELL_LIBS    Crell Liberty files, one per line; read WITHOUT -lib so each cell
#                 becomes a module with the logic of its `function`
#   CRELL_MAPPED  mapped structural Verilog (gate)
# Fails (non-zero exit) unless the SAT solver proves the miter's trigger is 0 for
# every input, i.e. all outputs agree.  Combinational designs only.
yosys -import

source [file join [file dirname [info script]] common.tcl]

set top $::env(CRELL_TOP)

# gold: the RTL
foreach f [crell_lines CRELL_RTL] { read_verilog -sv $f }
prep -flatten -top $top
yosys rename $top gold   ;# Tcl has its own `rename`
design -stash gold

# gate: the mapped netlist over the cells' Liberty functions
foreach lib [crell_lines CRELL_LIBS] { read_liberty $lib }
read_verilog $::env(CRELL_MAPPED)
hierarchy -check -top $top
flatten
opt_clean
# every Crell cell must have been inlined as logic: a black box would go unproven
select -assert-none t:crell_*
yosys rename $top gate   ;# Tcl has its own `rename`
design -stash gate

design -copy-from gold -as gold gold
design -copy-from gate -as gate gate
miter -equiv -flatten -make_outputs gold gate miter
hierarchy -top miter
sat -verify -prove trigger 0 -show-inputs -show-outputs miter
