# control_ref: 1.4 uA into vc1 with preset released

With preset_mid = 0, control_ref_leak at ff, 125 C showed 1.4 uA into vc1 and 85 nA into vctrl, against 0.1 nA. The pfet_01v8 rail switch (W 1300, L 0.15) leaks about 20 nA/um at ff, 125 C with its gate at vdd. That current overwhelmed the keeper, which ties the floating mid node to the ladder's vdd/2 tap, so mid rose towards vdd and the lvt pfet of each filter switch lost its negative gate drive.

We moved the rail switch to pfet_01v8_hvt with L 0.18, which leaks 3.4 pA/um at ff, 125 C for 6 % more on-resistance. The keeper now carries 3 to 4 nA and the ladder tap moves by less than 0.45 mV.

The next run still showed 0.19 nA into vc1 at 125 C at every corner. That was the drain junction of the vc1 nfet switch (lvt, W 60), about 3 pA per um of drain perimeter at 125 C. The nfet was cut to W 12 and the pfet side was widened to W 60 with a half-size dummy to cancel its channel charge. The worst figure is now 0.017 nA for vctrl and vc1 together.

The same bench then showed 9.2 uA of supply at ff, 125 C against 6 uA of ladder current. The pfets of the gate drivers D2 and D4 (W 4 and W 20, L 0.15) are off while preset is released and leaked 3.4 uA between them. They are now pfet_01v8_hvt, and the supply at ff, 125 C is 5.8 uA.
