# Yosys passes named like Tcl commands

The synthesis script first used `yosys -import`, which makes every Yosys pass a Tcl command. The Tcl built-in `rename` then took precedence over the Yosys pass, and `rename -enumerate` stopped the script with "wrong # args: should be "rename oldName newName"".

The script now calls every pass as `yosys PASS ...` and does not import the passes. Keep this form when you add a pass, because any pass that shares its name with a Tcl command meets the same clash.
