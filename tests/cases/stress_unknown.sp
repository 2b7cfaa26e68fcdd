* Stress test deck with a device of no known oxide
.include stress_cells.spice
xa in_a out_a g_a avdd 0 pair
xodd out_a g_a in_a 0 sky130_fd_pr__special_nfet_latch w=1 l=0.15
.end
