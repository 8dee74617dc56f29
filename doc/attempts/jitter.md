# jitter

The row holds the integrated jitter from 10 kHz to 16 MHz at 992 MHz, at most 15 ps rms at the slow corner. Every figure below is an estimate from simulated sensitivities and device noise, printed by the blocks bench: the drawn ring's impulse sensitivity from charge kicks on its extracted netlist, .noise of the ring at bias points of its cycle, .noise of the bias, V-to-I, pump, filter resistor and reference driver, each shaped by the model's loop. The ring is the extracted layout and every other block the schematic. None of these figures comes from a noiseless transient.

## Before the attempts

The circuits of commit 26a7004, which commit c769d6c left unchanged, gave 64.9 ps at tt and 67.6 ps at ss. At ss the V-to-I gave 66.4 ps of it (its starve mirrors 62.8 ps, offset and trim units 20.9 ps), the ring 10.0 ps, and the pump, filter resistor, bias and reference under 2 ps each. One device set most of it: the flicker noise of the V-to-I's nfet output diode MNO2, 57.6 ps at tt. That diode had three ring starve units, and every stage copied it with a gain of 28/3, so its noise current reached the ring 9.3 times larger than that of a stage's own starve device, and at once on all three stages (failure note on the starve mirror's noise gain).

## Attempt 1: V-to-I at four times the reference, output diodes one stage's size

The V-to-I now runs at four times the bias cell's 20 uA (MPC 80 units, the reference diode MND unchanged at 190 units so every offset and trim unit carries four times its current, input MNI 96 units, Rd a quarter, clamp MNL 112 units, summing diode MPS 8 units). The pfet mirror has a gain of 7 (MPM 56 units) into output diodes of 28 ring starve units each (MNO2, MNC, MPO; level shift MNK 9 units), so each stage copies them once. The ring is unchanged: its current per stage is the same.

The first run lost lock at N = 31 in the model rows because the kit resistor's mult did not reach the resistor (failure note on the V-to-I gain and the resistor's mult); Rd became four instances.

| Run (signoff sim blocks, ss, cells/v2i.sch of attempt 1) | Before | Attempt 1 |
|---|---|---|
| jitter_ps | 67.6 | 28.1 |
| V-to-I, of which starve mirrors / offset and trim / input | 66.4 (62.8 / 20.9 / 4.0) | 25.7 (23.6 / 10.0 / 1.7) |
| ring | 10.0 | 11.0 |
| pump / filter resistor / reference / bias | 1.2 / 1.8 / 1.4 / 1.0 | 1.5 / 2.1 / 1.5 / 0.6 |
| free-running oscillator phase noise at 1 MHz (dBc/Hz) | -76.6 | -84.9 |
| V-to-I and ring power (uW) | 1388 | 3416 |
| peaking (dB) | 1.51 | 2.16 |
| bandwidth over N (MHz) | 1.09 to 1.69 | 1.09 to 1.58 |

In the "Before" column the noise figures come from the jitter estimate run alone (`python3 -m benches.noise`) on the circuits of commit 26a7004, the power from the power bench on commit 55faaed, and the peaking and bandwidth from the `.ci/run` sign-off run on commit f6dd44b, whose circuits are the same. Every other row of the blocks bench was met at ss. MNO2's flicker still gave 21 ps, the summing diode's white noise 7.2 ps and the offset units' 6.2 ps. The peaking rose because the input's gate, four times wider, loads vctrl with 3.1 pF where the filter's C2 is 2.1 pF.

## Attempt 2: V-to-I at 16 times the reference, output diodes six stages' size

Attempt 1 left two groups: MNO2's flicker noise, which reaches all three stages at once, and the white noise of the summing diode and the offset and trim units, which sit at a small share of the ring's current. Both were cut with current.

- The front end runs at 16 times the reference: MPC 320 units, the reference diode MND 760 units and every offset and trim unit four times its count (offset 256, trim LSB four units, unary groups 128), summing diode MPS 32 units, Rd four resistors of L 19 (about 11 kOhm each), clamp MNL 112 units at L 1 in place of L 4. The input MNI is 48 units, half of attempt 1's, so it loads vctrl with half the gate; it works near weak inversion at the higher density.
- The output diodes are six times a stage's starve devices: MNO2, MNC and MPO 168 units, the level shift MNK 54 units, and the pfet mirror MPM 336 units for a gain of 10.5. A stage copies a sixth of each diode, so a diode's noise reaches a stage about 2.4 times smaller in amplitude than the stage's own starve devices' noise.

In the starve-table deck at ss and 27 C, the starve current of one ring unit against vctrl kept attempt 1's slope and moved about 70 mV toward higher vctrl (up to 11 % less current at a given vctrl from 0.4 to 1.4 V), because the input runs at a higher density.

