# Read of 0 against bitline leakage at 70 C

In a read of 0 with the other 15 cells of the column at 1, the access pmos of those cells leak onto the bitline while the selected cell's access pmos sinks it. The bitline settles at 0.28 V at the fast corner and at 0.27 V at fs. The sense threshold is 0.24 V at fast, so dout turns to 1 after 2.2 us. At fs the threshold is 0.285 V, 16 mV above the settled bitline.

The read pulse at the fast corner must end well within 2 us, and the fs margin needs a higher threshold there or less leakage.

## Status

With the access PMOS at 1 um and l 0.18 and every n-well on vnwp, the read-0 bitline rises to 238 mV at fs and 279 mV at fast within the 10 us read of column_write (schematic). At fs dout stays low through the read. At fast it turns to 1 before the read ends, so the read pulse there must still end early, which the replica timing is meant to do.
