# Kit device generator drawing in the caller's units

The first drawing of the ring set Magic's units to microns before it asked the kit's generator for its devices. The generator reads bare numbers in the current units, so every device came out with the wrong lengths and offsets: Magic's full rules found LVT pfet gates shorter than 0.35 um (poly.1b) and poly narrower than 0.15 um, and KLayout found over 900 licon spacing errors in the starve devices.

The script now calls the generator under Magic's default units and switches to microns only for its own geometry, which it writes with explicit um suffixes. The position of each device's diffusion is read back from the generated cell rather than assumed, because a device with its gate contact on one side only is not centred on its diffusion.
