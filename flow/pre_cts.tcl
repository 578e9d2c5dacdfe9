# Tree building

source [file join [file dirname [info script]] padding.tcl]

# TritonCTS stops splitting its H-tree on the mean number of registers a leaf, and at the SDC's limit of 16
# one leaf took 19. A limit of 10 while the tree is built gives sixteen leaves of 6 or 7. post_cts.tcl
# reads the SDC again, which restores 16.
set_max_fanout 10 [current_design]
