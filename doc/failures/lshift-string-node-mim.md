# Level shifter: MIM capacitor on the detector string

A 7 um by 7 um cap_cmim was placed on the string node (string4) so that charge sharing lifts the off node quickly when vddl drops. At the slow corner the operating point then failed to converge (gmin and source stepping both failed), and ngspice fell back to a solution with string4 at 0.23 V. Because the string carries only femtoamperes at 0 C, the following transient never corrected it, so nb stayed near mid-rail and vdd drew 80 uA.

The MIM was replaced by the gate of an hv NMOS (MNCAP, W/L 4/4), and the operating point now converges at all three corners, also from a deliberately wrong nodeset. Note that the detector settles slowly at 0 C. If a testbench of yours shows off below 1 V with vddl absent, check first that its operating point converged.
