# virVDD above VDD during a write of 1

In column_write (schematic) virVDD rises above VDD during the write of 1 at every corner and every code: 568 mV at slow and 566 mV at sf (VDD 0.55 V), 640.7 mV at tt (0.60 V), 564 mV at fs and 698 mV at fast (0.65 V). The rise builds over microseconds after the pulse starts, not at the header's gate edge, so it is charge that reaches virVDD during the write while the narrow NMOS header can only source current.

Not fixed. The write still completes at every corner with the other 15 cells kept. A clamp from virVDD to VDD that conducts only above VDD, or a header gate that is held at virVDD during the pulse, has not been tried.
