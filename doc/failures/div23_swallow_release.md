# div23: divider locks up after the first swallow at 3 GHz

The first div23 had a modulus flop m with m' = mod_in and not o and not m, and the output flop ended a swallow through mb, so o' = nor(o, mod_in and p and mb). divider_count at tt, 3 GHz, N = 31 gave fdiv periods of 1.8 and then 2 input cycles. After the first swallow o stayed low while m toggled on every edge, because xo reached only 0.68 V before the next edge. Ending a swallow needed the rising edge of m (the slow output of a TSPC flop), an inverter and a pull-up of four pfets in series within one input cycle. Once missed, the state repeats by itself.

We replaced the modulus flop with a delay flop, sb' = o, and made mod_out = mod_in and sb a gate. sb falls on the swallow edge through the fast falling output of its flop, so the pull-up of xo has the whole following low phase. The cell then counted right at 3 GHz at tt.
