# Fillers go in before detailed routing, so the router's DRC report covers them. The stock
# fill step after routing then finds no gap.
filler_placement $::env(FILL_CELLS)
check_placement
