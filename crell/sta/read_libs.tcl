# Crell STA driver: read every Liberty file in $env(CRELL_LIBS) (one per line).
# The Python side fails the run on any Warning or Error line OpenSTA prints.
set fh [open $env(CRELL_LIBS)]
foreach lib [split [string trim [read $fh]] "\n"] {
  read_liberty $lib
}
close $fh
puts "crell: read [llength [get_libs *]] libraries"
