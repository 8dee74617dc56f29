# Oscillator gain spread beyond 20 % over bands and corners

With v2i and ring together in ring_tune, kv at mid-rail came out between 0.39 /V (band 0, ss, 125 C) and 0.70 /V (band 15, ff, -40 C) against 0.5 /V within 20 %. At tt alone it spans 0.49 to 0.62 /V.

Two effects add up. The ring's frequency follows its starve current with an exponent below 1, because the switches still limit part of each transition at these speeds. The exponent is about 0.7 on band 0 and 0.85 on band 15 at tt, and lower when the devices are slow or hot. The v2i gain (dI/dV)/I is also higher when cold, because the input's gate-source voltage rises at low temperature and leaves less input current in the total. Larger switches did not help, since at the same band-0 frequency they need proportionally more current and the exponent returns to the same value.

Not fixed. The kv was centred near 0.5 /V over the three corners (geometric mean of the extremes 0.52 /V). A fix would need a v2i gain that rises at the slow corner and with temperature, or a ring whose frequency follows its current more closely.
