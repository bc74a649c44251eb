# Hold SNM misses at the slow corner

On 30 mismatch samples at the slow corner (ss, 0.55 V, 0 C) the hold SNM ranged from 31 to 89 mV, with a mean of 54 mV and a sigma of 18 mV, so mean minus 3 sigma was 0.7 mV against 40 mV. The cell sits on a 0.28 V supply there, because virVDD droops 125 to 152 mV and virGND rises 65 to 121 mV. At tt the same cell gave 159 mV. The sigma grows with the rails, which themselves move 9 to 13 mV (one sigma) with the column's mismatch.

Not fixed. It follows the cold hold droop (see the hold droop note), and larger cell devices would cut the sigma.
