# ------------------------------------------------------------------
# read_liberty.tcl  Read one library in OpenSTA
# ------------------------------------------------------------------

read_liberty "{{liberty}}"

# Last line; its absence means OpenSTA stopped early
puts "operandarcs: library read"
