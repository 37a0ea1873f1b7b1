v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Drawn by xschem/gen/lshift.tcl from its device table. Edit the table and rerun it.} -400 -1420 0 0 0.2 0.2 {}
T {Level shifter 1.2 V to 3.3 V} -400 -1360 0 0 0.6 0.6 {}
C {iopin.sym} -300 -1270 0 0 {name=p1 lab=vdd}
C {iopin.sym} -300 -1240 0 0 {name=p2 lab=vddl}
C {iopin.sym} -300 -1210 0 0 {name=p3 lab=vss}
C {ipin.sym} -300 -1180 0 0 {name=p4 lab=in}
C {opin.sym} -300 -1150 0 0 {name=p5 lab=out}
C {opin.sym} -300 -1120 0 0 {name=p6 lab=outb}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -200 0 0 {name=MPI1 l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 120 -230 120 -250 {lab=vddl}
C {lab_pin.sym} 120 -250 1 0 {name=l1 sig_type=std_logic lab=vddl}
N 80 -200 60 -200 {lab=in}
C {lab_pin.sym} 60 -200 0 0 {name=l2 sig_type=std_logic lab=in}
N 120 -170 120 -150 {lab=inb}
C {lab_pin.sym} 120 -150 3 0 {name=l3 sig_type=std_logic lab=inb}
N 120 -200 140 -200 {lab=vddl}
C {lab_pin.sym} 140 -200 0 1 {name=l4 sig_type=std_logic lab=vddl}
T {W/L 1/0.5: lv buffer isolates in, low leakage} 145 -155 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 100 0 0 {name=MNI1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 120 70 120 50 {lab=inb}
C {lab_pin.sym} 120 50 1 0 {name=l5 sig_type=std_logic lab=inb}
N 80 100 60 100 {lab=in}
C {lab_pin.sym} 60 100 0 0 {name=l6 sig_type=std_logic lab=in}
N 120 130 120 150 {lab=vss}
C {lab_pin.sym} 120 150 3 0 {name=l7 sig_type=std_logic lab=vss}
N 120 100 140 100 {lab=vss}
C {lab_pin.sym} 140 100 0 1 {name=l8 sig_type=std_logic lab=vss}
T {hv 1/0.45: lv NMOS leaks 9 nA at 100 C} 145 145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 350 -200 0 0 {name=MPI2 l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 370 -230 370 -250 {lab=vddl}
C {lab_pin.sym} 370 -250 1 0 {name=l9 sig_type=std_logic lab=vddl}
N 330 -200 310 -200 {lab=inb}
C {lab_pin.sym} 310 -200 0 0 {name=l10 sig_type=std_logic lab=inb}
N 370 -170 370 -150 {lab=inp}
C {lab_pin.sym} 370 -150 3 0 {name=l11 sig_type=std_logic lab=inp}
N 370 -200 390 -200 {lab=vddl}
C {lab_pin.sym} 390 -200 0 1 {name=l12 sig_type=std_logic lab=vddl}
T {W/L 1/0.5: drives the MN1 gate} 395 -155 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 350 100 0 0 {name=MNI2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 370 70 370 50 {lab=inp}
C {lab_pin.sym} 370 50 1 0 {name=l13 sig_type=std_logic lab=inp}
N 330 100 310 100 {lab=inb}
C {lab_pin.sym} 310 100 0 0 {name=l14 sig_type=std_logic lab=inb}
N 370 130 370 150 {lab=vss}
C {lab_pin.sym} 370 150 3 0 {name=l15 sig_type=std_logic lab=vss}
N 370 100 390 100 {lab=vss}
C {lab_pin.sym} 390 100 0 1 {name=l16 sig_type=std_logic lab=vss}
T {hv 1/0.45: low leakage} 395 145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 650 -200 0 0 {name=MP1 l=1u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 670 -230 670 -250 {lab=vdd}
C {lab_pin.sym} 670 -250 1 0 {name=l17 sig_type=std_logic lab=vdd}
N 630 -200 610 -200 {lab=nb}
C {lab_pin.sym} 610 -200 0 0 {name=l18 sig_type=std_logic lab=nb}
N 670 -170 670 -150 {lab=na}
C {lab_pin.sym} 670 -150 3 0 {name=l19 sig_type=std_logic lab=na}
N 670 -200 690 -200 {lab=vdd}
C {lab_pin.sym} 690 -200 0 1 {name=l20 sig_type=std_logic lab=vdd}
T {W/L 0.5/1: weak, MN1 wins at 1.08 V} 695 -155 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 -200 0 0 {name=MP2 l=1u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 920 -230 920 -250 {lab=vdd}
C {lab_pin.sym} 920 -250 1 0 {name=l21 sig_type=std_logic lab=vdd}
N 880 -200 860 -200 {lab=na}
C {lab_pin.sym} 860 -200 0 0 {name=l22 sig_type=std_logic lab=na}
N 920 -170 920 -150 {lab=nb}
C {lab_pin.sym} 920 -150 3 0 {name=l23 sig_type=std_logic lab=nb}
N 920 -200 940 -200 {lab=vdd}
C {lab_pin.sym} 940 -200 0 1 {name=l24 sig_type=std_logic lab=vdd}
T {W/L 0.5/1: weak, MN2 wins at 1.08 V} 945 -155 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 650 100 0 0 {name=MN1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 670 70 670 50 {lab=na}
C {lab_pin.sym} 670 50 1 0 {name=l25 sig_type=std_logic lab=na}
N 630 100 610 100 {lab=inp}
C {lab_pin.sym} 610 100 0 0 {name=l26 sig_type=std_logic lab=inp}
N 670 130 670 150 {lab=vss}
C {lab_pin.sym} 670 150 3 0 {name=l27 sig_type=std_logic lab=vss}
N 670 100 690 100 {lab=vss}
C {lab_pin.sym} 690 100 0 1 {name=l28 sig_type=std_logic lab=vss}
T {W/L 2/0.45: 1.08 V gate at ss, 0 C} 695 145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 100 0 0 {name=MN2 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 920 70 920 50 {lab=nb}
C {lab_pin.sym} 920 50 1 0 {name=l29 sig_type=std_logic lab=nb}
N 880 100 860 100 {lab=inb}
C {lab_pin.sym} 860 100 0 0 {name=l30 sig_type=std_logic lab=inb}
N 920 130 920 150 {lab=vss}
C {lab_pin.sym} 920 150 3 0 {name=l31 sig_type=std_logic lab=vss}
N 920 100 940 100 {lab=vss}
C {lab_pin.sym} 940 100 0 1 {name=l32 sig_type=std_logic lab=vss}
T {W/L 2/0.45: 1.08 V gate at ss, 0 C} 945 145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1150 100 0 0 {name=MNOFF l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1170 70 1170 50 {lab=nb}
C {lab_pin.sym} 1170 50 1 0 {name=l33 sig_type=std_logic lab=nb}
N 1130 100 1110 100 {lab=off}
C {lab_pin.sym} 1110 100 0 0 {name=l34 sig_type=std_logic lab=off}
N 1170 130 1170 150 {lab=vss}
C {lab_pin.sym} 1170 150 3 0 {name=l35 sig_type=std_logic lab=vss}
N 1170 100 1190 100 {lab=vss}
C {lab_pin.sym} 1190 100 0 1 {name=l36 sig_type=std_logic lab=vss}
T {W/L 2/0.45: forces nb low without vddl} 1195 145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 -200 0 0 {name=MPO1 l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1420 -230 1420 -250 {lab=vdd}
C {lab_pin.sym} 1420 -250 1 0 {name=l37 sig_type=std_logic lab=vdd}
N 1380 -200 1360 -200 {lab=na}
C {lab_pin.sym} 1360 -200 0 0 {name=l38 sig_type=std_logic lab=na}
N 1420 -170 1420 -150 {lab=out}
C {lab_pin.sym} 1420 -150 3 0 {name=l39 sig_type=std_logic lab=out}
N 1420 -200 1440 -200 {lab=vdd}
C {lab_pin.sym} 1440 -200 0 1 {name=l40 sig_type=std_logic lab=vdd}
T {W/L 4/0.45: 200 fF in 2 ns} 1445 -155 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 100 0 0 {name=MNO1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1420 70 1420 50 {lab=out}
C {lab_pin.sym} 1420 50 1 0 {name=l41 sig_type=std_logic lab=out}
N 1380 100 1360 100 {lab=na}
C {lab_pin.sym} 1360 100 0 0 {name=l42 sig_type=std_logic lab=na}
N 1420 130 1420 150 {lab=vss}
C {lab_pin.sym} 1420 150 3 0 {name=l43 sig_type=std_logic lab=vss}
N 1420 100 1440 100 {lab=vss}
C {lab_pin.sym} 1440 100 0 1 {name=l44 sig_type=std_logic lab=vss}
T {W/L 2/0.45: 200 fF in 2 ns} 1445 145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1650 -200 0 0 {name=MPO2 l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1670 -230 1670 -250 {lab=vdd}
C {lab_pin.sym} 1670 -250 1 0 {name=l45 sig_type=std_logic lab=vdd}
N 1630 -200 1610 -200 {lab=nb}
C {lab_pin.sym} 1610 -200 0 0 {name=l46 sig_type=std_logic lab=nb}
N 1670 -170 1670 -150 {lab=outb}
C {lab_pin.sym} 1670 -150 3 0 {name=l47 sig_type=std_logic lab=outb}
N 1670 -200 1690 -200 {lab=vdd}
C {lab_pin.sym} 1690 -200 0 1 {name=l48 sig_type=std_logic lab=vdd}
T {W/L 4/0.45: 200 fF in 2 ns} 1695 -155 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1650 100 0 0 {name=MNO2 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1670 70 1670 50 {lab=outb}
C {lab_pin.sym} 1670 50 1 0 {name=l49 sig_type=std_logic lab=outb}
N 1630 100 1610 100 {lab=nb}
C {lab_pin.sym} 1610 100 0 0 {name=l50 sig_type=std_logic lab=nb}
N 1670 130 1670 150 {lab=vss}
C {lab_pin.sym} 1670 150 3 0 {name=l51 sig_type=std_logic lab=vss}
N 1670 100 1690 100 {lab=vss}
C {lab_pin.sym} 1690 100 0 1 {name=l52 sig_type=std_logic lab=vss}
T {W/L 2/0.45: 200 fF in 2 ns} 1695 145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1950 -1160 0 0 {name=MPS1 l=10u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1970 -1190 1970 -1210 {lab=vdd}
C {lab_pin.sym} 1970 -1210 1 0 {name=l53 sig_type=std_logic lab=vdd}
N 1930 -1160 1910 -1160 {lab=string1}
C {lab_pin.sym} 1910 -1160 0 0 {name=l54 sig_type=std_logic lab=string1}
N 1970 -1130 1970 -1110 {lab=string1}
C {lab_pin.sym} 1970 -1110 3 0 {name=l55 sig_type=std_logic lab=string1}
N 1970 -1160 1990 -1160 {lab=vdd}
C {lab_pin.sym} 1990 -1160 0 1 {name=l56 sig_type=std_logic lab=vdd}
T {W/L 0.3/10 diode, own well: 2 nA at fast} 1995 -1115 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1950 -900 0 0 {name=MPS2 l=10u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1970 -930 1970 -950 {lab=string1}
C {lab_pin.sym} 1970 -950 1 0 {name=l57 sig_type=std_logic lab=string1}
N 1930 -900 1910 -900 {lab=string2}
C {lab_pin.sym} 1910 -900 0 0 {name=l58 sig_type=std_logic lab=string2}
N 1970 -870 1970 -850 {lab=string2}
C {lab_pin.sym} 1970 -850 3 0 {name=l59 sig_type=std_logic lab=string2}
N 1970 -900 1990 -900 {lab=string1}
C {lab_pin.sym} 1990 -900 0 1 {name=l60 sig_type=std_logic lab=string1}
T {W/L 0.3/10 diode, own well: 2 nA at fast} 1995 -855 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1950 -640 0 0 {name=MPS3 l=10u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1970 -670 1970 -690 {lab=string2}
C {lab_pin.sym} 1970 -690 1 0 {name=l61 sig_type=std_logic lab=string2}
N 1930 -640 1910 -640 {lab=string3}
C {lab_pin.sym} 1910 -640 0 0 {name=l62 sig_type=std_logic lab=string3}
N 1970 -610 1970 -590 {lab=string3}
C {lab_pin.sym} 1970 -590 3 0 {name=l63 sig_type=std_logic lab=string3}
N 1970 -640 1990 -640 {lab=string2}
C {lab_pin.sym} 1990 -640 0 1 {name=l64 sig_type=std_logic lab=string2}
T {W/L 0.3/10 diode, own well: 2 nA at fast} 1995 -595 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1950 -380 0 0 {name=MPS4 l=10u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1970 -410 1970 -430 {lab=string3}
C {lab_pin.sym} 1970 -430 1 0 {name=l65 sig_type=std_logic lab=string3}
N 1930 -380 1910 -380 {lab=string4}
C {lab_pin.sym} 1910 -380 0 0 {name=l66 sig_type=std_logic lab=string4}
N 1970 -350 1970 -330 {lab=string4}
C {lab_pin.sym} 1970 -330 3 0 {name=l67 sig_type=std_logic lab=string4}
N 1970 -380 1990 -380 {lab=string3}
C {lab_pin.sym} 1990 -380 0 1 {name=l68 sig_type=std_logic lab=string3}
T {W/L 0.3/10 diode, own well: 2 nA at fast} 1995 -335 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2250 -200 0 0 {name=MPSENSE l=10u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 2270 -230 2270 -250 {lab=string4}
C {lab_pin.sym} 2270 -250 1 0 {name=l69 sig_type=std_logic lab=string4}
N 2230 -200 2210 -200 {lab=vddl}
C {lab_pin.sym} 2210 -200 0 0 {name=l70 sig_type=std_logic lab=vddl}
N 2270 -170 2270 -150 {lab=off}
C {lab_pin.sym} 2270 -150 3 0 {name=l71 sig_type=std_logic lab=off}
N 2270 -200 2290 -200 {lab=string4}
C {lab_pin.sym} 2290 -200 0 1 {name=l72 sig_type=std_logic lab=string4}
T {W/L 0.3/10: below threshold while vddl is up} 2295 -155 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2250 100 0 0 {name=MNSENSE l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 2270 70 2270 50 {lab=off}
C {lab_pin.sym} 2270 50 1 0 {name=l73 sig_type=std_logic lab=off}
N 2230 100 2210 100 {lab=vddl}
C {lab_pin.sym} 2210 100 0 0 {name=l74 sig_type=std_logic lab=vddl}
N 2270 130 2270 150 {lab=vss}
C {lab_pin.sym} 2270 150 3 0 {name=l75 sig_type=std_logic lab=vss}
N 2270 100 2290 100 {lab=vss}
C {lab_pin.sym} 2290 100 0 1 {name=l76 sig_type=std_logic lab=vss}
T {W/L 0.5/0.45: holds off low while vddl is up} 2295 145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2500 -200 0 0 {name=MNCAP l=4u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 2520 -230 2520 -250 {lab=vss}
C {lab_pin.sym} 2520 -250 1 0 {name=l77 sig_type=std_logic lab=vss}
N 2480 -200 2460 -200 {lab=string4}
C {lab_pin.sym} 2460 -200 0 0 {name=l78 sig_type=std_logic lab=string4}
N 2520 -170 2520 -150 {lab=vss}
C {lab_pin.sym} 2520 -150 3 0 {name=l79 sig_type=std_logic lab=vss}
N 2520 -200 2540 -200 {lab=vss}
C {lab_pin.sym} 2540 -200 0 1 {name=l80 sig_type=std_logic lab=vss}
T {W/L 4/4 gate cap: lifts off when vddl drops} 2545 -155 0 0 0.2 0.2 {}
C {capa.sym} 300 450 0 0 {name=CW1 m=1 value=5f lvs_ignore=open}
N 300 420 300 400 {lab=na}
C {lab_pin.sym} 300 400 1 0 {name=l81 sig_type=std_logic lab=na}
N 300 480 300 500 {lab=vss}
C {lab_pin.sym} 300 500 3 0 {name=l82 sig_type=std_logic lab=vss}
T {wire load} 345 495 0 0 0.2 0.2 {}
C {capa.sym} 500 450 0 0 {name=CW2 m=1 value=5f lvs_ignore=open}
N 500 420 500 400 {lab=nb}
C {lab_pin.sym} 500 400 1 0 {name=l83 sig_type=std_logic lab=nb}
N 500 480 500 500 {lab=vss}
C {lab_pin.sym} 500 500 3 0 {name=l84 sig_type=std_logic lab=vss}
T {wire load} 545 495 0 0 0.2 0.2 {}
C {capa.sym} 700 450 0 0 {name=CW3 m=1 value=5f lvs_ignore=open}
N 700 420 700 400 {lab=out}
C {lab_pin.sym} 700 400 1 0 {name=l85 sig_type=std_logic lab=out}
N 700 480 700 500 {lab=vss}
C {lab_pin.sym} 700 500 3 0 {name=l86 sig_type=std_logic lab=vss}
T {wire load} 745 495 0 0 0.2 0.2 {}
C {capa.sym} 900 450 0 0 {name=CW4 m=1 value=5f lvs_ignore=open}
N 900 420 900 400 {lab=outb}
C {lab_pin.sym} 900 400 1 0 {name=l87 sig_type=std_logic lab=outb}
N 900 480 900 500 {lab=vss}
C {lab_pin.sym} 900 500 3 0 {name=l88 sig_type=std_logic lab=vss}
T {wire load} 945 495 0 0 0.2 0.2 {}
C {capa.sym} 1100 450 0 0 {name=CW5 m=1 value=2f lvs_ignore=open}
N 1100 420 1100 400 {lab=inb}
C {lab_pin.sym} 1100 400 1 0 {name=l89 sig_type=std_logic lab=inb}
N 1100 480 1100 500 {lab=vss}
C {lab_pin.sym} 1100 500 3 0 {name=l90 sig_type=std_logic lab=vss}
T {wire load} 1145 495 0 0 0.2 0.2 {}
C {capa.sym} 1300 450 0 0 {name=CW6 m=1 value=2f lvs_ignore=open}
N 1300 420 1300 400 {lab=inp}
C {lab_pin.sym} 1300 400 1 0 {name=l91 sig_type=std_logic lab=inp}
N 1300 480 1300 500 {lab=vss}
C {lab_pin.sym} 1300 500 3 0 {name=l92 sig_type=std_logic lab=vss}
T {wire load} 1345 495 0 0 0.2 0.2 {}
C {capa.sym} 1500 450 0 0 {name=CW7 m=1 value=2f lvs_ignore=open}
N 1500 420 1500 400 {lab=off}
C {lab_pin.sym} 1500 400 1 0 {name=l93 sig_type=std_logic lab=off}
N 1500 480 1500 500 {lab=vss}
C {lab_pin.sym} 1500 500 3 0 {name=l94 sig_type=std_logic lab=vss}
T {wire load} 1545 495 0 0 0.2 0.2 {}
T {The string biases MPSENSE below threshold while vddl is up, so it costs leakage only.} 2500 300 0 0 0.3 0.3 {}
T {Without vddl, off rises to about 1.5 V and MNOFF holds out low and outb high.} 2500 340 0 0 0.3 0.3 {}
