# Well bias window at the cold corners

## Design

vnwp is held by a wide diode-connected pfet_01v8 (w 250, l 0.18) from VDD over an nfet_01v8 sink (w 0.42, l 16) whose gate is at VDD. The sink works near threshold, so its current changes only about 2 times between slow and fs, and about 24 times between slow and fast. The diode's current at a given bias grows more than a thousand times from slow to fs, with the temperature and the fast PMOS, so the bias is the diode's source-gate voltage at the sink current and falls from about 280 mV at 0 C to about 65 mV at fs. The diode carries most of the sink current at 0 C, so the wells' junctions move vnwp by only about 10 mV between the macro's load and the load of one column in the hold_snm bench. Nothing in the block has two stable states, and the sink is on from the supply ramp, so vnwp settles without a start-up path.

| Corner | bias_mv | settle_us | idd_na |
|---|---|---|---|
| slow | 278.7 | 289.8 | 3.2 |
| sf | 325.7 | 115.9 | 13.1 |
| tt | 241.3 | 41.2 | 19.9 |
| fs | 64.3 | 40.8 | 6.4 |
| fast | 150.3 | 9.9 | 76.2 |

The table comes from the wellbias bench (schematic, each corner, no samples). Every wellbias row is met at its own corners. The tightest margins are fs, 14 mV above the 50 mV floor, and sf, 24 mV under the 350 mV ceiling.

## Earlier cut

The first cut was a diode-connected pfet_01v8 (w 0.42, l 0.18) over a diode-connected nfet_01v8 (w 6, l 1), with a 300 um pfet_01v8 whose gate was at VDD as a hot pull-up. It held vnwp 241.9 mV below VDD at slow, 264.6 mV at sf, 114.1 mV at fs and 197.7 mV at fast, with 260 nA at fast (wellbias, schematic, each corner). At 0 C the wells' junctions, not its diode, carried most of the current into vnwp, so the cold bias was set by the NMOS against the junctions. A wider NMOS raised every corner by about the same amount, and at fast the junctions then carried hundreds of nanoamperes. In operating points with the wellbias bench's load at its first count of 1900 kit diffusions (schematic), nfet_01v8 of w 8 and l 0.5 with the leakage device gave 250 mV at slow and 211 mV at fast with 289 nA. nfet_01v8_lvt alone drew up to 1.3 uA at fast, and two of them stacked left under 30 mV of bias at fs.

## Attempts with a sink whose gate is at VDD

Every row below is from the wellbias bench (schematic, all five corners, no samples). Bias in mV, current in nA.

| Pull-up diode | Sink | slow | sf | tt | fs | fast | idd tt | idd fast | Outcome |
|---|---|---|---|---|---|---|---|---|---|
| pfet_01v8 w 5 l 0.18, 21 copies with m | nfet_01v8 w 0.42 l 16 | 283.0 | 332.7 | 248.1 | 67.3 | 155.6 | 19.9 | 76.2 | met; copies made with m share one mismatch draw |
| pfet_01v8 w 5 l 0.18, 28 copies with m | seven nfet_01v8_lvt w 0.42 l 8 in series | 288.5 | 328.9 | 239.6 | 69.5 | 131.0 | 18.8 | 46.6 | met |
| pfet_01v8 w 100 l 0.18 | nfet_01v8 w 0.42 l 16 | 294.3 | 340.7 | 260.6 | 80.5 | 169.5 | 19.9 | 76.2 | met, 9 mV under the sf ceiling |
| pfet_01v8 w 120 l 0.18 | nfet_01v8 w 0.42 l 16 | 291.5 | 338.1 | 257.1 | 77.6 | 166.1 | 19.9 | 76.2 | met, 12 mV under the sf ceiling |
| pfet_01v8 w 140 l 0.18 | nfet_01v8 w 0.42 l 16 | 289.0 | 335.7 | 253.9 | 75.1 | 163.1 | 19.9 | 76.2 | met, 14 mV under the sf ceiling |
| pfet_01v8 w 140 l 0.18 | seven nfet_01v8_lvt w 0.42 l 8 in series | 300.1 | 337.2 | 252.2 | 83.5 | 146.0 | 18.8 | 46.6 | met, with more bias at fs than the hold SNM wants |
| pfet_01v8 w 160 l 0.18 | seven nfet_01v8_lvt w 0.42 l 8 in series | 297.8 | 335.0 | 249.4 | 81.1 | 143.4 | 18.8 | 46.6 | met, with more bias at fs than the hold SNM wants |
| pfet_01v8 w 180 l 0.18 | seven nfet_01v8_lvt w 0.42 l 8 in series | 295.7 | 333.1 | 246.9 | 78.9 | 140.9 | 18.8 | 46.6 | met, with more bias at fs than the hold SNM wants |
| pfet_01v8 w 140 l 0.18 | two nfet_01v8 w 0.42 l 16 in series | 272.7 | 317.0 | 233.0 | 57.7 | 137.1 | 9.8 | 35.9 | met, 8 mV above the fs floor |
| pfet_01v8 w 80 l 0.18 | two nfet_01v8 w 0.42 l 16 in series | 280.7 | 324.4 | 243.1 | 65.4 | 146.5 | 9.8 | 35.9 | met, but 87.8 mV of bias at fs under one column |
| pfet_01v8 w 350 l 0.18 | nfet_01v8 w 0.55 l 16 | 272.8 | 319.3 | 237.0 | 63.2 | 148.1 | 22.5 | 91.2 | met, 7.5 nA under the tt current limit |
| pfet_01v8 w 20 l 0.15 | nfet_01v8 w 0.42 l 16 | 276.5 | 324.6 | 238.5 | 48.9 | 140.2 | 19.9 | 76.3 | fs under 50 mV |
| pfet_01v8 w 40 l 0.15 | nfet_01v8 w 0.42 l 16 | 260.4 | 306.7 | 217.0 | 34.2 | 115.6 | 19.9 | 76.3 | fs under 50 mV |
| pfet_01v8 w 250 l 0.18 | nfet_01v8 w 0.42 l 16 | 278.7 | 325.7 | 241.3 | 64.3 | 150.3 | 19.9 | 76.2 | chosen |

The bias at sf and the bias at fs move together with the ratio of diode to sink, about 260 mV apart, so the sf ceiling and the fs floor leave about 35 mV to share. The seven-device lvt sink narrows that gap by about 7 mV with eight devices where the chosen block has two. A stronger sink brings the one-column level closer to the macro's, at the cost of the tt current.
