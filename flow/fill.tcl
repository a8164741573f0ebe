# ----------------------------------------------------------------------------
# fill.tcl   Filler cells ahead of detailed routing
# ----------------------------------------------------------------------------

# Fillers go in before detailed routing, so the router sees them and the
# final layout needs no change after the violation count.
filler_placement $::env(FILL_CELLS)
check_placement
