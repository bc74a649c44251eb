# Read of 0 against bitline leakage at 70 C

In a read of 0 with the other 15 cells of the column at 1, the access pmos of those cells leak onto the bitline while the selected cell's access pmos sinks it. The bitline settles at 0.28 V at the fast corner and at 0.27 V at fs. The sense threshold is 0.24 V at fast, so dout turns to 1 after 2.2 us. At fs the threshold is 0.285 V, 16 mV above the settled bitline.

Not fixed. The read pulse at the fast corner must end well within 2 us, and the fs margin needs a higher threshold there or less leakage.
