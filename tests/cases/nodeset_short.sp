* Hierarchy for the nodeset lister with an instance one node short

.subckt leaf p q
Rinner p mid 1k
.ends leaf

.subckt top a b
XL1 a leaf
.ends top