| Run (signoff sim blocks, ss) | Attempt 1 | Attempt 2 |
|---|---|---|
| jitter_ps | 28.1 | 14.6 |
| V-to-I, of which starve mirrors / offset and trim / input | 25.7 (23.6 / 10.0 / 1.7) | 10.3 (9.0 / 5.0 / 0.7) |
| ring | 11.0 | 9.9 |
| pump / filter resistor / reference / bias | 1.5 / 2.1 / 1.5 / 0.6 | 1.6 / 2.2 / 1.5 / 0.5 |
| free-running oscillator phase noise at 1 MHz (dBc/Hz) | -84.9 | -89.9 |
| V-to-I and ring power (uW) | 3416 | 14509 |
| whole loop, sum of the blocks' power (uW) | 4594 | 15688 |
| peaking (dB) | 2.16 | 1.57 |
| bandwidth over N (MHz) | 1.09 to 1.58 | 1.22 to 1.79 |
| highest frequency of band 0 (MHz) | 1116 | 1081 |
| fom_db (stretch, at most -140) | -139.5 | -138.2 |

Both columns are from `signoff sim signoff/assure_lock.toml blocks --corner ss` on the schematics of each attempt, before either was committed. The row is met at ss with 0.4 ps to spare. Every other row of the blocks bench was met at ss; the stretch rows relock_fast and oscillator_fom were not. The ring's impulse sensitivity moved by 8.7 % when one kick's charge was doubled (1.2 % in attempt 1).

## Attempt 3: output diodes sized by their line's gain

Attempt 2 met the row at ss by 0.4 ps, and tt gave 15.1 ps, so the loop still had no margin. MNO2's flicker noise was the largest term left (about 8 ps at ss and 9 ps at tt). The ring's frequency moves about three times as much for a volt on the n line as on the p line (line gains of 3011 and -895 MHz/V at ss), so the two output diodes need not be the same size. The nfet diode MNO2 is now 252 units (nine stages' worth) behind MPM of 504 units, a gain of 15.75, and the pfet side is four stages' worth: MNC and MPO 112 units, MNK 36 units. Every other device is as in attempt 2. The supply power rises by about 1.2 mW, where a nine-stage diode on both lines would have added about 8 mW at tt.

| Run (signoff sim blocks) | Attempt 2, ss | Attempt 3, ss | Attempt 2, tt | Attempt 3, tt |
|---|---|---|---|---|
| jitter_ps | 14.6 | 13.8 | 15.1 | 14.3 |
| V-to-I, of which starve mirrors / offset and trim / input | 10.3 (9.0 / 5.0 / 0.7) | 9.2 (7.7 / 4.9 / 0.7) | 10.6 (9.3 / 4.9 / 0.7) | 9.4 (8.0 / 4.9 / 0.6) |
| ring | 9.9 | 9.9 | 10.3 | 10.3 |
| pump / filter resistor / reference / bias | 1.6 / 2.2 / 1.5 / 0.5 | 1.6 / 2.2 / 1.5 / 0.5 | 1.3 / 2.0 / 1.5 / 0.4 | 1.3 / 2.0 / 1.5 / 0.4 |
| free-running oscillator phase noise at 1 MHz (dBc/Hz) | -89.9 | -90.3 | -87.6 | -88.1 |
| V-to-I and ring power (uW) | 14509 | 15683 | 16527 | 17835 |
| whole loop, sum of the blocks' power (uW) | 15688 | 16861 | 17836 | 19143 |
| peaking (dB) | 1.57 | 1.57 | 1.75 | 1.75 |
| bandwidth over N (MHz) | 1.22 to 1.79 | 1.22 to 1.79 | 1.40 to 1.91 | 1.40 to 1.91 |
| fom_db (stretch, at most -140) | -138.2 | -138.3 | -135.3 | -135.5 |

All four columns are from `signoff sim signoff/assure_lock.toml blocks` on the schematics of each attempt before they were committed; the tt run of attempt 2 is the one that `make model-params` made. Every other row of the blocks bench was met at both corners, and the stretch rows relock_fast and oscillator_fom were not. We keep attempt 3: the row is met at ss with 1.2 ps to spare, and tt is under the limit too.

What is left is about equal parts of the ring's own devices and the V-to-I. A further step on the V-to-I would cost several mW for a few tenths of a ps, and the ring's own share needs longer starve devices in the drawn ring. The ring's impulse sensitivity moved by up to 8.9 % at ss and 2.9 % at tt when one kick's charge was doubled. The single and doubled kicks scatter by a few percent either way at every phase of both runs, so we read this as the resolution of the delay measurement over a ring whose period drifts by a few hundred ppm during the run, rather than as a nonlinearity in the charge. The ring's share of the estimate carries about that uncertainty.

The `.ci/run` sign-off run on a clean clone of commit 79c30ab, which holds attempt 3, gave the same figures at tt and ss (14.25 and 13.84 ps) and 13.06 ps at ff, and met the row.
