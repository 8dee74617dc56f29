# Starve line gain and n to p ratio set by copy drain voltages

The output diodes became three ring units each, behind a pfet mirror with a gain of three from a summing diode of two units. In the first try the nfet copy MNC that feeds the pfet output diode had its drain on istarve_p, about 0.25 V above the nfet diode it copies. The pfet copy MPM also works about 0.37 V above the summing diode, because the summing diode runs at a third of the output density. At tt with mid-rail probe drains (testbench trim, nominal) the n to p ratio of one ring stage came out at 0.88, and the pfet gain was 3.7 rather than 3.

An nfet_01v8_lvt diode MNK between istarve_p and the drain of MNC now lowers that drain by one gate voltage. With MNK at W 8 L 0.5 the ratio became 0.98 at tt and at ss and 125 C, but 1.13 at ss and -40 C, where MNK's larger gate voltage left MNC at 0.21 V, close to triode. At W 40 L 0.15 the shift is smaller, and the ratio was 0.95 at tt, 0.95 at ss and 125 C and 1.09 at ss and -40 C (nominal runs of testbench trim). A gate on istarve_n instead of istarve_p shifted further and was no better at ss and -40 C.

The pfet gain error was first left in place, which cost band overlap at ss, as the note on the compressive starve mirror records. MPS and MPM are now W 10 L 1.
