# Level shifter: body effect in the vddl detector string

The vddl detector biases its sense PMOS (MPSENSE) from a string of four diode-connected hv PMOS devices. In the first version every PMOS of the string had its bulk on vdd. The body effect then grew down the string, and with vddl at 0 V the string ended at 0.4 V at the typical corner instead of about 2.5 V. The off node stayed too low to turn on MNOFF, the latch node nb floated near mid-rail, and the output drivers drew about 170 uA from vdd.

Each string PMOS and MPSENSE now sits in its own n-well with the bulk tied to its source. Without vddl the string node settles at 2.2 V (slow) to 2.5 V (typical, fast) and nb is held at 0 V. If you change the string, keep the bulks on the sources.
