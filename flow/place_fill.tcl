# bigstrobe ctrl fill

# Fill the rows before detailed routing, so the router sees the fillers' rails.
filler_placement $::env(FILL_CELLS)
check_placement
