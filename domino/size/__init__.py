"""size: the sizing loop: a spec's delay targets, one point judged for real, the search over the grid, one
cell's sizing run, and the clock buffer's own search."""
