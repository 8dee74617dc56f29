# assure-lock

assure-lock is a clock generator IP for a SoC on SKY130. It is an integer-N charge-pump PLL that multiplies a 32 MHz reference by N = 16 to 31 and delivers 512 to 992 MHz into 100 fF, from one 1.8 V supply (1.71 to 1.89 V) over -40 to 125 C. A three-stage current-starved ring is tuned coarsely by a 4-bit MIM bank on each stage and finely by the control voltage through a degenerated V-to-I converter with a 7-bit offset trim. One temperature-flat reference current, vdd/3 across a res_high_po resistor, feeds the V-to-I offset, the trim and the pump.

```
            +-----+ up  +----+ icp  +--------+ vctrl +-----+ istarve +-----------------+
  ref ----->| PFD |---->| CP |----->| filter |------>| V2I |-------->| ring + MIM bank |--+--> out_buffer --> clk_out
            |     | dn  |    |      | R C1 C2|   |   |+trim|         | 3 stages, 4 bit |  |
            +-----+---->+----+      +--------+   |   +-----+         +-----------------+  |
               ^                        ^        +--> window comparators (tracking, range) |
               | fdiv                   | preset to mid-rail (control_ref)                 |
               +------------ divider: four TSPC 2/3 cells, N = 16 + n_code <--------------+
  bias: beta multiplier with start-up, servo to vdd/3 across res_high_po
```

## Constant bandwidth over N

The bank scales the load capacitance, so every band spans the same share of its own frequency over the control window and the oscillator gain is proportional to frequency, Kvco = kv f. At lock f = N Fref, so Kvco / N = kv Fref and the loop gain does not depend on N. One pump current serves every N.

The table gives Kvco / N at mid-rail for every N, each at the band that the band search picks for it (the band nearest N x 32 MHz at mid-rail), from the ring sweep of the blocks bench at tt (schematic, V-to-I and ring on the bias cell, trim at mid-code). Over N = 16 to 31 it spreads by 15.8 % of its mean (26.6 % at ss and 8.0 % at ff, same bench), inside the loop-gain spread that the bandwidth rows allow.

| N | 16 | 17 | 18 | 19 | 20 | 21 | 22 | 23 | 24 | 25 | 26 | 27 | 28 | 29 | 30 | 31 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| Kvco / N (MHz/V) | 19.63 | 20.21 | 19.08 | 19.93 | 18.94 | 20.05 | 19.14 | 18.31 | 19.69 | 18.90 | 18.18 | 17.50 | 19.08 | 18.42 | 17.80 | 17.23 |

The saw-tooth comes from the band steps: within one band N moves along the band's own curve, where kv falls slightly towards the top of the window. kv at mid-rail itself is 0.49 /V on band 0 and 0.59 to 0.62 /V on the other bands at tt.

## Results

Every figure below comes from the schematic (no block is drawn yet), from `signoff run` as `.ci/run` runs it on a clean clone. Rows with "model" are computed by the sampled loop model from block figures of the same corner. Corners are the specification's: tt (1.8 V, 27 C), ss (1.71 V, 125 C, resistors and capacitors high) and ff (1.89 V, -40 C, low).

| Row | Limit | tt | ss | ff | Bench and source |
|---|---|---|---|---|---|
| range_low, lowest frequency of band 15 (MHz) | at most 512 | 245.7 | 184.9 | 343.6 | blocks, ring sweep |
| range_high, highest frequency of band 0 (MHz) | at least 992 | 1551 | 1191 | 2030 | blocks, ring sweep |
| band_overlap (% of the narrower span) | at least 10 | 37.1 | 22.5 | 50.9 | blocks, ring sweep |
| trim_step (% of f) | at most 1 | 0.56 | 0.51 | 0.60 | blocks, ring sweep |
| divider_count, miscounted N | 0 | 0 at 2311 MHz | 0 at 1718 MHz | 0 at 3120 MHz | blocks, divider at 1.2 x the clamped ring maximum |
| bandwidth_min, bandwidth_max (MHz) | 0.8 to 2.2 | 1.35 to 1.64 | 1.06 to 1.46 | 1.59 to 1.77 | blocks, model over N and the tracking window |
| peaking (dB) | at most 2.5 | 1.77 | 1.69 | 1.98 | blocks, model |
| reference_spur (dBc) | at most -32 at ss | -94.9 | -92.7 | -90.3 | blocks, locked detector and pump bench with Kvco |
| static_phase_error_mismatch, mean -3 sigma to mean +3 sigma (ps) | within +-120 | -17.4 to 22.9 | | | pump deck, 12 fixed-seed samples at tt |
| static_phase_error (ps) | at most 120 | 12.5 | 22.5 | 6.1 | loop, settling run |
| model_agreement (% of the step) | at most 20 | 11.8 | 9.5 | 13.9 | loop, settling run against the model |
| lock_typical, lock | 1 | 1 | 1 | 1 | loop, both runs |
| power at 992 MHz (mW) | at most 28 at tt | 2.63 | 2.09 | 3.25 | loop, ten transistor cycles |

Rows for relock, cold start, the temperature ramps, jitter and the logic have no figure yet, and stand in signoff/pending with their reasons. The stretch rows (relock_fast, oscillator_fom) have none either.

