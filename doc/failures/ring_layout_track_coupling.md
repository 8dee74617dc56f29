# Unequal coupling between the ring node tracks

Each ring node reaches the next stage on its own metal4 track, and every track runs the full two-stage span so that the three nodes carry the same wire. In the first drawing the three tracks ran side by side, 2 um apart. The middle one (n2) then had both others as neighbours, and Magic's extraction of that drawing gave 2.96 fF from n1 to n2 and 3.19 fF from n2 to n3, but only 1.09 fF from n1 to n3. Since neighbouring ring nodes switch in opposite directions, that is a larger load on n2 than on the others, and unequal stage delays.

Vss shields on metal4 now run between the tracks and outside them, so every track has a grounded neighbour on both sides. The shields add capacitance to ground, so the pitch was swept by extracting the drawing at 2.4, 3.2, 4.0 and 4.8 um (with the W 6 switches of that day): the node capacitance was lowest at 4.0 um, about 1 fF a node below 2.4 um and a few tenths below 4.8 um, where the input stubs grow. With the tracks 4 um apart the node-to-node couplings are 1.19 to 1.32 fF, and the extracted wiring on n1, n2 and n3 was 40.3, 40.0 and 39.9 fF, within 1 % (signoff extract on the drawing with 20 starve units). The final drawing (28 starve units, 2.9 um bank units) gives 44.9, 44.7 and 44.5 fF.
