# Pull-down gate contact landing on the starve bias line

The pull-down switch is drawn as two fingers of nfet_01v8_lvt, L 0.15. For a gate shorter than 0.26 um the kit's generator alternates the gate contacts of neighbouring fingers between the top and the bottom of the device, so one finger's contact sat below the switch, between it and the starve nfet's gate bar. There it touched istarve_n: LVS reported the istarve_n port on three nfet_01v8_lvt gates, and KLayout found poly.2, licon.2 and li.3 errors at each stage.

The switch is now generated with min_allc 0, which keeps both contacts on top, facing the input. The two contact pads are then only 0.15 um apart, so they are joined by a poly bar and a local interconnect bar. The three stages pass DRC in both decks and LVS matches.
