* Flat cell in the form that the layout extraction writes, for the probe variant writer
.subckt flat vdd vss x y z
X0 x y vdd vdd sg13_hv_pmos w=4u l=2u
X1 z y x vss sg13_hv_nmos w=2u l=1u
X2 x y z vss sg13_hv_nmos w=2u l=1u
X3 w y vdd vdd sg13_hv_pmos w=4u l=2u
X4 x w vss rhigh l=6.66u w=1u
C0 x y 2e-16
C1 x z 3e-16
C2 y z 8e-16
C3 x vss 1e-15
C4 y vdd 1e-16
.ends flat
