# trim_timing bench: false race at the fast corner

## Cause

At the fast corner the bench reported trim_code 5 where 4 was expected. The step and code shift registers held two set bits after the 17th rising edge, as if one stage had passed its new value straight through the next. The waveform showed that ngspice had stepped 20 ns across a clock edge whose flip-flops switch within a few nanoseconds at this corner, so the result was a numerical artefact and not a hold violation. With `.options trtol=1` the same corner, run to 580 us, kept every register one-hot and stepped about 2 ns through the edges.

## Fix

The deck sets `trtol=1`. All corners were run again with it.
