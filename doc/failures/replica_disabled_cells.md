# Disabled replica cells pulled the replica bitline down

The replica cells that pd switches off first had their input tied high, so they held 0 while their tg pmos still opened with rwlb. At fs, 70 C, with pd 3 the one enabled cell and the three cells holding 0 settled rbl at 0.49 V, just at the sense inverter's threshold, and the pulse ran on to the falling clk edge (periph_timing, schematic, pulse of 15.26 us against 1.81 us at pd 2). A real column never has a second selected cell, so the disabled cells now turn only their pull-up off and leave the storage node floating, with the pull-down kept off for its junction load.
