# Metal2 notches where the switch risers end on the static starve bars

With the starve groups split, each stage's static nfet and static pfet sit in their own rows outside the fast ones, and the switches' metal2 risers now pass through the fast row's drain bar and end on the static row's bar. The bars were drawn 0.3 um tall, while the drain via pads on them are 0.4 um, so each pad stood 0.05 um proud of the bar. In the static nfet row (L 0.7, ten units) the middle drain pad lies 0.125 um from each riser, and the pad and the riser formed a notch narrower than the metal2 spacing. DRC of that drawing found 6 m2.2 errors in KLayout and 18 met2.2 errors in Magic, all on those bars.

Every starve drain bar is now 0.4 um tall, as tall as its pads, so no pad stands out of it and the notches are gone. Both decks pass.
