# ==============================================================================
# fill.tcl  Filler placement ahead of detailed routing
# ==============================================================================

# Fillers go in before detailed routing, so the router's final DRC report
# covers the finished layout. The later fill step then finds no free site.
filler_placement $::env(FILL_CELLS)
check_placement
