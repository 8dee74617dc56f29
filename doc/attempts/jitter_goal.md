# jitter goal

The project's own row jitter_goal holds the integrated jitter from 10 kHz to 16 MHz at 992 MHz to at most 10 ps rms at ss, beside the specification's 15 ps. Every figure below is an estimate printed by the blocks bench (development runs of benches/blocks.py on the corner headers of `make dev`), with the ring from its extracted layout (be2215e) and every other block from its schematic.

## Attempt 1: split oscillator on the filter before

The V-to-I with its static and fast paths (bc8c6a4): nine-unit static diode, eight Rd resistors, input of 96 units of W 10 L 0.5, static filter of 0.25 MOhm and about 20 pF, and the ring with 11 fast and 10 static starve units a side at L 1 and L 0.7. The loop filter stayed at 19.5 kOhm and 38 pF.

| Figure | tt | ss | ff |
|---|---|---|---|
| jitter_ps | 8.93 | not printed | 7.97 |
| ring / V-to-I (ps) | 6.04 / 5.59 | | 5.04 / 5.45 |
| bandwidth over N at the codes reached (MHz) | 1.94 to 2.94 | | 2.22 to 3.24 |
| V-to-I and ring power (mW) | 3.01 | | 4.20 |

The split ring's gain is higher than before (0.71 to 0.95 /V at tt), so the bandwidth rose over 2.2 MHz at tt and ff and bandwidth_max failed. At ss the model rows failed: the search for N = 31 at -40 C set cal_fail, because band 0 at mid-rail was 918 MHz there and the static lines were still settling after the bypass, so the search counted 1 % low. The ss run therefore printed no jitter.

## Attempt 2: filter re-centred, input and reference copy raised

The reference copy went back to 320 uA so that the unit gates settle faster, the input to 144 units with nine Rd resistors (band 0 at mid-rail 978 MHz at ss and -40 C), and the filter to 11.7 kOhm and 61 pF, which brings the bandwidth inside the rows (637aca2).

| Figure | tt | ss | ff |
|---|---|---|---|
| jitter_ps | 10.60 | 10.57 | 9.57 |
| ring / V-to-I (ps) | 7.13 / 7.08 | 7.74 / 6.28 | 6.04 / 6.86 |
| of which the fast diodes (ps) | 6.77 | 5.90 | 6.64 |
| bandwidth over N at the codes reached (MHz) | 1.09 to 1.99 | 0.89 to 1.97 | 1.26 to 2.03 |
| V-to-I and ring power (mW) | 3.43 | 2.87 | 4.75 |

Every specification row of the blocks bench was met at every corner, and oscillator_fom was met (-145.0, -148.6 and -143.1 dB). The goal is missed by 0.57 ps at ss. The lower bandwidth at N = 31 costs more than the re-centring could give back, since the filter must hold the highest kv of the slow bands at ff under 2.2 MHz.

## What is left

About equal parts of the ring's own starve units and the fast diodes. The fast diodes are one stage's worth, so their noise reaches the three stages together at the size of a stage's own fast units. Diodes of two stages' worth would cost about 0.5 mW at tt and take roughly 2 ps off the fast share in quadrature. A narrower kv spread over the bands (RV17) would let the filter put N = 31 nearer 2 MHz. Neither has been tried, and the row stays on signoff/pending with its best figure, 10.57 ps.
