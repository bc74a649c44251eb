# Kit cells put a default junction current into vnwp

## Symptom

With the decoder's kit cells on vnwp, the well bias block held vnwp 160 mV below VDD at slow and 181 mV
at sf in periph_decoder (schematic, gmin 1 fS), where the wellbias bench with the macro's well load gave 243 and
265 mV (schematic). The well bias carries well under a nanoampere at 0 C, and the decoder alone pulled
it down by 83 mV.

## Cause

The kit's cell netlists give no ad, as, pd or ps, and the kit's models, as ngspice runs them, then give
every source and drain diffusion a fixed saturation current instead of none. One pfet_01v8_hvt with
its diffusions at VDD and its body 0.3 V below (operating point of the one device, schematic, slow,
gmin 1 fS) carried:

| Junction areas | Body current |
|---|---|
| none, w 1 | 512 pA |
| none, w 10 | 512 pA |
| 0.001 um2 and 0.001 um | 0.6 fA |
| drawn, 0.29 um2 and 2.58 um | 1.0 pA |

The current does not scale with width, vanishes as soon as any area is given, and falls with
temperature (about 0.26 nA per diffusion at slow, 0.11 nA at tt and 0.03 nA at fast for 0.3 V of
forward bias), so it is a default of the model and not a junction. At 0 C it is about 500 times the
current of the drawn junction. The macro holds about 2540 such diffusions on vnwp (the decoder's
832 PMOS and about 890 in the search, with the drains of outputs that sit high).

## Effect

wellbias_kitmodel loads the block with the same diffusions without areas (schematic):

| Corner | bias_mv, drawn areas (wellbias) | bias_mv, no areas (wellbias_kitmodel) |
|---|---|---|
| slow | 242.7 | 151.9 |
| sf | 265.4 | 172.5 |
| tt | 240.6 | 204.0 |
| fs | 114.3 | 116.8 |
| fast | 198.2 | 205.4 |

Every bench that puts kit cells on vnwp through the well bias block therefore sees the cold bias about
90 mV short, and the kit cells slower than the macro would be. Holding vnwp against the default current
would take about 90 nA at slow, and the same divider would draw microamperes at tt.

## Fix

The well bias is sized against drawn junctions (wellbias bench), and the kit cells get them in simulation.
scripts/kit_junctions.py writes build/sky130_fd_sc_hd_junctions.spice, a copy of the kit's cell netlists in
which every transistor carries the diffusions of a finger 0.29 um long (ad and as of 0.29 um2 and pd and ps of
2.58 um for w 1). signoff/haisram6.toml includes it ahead of the cells, and ngspice keeps the first definition
of each kit cell. In periph_timing at slow (schematic, with the decoder and the timing block on the well
bias) vnwp then sat 235 mV below VDD.
