v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Range switch for one copy follower} -280 -340 0 0 0.4 0.4 {}
T {on high: the follower's sink and source are fed.
on low: both are cut and its shunt gate goes to vdd,
so its copy resistor carries no current.} -280 -300 0 0 0.2 0.2 {}
C {iopin.sym} -260 -200 0 0 {name=p1 lab=vdd}
C {iopin.sym} -260 -170 0 0 {name=p2 lab=vss}
C {ipin.sym} -260 -140 0 0 {name=p3 lab=on}
C {ipin.sym} -260 -110 0 0 {name=p4 lab=onb}
C {iopin.sym} -260 -80 0 0 {name=p5 lab=ns}
C {iopin.sym} -260 -50 0 0 {name=p6 lab=ps}
C {iopin.sym} -260 -20 0 0 {name=p7 lab=y}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=M1 l=0.5u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=ns}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=on}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {W/L 2/0.5: 30 mV drop at 6 uA} 40 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 0 0 0 {name=M2 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} 180 0 0 0 {name=l6 lab=onb}
C {lab_pin.sym} 220 30 0 1 {name=l7 lab=ps}
C {lab_pin.sym} 220 0 0 1 {name=l8 lab=vdd}
T {W/L 2/0.5: small drop at 3 uA} 240 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 0 0 0 {name=M3 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 380 0 0 0 {name=l10 lab=on}
C {lab_pin.sym} 420 30 0 1 {name=l11 lab=y}
C {lab_pin.sym} 420 0 0 1 {name=l12 lab=vdd}
T {W/L 1/0.5: holds the shunt gate off} 440 40 0 0 0.15 0.15 {}
