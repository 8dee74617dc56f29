# Starve line gain and n to p ratio set by copy drain voltages

The output diodes became three ring units each, behind a pfet mirror with a gain of three from a summing diode of two units. In the first try the nfet copy MNC that feeds the pfet output diode had its drain on istarve_p, about 0.25 V above the nfet diode it copies. The pfet copy MPM also works about 0.37 V above the summing diode, because the summing diode runs at a third of the output density. At tt with mid-rail probe drains (testbench trim, nominal) the n to p ratio of one ring stage came out at 0.88, and the pfet gain was 3.7 rather than 3.

An nfet_01v8_lvt diode MNK (W 8 L 0.5) now sits between istarve_p and the drain of MNC and lowers that drain by one gate voltage. The n to p ratio at mid-rail drains became 0.98 at tt and 0.98 at ss and 125 C, but 1.13 at ss and -40 C, where MNK's larger gate voltage leaves MNC at 0.21 V, close to triode. The pfet gain error was left in place. It raises the ring current by about 9 % over the previous cell at the same code, which the bands absorb. A cascode on MPM would remove it at the cost of headroom at ss and -40 C.
