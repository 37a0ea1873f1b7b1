v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Bias mirror} -400 -700 0 0 0.6 0.6 {}
C {iopin.sym} -300 -600 0 0 {name=p1 lab=vdd}
C {iopin.sym} -300 -560 0 0 {name=p2 lab=vss}
C {iopin.sym} -300 -520 0 0 {name=p3 lab=vddl}
C {iopin.sym} -300 -480 0 0 {name=p4 lab=iref}
C {ipin.sym} -300 -440 0 0 {name=p5 lab=pdn}
C {ipin.sym} -300 -400 0 0 {name=p6 lab=pd}
C {opin.sym} -300 -360 0 0 {name=p7 lab=ota1}
C {opin.sym} -300 -320 0 0 {name=p8 lab=ota2}
C {opin.sym} -300 -280 0 0 {name=p9 lab=mult1}
C {opin.sym} -300 -240 0 0 {name=p10 lab=mult2}
C {opin.sym} -300 -200 0 0 {name=p11 lab=mult3}
C {opin.sym} -300 -160 0 0 {name=p12 lab=mult4}
C {opin.sym} -300 -120 0 0 {name=p13 lab=bias_ok}
C {sg13g2_pr/sg13_hv_pmos.sym} 130 -500 0 0 {name=MPUB l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 150 -530 150 -550 {lab=vdd}
C {lab_pin.sym} 150 -550 1 0 {name=l1 sig_type=std_logic lab=vdd}
N 110 -500 90 -500 {lab=pdn}
C {lab_pin.sym} 90 -500 0 0 {name=l2 sig_type=std_logic lab=pdn}
N 150 -470 150 -450 {lab=pbias}
C {lab_pin.sym} 150 -450 3 0 {name=l3 sig_type=std_logic lab=pbias}
N 150 -500 210 -500 {lab=vdd}
C {lab_pin.sym} 210 -500 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {pulls mirror gates to vdd in power-down} 175 -470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 130 -250 0 0 {name=MPUC l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 150 -280 150 -300 {lab=vdd}
C {lab_pin.sym} 150 -300 1 0 {name=l5 sig_type=std_logic lab=vdd}
N 110 -250 90 -250 {lab=pdn}
C {lab_pin.sym} 90 -250 0 0 {name=l6 sig_type=std_logic lab=pdn}
N 150 -220 150 -200 {lab=pcas}
C {lab_pin.sym} 150 -200 3 0 {name=l7 sig_type=std_logic lab=pcas}
N 150 -250 210 -250 {lab=vdd}
C {lab_pin.sym} 210 -250 0 1 {name=l8 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 580 250 0 0 {name=MSW l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 600 220 600 200 {lab=pcas}
C {lab_pin.sym} 600 200 1 0 {name=l9 sig_type=std_logic lab=pcas}
N 560 250 540 250 {lab=pdn}
C {lab_pin.sym} 540 250 0 0 {name=l10 sig_type=std_logic lab=pdn}
N 600 280 600 300 {lab=iref}
C {lab_pin.sym} 600 300 3 0 {name=l11 sig_type=std_logic lab=iref}
N 600 250 660 250 {lab=vss}
C {lab_pin.sym} 660 250 0 1 {name=l12 sig_type=std_logic lab=vss}
T {NMOS switch: a PMOS lacks headroom at pcas 1.1 V (slow)} 625 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 580 500 0 0 {name=MNCLAMP l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 600 470 600 450 {lab=iref}
C {lab_pin.sym} 600 450 1 0 {name=l13 sig_type=std_logic lab=iref}
N 560 500 540 500 {lab=pd}
C {lab_pin.sym} 540 500 0 0 {name=l14 sig_type=std_logic lab=pd}
N 600 530 600 550 {lab=vss}
C {lab_pin.sym} 600 550 3 0 {name=l15 sig_type=std_logic lab=vss}
N 600 500 660 500 {lab=vss}
C {lab_pin.sym} 660 500 0 1 {name=l16 sig_type=std_logic lab=vss}
T {gives the bench sink a path in power-down} 625 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 580 -500 0 0 {name=MREF l=1u w=10u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
N 600 -530 600 -550 {lab=vdd}
C {lab_pin.sym} 600 -550 1 0 {name=l17 sig_type=std_logic lab=vdd}
N 560 -500 540 -500 {lab=pbias}
C {lab_pin.sym} 540 -500 0 0 {name=l18 sig_type=std_logic lab=pbias}
N 600 -470 600 -450 {lab=xref}
C {lab_pin.sym} 600 -450 3 0 {name=l19 sig_type=std_logic lab=xref}
N 600 -500 660 -500 {lab=vdd}
C {lab_pin.sym} 660 -500 0 1 {name=l20 sig_type=std_logic lab=vdd}
T {W/L 10/1: |Vgs| 1.1 V at 10 uA, Vdsat about 0.3 V} 625 -470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 580 -250 0 0 {name=MCREF l=1u w=10u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
N 600 -280 600 -300 {lab=xref}
C {lab_pin.sym} 600 -300 1 0 {name=l21 sig_type=std_logic lab=xref}
N 560 -250 540 -250 {lab=pcas}
C {lab_pin.sym} 540 -250 0 0 {name=l22 sig_type=std_logic lab=pcas}
N 600 -220 600 -200 {lab=pbias}
C {lab_pin.sym} 600 -200 3 0 {name=l23 sig_type=std_logic lab=pbias}
N 600 -250 660 -250 {lab=vdd}
C {lab_pin.sym} 660 -250 0 1 {name=l24 sig_type=std_logic lab=vdd}
T {cascode, same size as the mirror} 625 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 610 -80 0 0 {name=RCAS w=1u l=39u model=rhigh body=vss spiceprefix=X b=0 m=1}
N 610 -110 610 -130 {lab=pbias}
C {lab_pin.sym} 610 -130 1 0 {name=l25 sig_type=std_logic lab=pbias}
N 610 -50 610 -30 {lab=pcas}
C {lab_pin.sym} 610 -30 3 0 {name=l26 sig_type=std_logic lab=pcas}
T {55 kOhm: 0.55 V sets the mirror Vds near 0.45 V} 655 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 -500 0 0 {name=MM1 l=1u w=10u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1060 -530 1060 -550 {lab=vdd}
C {lab_pin.sym} 1060 -550 1 0 {name=l27 sig_type=std_logic lab=vdd}
N 1020 -500 1000 -500 {lab=pbias}
C {lab_pin.sym} 1000 -500 0 0 {name=l28 sig_type=std_logic lab=pbias}
N 1060 -470 1060 -450 {lab=xota1}
C {lab_pin.sym} 1060 -450 3 0 {name=l29 sig_type=std_logic lab=xota1}
N 1060 -500 1120 -500 {lab=vdd}
C {lab_pin.sym} 1120 -500 0 1 {name=l30 sig_type=std_logic lab=vdd}
T {copies MREF} 1085 -470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 -250 0 0 {name=MC1 l=1u w=10u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1060 -280 1060 -300 {lab=xota1}
C {lab_pin.sym} 1060 -300 1 0 {name=l31 sig_type=std_logic lab=xota1}
N 1020 -250 1000 -250 {lab=pcas}
C {lab_pin.sym} 1000 -250 0 0 {name=l32 sig_type=std_logic lab=pcas}
N 1060 -220 1060 -200 {lab=ota1}
C {lab_pin.sym} 1060 -200 3 0 {name=l33 sig_type=std_logic lab=ota1}
N 1060 -250 1120 -250 {lab=vdd}
C {lab_pin.sym} 1120 -250 0 1 {name=l34 sig_type=std_logic lab=vdd}
T {2 %% out to 2.0 V at 3.0 V} 1085 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1330 -500 0 0 {name=MM2 l=1u w=10u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1350 -530 1350 -550 {lab=vdd}
C {lab_pin.sym} 1350 -550 1 0 {name=l35 sig_type=std_logic lab=vdd}
N 1310 -500 1290 -500 {lab=pbias}
C {lab_pin.sym} 1290 -500 0 0 {name=l36 sig_type=std_logic lab=pbias}
N 1350 -470 1350 -450 {lab=xota2}
C {lab_pin.sym} 1350 -450 3 0 {name=l37 sig_type=std_logic lab=xota2}
N 1350 -500 1410 -500 {lab=vdd}
C {lab_pin.sym} 1410 -500 0 1 {name=l38 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1330 -250 0 0 {name=MC2 l=1u w=10u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1350 -280 1350 -300 {lab=xota2}
C {lab_pin.sym} 1350 -300 1 0 {name=l39 sig_type=std_logic lab=xota2}
N 1310 -250 1290 -250 {lab=pcas}
C {lab_pin.sym} 1290 -250 0 0 {name=l40 sig_type=std_logic lab=pcas}
N 1350 -220 1350 -200 {lab=ota2}
C {lab_pin.sym} 1350 -200 3 0 {name=l41 sig_type=std_logic lab=ota2}
N 1350 -250 1410 -250 {lab=vdd}
C {lab_pin.sym} 1410 -250 0 1 {name=l42 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1610 -500 0 0 {name=MM3 l=1u w=10u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1630 -530 1630 -550 {lab=vdd}
C {lab_pin.sym} 1630 -550 1 0 {name=l43 sig_type=std_logic lab=vdd}
N 1590 -500 1570 -500 {lab=pbias}
C {lab_pin.sym} 1570 -500 0 0 {name=l44 sig_type=std_logic lab=pbias}
N 1630 -470 1630 -450 {lab=xmult1}
C {lab_pin.sym} 1630 -450 3 0 {name=l45 sig_type=std_logic lab=xmult1}
N 1630 -500 1690 -500 {lab=vdd}
C {lab_pin.sym} 1690 -500 0 1 {name=l46 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1610 -250 0 0 {name=MC3 l=1u w=10u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1630 -280 1630 -300 {lab=xmult1}
C {lab_pin.sym} 1630 -300 1 0 {name=l47 sig_type=std_logic lab=xmult1}
N 1590 -250 1570 -250 {lab=pcas}
C {lab_pin.sym} 1570 -250 0 0 {name=l48 sig_type=std_logic lab=pcas}
N 1630 -220 1630 -200 {lab=mult1}
C {lab_pin.sym} 1630 -200 3 0 {name=l49 sig_type=std_logic lab=mult1}
N 1630 -250 1690 -250 {lab=vdd}
C {lab_pin.sym} 1690 -250 0 1 {name=l50 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1900 -500 0 0 {name=MM4 l=1u w=10u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1920 -530 1920 -550 {lab=vdd}
C {lab_pin.sym} 1920 -550 1 0 {name=l51 sig_type=std_logic lab=vdd}
N 1880 -500 1860 -500 {lab=pbias}
C {lab_pin.sym} 1860 -500 0 0 {name=l52 sig_type=std_logic lab=pbias}
N 1920 -470 1920 -450 {lab=xmult2}
C {lab_pin.sym} 1920 -450 3 0 {name=l53 sig_type=std_logic lab=xmult2}
N 1920 -500 1980 -500 {lab=vdd}
C {lab_pin.sym} 1980 -500 0 1 {name=l54 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1900 -250 0 0 {name=MC4 l=1u w=10u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1920 -280 1920 -300 {lab=xmult2}
C {lab_pin.sym} 1920 -300 1 0 {name=l55 sig_type=std_logic lab=xmult2}
N 1880 -250 1860 -250 {lab=pcas}
C {lab_pin.sym} 1860 -250 0 0 {name=l56 sig_type=std_logic lab=pcas}
N 1920 -220 1920 -200 {lab=mult2}
C {lab_pin.sym} 1920 -200 3 0 {name=l57 sig_type=std_logic lab=mult2}
N 1920 -250 1980 -250 {lab=vdd}
C {lab_pin.sym} 1980 -250 0 1 {name=l58 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 2180 -500 0 0 {name=MM5 l=1u w=10u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
N 2200 -530 2200 -550 {lab=vdd}
C {lab_pin.sym} 2200 -550 1 0 {name=l59 sig_type=std_logic lab=vdd}
N 2160 -500 2140 -500 {lab=pbias}
C {lab_pin.sym} 2140 -500 0 0 {name=l60 sig_type=std_logic lab=pbias}
N 2200 -470 2200 -450 {lab=xmult3}
C {lab_pin.sym} 2200 -450 3 0 {name=l61 sig_type=std_logic lab=xmult3}
N 2200 -500 2260 -500 {lab=vdd}
C {lab_pin.sym} 2260 -500 0 1 {name=l62 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 2180 -250 0 0 {name=MC5 l=1u w=10u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
N 2200 -280 2200 -300 {lab=xmult3}
C {lab_pin.sym} 2200 -300 1 0 {name=l63 sig_type=std_logic lab=xmult3}
N 2160 -250 2140 -250 {lab=pcas}
C {lab_pin.sym} 2140 -250 0 0 {name=l64 sig_type=std_logic lab=pcas}
N 2200 -220 2200 -200 {lab=mult3}
C {lab_pin.sym} 2200 -200 3 0 {name=l65 sig_type=std_logic lab=mult3}
N 2200 -250 2260 -250 {lab=vdd}
C {lab_pin.sym} 2260 -250 0 1 {name=l66 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 2470 -500 0 0 {name=MM6 l=1u w=10u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
N 2490 -530 2490 -550 {lab=vdd}
C {lab_pin.sym} 2490 -550 1 0 {name=l67 sig_type=std_logic lab=vdd}
N 2450 -500 2430 -500 {lab=pbias}
C {lab_pin.sym} 2430 -500 0 0 {name=l68 sig_type=std_logic lab=pbias}
N 2490 -470 2490 -450 {lab=xmult4}
C {lab_pin.sym} 2490 -450 3 0 {name=l69 sig_type=std_logic lab=xmult4}
N 2490 -500 2550 -500 {lab=vdd}
C {lab_pin.sym} 2550 -500 0 1 {name=l70 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 2470 -250 0 0 {name=MC6 l=1u w=10u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
N 2490 -280 2490 -300 {lab=xmult4}
C {lab_pin.sym} 2490 -300 1 0 {name=l71 sig_type=std_logic lab=xmult4}
N 2450 -250 2430 -250 {lab=pcas}
C {lab_pin.sym} 2430 -250 0 0 {name=l72 sig_type=std_logic lab=pcas}
N 2490 -220 2490 -200 {lab=mult4}
C {lab_pin.sym} 2490 -200 3 0 {name=l73 sig_type=std_logic lab=mult4}
N 2490 -250 2550 -250 {lab=vdd}
C {lab_pin.sym} 2550 -250 0 1 {name=l74 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 2990 -500 0 0 {name=MOK l=1u w=10u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
N 3010 -530 3010 -550 {lab=vdd}
C {lab_pin.sym} 3010 -550 1 0 {name=l75 sig_type=std_logic lab=vdd}
N 2970 -500 2950 -500 {lab=pbias}
C {lab_pin.sym} 2950 -500 0 0 {name=l76 sig_type=std_logic lab=pbias}
N 3010 -470 3010 -450 {lab=sense}
C {lab_pin.sym} 3010 -450 3 0 {name=l77 sig_type=std_logic lab=sense}
N 3010 -500 3070 -500 {lab=vdd}
C {lab_pin.sym} 3070 -500 0 1 {name=l78 sig_type=std_logic lab=vdd}
T {copy of iref, no cascode needed} 3035 -470 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3020 -250 0 0 {name=ROK w=0.5u l=73u model=rppd body=vss spiceprefix=X b=3 m=1}
N 3020 -280 3020 -300 {lab=sense}
C {lab_pin.sym} 3020 -300 1 0 {name=l79 sig_type=std_logic lab=sense}
N 3020 -220 3020 -200 {lab=vss}
C {lab_pin.sym} 3020 -200 3 0 {name=l80 sig_type=std_logic lab=vss}
T {rppd 150 kOhm: trips near 3 uA, spread 1.2x (rhigh 2.1x)} 3065 -180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3380 -300 0 0 {name=MPT l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 3400 -330 3400 -350 {lab=vddl}
C {lab_pin.sym} 3400 -350 1 0 {name=l81 sig_type=std_logic lab=vddl}
N 3360 -300 3340 -300 {lab=sense}
C {lab_pin.sym} 3340 -300 0 0 {name=l82 sig_type=std_logic lab=sense}
N 3400 -270 3400 -250 {lab=okb}
C {lab_pin.sym} 3400 -250 3 0 {name=l83 sig_type=std_logic lab=okb}
N 3400 -300 3460 -300 {lab=vddl}
C {lab_pin.sym} 3460 -300 0 1 {name=l84 sig_type=std_logic lab=vddl}
T {hv pair at vddl: trips near Vth(n), no crowbar} 3425 -270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3380 0 0 0 {name=MNT l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 3400 -30 3400 -50 {lab=okb}
C {lab_pin.sym} 3400 -50 1 0 {name=l85 sig_type=std_logic lab=okb}
N 3360 0 3340 0 {lab=sense}
C {lab_pin.sym} 3340 0 0 0 {name=l86 sig_type=std_logic lab=sense}
N 3400 30 3400 50 {lab=vss}
C {lab_pin.sym} 3400 50 3 0 {name=l87 sig_type=std_logic lab=vss}
N 3400 0 3460 0 {lab=vss}
C {lab_pin.sym} 3460 0 0 1 {name=l88 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 3700 -300 0 0 {name=MPO l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 3720 -330 3720 -350 {lab=vddl}
C {lab_pin.sym} 3720 -350 1 0 {name=l89 sig_type=std_logic lab=vddl}
N 3680 -300 3660 -300 {lab=okb}
C {lab_pin.sym} 3660 -300 0 0 {name=l90 sig_type=std_logic lab=okb}
N 3720 -270 3720 -250 {lab=bias_ok}
C {lab_pin.sym} 3720 -250 3 0 {name=l91 sig_type=std_logic lab=bias_ok}
N 3720 -300 3780 -300 {lab=vddl}
C {lab_pin.sym} 3780 -300 0 1 {name=l92 sig_type=std_logic lab=vddl}
T {output buffer at vddl} 3745 -270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3700 0 0 0 {name=MNO l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 3720 -30 3720 -50 {lab=bias_ok}
C {lab_pin.sym} 3720 -50 1 0 {name=l93 sig_type=std_logic lab=bias_ok}
N 3680 0 3660 0 {lab=okb}
C {lab_pin.sym} 3660 0 0 0 {name=l94 sig_type=std_logic lab=okb}
N 3720 30 3720 50 {lab=vss}
C {lab_pin.sym} 3720 50 3 0 {name=l95 sig_type=std_logic lab=vss}
N 3720 0 3780 0 {lab=vss}
C {lab_pin.sym} 3780 0 0 1 {name=l96 sig_type=std_logic lab=vss}
C {capa.sym} 130 800 0 0 {name=CW1 m=1 value=10f lvs_ignore=open}
N 130 770 130 750 {lab=pbias}
C {lab_pin.sym} 130 750 1 0 {name=l97 sig_type=std_logic lab=pbias}
N 130 830 130 850 {lab=vss}
C {lab_pin.sym} 130 850 3 0 {name=l98 sig_type=std_logic lab=vss}
T {wire load} 175 830 0 0 0.2 0.2 {}
C {capa.sym} 390 800 0 0 {name=CW2 m=1 value=10f lvs_ignore=open}
N 390 770 390 750 {lab=pcas}
C {lab_pin.sym} 390 750 1 0 {name=l99 sig_type=std_logic lab=pcas}
N 390 830 390 850 {lab=vss}
C {lab_pin.sym} 390 850 3 0 {name=l100 sig_type=std_logic lab=vss}
T {wire load} 435 830 0 0 0.2 0.2 {}
C {capa.sym} 650 800 0 0 {name=CW3 m=1 value=5f lvs_ignore=open}
N 650 770 650 750 {lab=iref}
C {lab_pin.sym} 650 750 1 0 {name=l101 sig_type=std_logic lab=iref}
N 650 830 650 850 {lab=vss}
C {lab_pin.sym} 650 850 3 0 {name=l102 sig_type=std_logic lab=vss}
T {wire load} 695 830 0 0 0.2 0.2 {}
C {capa.sym} 910 800 0 0 {name=CW4 m=1 value=2f lvs_ignore=open}
N 910 770 910 750 {lab=sense}
C {lab_pin.sym} 910 750 1 0 {name=l103 sig_type=std_logic lab=sense}
N 910 830 910 850 {lab=vss}
C {lab_pin.sym} 910 850 3 0 {name=l104 sig_type=std_logic lab=vss}
T {wire load} 955 830 0 0 0.2 0.2 {}
C {capa.sym} 1170 800 0 0 {name=CW5 m=1 value=2f lvs_ignore=open}
N 1170 770 1170 750 {lab=okb}
C {lab_pin.sym} 1170 750 1 0 {name=l105 sig_type=std_logic lab=okb}
N 1170 830 1170 850 {lab=vss}
C {lab_pin.sym} 1170 850 3 0 {name=l106 sig_type=std_logic lab=vss}
T {wire load} 1215 830 0 0 0.2 0.2 {}
C {capa.sym} 1430 800 0 0 {name=CW6 m=1 value=2f lvs_ignore=open}
N 1430 770 1430 750 {lab=bias_ok}
C {lab_pin.sym} 1430 750 1 0 {name=l107 sig_type=std_logic lab=bias_ok}
N 1430 830 1430 850 {lab=vss}
C {lab_pin.sym} 1430 850 3 0 {name=l108 sig_type=std_logic lab=vss}
T {wire load} 1475 830 0 0 0.2 0.2 {}
C {capa.sym} 1690 800 0 0 {name=CW7 m=1 value=5f lvs_ignore=open}
N 1690 770 1690 750 {lab=ota1}
C {lab_pin.sym} 1690 750 1 0 {name=l109 sig_type=std_logic lab=ota1}
N 1690 830 1690 850 {lab=vss}
C {lab_pin.sym} 1690 850 3 0 {name=l110 sig_type=std_logic lab=vss}
T {wire load} 1735 830 0 0 0.2 0.2 {}
C {capa.sym} 1950 800 0 0 {name=CW8 m=1 value=5f lvs_ignore=open}
N 1950 770 1950 750 {lab=ota2}
C {lab_pin.sym} 1950 750 1 0 {name=l111 sig_type=std_logic lab=ota2}
N 1950 830 1950 850 {lab=vss}
C {lab_pin.sym} 1950 850 3 0 {name=l112 sig_type=std_logic lab=vss}
T {wire load} 1995 830 0 0 0.2 0.2 {}
C {capa.sym} 2210 800 0 0 {name=CW9 m=1 value=5f lvs_ignore=open}
N 2210 770 2210 750 {lab=mult1}
C {lab_pin.sym} 2210 750 1 0 {name=l113 sig_type=std_logic lab=mult1}
N 2210 830 2210 850 {lab=vss}
C {lab_pin.sym} 2210 850 3 0 {name=l114 sig_type=std_logic lab=vss}
T {wire load} 2255 830 0 0 0.2 0.2 {}
C {capa.sym} 2470 800 0 0 {name=CW10 m=1 value=5f lvs_ignore=open}
N 2470 770 2470 750 {lab=mult2}
C {lab_pin.sym} 2470 750 1 0 {name=l115 sig_type=std_logic lab=mult2}
N 2470 830 2470 850 {lab=vss}
C {lab_pin.sym} 2470 850 3 0 {name=l116 sig_type=std_logic lab=vss}
T {wire load} 2515 830 0 0 0.2 0.2 {}
C {capa.sym} 2730 800 0 0 {name=CW11 m=1 value=5f lvs_ignore=open}
N 2730 770 2730 750 {lab=mult3}
C {lab_pin.sym} 2730 750 1 0 {name=l117 sig_type=std_logic lab=mult3}
N 2730 830 2730 850 {lab=vss}
C {lab_pin.sym} 2730 850 3 0 {name=l118 sig_type=std_logic lab=vss}
T {wire load} 2775 830 0 0 0.2 0.2 {}
C {capa.sym} 2990 800 0 0 {name=CW12 m=1 value=5f lvs_ignore=open}
N 2990 770 2990 750 {lab=mult4}
C {lab_pin.sym} 2990 750 1 0 {name=l119 sig_type=std_logic lab=mult4}
N 2990 830 2990 850 {lab=vss}
C {lab_pin.sym} 2990 850 3 0 {name=l120 sig_type=std_logic lab=vss}
T {wire load} 3035 830 0 0 0.2 0.2 {}
T {Drawn by xschem/gen/bias.py from its device table. Edit the table and rerun it.} -500 -800 0 0 0.2 0.2 {}
