# False lobes in the butterfly

The first hold SNM bench swept the half-cell input from 0 V to VDD while the half cells sat on the hold rails. The part of each curve beyond the rails closed a third region with the mirrored curve, and the SNM reported the virVDD droop (about 100 mV) in both lobes.

Fix: the sweep runs from virGND to virVDD, the range that a node of the cell can reach.
