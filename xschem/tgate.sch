v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Drawn by xschem/gen/tgate.tcl from its device table. Edit the table and rerun it.} -400 -460 0 0 0.2 0.2 {}
T {Transmission gate} -400 -400 0 0 0.6 0.6 {}
C {iopin.sym} -300 -310 0 0 {name=p1 lab=a}
C {iopin.sym} -300 -280 0 0 {name=p2 lab=b}
C {ipin.sym} -300 -250 0 0 {name=p3 lab=en}
C {ipin.sym} -300 -220 0 0 {name=p4 lab=enb}
C {iopin.sym} -300 -190 0 0 {name=p5 lab=vdd}
C {iopin.sym} -300 -160 0 0 {name=p6 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 -200 0 0 {name=MN l=0.45u w=1.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 220 -230 220 -250 {lab=a}
C {lab_pin.sym} 220 -250 1 0 {name=l1 sig_type=std_logic lab=a}
N 180 -200 160 -200 {lab=en}
C {lab_pin.sym} 160 -200 0 0 {name=l2 sig_type=std_logic lab=en}
N 220 -170 220 -150 {lab=b}
C {lab_pin.sym} 220 -150 3 0 {name=l3 sig_type=std_logic lab=b}
N 220 -200 240 -200 {lab=vss}
C {lab_pin.sym} 240 -200 0 1 {name=l4 sig_type=std_logic lab=vss}
T {W/L 1.5/0.45: Ron at the low end, gate about 3 fF} 245 -155 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 0 0 0 {name=MP l=0.45u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 220 -30 220 -50 {lab=a}
C {lab_pin.sym} 220 -50 1 0 {name=l5 sig_type=std_logic lab=a}
N 180 0 160 0 {lab=enb}
C {lab_pin.sym} 160 0 0 0 {name=l6 sig_type=std_logic lab=enb}
N 220 30 220 50 {lab=b}
C {lab_pin.sym} 220 50 3 0 {name=l7 sig_type=std_logic lab=b}
N 220 0 240 0 {lab=vdd}
C {lab_pin.sym} 240 0 0 1 {name=l8 sig_type=std_logic lab=vdd}
T {W/L 3/0.45: Ron at the high end, 3.1 kOhm worst at slow} 245 45 0 0 0.2 0.2 {}
C {capa.sym} 500 -100 0 0 {name=CA m=1 value=2f lvs_ignore=open}
N 500 -130 500 -150 {lab=a}
C {lab_pin.sym} 500 -150 1 0 {name=l9 sig_type=std_logic lab=a}
N 500 -70 500 -50 {lab=vss}
C {lab_pin.sym} 500 -50 3 0 {name=l10 sig_type=std_logic lab=vss}
T {wire load} 545 -55 0 0 0.2 0.2 {}
C {capa.sym} 700 -100 0 0 {name=CB m=1 value=2f lvs_ignore=open}
N 700 -130 700 -150 {lab=b}
C {lab_pin.sym} 700 -150 1 0 {name=l11 sig_type=std_logic lab=b}
N 700 -70 700 -50 {lab=vss}
C {lab_pin.sym} 700 -50 3 0 {name=l12 sig_type=std_logic lab=vss}
T {wire load} 745 -55 0 0 0.2 0.2 {}
