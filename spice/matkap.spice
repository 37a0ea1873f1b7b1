* Matkap

* Analog core and the wake-up sequencer at vddl
.subckt matkap inp inn outp outn vcm iref en range clk rst_n ready vdd vddl vss
xcore inp inn outp outn vcm iref pd_n hold az rng bias_ok vdd vddl vss matkap_core
xseq clk rst_n en range bias_ok pd_n hold az rng ready vddl vss matkap_seq
.ends matkap
