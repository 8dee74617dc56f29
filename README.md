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

@TECHNIQUE@

## Results

@RESULTS@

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
| tools/schematics/ | the scripts that draw the schematics |
| benches/ | the sign-off benches, block decks and behavioural stand-ins for debugging |
| assure_lock/ | measurements, deck runner and the sampled loop model |
| signoff/ | the configuration, the locked limits and the pending list |
| doc/ | cell notes, design review, failures |
| tests/ | pytest cases with known answers |
