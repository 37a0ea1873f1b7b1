* Matkap analog core

* Biquad, bias and the four level shifters from the 1.2 V controls
.subckt matkap_core inp inn outp outn vcm iref pd_n hold az rng bias_ok vdd vddl vss
xlspd vdd vddl vss pd_n pdn3 pd3 lshift
xlshold vdd vddl vss hold hold3 holdb3 lshift
xlsaz vdd vddl vss az az3 azb3 lshift
xlsrng vdd vddl vss rng rng3 rngb3 lshift
xbias vdd vss vddl iref pdn3 pd3 ib1 ib2 ibm1 ibm2 ibm3 ibm4 bias_ok bias
xbq vdd vss inp inn outp outn vcm ib1 ib2 ibm1 ibm2 ibm3 ibm4 rng3 rngb3 hold3 holdb3 az3 azb3 pd3 pdn3 biquad
.ends matkap_core
