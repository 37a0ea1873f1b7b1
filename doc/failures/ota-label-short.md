# OTA: two labels on one wire end

Two wire-load capacitors were first placed at the same coordinates, so the labels `pb` and `x1` landed on the same point. xschem merged the two nets, wrote the netlist anyway and exited with code 10, which stopped the make rule.

Each label must sit on its own pin point. When xschem exits non-zero with no message, read the netlist for a device connected to the wrong net before you look elsewhere.
