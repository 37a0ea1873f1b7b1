# Multiplier layout: Metal2 pads from the device generators

Magic's sg13g2 generators put a Via1 and a small Metal2 pad on every contact by default. On an rhigh of w = 0.5 um, and on the gate contact of a short transistor, that pad is 0.36 um by 0.37 um, below the kit's minimum Metal2 area of 0.144 um² (M2.d), so the drawn cell failed DRC before any wiring was added.

The script now calls the generators with `vias 0` for rhigh and `viasrc 0 viadrn 0 viagate 0` for the transistors, and makes every connection to Metal2 with its own stubs and vias.
