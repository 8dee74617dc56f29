# div23: extra swallow when xo rises too slowly

With out taken from yo and the swallow devices of the output flop widened to W 1, divider_count at tt gave 32 for N = 31 at 3 GHz, and 18 for N = 16 at 4 GHz. In both runs xo reached only 0.86 V in the low phase where o had to rise, so o stayed low for one more input cycle. The pull-up of xo had four pfets of W 1.2 in series (the reset device, the swallow group, o and the clock), and the wider nfets had added to the load on xo. N = 16 failed where only the p device of the swallow group conducts, since mod_in and sb are both high in that cycle.

We took the reset device out of that stack. The xo pull-up is now gated by clk1, a NAND of the buffered clock and rst_n that stays high in reset, and the remaining three pfets are W 2. All 16 ratios count right at 3 GHz at tt, and the four ratios used for the frequency scans count right at 4 GHz.
