v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Level shifter 1.2 V to 3.3 V} -400 -1360 0 0 0.6 0.6 {}
C {iopin.sym} -300 -1260 0 0 {name=p1 lab=vdd}
C {iopin.sym} -300 -1220 0 0 {name=p2 lab=vddl}
C {iopin.sym} -300 -1180 0 0 {name=p3 lab=vss}
C {ipin.sym} -300 -1140 0 0 {name=p4 lab=in}
C {opin.sym} -300 -1100 0 0 {name=p5 lab=out}
C {opin.sym} -300 -1060 0 0 {name=p6 lab=outb}
C {sg13g2_pr/sg13_lv_pmos.sym} 130 -200 0 0 {name=MPI1 l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 150 -230 150 -250 {lab=vddl}
C {lab_pin.sym} 150 -250 1 0 {name=l1 sig_type=std_logic lab=vddl}
N 110 -200 90 -200 {lab=in}
C {lab_pin.sym} 90 -200 0 0 {name=l2 sig_type=std_logic lab=in}
N 150 -170 150 -150 {lab=inb}
C {lab_pin.sym} 150 -150 3 0 {name=l3 sig_type=std_logic lab=inb}
N 150 -200 210 -200 {lab=vddl}
C {lab_pin.sym} 210 -200 0 1 {name=l4 sig_type=std_logic lab=vddl}
T {W/L 1/0.5: lv buffer isolates in, low leakage} 175 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 130 100 0 0 {name=MNI1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 150 70 150 50 {lab=inb}
C {lab_pin.sym} 150 50 1 0 {name=l5 sig_type=std_logic lab=inb}
N 110 100 90 100 {lab=in}
C {lab_pin.sym} 90 100 0 0 {name=l6 sig_type=std_logic lab=in}
N 150 130 150 150 {lab=vss}
C {lab_pin.sym} 150 150 3 0 {name=l7 sig_type=std_logic lab=vss}
N 150 100 210 100 {lab=vss}
C {lab_pin.sym} 210 100 0 1 {name=l8 sig_type=std_logic lab=vss}
T {hv 1/0.45: lv NMOS leaks 9 nA at 100 C} 175 130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 -200 0 0 {name=MPI2 l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 480 -230 480 -250 {lab=vddl}
C {lab_pin.sym} 480 -250 1 0 {name=l9 sig_type=std_logic lab=vddl}
N 440 -200 420 -200 {lab=inb}
C {lab_pin.sym} 420 -200 0 0 {name=l10 sig_type=std_logic lab=inb}
N 480 -170 480 -150 {lab=inp}
C {lab_pin.sym} 480 -150 3 0 {name=l11 sig_type=std_logic lab=inp}
N 480 -200 540 -200 {lab=vddl}
C {lab_pin.sym} 540 -200 0 1 {name=l12 sig_type=std_logic lab=vddl}
T {W/L 1/0.5: drives the MN1 gate} 505 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 460 100 0 0 {name=MNI2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 480 70 480 50 {lab=inp}
C {lab_pin.sym} 480 50 1 0 {name=l13 sig_type=std_logic lab=inp}
N 440 100 420 100 {lab=inb}
C {lab_pin.sym} 420 100 0 0 {name=l14 sig_type=std_logic lab=inb}
N 480 130 480 150 {lab=vss}
C {lab_pin.sym} 480 150 3 0 {name=l15 sig_type=std_logic lab=vss}
N 480 100 540 100 {lab=vss}
C {lab_pin.sym} 540 100 0 1 {name=l16 sig_type=std_logic lab=vss}
T {hv 1/0.45: low leakage} 505 130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 -200 0 0 {name=MP1 l=1u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 860 -230 860 -250 {lab=vdd}
C {lab_pin.sym} 860 -250 1 0 {name=l17 sig_type=std_logic lab=vdd}
N 820 -200 800 -200 {lab=nb}
C {lab_pin.sym} 800 -200 0 0 {name=l18 sig_type=std_logic lab=nb}
N 860 -170 860 -150 {lab=na}
C {lab_pin.sym} 860 -150 3 0 {name=l19 sig_type=std_logic lab=na}
N 860 -200 920 -200 {lab=vdd}
C {lab_pin.sym} 920 -200 0 1 {name=l20 sig_type=std_logic lab=vdd}
T {W/L 0.5/1: weak, MN1 wins at 1.08 V} 885 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1170 -200 0 0 {name=MP2 l=1u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1190 -230 1190 -250 {lab=vdd}
C {lab_pin.sym} 1190 -250 1 0 {name=l21 sig_type=std_logic lab=vdd}
N 1150 -200 1130 -200 {lab=na}
C {lab_pin.sym} 1130 -200 0 0 {name=l22 sig_type=std_logic lab=na}
N 1190 -170 1190 -150 {lab=nb}
C {lab_pin.sym} 1190 -150 3 0 {name=l23 sig_type=std_logic lab=nb}
N 1190 -200 1250 -200 {lab=vdd}
C {lab_pin.sym} 1250 -200 0 1 {name=l24 sig_type=std_logic lab=vdd}
T {W/L 0.5/1: weak, MN2 wins at 1.08 V} 1215 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 100 0 0 {name=MN1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 860 70 860 50 {lab=na}
C {lab_pin.sym} 860 50 1 0 {name=l25 sig_type=std_logic lab=na}
N 820 100 800 100 {lab=inp}
C {lab_pin.sym} 800 100 0 0 {name=l26 sig_type=std_logic lab=inp}
N 860 130 860 150 {lab=vss}
C {lab_pin.sym} 860 150 3 0 {name=l27 sig_type=std_logic lab=vss}
N 860 100 920 100 {lab=vss}
C {lab_pin.sym} 920 100 0 1 {name=l28 sig_type=std_logic lab=vss}
T {W/L 2/0.45: 1.08 V gate at ss, 0 C} 885 130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1170 100 0 0 {name=MN2 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1190 70 1190 50 {lab=nb}
C {lab_pin.sym} 1190 50 1 0 {name=l29 sig_type=std_logic lab=nb}
N 1150 100 1130 100 {lab=inb}
C {lab_pin.sym} 1130 100 0 0 {name=l30 sig_type=std_logic lab=inb}
N 1190 130 1190 150 {lab=vss}
C {lab_pin.sym} 1190 150 3 0 {name=l31 sig_type=std_logic lab=vss}
N 1190 100 1250 100 {lab=vss}
C {lab_pin.sym} 1250 100 0 1 {name=l32 sig_type=std_logic lab=vss}
T {W/L 2/0.45: 1.08 V gate at ss, 0 C} 1215 130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 100 0 0 {name=MNOFF l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1520 70 1520 50 {lab=nb}
C {lab_pin.sym} 1520 50 1 0 {name=l33 sig_type=std_logic lab=nb}
N 1480 100 1460 100 {lab=off}
C {lab_pin.sym} 1460 100 0 0 {name=l34 sig_type=std_logic lab=off}
N 1520 130 1520 150 {lab=vss}
C {lab_pin.sym} 1520 150 3 0 {name=l35 sig_type=std_logic lab=vss}
N 1520 100 1580 100 {lab=vss}
C {lab_pin.sym} 1580 100 0 1 {name=l36 sig_type=std_logic lab=vss}
T {W/L 2/0.45: forces nb low without vddl} 1545 130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1820 -200 0 0 {name=MPO1 l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1840 -230 1840 -250 {lab=vdd}
C {lab_pin.sym} 1840 -250 1 0 {name=l37 sig_type=std_logic lab=vdd}
N 1800 -200 1780 -200 {lab=na}
C {lab_pin.sym} 1780 -200 0 0 {name=l38 sig_type=std_logic lab=na}
N 1840 -170 1840 -150 {lab=out}
C {lab_pin.sym} 1840 -150 3 0 {name=l39 sig_type=std_logic lab=out}
N 1840 -200 1900 -200 {lab=vdd}
C {lab_pin.sym} 1900 -200 0 1 {name=l40 sig_type=std_logic lab=vdd}
T {W/L 4/0.45: 200 fF in 2 ns} 1865 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1820 100 0 0 {name=MNO1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1840 70 1840 50 {lab=out}
C {lab_pin.sym} 1840 50 1 0 {name=l41 sig_type=std_logic lab=out}
N 1800 100 1780 100 {lab=na}
C {lab_pin.sym} 1780 100 0 0 {name=l42 sig_type=std_logic lab=na}
N 1840 130 1840 150 {lab=vss}
C {lab_pin.sym} 1840 150 3 0 {name=l43 sig_type=std_logic lab=vss}
N 1840 100 1900 100 {lab=vss}
C {lab_pin.sym} 1900 100 0 1 {name=l44 sig_type=std_logic lab=vss}
T {W/L 2/0.45: 200 fF in 2 ns} 1865 130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2140 -200 0 0 {name=MPO2 l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 2160 -230 2160 -250 {lab=vdd}
C {lab_pin.sym} 2160 -250 1 0 {name=l45 sig_type=std_logic lab=vdd}
N 2120 -200 2100 -200 {lab=nb}
C {lab_pin.sym} 2100 -200 0 0 {name=l46 sig_type=std_logic lab=nb}
N 2160 -170 2160 -150 {lab=outb}
C {lab_pin.sym} 2160 -150 3 0 {name=l47 sig_type=std_logic lab=outb}
N 2160 -200 2220 -200 {lab=vdd}
C {lab_pin.sym} 2220 -200 0 1 {name=l48 sig_type=std_logic lab=vdd}
T {W/L 4/0.45: 200 fF in 2 ns} 2185 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2140 100 0 0 {name=MNO2 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 2160 70 2160 50 {lab=outb}
C {lab_pin.sym} 2160 50 1 0 {name=l49 sig_type=std_logic lab=outb}
N 2120 100 2100 100 {lab=nb}
C {lab_pin.sym} 2100 100 0 0 {name=l50 sig_type=std_logic lab=nb}
N 2160 130 2160 150 {lab=vss}
C {lab_pin.sym} 2160 150 3 0 {name=l51 sig_type=std_logic lab=vss}
N 2160 100 2220 100 {lab=vss}
C {lab_pin.sym} 2220 100 0 1 {name=l52 sig_type=std_logic lab=vss}
T {W/L 2/0.45: 200 fF in 2 ns} 2185 130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2540 -1160 0 0 {name=MPS1 l=10u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 2560 -1190 2560 -1210 {lab=vdd}
C {lab_pin.sym} 2560 -1210 1 0 {name=l53 sig_type=std_logic lab=vdd}
N 2520 -1160 2500 -1160 {lab=string1}
C {lab_pin.sym} 2500 -1160 0 0 {name=l54 sig_type=std_logic lab=string1}
N 2560 -1130 2560 -1110 {lab=string1}
C {lab_pin.sym} 2560 -1110 3 0 {name=l55 sig_type=std_logic lab=string1}
N 2560 -1160 2620 -1160 {lab=vdd}
C {lab_pin.sym} 2620 -1160 0 1 {name=l56 sig_type=std_logic lab=vdd}
T {W/L 0.3/10 diode, own well: 2 nA at fast} 2585 -1130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2540 -900 0 0 {name=MPS2 l=10u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 2560 -930 2560 -950 {lab=string1}
C {lab_pin.sym} 2560 -950 1 0 {name=l57 sig_type=std_logic lab=string1}
N 2520 -900 2500 -900 {lab=string2}
C {lab_pin.sym} 2500 -900 0 0 {name=l58 sig_type=std_logic lab=string2}
N 2560 -870 2560 -850 {lab=string2}
C {lab_pin.sym} 2560 -850 3 0 {name=l59 sig_type=std_logic lab=string2}
N 2560 -900 2620 -900 {lab=string1}
C {lab_pin.sym} 2620 -900 0 1 {name=l60 sig_type=std_logic lab=string1}
T {W/L 0.3/10 diode, own well: 2 nA at fast} 2585 -870 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2540 -640 0 0 {name=MPS3 l=10u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 2560 -670 2560 -690 {lab=string2}
C {lab_pin.sym} 2560 -690 1 0 {name=l61 sig_type=std_logic lab=string2}
N 2520 -640 2500 -640 {lab=string3}
C {lab_pin.sym} 2500 -640 0 0 {name=l62 sig_type=std_logic lab=string3}
N 2560 -610 2560 -590 {lab=string3}
C {lab_pin.sym} 2560 -590 3 0 {name=l63 sig_type=std_logic lab=string3}
N 2560 -640 2620 -640 {lab=string2}
C {lab_pin.sym} 2620 -640 0 1 {name=l64 sig_type=std_logic lab=string2}
T {W/L 0.3/10 diode, own well: 2 nA at fast} 2585 -610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2540 -380 0 0 {name=MPS4 l=10u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 2560 -410 2560 -430 {lab=string3}
C {lab_pin.sym} 2560 -430 1 0 {name=l65 sig_type=std_logic lab=string3}
N 2520 -380 2500 -380 {lab=string4}
C {lab_pin.sym} 2500 -380 0 0 {name=l66 sig_type=std_logic lab=string4}
N 2560 -350 2560 -330 {lab=string4}
C {lab_pin.sym} 2560 -330 3 0 {name=l67 sig_type=std_logic lab=string4}
N 2560 -380 2620 -380 {lab=string3}
C {lab_pin.sym} 2620 -380 0 1 {name=l68 sig_type=std_logic lab=string3}
T {W/L 0.3/10 diode, own well: 2 nA at fast} 2585 -350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2920 -200 0 0 {name=MPSENSE l=10u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 2940 -230 2940 -250 {lab=string4}
C {lab_pin.sym} 2940 -250 1 0 {name=l69 sig_type=std_logic lab=string4}
N 2900 -200 2880 -200 {lab=vddl}
C {lab_pin.sym} 2880 -200 0 0 {name=l70 sig_type=std_logic lab=vddl}
N 2940 -170 2940 -150 {lab=off}
C {lab_pin.sym} 2940 -150 3 0 {name=l71 sig_type=std_logic lab=off}
N 2940 -200 3000 -200 {lab=string4}
C {lab_pin.sym} 3000 -200 0 1 {name=l72 sig_type=std_logic lab=string4}
T {W/L 0.3/10: below threshold while vddl is up} 2965 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2920 100 0 0 {name=MNSENSE l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 2940 70 2940 50 {lab=off}
C {lab_pin.sym} 2940 50 1 0 {name=l73 sig_type=std_logic lab=off}
N 2900 100 2880 100 {lab=vddl}
C {lab_pin.sym} 2880 100 0 0 {name=l74 sig_type=std_logic lab=vddl}
N 2940 130 2940 150 {lab=vss}
C {lab_pin.sym} 2940 150 3 0 {name=l75 sig_type=std_logic lab=vss}
N 2940 100 3000 100 {lab=vss}
C {lab_pin.sym} 3000 100 0 1 {name=l76 sig_type=std_logic lab=vss}
T {W/L 0.5/0.45: holds off low while vddl is up} 2965 130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3250 -200 0 0 {name=MNCAP l=4u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 3270 -230 3270 -250 {lab=vss}
C {lab_pin.sym} 3270 -250 1 0 {name=l77 sig_type=std_logic lab=vss}
N 3230 -200 3210 -200 {lab=string4}
C {lab_pin.sym} 3210 -200 0 0 {name=l78 sig_type=std_logic lab=string4}
N 3270 -170 3270 -150 {lab=vss}
C {lab_pin.sym} 3270 -150 3 0 {name=l79 sig_type=std_logic lab=vss}
N 3270 -200 3330 -200 {lab=vss}
C {lab_pin.sym} 3330 -200 0 1 {name=l80 sig_type=std_logic lab=vss}
T {W/L 4/4 gate cap: lifts off when vddl drops} 3295 -170 0 0 0.2 0.2 {}
C {capa.sym} 390 450 0 0 {name=CW1 m=1 value=5f lvs_ignore=open}
N 390 420 390 400 {lab=na}
C {lab_pin.sym} 390 400 1 0 {name=l81 sig_type=std_logic lab=na}
N 390 480 390 500 {lab=vss}
C {lab_pin.sym} 390 500 3 0 {name=l82 sig_type=std_logic lab=vss}
T {wire load} 435 480 0 0 0.2 0.2 {}
C {capa.sym} 650 450 0 0 {name=CW2 m=1 value=5f lvs_ignore=open}
N 650 420 650 400 {lab=nb}
C {lab_pin.sym} 650 400 1 0 {name=l83 sig_type=std_logic lab=nb}
N 650 480 650 500 {lab=vss}
C {lab_pin.sym} 650 500 3 0 {name=l84 sig_type=std_logic lab=vss}
T {wire load} 695 480 0 0 0.2 0.2 {}
C {capa.sym} 910 450 0 0 {name=CW3 m=1 value=5f lvs_ignore=open}
N 910 420 910 400 {lab=out}
C {lab_pin.sym} 910 400 1 0 {name=l85 sig_type=std_logic lab=out}
N 910 480 910 500 {lab=vss}
C {lab_pin.sym} 910 500 3 0 {name=l86 sig_type=std_logic lab=vss}
T {wire load} 955 480 0 0 0.2 0.2 {}
C {capa.sym} 1170 450 0 0 {name=CW4 m=1 value=5f lvs_ignore=open}
N 1170 420 1170 400 {lab=outb}
C {lab_pin.sym} 1170 400 1 0 {name=l87 sig_type=std_logic lab=outb}
N 1170 480 1170 500 {lab=vss}
C {lab_pin.sym} 1170 500 3 0 {name=l88 sig_type=std_logic lab=vss}
T {wire load} 1215 480 0 0 0.2 0.2 {}
C {capa.sym} 1430 450 0 0 {name=CW5 m=1 value=2f lvs_ignore=open}
N 1430 420 1430 400 {lab=inb}
C {lab_pin.sym} 1430 400 1 0 {name=l89 sig_type=std_logic lab=inb}
N 1430 480 1430 500 {lab=vss}
C {lab_pin.sym} 1430 500 3 0 {name=l90 sig_type=std_logic lab=vss}
T {wire load} 1475 480 0 0 0.2 0.2 {}
C {capa.sym} 1690 450 0 0 {name=CW6 m=1 value=2f lvs_ignore=open}
N 1690 420 1690 400 {lab=inp}
C {lab_pin.sym} 1690 400 1 0 {name=l91 sig_type=std_logic lab=inp}
N 1690 480 1690 500 {lab=vss}
C {lab_pin.sym} 1690 500 3 0 {name=l92 sig_type=std_logic lab=vss}
T {wire load} 1735 480 0 0 0.2 0.2 {}
C {capa.sym} 1950 450 0 0 {name=CW7 m=1 value=2f lvs_ignore=open}
N 1950 420 1950 400 {lab=off}
C {lab_pin.sym} 1950 400 1 0 {name=l93 sig_type=std_logic lab=off}
N 1950 480 1950 500 {lab=vss}
C {lab_pin.sym} 1950 500 3 0 {name=l94 sig_type=std_logic lab=vss}
T {wire load} 1995 480 0 0 0.2 0.2 {}
T {The string biases MPSENSE below threshold while vddl is up, so it costs leakage only.} 2535 300 0 0 0.3 0.3 {}
T {Without vddl, off rises to about 1.5 V and MNOFF holds out low and outb high.} 2535 340 0 0 0.3 0.3 {}
T {Drawn by xschem/gen/lshift.py from its device table. Edit the table and rerun it.} -500 -800 0 0 0.2 0.2 {}
