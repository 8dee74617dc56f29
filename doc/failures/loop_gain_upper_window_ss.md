# The loop's gain falls away at ss in the upper part of the control window

At ss (1.71 V, 125 C) the loop's bandwidth fell under the specification's 0.8 MHz wherever the lock point sat in the upper part of the tracking window, and lowest right after a band search, where the loop rests at trim 64 with tracking off. The rows did not show it, because they took Kvco from the plant at the codes reached, and the plant's ring law gave the fast bands' Kvco up to 42 % high there.

## Cause

- The ring. On the fast bands at 125 C the ring runs close to its own speed limit, so its frequency grows ever more slowly with the starve current. On band 0 at ss, trim 64, the local exponent d ln f / d ln I is 0.54 at 0.45 vdd, 0.42 at 0.55 vdd and 0.37 at 0.61 vdd. On the slow bands, which are fully starved, it stays near 1.
- The V-to-I. MNI's own Gm holds at 575, 597 and 587 uA/V at 0.45, 0.55 and 0.61 vdd, but the current that reaches one stage's fast nfet units grows ever less than MNI's, with 572, 518 and 457 uA/V at the same points (development DC runs at ss and trim 64 on c7876b3). That line is copied by MPFC from the fast pfet diode into the three-high nfet diode, and MPFC is squeezed between the stack's gate, which rises from 0.99 to 1.10 V over those points, and its own gate, which falls from 0.81 to 0.66 V. Above the window the lvt MNI itself entered triode near 0.64 vdd, as its source rose into its falling drain.
- Together, Kvco on band 0 fell from 608 MHz/V at 0.45 vdd to 394 at 0.55 vdd and 292 at 0.61 vdd (development ring runs at ss on c7876b3, extracted ring, vctrl 0.01 vdd either side).
- The plant. Its ring law was one power law per band and temperature, fitted over vdd/3 to 2vdd/3. The fit's frequency error was under 2 %, but a power law cannot follow a falling exponent, so its slope at the window's upper edge was far too high.

## Fix

- The blocks bench judges bandwidth and peaking at every lock point the loop rests in, with Kvco measured on transistors at each point (loop model note, Bandwidth at every resting lock point), and the plant's ring law is quadratic in ln I.
- The V-to-I takes attempt A3 below (a3c167a): a regular-Vt input with seven Rd resistors and 520 offset units, and a second input over a diode of its own size, nine resistors and a clamp of 80 units, into the fast pfet diode. The second input needs two gate-source drops, so it adds gain in the upper part of the window, and the gain over the window is flatter at every corner: at ff it falls at the window's lower edge, where Kvco was highest.
- Its input adds about 2.9 pF on vctrl, so the filter's own C2 went from two units to one (0.95 pF), and R was re-centred from 11.8 to 12.7 kOhm at tt.
- `signoff sim signoff/assure_lock.toml blocks` on a3c167a and the clean-clone `.ci/run` on e7416ba give 1.39 to 1.82, 0.916 to 1.85 and 1.57 to 1.90 MHz over every resting lock point at tt, ss and ff, and 1.88, 1.93 and 2.18 dB. The worst point at ss is still N = 29 right after a search, now at 0.586 vdd with 454 MHz/V. Relock at ss went from 2.56 to 2.84 us in the same run, most of it at N = 31 from the lower threshold; the filter's R accounts for 0.06 us of it (model rows on the run's ss plant with R put back).

## Attempts

Each attempt changes the V-to-I alone, as a netlist variant run with the extracted ring on the development headers (ring_tune at trim 64, Kvco from runs 0.01 vdd either side).

- A1, headroom. MNI becomes a regular-Vt nfet_01v8 of the same size, so its source sits lower, and the offset grows from 256 to 404 units to keep the stage current at mid-rail.
- A2, an expanding branch. A1 and a second input (nfet_01v8, 96 x W 10 L 0.5) over a diode of the same size and about 2.75 kOhm into istarve_p. The two stacked gate-source voltages let it conduct at ss and 125 C but hardly at ff and -40 C.
- A3, a new split. MNI regular-Vt with Rd of seven resistors (about 1.57 kOhm) and 520 offset units, and the branch at 200 units over nine resistors (about 1.22 kOhm). In the development runs the ring's band 0 at mid-rail stayed within 5 % of its frequency before at every corner, and the V-to-I and ring took 3 to 8 % less power; the schematic's v2i_dc runs later gave a stage current at mid-rail 4.3 % lower at tt, 1.2 % higher at ss and 8.4 % lower at ff (corner crossings note, run J).

| Kvco (MHz/V) | before | A1 | A2 | A3 |
|---|---|---|---|---|
| ss, band 0 at 0.45, 0.55 and 0.61 vdd | 608, 394, 292 | 673, 459, 353 | 708, 488, 369 | 655, 521, 416 |
| ss, band 1 at the same points | 594, 392, 292 | 650, 453, 351 | 685, 483, 368 | 629, 513, 413 |
| ff, band 15 at 0.45, 0.55 and 0.61 vdd | 434, 380, 343 | 434, 394, 362 | 436, 410, 402 | 336, 350, 389 |
| clamped maximum at ff and -40 C (MHz) | 2224 | 2285 | 2304 | 2296 |
| input capacitance on vctrl (pF) | 1.66 | 1.80 | 3.16 | 4.56 |

With the loop model on the old filter, A3's 413 MHz/V at the after-search lock point of N = 29 gave 0.79 MHz, and its extra 2.9 pF on vctrl raised the peaking there from 2.01 to 2.36 dB. A3 also lowers the highest Kvco at ff, and the bandwidth's spread over the three corners fell far enough that the filter could be re-centred on it, which is the fix above.
