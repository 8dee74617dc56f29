# V-to-I gain lost to the kit resistor's mult

The first try at running the V-to-I at four times the reference current (attempt 1 on the jitter row) scaled every mirror by four and set mult=4 on the degeneration resistor RD, to quarter its resistance. The blocks bench at ss then lost lock at N = 31 in five of its ten model-row cases: the starve tables showed the offset and trim currents at their old values on a ring unit but the vctrl slope down by four.

An operating point of the starve-table deck at ss, 27 C and vctrl 1 V showed why: the input device carried 12.8 uA where 47 uA was wanted, and RD still read about 43 kOhm. In the kit's combined model set, which the sign-off header loads, the high-resistance poly subcircuit passes mult only to the mismatch terms of its two resistors; an instance multiplier does not reach them either. The MOSFET multipliers in the same cell did scale.

RD became four instances of the same L 81 resistor, RD to RD4, side by side between src and rb (attempt 2 later shortened them to L 19 for a quarter of the resistance). With them the starve tables at ss and 27 C came back to within 1 % of the earlier design on the vctrl slope, 4 % lower on the offset and 5 % lower at trim 127 (the same deck run on both netlists, schematic). No other cell uses mult on a kit resistor or capacitor.
