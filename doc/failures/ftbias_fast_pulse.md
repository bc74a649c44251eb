# Footer bias slower than the write pulse at fast

At the fast corner the replica ends a write pulse 0.10 us after the rising edge (periph_timing, schematic), while ftb needs 0.13 us to reach 98% of code 5 (ftbias, schematic), more than the whole pulse. At tt the rule holds, with 0.17 us against a 2.17 us pulse. A string of lower resistance would settle faster only with wider switches at ss and more current in every write.

Not fixed. The write pulse can also wait for ftb, for example through a replica of the footer node in the pulse condition, which would keep the order of edges in logic.
