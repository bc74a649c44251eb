# trim_timing bench: clock overshoot counted as the rail

## Cause

settle.py took VDD as the highest sample of the clock. In trim_timing at sf with the wells on a bench source at VDD - 0.30 V (schematic), the clock rang to 0.567 V at its edges, and a nand4 output that sat at 0.509 V all period (its static high level at this corner and bias) counted as never settled. settle_us printed the whole period (30.52 us), although the search found code 4.

## Fix

settle.py takes the clock's high level as the median of its samples above half of its peak. The same run then gave settle_us = 9.02 us. The tests include a clock with one sample rung up to 0.66 V.
