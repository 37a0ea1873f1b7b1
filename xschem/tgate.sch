v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Transmission gate} -400 -400 0 0 0.6 0.6 {}
C {iopin.sym} -300 -300 0 0 {name=p1 lab=a}
C {iopin.sym} -300 -260 0 0 {name=p2 lab=b}
C {ipin.sym} -300 -220 0 0 {name=p3 lab=en}
C {ipin.sym} -300 -180 0 0 {name=p4 lab=enb}
C {iopin.sym} -300 -140 0 0 {name=p5 lab=vdd}
C {iopin.sym} -300 -100 0 0 {name=p6 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 -200 0 0 {name=MN l=0.45u w=1.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 280 -230 280 -250 {lab=a}
C {lab_pin.sym} 280 -250 1 0 {name=l1 sig_type=std_logic lab=a}
N 240 -200 220 -200 {lab=en}
C {lab_pin.sym} 220 -200 0 0 {name=l2 sig_type=std_logic lab=en}
N 280 -170 280 -150 {lab=b}
C {lab_pin.sym} 280 -150 3 0 {name=l3 sig_type=std_logic lab=b}
N 280 -200 340 -200 {lab=vss}
C {lab_pin.sym} 340 -200 0 1 {name=l4 sig_type=std_logic lab=vss}
T {W/L 1.5/0.45: Ron at the low end, gate about 3 fF} 305 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 0 0 0 {name=MP l=0.45u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 280 -30 280 -50 {lab=a}
C {lab_pin.sym} 280 -50 1 0 {name=l5 sig_type=std_logic lab=a}
N 240 0 220 0 {lab=enb}
C {lab_pin.sym} 220 0 0 0 {name=l6 sig_type=std_logic lab=enb}
N 280 30 280 50 {lab=b}
C {lab_pin.sym} 280 50 3 0 {name=l7 sig_type=std_logic lab=b}
N 280 0 340 0 {lab=vdd}
C {lab_pin.sym} 340 0 0 1 {name=l8 sig_type=std_logic lab=vdd}
T {W/L 3/0.45: Ron at the high end, 3.1 kOhm worst at slow} 305 30 0 0 0.2 0.2 {}
C {capa.sym} 650 -100 0 0 {name=CA m=1 value=2f lvs_ignore=open}
N 650 -130 650 -150 {lab=a}
C {lab_pin.sym} 650 -150 1 0 {name=l9 sig_type=std_logic lab=a}
N 650 -70 650 -50 {lab=vss}
C {lab_pin.sym} 650 -50 3 0 {name=l10 sig_type=std_logic lab=vss}
T {wire load} 695 -70 0 0 0.2 0.2 {}
C {capa.sym} 910 -100 0 0 {name=CB m=1 value=2f lvs_ignore=open}
N 910 -130 910 -150 {lab=b}
C {lab_pin.sym} 910 -150 1 0 {name=l11 sig_type=std_logic lab=b}
N 910 -70 910 -50 {lab=vss}
C {lab_pin.sym} 910 -50 3 0 {name=l12 sig_type=std_logic lab=vss}
T {wire load} 955 -70 0 0 0.2 0.2 {}
T {Drawn by xschem/gen/tgate.py from its device table. Edit the table and rerun it.} -500 -800 0 0 0.2 0.2 {}
