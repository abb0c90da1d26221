# Netgen setup for a kit cell's LVS (crell.netlist.extract): the kit's own setup, then
# parasitic capacitors (class c, written by Magic's ext2spice) left out of the comparison.
# Reads CRELL_NETGEN_SETUP, the kit's setup file.
if {![info exists ::env(CRELL_NETGEN_SETUP)] || $::env(CRELL_NETGEN_SETUP) eq ""} {
    error "CRELL_NETGEN_SETUP is empty"
}
source $::env(CRELL_NETGEN_SETUP)
ignore class c
