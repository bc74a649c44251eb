# Read upset at the slow corner

With the access pmos at w 0.64, l 0.15 and the pull-up at w 1.2, l 0.18, the access pmos was 1.5 times stronger than the pull-up at the slow corner. A read of 1 that started with the bitline left at 0.22 V by a slow pre-discharge and virGND still high pulled q from 0.51 V to 0.30 V and began to flip the cell.

Fix: access pmos w 0.42, pull-up w 1.5 (about 1.3 times stronger than the access pmos at slow, sf and fs) and a 1 um pre-discharge nmos.
