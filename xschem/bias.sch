v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Drawn by xschem/gen/bias.tcl from its device table. Edit the table and rerun it.} -400 -760 0 0 0.2 0.2 {}
T {Bias mirror} -400 -700 0 0 0.6 0.6 {}
C {iopin.sym} -300 -610 0 0 {name=p1 lab=vdd}
C {iopin.sym} -300 -580 0 0 {name=p2 lab=vss}
C {iopin.sym} -300 -550 0 0 {name=p3 lab=vddl}
C {iopin.sym} -300 -520 0 0 {name=p4 lab=iref}
C {ipin.sym} -300 -490 0 0 {name=p5 lab=pdn}
C {ipin.sym} -300 -460 0 0 {name=p6 lab=pd}
C {opin.sym} -300 -430 0 0 {name=p7 lab=ota1}
C {opin.sym} -300 -400 0 0 {name=p8 lab=ota2}
C {opin.sym} -300 -370 0 0 {name=p9 lab=mult1}
C {opin.sym} -300 -340 0 0 {name=p10 lab=mult2}
C {opin.sym} -300 -310 0 0 {name=p11 lab=mult3}
C {opin.sym} -300 -280 0 0 {name=p12 lab=mult4}
C {opin.sym} -300 -250 0 0 {name=p13 lab=bias_ok}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 -500 0 0 {name=MPUB l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 120 -530 120 -550 {lab=vdd}
C {lab_pin.sym} 120 -550 1 0 {name=l1 sig_type=std_logic lab=vdd}
N 80 -500 60 -500 {lab=pdn}
C {lab_pin.sym} 60 -500 0 0 {name=l2 sig_type=std_logic lab=pdn}
N 120 -470 120 -450 {lab=pbias}
C {lab_pin.sym} 120 -450 3 0 {name=l3 sig_type=std_logic lab=pbias}
N 120 -500 140 -500 {lab=vdd}
C {lab_pin.sym} 140 -500 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {pulls mirror gates to vdd in power-down} 145 -455 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 -250 0 0 {name=MPUC l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 120 -280 120 -300 {lab=vdd}
C {lab_pin.sym} 120 -300 1 0 {name=l5 sig_type=std_logic lab=vdd}
N 80 -250 60 -250 {lab=pdn}
C {lab_pin.sym} 60 -250 0 0 {name=l6 sig_type=std_logic lab=pdn}
N 120 -220 120 -200 {lab=pcas}
C {lab_pin.sym} 120 -200 3 0 {name=l7 sig_type=std_logic lab=pcas}
N 120 -250 140 -250 {lab=vdd}
C {lab_pin.sym} 140 -250 0 1 {name=l8 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 450 250 0 0 {name=MSW l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 470 220 470 200 {lab=pcas}
C {lab_pin.sym} 470 200 1 0 {name=l9 sig_type=std_logic lab=pcas}
N 430 250 410 250 {lab=pdn}
C {lab_pin.sym} 410 250 0 0 {name=l10 sig_type=std_logic lab=pdn}
N 470 280 470 300 {lab=iref}
C {lab_pin.sym} 470 300 3 0 {name=l11 sig_type=std_logic lab=iref}
N 470 250 490 250 {lab=vss}
C {lab_pin.sym} 490 250 0 1 {name=l12 sig_type=std_logic lab=vss}
T {NMOS switch: a PMOS lacks headroom at pcas 1.1 V (slow)} 495 295 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 450 500 0 0 {name=MNCLAMP l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 470 470 470 450 {lab=iref}
C {lab_pin.sym} 470 450 1 0 {name=l13 sig_type=std_logic lab=iref}
N 430 500 410 500 {lab=pd}
C {lab_pin.sym} 410 500 0 0 {name=l14 sig_type=std_logic lab=pd}
N 470 530 470 550 {lab=vss}
C {lab_pin.sym} 470 550 3 0 {name=l15 sig_type=std_logic lab=vss}
N 470 500 490 500 {lab=vss}
C {lab_pin.sym} 490 500 0 1 {name=l16 sig_type=std_logic lab=vss}
T {gives the bench sink a path in power-down} 495 545 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 450 -500 0 0 {name=MREF l=1u w=10u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
N 470 -530 470 -550 {lab=vdd}
C {lab_pin.sym} 470 -550 1 0 {name=l17 sig_type=std_logic lab=vdd}
N 430 -500 410 -500 {lab=pbias}
C {lab_pin.sym} 410 -500 0 0 {name=l18 sig_type=std_logic lab=pbias}
N 470 -470 470 -450 {lab=xref}
C {lab_pin.sym} 470 -450 3 0 {name=l19 sig_type=std_logic lab=xref}
N 470 -500 490 -500 {lab=vdd}
C {lab_pin.sym} 490 -500 0 1 {name=l20 sig_type=std_logic lab=vdd}
T {W/L 10/1: |Vgs| 1.1 V at 10 uA, Vdsat about 0.3 V} 495 -455 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 450 -250 0 0 {name=MCREF l=1u w=10u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
N 470 -280 470 -300 {lab=xref}
C {lab_pin.sym} 470 -300 1 0 {name=l21 sig_type=std_logic lab=xref}
N 430 -250 410 -250 {lab=pcas}
C {lab_pin.sym} 410 -250 0 0 {name=l22 sig_type=std_logic lab=pcas}
N 470 -220 470 -200 {lab=pbias}
C {lab_pin.sym} 470 -200 3 0 {name=l23 sig_type=std_logic lab=pbias}
N 470 -250 490 -250 {lab=vdd}
C {lab_pin.sym} 490 -250 0 1 {name=l24 sig_type=std_logic lab=vdd}
T {cascode, same size as the mirror} 495 -205 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 470 -80 0 0 {name=RCAS w=1u l=39u model=rhigh body=vss spiceprefix=X b=0 m=1}
N 470 -110 470 -130 {lab=pbias}
C {lab_pin.sym} 470 -130 1 0 {name=l25 sig_type=std_logic lab=pbias}
N 470 -50 470 -30 {lab=pcas}
C {lab_pin.sym} 470 -30 3 0 {name=l26 sig_type=std_logic lab=pcas}
T {55 kOhm: 0.55 V sets the mirror Vds near 0.45 V} 515 -35 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1020 -500 0 0 {name=MM1 l=1u w=10u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1040 -530 1040 -550 {lab=vdd}
C {lab_pin.sym} 1040 -550 1 0 {name=l27 sig_type=std_logic lab=vdd}
N 1000 -500 980 -500 {lab=pbias}
C {lab_pin.sym} 980 -500 0 0 {name=l28 sig_type=std_logic lab=pbias}
N 1040 -470 1040 -450 {lab=xota1}
C {lab_pin.sym} 1040 -450 3 0 {name=l29 sig_type=std_logic lab=xota1}
N 1040 -500 1060 -500 {lab=vdd}
C {lab_pin.sym} 1060 -500 0 1 {name=l30 sig_type=std_logic lab=vdd}
T {copies MREF} 1065 -455 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1020 -250 0 0 {name=MC1 l=1u w=10u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1040 -280 1040 -300 {lab=xota1}
C {lab_pin.sym} 1040 -300 1 0 {name=l31 sig_type=std_logic lab=xota1}
N 1000 -250 980 -250 {lab=pcas}
C {lab_pin.sym} 980 -250 0 0 {name=l32 sig_type=std_logic lab=pcas}
N 1040 -220 1040 -200 {lab=ota1}
C {lab_pin.sym} 1040 -200 3 0 {name=l33 sig_type=std_logic lab=ota1}
N 1040 -250 1060 -250 {lab=vdd}
C {lab_pin.sym} 1060 -250 0 1 {name=l34 sig_type=std_logic lab=vdd}
T {2 % out to 2.0 V at 3.0 V} 1065 -205 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1240 -500 0 0 {name=MM2 l=1u w=10u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1260 -530 1260 -550 {lab=vdd}
C {lab_pin.sym} 1260 -550 1 0 {name=l35 sig_type=std_logic lab=vdd}
N 1220 -500 1200 -500 {lab=pbias}
C {lab_pin.sym} 1200 -500 0 0 {name=l36 sig_type=std_logic lab=pbias}
N 1260 -470 1260 -450 {lab=xota2}
C {lab_pin.sym} 1260 -450 3 0 {name=l37 sig_type=std_logic lab=xota2}
N 1260 -500 1280 -500 {lab=vdd}
C {lab_pin.sym} 1280 -500 0 1 {name=l38 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1240 -250 0 0 {name=MC2 l=1u w=10u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1260 -280 1260 -300 {lab=xota2}
C {lab_pin.sym} 1260 -300 1 0 {name=l39 sig_type=std_logic lab=xota2}
N 1220 -250 1200 -250 {lab=pcas}
C {lab_pin.sym} 1200 -250 0 0 {name=l40 sig_type=std_logic lab=pcas}
N 1260 -220 1260 -200 {lab=ota2}
C {lab_pin.sym} 1260 -200 3 0 {name=l41 sig_type=std_logic lab=ota2}
N 1260 -250 1280 -250 {lab=vdd}
C {lab_pin.sym} 1280 -250 0 1 {name=l42 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1460 -500 0 0 {name=MM3 l=1u w=10u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1480 -530 1480 -550 {lab=vdd}
C {lab_pin.sym} 1480 -550 1 0 {name=l43 sig_type=std_logic lab=vdd}
N 1440 -500 1420 -500 {lab=pbias}
C {lab_pin.sym} 1420 -500 0 0 {name=l44 sig_type=std_logic lab=pbias}
N 1480 -470 1480 -450 {lab=xmult1}
C {lab_pin.sym} 1480 -450 3 0 {name=l45 sig_type=std_logic lab=xmult1}
N 1480 -500 1500 -500 {lab=vdd}
C {lab_pin.sym} 1500 -500 0 1 {name=l46 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1460 -250 0 0 {name=MC3 l=1u w=10u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1480 -280 1480 -300 {lab=xmult1}
C {lab_pin.sym} 1480 -300 1 0 {name=l47 sig_type=std_logic lab=xmult1}
N 1440 -250 1420 -250 {lab=pcas}
C {lab_pin.sym} 1420 -250 0 0 {name=l48 sig_type=std_logic lab=pcas}
N 1480 -220 1480 -200 {lab=mult1}
C {lab_pin.sym} 1480 -200 3 0 {name=l49 sig_type=std_logic lab=mult1}
N 1480 -250 1500 -250 {lab=vdd}
C {lab_pin.sym} 1500 -250 0 1 {name=l50 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 -500 0 0 {name=MM4 l=1u w=10u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1700 -530 1700 -550 {lab=vdd}
C {lab_pin.sym} 1700 -550 1 0 {name=l51 sig_type=std_logic lab=vdd}
N 1660 -500 1640 -500 {lab=pbias}
C {lab_pin.sym} 1640 -500 0 0 {name=l52 sig_type=std_logic lab=pbias}
N 1700 -470 1700 -450 {lab=xmult2}
C {lab_pin.sym} 1700 -450 3 0 {name=l53 sig_type=std_logic lab=xmult2}
N 1700 -500 1720 -500 {lab=vdd}
C {lab_pin.sym} 1720 -500 0 1 {name=l54 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 -250 0 0 {name=MC4 l=1u w=10u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1700 -280 1700 -300 {lab=xmult2}
C {lab_pin.sym} 1700 -300 1 0 {name=l55 sig_type=std_logic lab=xmult2}
N 1660 -250 1640 -250 {lab=pcas}
C {lab_pin.sym} 1640 -250 0 0 {name=l56 sig_type=std_logic lab=pcas}
N 1700 -220 1700 -200 {lab=mult2}
C {lab_pin.sym} 1700 -200 3 0 {name=l57 sig_type=std_logic lab=mult2}
N 1700 -250 1720 -250 {lab=vdd}
C {lab_pin.sym} 1720 -250 0 1 {name=l58 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1900 -500 0 0 {name=MM5 l=1u w=10u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1920 -530 1920 -550 {lab=vdd}
C {lab_pin.sym} 1920 -550 1 0 {name=l59 sig_type=std_logic lab=vdd}
N 1880 -500 1860 -500 {lab=pbias}
C {lab_pin.sym} 1860 -500 0 0 {name=l60 sig_type=std_logic lab=pbias}
N 1920 -470 1920 -450 {lab=xmult3}
C {lab_pin.sym} 1920 -450 3 0 {name=l61 sig_type=std_logic lab=xmult3}
N 1920 -500 1940 -500 {lab=vdd}
C {lab_pin.sym} 1940 -500 0 1 {name=l62 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1900 -250 0 0 {name=MC5 l=1u w=10u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1920 -280 1920 -300 {lab=xmult3}
C {lab_pin.sym} 1920 -300 1 0 {name=l63 sig_type=std_logic lab=xmult3}
N 1880 -250 1860 -250 {lab=pcas}
C {lab_pin.sym} 1860 -250 0 0 {name=l64 sig_type=std_logic lab=pcas}
N 1920 -220 1920 -200 {lab=mult3}
C {lab_pin.sym} 1920 -200 3 0 {name=l65 sig_type=std_logic lab=mult3}
N 1920 -250 1940 -250 {lab=vdd}
C {lab_pin.sym} 1940 -250 0 1 {name=l66 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 2120 -500 0 0 {name=MM6 l=1u w=10u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
N 2140 -530 2140 -550 {lab=vdd}
C {lab_pin.sym} 2140 -550 1 0 {name=l67 sig_type=std_logic lab=vdd}
N 2100 -500 2080 -500 {lab=pbias}
C {lab_pin.sym} 2080 -500 0 0 {name=l68 sig_type=std_logic lab=pbias}
N 2140 -470 2140 -450 {lab=xmult4}
C {lab_pin.sym} 2140 -450 3 0 {name=l69 sig_type=std_logic lab=xmult4}
N 2140 -500 2160 -500 {lab=vdd}
C {lab_pin.sym} 2160 -500 0 1 {name=l70 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 2120 -250 0 0 {name=MC6 l=1u w=10u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
N 2140 -280 2140 -300 {lab=xmult4}
C {lab_pin.sym} 2140 -300 1 0 {name=l71 sig_type=std_logic lab=xmult4}
N 2100 -250 2080 -250 {lab=pcas}
C {lab_pin.sym} 2080 -250 0 0 {name=l72 sig_type=std_logic lab=pcas}
N 2140 -220 2140 -200 {lab=mult4}
C {lab_pin.sym} 2140 -200 3 0 {name=l73 sig_type=std_logic lab=mult4}
N 2140 -250 2160 -250 {lab=vdd}
C {lab_pin.sym} 2160 -250 0 1 {name=l74 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 2300 -500 0 0 {name=MOK l=1u w=10u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
N 2320 -530 2320 -550 {lab=vdd}
C {lab_pin.sym} 2320 -550 1 0 {name=l75 sig_type=std_logic lab=vdd}
N 2280 -500 2260 -500 {lab=pbias}
C {lab_pin.sym} 2260 -500 0 0 {name=l76 sig_type=std_logic lab=pbias}
N 2320 -470 2320 -450 {lab=sense}
C {lab_pin.sym} 2320 -450 3 0 {name=l77 sig_type=std_logic lab=sense}
N 2320 -500 2340 -500 {lab=vdd}
C {lab_pin.sym} 2340 -500 0 1 {name=l78 sig_type=std_logic lab=vdd}
T {copy of iref, no cascode needed} 2345 -455 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2320 -250 0 0 {name=ROK w=0.5u l=73u model=rppd body=vss spiceprefix=X b=3 m=1}
N 2320 -280 2320 -300 {lab=sense}
C {lab_pin.sym} 2320 -300 1 0 {name=l79 sig_type=std_logic lab=sense}
N 2320 -220 2320 -200 {lab=vss}
C {lab_pin.sym} 2320 -200 3 0 {name=l80 sig_type=std_logic lab=vss}
T {rppd 150 kOhm: trips near 3 uA, spread 1.2x (rhigh 2.1x)} 2365 -205 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2600 -300 0 0 {name=MPT l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 2620 -330 2620 -350 {lab=vddl}
C {lab_pin.sym} 2620 -350 1 0 {name=l81 sig_type=std_logic lab=vddl}
N 2580 -300 2560 -300 {lab=sense}
C {lab_pin.sym} 2560 -300 0 0 {name=l82 sig_type=std_logic lab=sense}
N 2620 -270 2620 -250 {lab=okb}
C {lab_pin.sym} 2620 -250 3 0 {name=l83 sig_type=std_logic lab=okb}
N 2620 -300 2640 -300 {lab=vddl}
C {lab_pin.sym} 2640 -300 0 1 {name=l84 sig_type=std_logic lab=vddl}
T {hv pair at vddl: trips near Vth(n), no crowbar} 2645 -255 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2600 0 0 0 {name=MNT l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 2620 -30 2620 -50 {lab=okb}
C {lab_pin.sym} 2620 -50 1 0 {name=l85 sig_type=std_logic lab=okb}
N 2580 0 2560 0 {lab=sense}
C {lab_pin.sym} 2560 0 0 0 {name=l86 sig_type=std_logic lab=sense}
N 2620 30 2620 50 {lab=vss}
C {lab_pin.sym} 2620 50 3 0 {name=l87 sig_type=std_logic lab=vss}
N 2620 0 2640 0 {lab=vss}
C {lab_pin.sym} 2640 0 0 1 {name=l88 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 2850 -300 0 0 {name=MPO l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 2870 -330 2870 -350 {lab=vddl}
C {lab_pin.sym} 2870 -350 1 0 {name=l89 sig_type=std_logic lab=vddl}
N 2830 -300 2810 -300 {lab=okb}
C {lab_pin.sym} 2810 -300 0 0 {name=l90 sig_type=std_logic lab=okb}
N 2870 -270 2870 -250 {lab=bias_ok}
C {lab_pin.sym} 2870 -250 3 0 {name=l91 sig_type=std_logic lab=bias_ok}
N 2870 -300 2890 -300 {lab=vddl}
C {lab_pin.sym} 2890 -300 0 1 {name=l92 sig_type=std_logic lab=vddl}
T {output buffer at vddl} 2895 -255 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2850 0 0 0 {name=MNO l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 2870 -30 2870 -50 {lab=bias_ok}
C {lab_pin.sym} 2870 -50 1 0 {name=l93 sig_type=std_logic lab=bias_ok}
N 2830 0 2810 0 {lab=okb}
C {lab_pin.sym} 2810 0 0 0 {name=l94 sig_type=std_logic lab=okb}
N 2870 30 2870 50 {lab=vss}
C {lab_pin.sym} 2870 50 3 0 {name=l95 sig_type=std_logic lab=vss}
N 2870 0 2890 0 {lab=vss}
C {lab_pin.sym} 2890 0 0 1 {name=l96 sig_type=std_logic lab=vss}
C {capa.sym} 100 800 0 0 {name=CW1 m=1 value=10f lvs_ignore=open}
N 100 770 100 750 {lab=pbias}
C {lab_pin.sym} 100 750 1 0 {name=l97 sig_type=std_logic lab=pbias}
N 100 830 100 850 {lab=vss}
C {lab_pin.sym} 100 850 3 0 {name=l98 sig_type=std_logic lab=vss}
T {wire load} 145 845 0 0 0.2 0.2 {}
C {capa.sym} 300 800 0 0 {name=CW2 m=1 value=10f lvs_ignore=open}
N 300 770 300 750 {lab=pcas}
C {lab_pin.sym} 300 750 1 0 {name=l99 sig_type=std_logic lab=pcas}
N 300 830 300 850 {lab=vss}
C {lab_pin.sym} 300 850 3 0 {name=l100 sig_type=std_logic lab=vss}
T {wire load} 345 845 0 0 0.2 0.2 {}
C {capa.sym} 500 800 0 0 {name=CW3 m=1 value=5f lvs_ignore=open}
N 500 770 500 750 {lab=iref}
C {lab_pin.sym} 500 750 1 0 {name=l101 sig_type=std_logic lab=iref}
N 500 830 500 850 {lab=vss}
C {lab_pin.sym} 500 850 3 0 {name=l102 sig_type=std_logic lab=vss}
T {wire load} 545 845 0 0 0.2 0.2 {}
C {capa.sym} 700 800 0 0 {name=CW4 m=1 value=2f lvs_ignore=open}
N 700 770 700 750 {lab=sense}
C {lab_pin.sym} 700 750 1 0 {name=l103 sig_type=std_logic lab=sense}
N 700 830 700 850 {lab=vss}
C {lab_pin.sym} 700 850 3 0 {name=l104 sig_type=std_logic lab=vss}
T {wire load} 745 845 0 0 0.2 0.2 {}
C {capa.sym} 900 800 0 0 {name=CW5 m=1 value=2f lvs_ignore=open}
N 900 770 900 750 {lab=okb}
C {lab_pin.sym} 900 750 1 0 {name=l105 sig_type=std_logic lab=okb}
N 900 830 900 850 {lab=vss}
C {lab_pin.sym} 900 850 3 0 {name=l106 sig_type=std_logic lab=vss}
T {wire load} 945 845 0 0 0.2 0.2 {}
C {capa.sym} 1100 800 0 0 {name=CW6 m=1 value=2f lvs_ignore=open}
N 1100 770 1100 750 {lab=bias_ok}
C {lab_pin.sym} 1100 750 1 0 {name=l107 sig_type=std_logic lab=bias_ok}
N 1100 830 1100 850 {lab=vss}
C {lab_pin.sym} 1100 850 3 0 {name=l108 sig_type=std_logic lab=vss}
T {wire load} 1145 845 0 0 0.2 0.2 {}
C {capa.sym} 1300 800 0 0 {name=CW7 m=1 value=5f lvs_ignore=open}
N 1300 770 1300 750 {lab=ota1}
C {lab_pin.sym} 1300 750 1 0 {name=l109 sig_type=std_logic lab=ota1}
N 1300 830 1300 850 {lab=vss}
C {lab_pin.sym} 1300 850 3 0 {name=l110 sig_type=std_logic lab=vss}
T {wire load} 1345 845 0 0 0.2 0.2 {}
C {capa.sym} 1500 800 0 0 {name=CW8 m=1 value=5f lvs_ignore=open}
N 1500 770 1500 750 {lab=ota2}
C {lab_pin.sym} 1500 750 1 0 {name=l111 sig_type=std_logic lab=ota2}
N 1500 830 1500 850 {lab=vss}
C {lab_pin.sym} 1500 850 3 0 {name=l112 sig_type=std_logic lab=vss}
T {wire load} 1545 845 0 0 0.2 0.2 {}
C {capa.sym} 1700 800 0 0 {name=CW9 m=1 value=5f lvs_ignore=open}
N 1700 770 1700 750 {lab=mult1}
C {lab_pin.sym} 1700 750 1 0 {name=l113 sig_type=std_logic lab=mult1}
N 1700 830 1700 850 {lab=vss}
C {lab_pin.sym} 1700 850 3 0 {name=l114 sig_type=std_logic lab=vss}
T {wire load} 1745 845 0 0 0.2 0.2 {}
C {capa.sym} 1900 800 0 0 {name=CW10 m=1 value=5f lvs_ignore=open}
N 1900 770 1900 750 {lab=mult2}
C {lab_pin.sym} 1900 750 1 0 {name=l115 sig_type=std_logic lab=mult2}
N 1900 830 1900 850 {lab=vss}
C {lab_pin.sym} 1900 850 3 0 {name=l116 sig_type=std_logic lab=vss}
T {wire load} 1945 845 0 0 0.2 0.2 {}
C {capa.sym} 2100 800 0 0 {name=CW11 m=1 value=5f lvs_ignore=open}
N 2100 770 2100 750 {lab=mult3}
C {lab_pin.sym} 2100 750 1 0 {name=l117 sig_type=std_logic lab=mult3}
N 2100 830 2100 850 {lab=vss}
C {lab_pin.sym} 2100 850 3 0 {name=l118 sig_type=std_logic lab=vss}
T {wire load} 2145 845 0 0 0.2 0.2 {}
C {capa.sym} 2300 800 0 0 {name=CW12 m=1 value=5f lvs_ignore=open}
N 2300 770 2300 750 {lab=mult4}
C {lab_pin.sym} 2300 750 1 0 {name=l119 sig_type=std_logic lab=mult4}
N 2300 830 2300 850 {lab=vss}
C {lab_pin.sym} 2300 850 3 0 {name=l120 sig_type=std_logic lab=vss}
T {wire load} 2345 845 0 0 0.2 0.2 {}
