# Multiplier layout: N+ beyond 20 um of a substrate tie

The ties of each transistor row were 2 um strips at the foot of the row. In the NMOS bias row, the top of MB10 (16 um by 4 um) reached 16 um above its strip, and its corner at x 47.6 um, y 290.4 um of the cell lay just over 20 um from the nearest ties at x 31.7 um and x 62.0 um. That breaks LU.b, which asks for every part of an N+ area outside a well to lie within 20 um of a substrate tie.

The sign-off's DRC passed the cell, because the kit's KLayout deck flags an N+ area only when no part of it lies within 20 um of a tie, and the foot of MB10 did.

The ties of every NMOS row now run the row's full height, with contacts along their length. No device moved.
