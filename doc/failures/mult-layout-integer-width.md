# Multiplier layout: integer widths and a hung extraction

The layout script first computed each transistor's gate pad from `$w / 2`. Tcl's `expr` divides two integers as integers, so a device written with `w 1` or `w 4` got its gate strap and gate stub half a finger width too low, across its own drain and source strips. KLayout reported Metal1 spacing errors there, and Magic's extraction of the same GDS wrote an infinite coupling capacitance between holdb and a. ext2spice then spent more than 15 minutes on that one capacitor without finishing, and signoff's LVS timed out.

Every half width in the script is now written as `/ 2.0`. When an LVS run hangs in ext2spice, look in the `.ext` file for a `cap` line whose value is `inf` and check the geometry of the two nets that it names.
