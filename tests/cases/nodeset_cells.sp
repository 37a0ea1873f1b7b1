* Hierarchy for the nodeset lister: a top cell with two leaves, one a kit device

.subckt leaf p q vss
Rinner p mid 1k
XM1 mid q vss vss sg13_hv_nmos w=1u l=1u ng=1 m=1
.ends leaf

.subckt top a b vss
XL1 a n1 vss leaf
XL2 n1 b vss leaf
vprobe_cut n1 probe_cut 0
c1 probe_cut vss 1p
xr n1 b vss rppd w=0.5u l=10u m=1 b=0
.ends top
