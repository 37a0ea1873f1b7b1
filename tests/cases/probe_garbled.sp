* Flat cell with a capacitor value that is no number in farads
.subckt flat vdd vss x y z
X0 x y vdd vdd sg13_hv_pmos w=4u l=2u
C0 x y 2f
.ends flat
