# Map an RTL design onto Crell cells.  Run as:  yosys -c synth.tcl
# Inputs come from the environment (set by crell.yosys.driver):
#   CRELL_RTL      Verilog source files, one per line
#   CRELL_TOP      top module name
#   CRELL_LIBS     Crell Liberty files, one per line (one cell each); read as black boxes
#   CRELL_LIBERTY  one Liberty holding every Crell cell, for ABC (ABC 0.69 rejects
#                  several single-cell -liberty files: "Library with only 1 cell classes")
#   CRELL_MAPPED   output: mapped structural Verilog
#   CRELL_STAT     output: `stat -json` of the mapped design
yosys -import

source [file join [file dirname [info script]] common.tcl]

set top $::env(CRELL_TOP)

foreach f [crell_lines CRELL_RTL] { read_verilog -sv $f }
foreach lib [crell_lines CRELL_LIBS] { read_liberty -lib $lib }

synth -top $top -flatten
abc -liberty $::env(CRELL_LIBERTY)
opt_clean -purge
# tie off nothing silently: a design needing constants or wires-as-buffers shows up here
check -assert
hierarchy -check -top $top
# every cell and inner net by a plain generated name (_12_), ports as declared: OpenSTA and
# ngspice read the same names for every instance
yosys rename -hide t:* w:*   ;# Tcl has its own `rename`

write_verilog -noattr -noexpr -nohex -nodec $::env(CRELL_MAPPED)
tee -q -o $::env(CRELL_STAT) stat -json -top $top
