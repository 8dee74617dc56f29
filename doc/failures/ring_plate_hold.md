# Holding the off bank plates: four holds that failed before the follower

An off bank unit's bottom plate floated on its switch's junction, so the ring's frequency crept after every start (RV9). With the estimated wire loads, 18 starve units and the W 16 pull-up switch, band 0 at mid-rail, trim 64, ss and 125 C went from 867.2 MHz 20 ns after the start to 870.0 MHz at 1.9 us, a creep of 0.33 %, and the plate's level was still moving at the end. The plate swings about 1.45 V p-p at ss and only its bottom touches the switch's junction, so the level settles on a diode's logarithmic tail.

Each hold below was run in the ring_creep deck (v2i, ring and bias cell on their schematics, 2 us, trap) at ss and 125 C, against the floating plate's 867 MHz on band 0:

| Hold | Band 0 (MHz) | Creep, 20 ns to 1.9 us | Why it failed |
|---|---|---|---|
| pfet W 0.42 L 4 to vdd, on while the unit is off | 566 | -0.014 % | its channel is a 14 fF capacitor to an AC ground, so an off unit is half on |
| nfet sink W 0.42 from istarve_n, L 0.5 to 2 | 1153 to 742 | 0.01 % | the plate is pulled until its bottom clamps 0.3 V below ground on the switch every cycle, and the frequency follows the sink's size |
| res_xhigh_po across the unit, 1 MOhm or 500 kOhm a unit | 784 or 825 | 0.01 % | the resistor's own capacitance sits on the node and the plate, and the on units leak through it (band 15 up 1.2 or 4.7 %) |
| pfet from the node biased by istarve_p | 797 | 1.0 % at tt | it only pulls the plate up, so a plate that starts above the node's top creeps down for microseconds |

Fix. A minimum pfet (W 0.42 L 0.15) from the node to the plate, gated by the same band bit as the switch, conducts while the unit is off and the node is above its threshold. The plate then follows the node over the top of every cycle and never leaves the rails (0.19 to 1.65 V at tt), whatever it held before the start. The frequency stayed within 0.002 % from 20 ns to 1.9 us at tt, ss and ff. One follower a group, not one a unit, because each follower's gate is a capacitor on the node: a follower on every unit cost 12 % of band 0 at ss (1051 against 1178 MHz with 24 starve units).
