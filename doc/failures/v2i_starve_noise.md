# Starve mirror noise gain

The first jitter estimate gave 64.9 ps at tt and 67.6 ps at ss against a limit of 15 ps at ss, and nearly all of it came from the V-to-I. The V-to-I ran at the bias cell's 20 uA, and its output diodes were three ring starve units each, with every ring stage copying them 28 to 3. A mirror that copies with gain G passes its diode's noise current on G times larger, while the copy's own noise grows only as the square root of its size. The nfet output diode MNO2, of 0.3 um long devices, gave 57.6 ps at tt by its flicker noise alone, and the same noise reached all three stages at once, so it moved the ring's frequency three times as much, in power, as the same noise in one stage. The summing diode, offset units and trim units, at a small share of the ring's current, added about 20 ps of white noise.

The fix spends current, of which the loop used under 4 mW of its 28 mW. The V-to-I runs at 16 times the reference. Its output diodes are nine stages' worth of starve devices on the n line and four on the p line, because the ring's frequency moves about three times as much for a volt on the n line. A stage therefore copies a small share of each diode, and the diode's noise reaches it smaller than that stage's own. The estimate fell to 13.8 ps at ss and 14.3 ps at tt, for about 15 mW more at tt. The steps and their figures are in the attempts on the jitter row.
