# Pre-discharge never returns at the slow corner

pdis and len return only once the replica wordline is off, with rwlb near vdd. At the slow corner the kit nand3_4 that drives rwlb, like the real wlb drivers, takes about 20 us to rise after clk falls, so rwlb is still low at the next rising edge and pdis stays low through the whole low phase (periph_timing, schematic). The real bitline and the replica bitline are then never discharged. The first read works (real bitline at vdd/2 after 5.1 us, pulse ended by the falling clk edge at 15.26 us), but later reads start with the replica bitline high, so the pd 3 read ended 2.7 us after its rising edge on a stale replica, and the write's wl never reached 90% within its high phase.

Not fixed. The order of edges is right, and the cause is the rise time of the kit wordline drivers (see the note on decoder rising stages). Releasing pdis at a lower rwlb threshold gains little, since rwlb is only at 0.24 V 10 us after clk falls.
