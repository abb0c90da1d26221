# Extract one kit cell with Magic: its layout view, the kit's tech file, ext2spice with
# parasitic capacitances (crell.netlist.extract).  Run from the run folder:
#   magic -dnull -noconsole -rcfile <kit>.magicrc extract.tcl
# Reads CRELL_MAG (the cell's .mag file), CRELL_CELL (its name), CRELL_TECH (the kit's tech
# file the rc file must have loaded), CRELL_SPICE (the netlist to write, in the run folder).
# Prints CRELL-DONE at the end, or CRELL-ERROR: <why>; Python reads the log for them.

proc crell_env {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "$name is empty"
    }
    return $::env($name)
}

if {[catch {
    set mag [crell_env CRELL_MAG]
    set cell [crell_env CRELL_CELL]
    set tech [crell_env CRELL_TECH]
    set spice [crell_env CRELL_SPICE]
    if {[file normalize [tech filename]] ne [file normalize $tech]} {
        error "the rc file loaded the tech file [tech filename], not $tech"
    }
    # `load` of a missing file makes an empty cell without an error: refuse it first
    if {![file isfile $mag]} {
        error "no layout view $mag"
    }
    load $mag
    if {[cellname list self] ne $cell} {
        error "$mag loaded as [cellname list self], not $cell"
    }
    select top cell
    extract do local
    extract all
    # the LVS settings (no hierarchy of its own, kit device names, no scaling), then every
    # parasitic capacitance (cthresh 0), no resistance (rthresh infinite)
    ext2spice lvs
    ext2spice cthresh 0
    ext2spice rthresh infinite
    ext2spice -o $spice
    if {![file isfile $spice]} {
        error "ext2spice wrote no $spice"
    }
} msg]} {
    puts stdout "CRELL-ERROR: $msg"
    quit -noprompt
}
puts stdout "CRELL-DONE"
quit -noprompt