Block figures that no row holds, from the same blocks bench:

| Figure | tt | ss | ff |
|---|---|---|---|
| band 0 at mid-rail (MHz) | 1363 | 1068 | 1750 |
| band 15 at mid-rail (MHz) | 302 | 222 | 431 |
| kv at mid-rail over the bands (/V) | 0.49 to 0.62 | 0.43 to 0.57 | 0.54 to 0.64 |
| clamped ring maximum (MHz) | 1926 | 1432 | 2600 |
| pump current, default code (uA), bias cell | 20.05 | 16.31 | 24.58 |
| loop R (kOhm), C1 (pF), C2 with its loads (pF) | 17.0, 37.9, 2.77 | 20.3, 42.6, 3.01 | 14.2, 33.5, 2.54 |
| detector reset pulse (ps) | 250 | 319 | 195 |
| pump up and down match over the window (%) | 0.44 | 0.84 | 0.45 |
| pump leakage at 125 C (nA) | 0.14 | 0.12 | 0.16 |
| preset settling to 1 mV (ns) | 126 | 191 | 89 |
| comparator hysteresis (mV) | 7.0 to 7.6 | 7.9 to 8.4 | 6.4 to 6.9 |

Band 0 at mid-rail stays above the plan's 1.04 GHz at ss, and band 15 below its 465 MHz at ff (457 MHz at ff and 125 C, ring bench during design). kv misses the plan's 0.5 /V within 20 % on most bands. The bandwidth rows still hold, because Icp times R is held by the shared resistor type and the spread of kv stays inside the gain range that they allow.

## The loop on transistors

The whole transistor loop at tt (N = 31, band 2, 3 us, trap with a 20 ps step) took 3358 s of CPU on this machine, which is over the 30 minutes that the specification allows for a corner. It was run at tt alone. The ss and ff loops have the same circuit and about the same number of steps and were not run whole, so the `loop` bench takes the two-run form at every corner:

- The settling run has the ring, the V-to-I and the divider as behavioural stand-ins fitted at that corner (frequency against vctrl for the chosen band, from the bench's own ring sweep), and every other block on transistors. The pump is off for 100 ns, the ring frequency is taken from the fdiv edges, and the pump then starts with the reference 1 ns late. It runs 3 us. Because nothing analog switches at the ring's rate in this run, its step is 100 ps (it gave the same phase errors within 1.1 ps as a 20 ps step at tt). Lock, the static phase error and the comparison with the model come from this run.
- Ten reference cycles run with every block on transistors, started on N x 32 MHz (one free run moves vctrl onto it) with the reference 200 ps late. They must show one fdiv edge for every reference edge, 31 ring cycles in every fdiv period, and a vctrl change of the sign of the mean phase error. Power comes from this run.

![Ring tuning at tt](doc/plots/tuning_tt.png)

![Lock after the step at tt](doc/plots/lock_tt.png)

The plots are drawn by `make plots` (tools/plots.py) from the sign-off run's folders, here from the run that `.ci/run` made on a clean clone. Note the 5 mV kick on vctrl when the pump is enabled at 97 ns: the pump's own turn-on moves vctrl up before the first down pulses, so the error grows for two cycles before it falls. The model has no such kick, and the comparison still holds within the row.

`locked` is 1 only when the settling run is locked and the ten cycles pass all three checks. The first full transistor run at tt did not lock: the first pump had a static offset of -121 ps, outside the 100 ps lock window, and that pump has since been replaced (see doc/failures).

In the ten transistor cycles the ring started at 992.1, 992.1 and 991.9 MHz (tt, ss, ff), every reference edge had its fdiv edge, every fdiv period held 31 ring cycles, and vctrl fell by 2.1, 3.4 and 1.0 mV for a mean error of -192, -316 and -118 ps. Each corner's two runs took about 11 minutes of CPU together.

CI (`.ci/run`) took 1638 s of wall time on 8 cores, with the three corners of both command benches and the mismatch samples running at once.

## Set-up and use

Two commands do all the set-up on a fresh machine with the SKY130 PDK, ngspice, xschem and `signoff` installed:

```
make signoff     # builds the netlists and runs the sign-off, the main job
make test        # installs the Python requirements and runs the tests
```

`signoff` is a tool the project needs and does not contain (read `signoff help`). Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item stands in signoff/pending, which CI prints. CI (`.ci/run`) installs what it uses, builds the netlists from the schematics, runs `make test` and then `signoff run` on every configuration in signoff/.

While designing, one bench runs at one corner with `signoff sim signoff/assure_lock.toml BENCH --corner tt`, and one block deck with `python3 -m benches.dev benches/decks/DECK.spice --corner tt` after `make dev`.

## Layout of the repository

| Path | Contents |
|---|---|
| cells/ | leaf cells as xschem schematics, the divider and the top level as SPICE |
| benches/ | the sign-off benches, block decks and behavioural stand-ins for debugging |
| assure_lock/ | measurements, deck runner and the sampled loop model |
| signoff/ | the configuration, the locked limits and the pending list |
| doc/ | cell notes, design review, failures |
| tests/ | pytest cases with known answers |
