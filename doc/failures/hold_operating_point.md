# Hold operating point on the metastable state

The first DC-only hold benches entered hold with a plain operating point from nodesets at the full rails. At slow every cell of the all-ones column converged to q and qb near 0.274 V, the metastable point between the rails, and the rails then showed a virVDD droop of 164 mV. A DC sweep of hld from 0 to VDD, meant to carry each state into hold, fell back to gmin stepping at several points of the sweep and landed on flipped or metastable cells at fast and fs. In 3 of 30 mismatch samples of hold_snm at fs (schematic) the operating point had also lost 7 to 16 cells, which lowered the SNM figure to 29.6 mV.

Both hold benches now start newton from nodesets at the expected hold levels (the storage nodes and both rails 80 mV inside the supply, the wide devices' gates on their rails) with itl1 raised to 1000, so that gmin stepping is not reached. Each bench counts as lost every cell whose two nodes are less than half the cell supply apart and prints the count as hold_state_errors, which was 0 at every corner and in every sample since.
