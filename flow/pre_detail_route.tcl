# Filler cells go in ahead of detailed routing, so that the router works around them and its
# violation count covers the filled layout.
filler_placement $::env(FILL_CELLS)
check_placement
