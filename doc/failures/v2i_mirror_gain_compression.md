# Band overlap lost at ss to a compressive starve mirror

The first three-unit output diodes were fed through a summing diode MPS of two ring pfet units (W 3.5 L 0.35) and a copy MPM of six. MPM worked about 0.37 V above the drain voltage of MPS at tt, so its gain was about 3.7 rather than 3. That excess falls as the current rises, because the summing diode's gate voltage rises and the nfet diode's gate voltage rises with it, so the mirror compressed the V-to-I's relative gain. In testbench v2i_dc (dI/dV)/I over 0.45 to 0.55 vdd fell from 0.614 to 0.567 /V at tt and from 0.564 to 0.521 /V at ss and 125 C. In the ring sweep of benches/oscillator.py at ss the spans over the window fell to 20.2 to 26.0 % and the adjacent band overlap to 9.3 %, against at least 10 %.

MPS and MPM do not need the ring's unit geometry, since the ring copies the output diodes and not MPS. They became W 10 L 1, with the same W/L and a much smaller output conductance. In v2i_dc the relative gain rose to 0.677 /V at tt and 0.619 /V at ss and 125 C, and the output current at mid-rail came within 6 % of the previous single-unit cell.
