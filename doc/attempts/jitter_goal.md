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

## Attempt 3: the fast nfet diode stacked

The V-to-I's noise sat almost wholly in the fast nfet diode MNFD, and there in its flicker. In the .noise run of the ss development run of attempt 2 its frequency noise at 1 MHz was 232 Hz2/Hz of flicker against 23 Hz2/Hz of white, while the two pfet diodes gave under 15 Hz2/Hz each. The diode's current is set by the ring, so the fix is area, not current. The diode is now a stack of three devices, MNFD, MNFM and MNFS, each 33 units of the ring's own W 1.25 L 0.7 unit. That keeps one stage's W/L at nine times the gate area, and the supply current does not change.

The stacked diode copies into the ring's single units with a gain about 1.5 to 2 % higher (band 0 at mid-rail 1003 against 1025 MHz at ss, ring_tune), and kv at mid-rail at ss fell by about 6 %. Relock from the lower threshold at N = 31 at ss then reached 3.03 us against the row's 3 us in the model rows. C1 went from 75 to 68 units (55 pF), which the model rows put at 2.66, 2.41 and 2.22 us at ss, tt and ff (loop filter note).

| Figure | Attempt 2, tt | Attempt 3, tt | Attempt 2, ss | Attempt 3, ss |
|---|---|---|---|---|
| jitter_ps | 10.60 | 7.50 | 10.57 | 8.89 |
| ring / V-to-I (ps) | 7.13 / 7.08 | 6.06 / 3.16 | 7.74 / 6.28 | 7.48 / 3.28 |
| of which the fast diodes (ps) | 6.77 | 2.67 | 5.90 | 2.59 |
| oscillator_fom (dB) | -145.0 | -148.5 | -148.6 | -150.1 |
| bandwidth over N at the codes reached (MHz), peaking (dB) | 1.09 to 1.99, 1.80 | 1.01 to 1.97, 2.09 | 0.89 to 1.97, 1.66 | 0.85 to 2.00, 1.88 |
| relock (us) | 2.53 | 2.50 | 2.81 | 2.69 |
| V-to-I and ring power (mW) | 3.43 | 4.06 | 2.87 | 2.79 |

Both columns of attempt 3 are development runs of benches/blocks.py on the corner headers of `make dev`, on the cells of the commit that set C1 to 68 units, with the ring from its extracted layout. At tt the lock point on 992 MHz moved from band 1 at 0.80 V to band 2 at 0.99 V, because the ring now runs faster, so the V-to-I and ring draw more there, and part of the lower jitter at tt comes with the higher current of band 2. At ss the lock point stayed on band 0, and the power fell. Every specification row of the blocks bench was met at both corners. The goal is met at ss with 1.1 ps to spare, and we keep attempt 3.

## What is left

The ring's own starve units now set most of the estimate (7.5 ps of 8.9 ps at ss). Their flicker can only fall with longer or larger units in the drawn ring, which loads its inner nodes (failure note on the wide starve units). A narrower kv spread over the bands (RV17) would let the filter put N = 31 nearer 2 MHz. Neither has been tried.
