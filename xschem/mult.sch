v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Floating capacitance multiplier} -400 -1300 0 0 0.5 0.5 {}
T {The follower amplifier forces V(a) - V(ref) = V(p) - V(n), so the grounded C carries sC(V(p) - V(n)) through R2.
ref is the opposite summing node of the same OTA, so a common-mode shift of the summing nodes does not steer the amplifier.
The copy followers put V(s) - V(a) across Rc, and the return mirror gives that current, less its bias, to n.
Ceq = Cf + C R2/Rc: 2.5 pF + 7.5 pF (Rc = R2, wide) or 2.5 pF + 97.5 pF (Rc = R2/13, narrow).
Cf is a plain MIM across the element. It keeps the loop from n through the multiplier back into n stable,
because the multiplier only has to act as a capacitor up to its follower bandwidth.
The follower amplifier runs at about 1/8 of its wide-range current in the narrow range, so both ranges see the same phase error.} -400 -1240 0 0 0.22 0.22 {}
C {iopin.sym} -380 -1000 0 0 {name=p1 lab=vdd}
C {iopin.sym} -380 -970 0 0 {name=p2 lab=vss}
C {ipin.sym} -380 -940 0 0 {name=p3 lab=p}
C {iopin.sym} -380 -910 0 0 {name=p4 lab=n}
C {ipin.sym} -380 -895 0 0 {name=p11 lab=ns}
C {ipin.sym} -380 -880 0 0 {name=p5 lab=ref}
C {ipin.sym} -380 -850 0 0 {name=p6 lab=ib}
C {ipin.sym} -380 -820 0 0 {name=p7 lab=rng}
C {ipin.sym} -380 -790 0 0 {name=p8 lab=rngb}
C {ipin.sym} -380 -760 0 0 {name=p9 lab=hold}
C {ipin.sym} -380 -730 0 0 {name=p10 lab=holdb}
T {Bias from ib (10 uA)} 0 -1060 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -900 0 0 {name=MB0 l=4u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -930 0 1 {name=l1 lab=ib}
C {lab_pin.sym} -20 -900 0 0 {name=l2 lab=ib}
C {lab_pin.sym} 20 -870 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 20 -900 0 1 {name=l4 lab=vss}
T {4/4: 10 uA diode, long for matching} 30 -860 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 220 -900 0 0 {name=MB1 l=4u w=1.2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 240 -930 0 1 {name=l5 lab=vbp}
C {lab_pin.sym} 200 -900 0 0 {name=l6 lab=ib}
C {lab_pin.sym} 240 -870 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 240 -900 0 1 {name=l8 lab=vss}
T {1.2/4: 3 uA unit} 250 -860 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 440 -900 0 0 {name=MB2 l=4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 460 -930 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 420 -900 0 0 {name=l10 lab=vbp}
C {lab_pin.sym} 460 -870 0 1 {name=l11 lab=vbp}
C {lab_pin.sym} 460 -900 0 1 {name=l12 lab=vdd}
T {4/4: pmos 3 uA unit diode} 470 -860 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 660 -900 0 0 {name=MB3 l=4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 680 -930 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} 640 -900 0 0 {name=l14 lab=vbp}
C {lab_pin.sym} 680 -870 0 1 {name=l15 lab=vbc}
C {lab_pin.sym} 680 -900 0 1 {name=l16 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 660 -760 0 0 {name=MB4 l=12u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 680 -790 0 1 {name=l17 lab=vbc}
C {lab_pin.sym} 640 -760 0 0 {name=l18 lab=vbc}
C {lab_pin.sym} 680 -730 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 680 -760 0 1 {name=l20 lab=vss}
T {1/12: vbc near 1.5 V, sets 0.3 V on the sinks} 690 -720 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 880 -760 0 0 {name=MB5 l=4u w=1.2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 900 -790 0 1 {name=l21 lab=vpc}
C {lab_pin.sym} 860 -760 0 0 {name=l22 lab=ib}
C {lab_pin.sym} 900 -730 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 900 -760 0 1 {name=l24 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 880 -900 0 0 {name=MB6 l=7u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 900 -930 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 860 -900 0 0 {name=l26 lab=vpc}
C {lab_pin.sym} 900 -870 0 1 {name=l27 lab=vpc}
C {lab_pin.sym} 900 -900 0 1 {name=l28 lab=vdd}
T {1/7: vpc about vdd - 1.9 V, keeps the diode-side cascode MA10 saturated} 910 -960 0 0 0.15 0.15 {}
T {Follower amplifier reference: 2.6 uA wide or in hold, 0.2 uA narrow} 1200 -1060 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 -900 0 0 {name=MD1 l=14u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -930 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} 1180 -900 0 0 {name=l30 lab=vbp}
C {lab_pin.sym} 1220 -870 0 1 {name=l31 lab=dref}
C {lab_pin.sym} 1220 -900 0 1 {name=l32 lab=vdd}
T {1/14: narrow share, sets its bandwidth} 1230 -960 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1420 -900 0 0 {name=MD2 l=5u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1440 -930 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 1400 -900 0 0 {name=l34 lab=vbp}
C {lab_pin.sym} 1440 -870 0 1 {name=l35 lab=dw}
C {lab_pin.sym} 1440 -900 0 1 {name=l36 lab=vdd}
T {4/5: wide share, 2.4 uA} 1450 -960 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1420 -760 0 0 {name=MD3 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1440 -790 0 1 {name=l37 lab=dw}
C {lab_pin.sym} 1400 -760 0 0 {name=l38 lab=rng}
C {lab_pin.sym} 1440 -730 0 1 {name=l39 lab=dref}
C {lab_pin.sym} 1440 -760 0 1 {name=l40 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1640 -760 0 0 {name=MD4 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1660 -790 0 1 {name=l41 lab=dw}
C {lab_pin.sym} 1620 -760 0 0 {name=l42 lab=holdb}
C {lab_pin.sym} 1660 -730 0 1 {name=l43 lab=dref}
C {lab_pin.sym} 1660 -760 0 1 {name=l44 lab=vdd}
T {Hold uses the wide current, so C charges in 0.3 us in either range} 1450 -700 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1860 -760 0 0 {name=MD5 l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1880 -790 0 1 {name=l45 lab=dref}
C {lab_pin.sym} 1840 -760 0 0 {name=l46 lab=dref}
C {lab_pin.sym} 1880 -730 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 1880 -760 0 1 {name=l48 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2080 -760 0 0 {name=MD6 l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2100 -790 0 1 {name=l49 lab=dp}
C {lab_pin.sym} 2060 -760 0 0 {name=l50 lab=dref}
C {lab_pin.sym} 2100 -730 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 2100 -760 0 1 {name=l52 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 2080 -900 0 0 {name=MD7 l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2100 -930 0 1 {name=l53 lab=vdd}
C {lab_pin.sym} 2060 -900 0 0 {name=l54 lab=dp}
C {lab_pin.sym} 2100 -870 0 1 {name=l55 lab=dp}
C {lab_pin.sym} 2100 -900 0 1 {name=l56 lab=vdd}
T {2x dref, mirrored to both tails} 2110 -960 0 0 0.15 0.15 {}
T {Follower amplifier: pairs (p, a) and (ref, n), folded cascode} 0 -620 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -500 0 0 {name=MT1 l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -530 0 1 {name=l57 lab=vdd}
C {lab_pin.sym} 180 -500 0 0 {name=l58 lab=dp}
C {lab_pin.sym} 220 -470 0 1 {name=l59 lab=t1}
C {lab_pin.sym} 220 -500 0 1 {name=l60 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 -500 0 0 {name=MT2 l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -530 0 1 {name=l61 lab=vdd}
C {lab_pin.sym} 680 -500 0 0 {name=l62 lab=dp}
C {lab_pin.sym} 720 -470 0 1 {name=l63 lab=t2}
C {lab_pin.sym} 720 -500 0 1 {name=l64 lab=vdd}
T {tails 5 uA wide, 0.4 uA narrow} 730 -560 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 -360 0 0 {name=MA1 l=2u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 120 -390 0 1 {name=l65 lab=t1}
C {lab_pin.sym} 80 -360 0 0 {name=l66 lab=p}
C {lab_pin.sym} 120 -330 0 1 {name=l67 lab=fp}
C {lab_pin.sym} 120 -360 0 1 {name=l68 lab=t1}
T {40/2: weak inversion, gm about 45 uS at 2.5 uA} 0 -420 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 320 -360 0 0 {name=MA2 l=2u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 340 -390 0 1 {name=l69 lab=t1}
C {lab_pin.sym} 300 -360 0 0 {name=l70 lab=a}
C {lab_pin.sym} 340 -330 0 1 {name=l71 lab=fm}
C {lab_pin.sym} 340 -360 0 1 {name=l72 lab=t1}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -360 0 0 {name=MA3 l=2u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -390 0 1 {name=l73 lab=t2}
C {lab_pin.sym} 580 -360 0 0 {name=l74 lab=ref}
C {lab_pin.sym} 620 -330 0 1 {name=l75 lab=fp}
C {lab_pin.sym} 620 -360 0 1 {name=l76 lab=t2}
C {sg13g2_pr/sg13_hv_pmos.sym} 820 -360 0 0 {name=MA4 l=2u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 840 -390 0 1 {name=l77 lab=t2}
C {lab_pin.sym} 800 -360 0 0 {name=l78 lab=ns}
C {lab_pin.sym} 840 -330 0 1 {name=l79 lab=fm}
C {lab_pin.sym} 840 -360 0 1 {name=l80 lab=t2}
T {Pair (ref, n) sees only the OTA input error. Pair (p, a) also carries the amplifier's own offset,
which reached 84 mV in the narrow range under mismatch, so keep its linear range in view.
ns is the gate side of n, tied to n one level up, so the loop through n can be probed} 500 -300 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 -100 0 0 {name=MA5 l=4u w=3.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -130 0 1 {name=l81 lab=fp}
C {lab_pin.sym} 180 -100 0 0 {name=l82 lab=ib}
C {lab_pin.sym} 220 -70 0 1 {name=l83 lab=vss}
C {lab_pin.sym} 220 -100 0 1 {name=l84 lab=vss}
T {9 uA fold sinks, above the wide tail} 230 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 -100 0 0 {name=MA6 l=4u w=3.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 720 -130 0 1 {name=l85 lab=fm}
C {lab_pin.sym} 680 -100 0 0 {name=l86 lab=ib}
C {lab_pin.sym} 720 -70 0 1 {name=l87 lab=vss}
C {lab_pin.sym} 720 -100 0 1 {name=l88 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 -220 0 0 {name=MA7 l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -250 0 1 {name=l89 lab=gp}
C {lab_pin.sym} 180 -220 0 0 {name=l90 lab=vbc}
C {lab_pin.sym} 220 -190 0 1 {name=l91 lab=fp}
C {lab_pin.sym} 220 -220 0 1 {name=l92 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 -220 0 0 {name=MA8 l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 720 -250 0 1 {name=l93 lab=s}
C {lab_pin.sym} 680 -220 0 0 {name=l94 lab=vbc}
C {lab_pin.sym} 720 -190 0 1 {name=l95 lab=fm}
C {lab_pin.sym} 720 -220 0 1 {name=l96 lab=vss}
T {cascodes: output resistance near 1 GOhm, gm Ro over 1000 narrow} 730 -260 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 -500 0 0 {name=MA9 l=4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -530 0 1 {name=l97 lab=vdd}
C {lab_pin.sym} 980 -500 0 0 {name=l98 lab=gp}
C {lab_pin.sym} 1020 -470 0 1 {name=l99 lab=hp}
C {lab_pin.sym} 1020 -500 0 1 {name=l100 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 -360 0 0 {name=MA10 l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -390 0 1 {name=l101 lab=hp}
C {lab_pin.sym} 980 -360 0 0 {name=l102 lab=vpc}
C {lab_pin.sym} 1020 -330 0 1 {name=l103 lab=gp}
C {lab_pin.sym} 1020 -360 0 1 {name=l104 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1220 -500 0 0 {name=MA11 l=4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1240 -530 0 1 {name=l105 lab=vdd}
C {lab_pin.sym} 1200 -500 0 0 {name=l106 lab=gp}
C {lab_pin.sym} 1240 -470 0 1 {name=l107 lab=hm}
C {lab_pin.sym} 1240 -500 0 1 {name=l108 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1220 -360 0 0 {name=MA12 l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1240 -390 0 1 {name=l109 lab=hm}
C {lab_pin.sym} 1200 -360 0 0 {name=l110 lab=vpc}
C {lab_pin.sym} 1240 -330 0 1 {name=l111 lab=s}
C {lab_pin.sym} 1240 -360 0 1 {name=l112 lab=vdd}
T {low-voltage cascode mirror, 4/4 for matching} 1250 -560 0 0 0.15 0.15 {}
T {Hold: s to a} 1500 -620 0 0 0.3 0.3 {}
C {tgate.sym} 1620 -480 0 0 {name=XH}
C {lab_pin.sym} 1560 -480 0 0 {name=l113 lab=s}
C {lab_pin.sym} 1680 -480 0 1 {name=l114 lab=a}
C {lab_pin.sym} 1600 -540 0 0 {name=l115 lab=hold}
C {lab_pin.sym} 1640 -540 0 1 {name=l116 lab=holdb}
C {lab_pin.sym} 1620 -420 0 0 {name=l117 lab=vdd}
C {lab_pin.sym} 1640 -420 0 1 {name=l118 lab=vss}
T {under 10 kOhm is enough to short R2} 1500 -420 0 0 0.15 0.15 {}
T {Copy follower, s side, shared by both ranges} 0 40 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 200 0 0 {name=MF1 l=1u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l201 lab=xs}
C {lab_pin.sym} -20 200 0 0 {name=l202 lab=s}
C {lab_pin.sym} 20 230 0 1 {name=l203 lab=zs}
C {lab_pin.sym} 20 200 0 1 {name=l204 lab=xs}
T {20/1, bulk on source: gain 0.999, matched to the a side} 30 240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 450 0 0 {name=MF2 l=4u w=2.4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 420 0 1 {name=l205 lab=zs}
C {lab_pin.sym} -20 450 0 0 {name=l206 lab=ib}
C {lab_pin.sym} 20 480 0 1 {name=l207 lab=vss}
C {lab_pin.sym} 20 450 0 1 {name=l208 lab=vss}
T {6 uA fold sink; input device gets 6 - 3 uA} 30 490 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 220 320 0 0 {name=MF3 l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 240 290 0 1 {name=l209 lab=ys}
C {lab_pin.sym} 200 320 0 0 {name=l210 lab=vbc}
C {lab_pin.sym} 240 350 0 1 {name=l211 lab=zs}
C {lab_pin.sym} 240 320 0 1 {name=l212 lab=vss}
T {grounded cascode keeps the input device out of triode at 1 V} 250 360 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 220 150 0 0 {name=MF4 l=4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 240 120 0 1 {name=l213 lab=vdd}
C {lab_pin.sym} 200 150 0 0 {name=l214 lab=vbp}
C {lab_pin.sym} 240 180 0 1 {name=l215 lab=ys}
C {lab_pin.sym} 240 150 0 1 {name=l216 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 440 150 0 0 {name=MF5 l=2u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 460 120 0 1 {name=l217 lab=vdd}
C {lab_pin.sym} 420 150 0 0 {name=l218 lab=ys}
C {lab_pin.sym} 460 180 0 1 {name=l219 lab=xs}
C {lab_pin.sym} 460 150 0 1 {name=l220 lab=vdd}
T {shunt device, carries 3 uA plus the copy current} 470 90 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 440 320 0 0 {name=CY1 model=cap_cmim w=12u l=12u m=1 spiceprefix=X}
C {lab_pin.sym} 440 290 0 1 {name=l221 lab=ys}
C {lab_pin.sym} 440 350 0 1 {name=l222 lab=vdd}
T {0.2 pF: follower loop compensation} 460 360 0 0 0.15 0.15 {}
T {Return mirror: copy of the shunt current less 6 - 3 uA} 600 40 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 660 150 0 0 {name=MR1 l=2u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 680 120 0 1 {name=l223 lab=vdd}
C {lab_pin.sym} 640 150 0 0 {name=l224 lab=ys}
C {lab_pin.sym} 680 180 0 1 {name=l225 lab=n}
C {lab_pin.sym} 680 150 0 1 {name=l226 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 660 450 0 0 {name=MR2 l=4u w=2.4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 680 420 0 1 {name=l227 lab=n}
C {lab_pin.sym} 640 450 0 0 {name=l228 lab=ib}
C {lab_pin.sym} 680 480 0 1 {name=l229 lab=vss}
C {lab_pin.sym} 680 450 0 1 {name=l230 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 880 150 0 0 {name=MR3 l=4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 900 120 0 1 {name=l231 lab=vdd}
C {lab_pin.sym} 860 150 0 0 {name=l232 lab=vbp}
C {lab_pin.sym} 900 180 0 1 {name=l233 lab=n}
C {lab_pin.sym} 900 150 0 1 {name=l234 lab=vdd}
T {same sizes as the follower's sink and source, so the bias cancels} 690 490 0 0 0.15 0.15 {}
T {Copy follower, wide range} 1300 40 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 200 0 0 {name=MW1 l=1u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 170 0 1 {name=l235 lab=xw}
C {lab_pin.sym} 1280 200 0 0 {name=l236 lab=a}
C {lab_pin.sym} 1320 230 0 1 {name=l237 lab=zw}
C {lab_pin.sym} 1320 200 0 1 {name=l238 lab=xw}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 450 0 0 {name=MW2 l=4u w=2.4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 420 0 1 {name=l239 lab=zw}
C {lab_pin.sym} 1280 450 0 0 {name=l240 lab=ib}
C {lab_pin.sym} 1320 480 0 1 {name=l241 lab=wns}
C {lab_pin.sym} 1320 450 0 1 {name=l242 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1520 320 0 0 {name=MW3 l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1540 290 0 1 {name=l243 lab=yw}
C {lab_pin.sym} 1500 320 0 0 {name=l244 lab=vbc}
C {lab_pin.sym} 1540 350 0 1 {name=l245 lab=zw}
C {lab_pin.sym} 1540 320 0 1 {name=l246 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1520 150 0 0 {name=MW4 l=4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1540 120 0 1 {name=l247 lab=wps}
C {lab_pin.sym} 1500 150 0 0 {name=l248 lab=vbp}
C {lab_pin.sym} 1540 180 0 1 {name=l249 lab=yw}
C {lab_pin.sym} 1540 150 0 1 {name=l250 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1740 150 0 0 {name=MW5 l=2u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1760 120 0 1 {name=l251 lab=vdd}
C {lab_pin.sym} 1720 150 0 0 {name=l252 lab=yw}
C {lab_pin.sym} 1760 180 0 1 {name=l253 lab=xw}
C {lab_pin.sym} 1760 150 0 1 {name=l254 lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 1740 320 0 0 {name=CY2 model=cap_cmim w=12u l=12u m=1 spiceprefix=X}
C {lab_pin.sym} 1740 290 0 1 {name=l255 lab=yw}
C {lab_pin.sym} 1740 350 0 1 {name=l256 lab=vdd}
C {rswitch.sym} 1560 650 0 0 {name=XSW}
C {lab_pin.sym} 1560 570 0 1 {name=l257 lab=vdd}
C {lab_pin.sym} 1560 730 0 1 {name=l258 lab=vss}
C {lab_pin.sym} 1500 610 0 0 {name=l259 lab=rngb}
C {lab_pin.sym} 1500 650 0 0 {name=l260 lab=rng}
C {lab_pin.sym} 1620 610 0 1 {name=l261 lab=wns}
C {lab_pin.sym} 1620 650 0 1 {name=l262 lab=wps}
C {lab_pin.sym} 1620 690 0 1 {name=l263 lab=yw}
T {Copy follower, narrow range} 2300 40 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2300 200 0 0 {name=MN1 l=1u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2320 170 0 1 {name=l264 lab=xn}
C {lab_pin.sym} 2280 200 0 0 {name=l265 lab=a}
C {lab_pin.sym} 2320 230 0 1 {name=l266 lab=zn}
C {lab_pin.sym} 2320 200 0 1 {name=l267 lab=xn}
C {sg13g2_pr/sg13_hv_nmos.sym} 2300 450 0 0 {name=MN2 l=4u w=2.4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 420 0 1 {name=l268 lab=zn}
C {lab_pin.sym} 2280 450 0 0 {name=l269 lab=ib}
C {lab_pin.sym} 2320 480 0 1 {name=l270 lab=nns}
C {lab_pin.sym} 2320 450 0 1 {name=l271 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2520 320 0 0 {name=MN3 l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2540 290 0 1 {name=l272 lab=yn}
C {lab_pin.sym} 2500 320 0 0 {name=l273 lab=vbc}
C {lab_pin.sym} 2540 350 0 1 {name=l274 lab=zn}
C {lab_pin.sym} 2540 320 0 1 {name=l275 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 2520 150 0 0 {name=MN4 l=4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2540 120 0 1 {name=l276 lab=nps}
C {lab_pin.sym} 2500 150 0 0 {name=l277 lab=vbp}
C {lab_pin.sym} 2540 180 0 1 {name=l278 lab=yn}
C {lab_pin.sym} 2540 150 0 1 {name=l279 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 2740 150 0 0 {name=MN5 l=2u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2760 120 0 1 {name=l280 lab=vdd}
C {lab_pin.sym} 2720 150 0 0 {name=l281 lab=yn}
C {lab_pin.sym} 2760 180 0 1 {name=l282 lab=xn}
C {lab_pin.sym} 2760 150 0 1 {name=l283 lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 2740 320 0 0 {name=CY3 model=cap_cmim w=12u l=12u m=1 spiceprefix=X}
C {lab_pin.sym} 2740 290 0 1 {name=l284 lab=yn}
C {lab_pin.sym} 2740 350 0 1 {name=l285 lab=vdd}
C {rswitch.sym} 2560 650 0 0 {name=XSN}
C {lab_pin.sym} 2560 570 0 1 {name=l286 lab=vdd}
C {lab_pin.sym} 2560 730 0 1 {name=l287 lab=vss}
C {lab_pin.sym} 2500 610 0 0 {name=l288 lab=rng}
C {lab_pin.sym} 2500 650 0 0 {name=l289 lab=rngb}
C {lab_pin.sym} 2620 610 0 1 {name=l290 lab=nns}
C {lab_pin.sym} 2620 650 0 1 {name=l291 lab=nps}
C {lab_pin.sym} 2620 690 0 1 {name=l292 lab=yn}
T {A range is chosen by feeding one a-side follower and cutting the other,
so no switch sits in series with a copy resistor.} 2000 780 0 0 0.2 0.2 {}
T {R2: 13 units s to a} 3240 -620 0 0 0.3 0.3 {}
T {Rc wide: 13 units xs to xw} 3440 -660 0 0 0.3 0.3 {}
T {Rc narrow: 1 unit xs to xn} 3640 -700 0 0 0.3 0.3 {}
T {Every unit: rhigh 1/6.66, 10 kOhm, about 7 squares} 3240 -580 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 3300 -500 0 0 {name=RS1 w=1e-6 l=6.66e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 3300 -440 0 0 {name=RS2 w=1e-6 l=6.66e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 3300 -380 0 0 {name=RS3 w=1e-6 l=6.66e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 3300 -320 0 0 {name=RS4 w=1e-6 l=6.66e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 3300 -260 0 0 {name=RS5 w=1e-6 l=6.66e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 3300 -200 0 0 {name=RS6 w=1e-6 l=6.66e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 3300 -140 0 0 {name=RS7 w=1e-6 l=6.66e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 3300 -80 0 0 {name=RS8 w=1e-6 l=6.66e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 3300 -20 0 0 {name=RS9 w=1e-6 l=6.66e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 3300 40 0 0 {name=RS10 w=1e-6 l=6.66e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 3300 100 0 0 {name=RS11 w=1e-6 l=6.66e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 3300 160 0 0 {name=RS12 w=1e-6 l=6.66e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 3300 220 0 0 {name=RS13 w=1e-6 l=6.66e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 3500 -500 0 0 {name=RW1 w=1e-6 l=6.66e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 3500 -440 0 0 {name=RW2 w=1e-6 l=6.66e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 3500 -380 0 0 {name=RW3 w=1e-6 l=6.66e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 3500 -320 0 0 {name=RW4 w=1e-6 l=6.66e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 3500 -260 0 0 {name=RW5 w=1e-6 l=6.66e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 3500 -200 0 0 {name=RW6 w=1e-6 l=6.66e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 3500 -140 0 0 {name=RW7 w=1e-6 l=6.66e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 3500 -80 0 0 {name=RW8 w=1e-6 l=6.66e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 3500 -20 0 0 {name=RW9 w=1e-6 l=6.66e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 3500 40 0 0 {name=RW10 w=1e-6 l=6.66e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 3500 100 0 0 {name=RW11 w=1e-6 l=6.66e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 3500 160 0 0 {name=RW12 w=1e-6 l=6.66e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 3500 220 0 0 {name=RW13 w=1e-6 l=6.66e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 3700 -500 0 0 {name=RN1 w=1e-6 l=6.66e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3300 -530 0 1 {name=l301 lab=s}
C {lab_pin.sym} 3300 250 0 1 {name=l302 lab=a}
C {lab_pin.sym} 3500 -530 0 1 {name=l303 lab=xs}
C {lab_pin.sym} 3500 250 0 1 {name=l304 lab=xw}
C {lab_pin.sym} 3700 -530 0 1 {name=l305 lab=xs}
C {lab_pin.sym} 3700 -470 0 1 {name=l306 lab=xn}
T {Capacitors} 3900 -620 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 3900 -400 0 0 {name=C1 model=cap_cmim w=70.3u l=70.3u m=1 spiceprefix=X}
C {lab_pin.sym} 3900 -430 0 1 {name=l307 lab=a}
C {lab_pin.sym} 3900 -370 0 1 {name=l308 lab=vss}
T {C, 7.5 pF grounded} 3920 -360 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 4150 -400 0 0 {name=C2 model=cap_cmim w=40.6u l=40.6u m=1 spiceprefix=X}
C {lab_pin.sym} 4150 -430 0 1 {name=l309 lab=n}
C {lab_pin.sym} 4150 -370 0 1 {name=l310 lab=p}
T {Cf, 2.5 pF, bottom plate on the low-impedance p} 4170 -360 0 0 0.15 0.15 {}
T {Estimated wire loads} 3900 -200 0 0 0.3 0.3 {}
C {capa.sym} 3900 -60 0 0 {name=CW1 value=10f lvs_ignore=open}
C {lab_pin.sym} 3900 -90 0 1 {name=l311 lab=s}
C {lab_pin.sym} 3900 -30 0 1 {name=l312 lab=vss}
C {capa.sym} 4000 -60 0 0 {name=CW2 value=10f lvs_ignore=open}
C {lab_pin.sym} 4000 -90 0 1 {name=l313 lab=a}
C {lab_pin.sym} 4000 -30 0 1 {name=l314 lab=vss}
C {capa.sym} 4100 -60 0 0 {name=CW3 value=20f lvs_ignore=open}
C {lab_pin.sym} 4100 -90 0 1 {name=l315 lab=n}
C {lab_pin.sym} 4100 -30 0 1 {name=l316 lab=vss}
C {capa.sym} 4200 -60 0 0 {name=CW4 value=10f lvs_ignore=open}
C {lab_pin.sym} 4200 -90 0 1 {name=l317 lab=p}
C {lab_pin.sym} 4200 -30 0 1 {name=l318 lab=vss}
C {capa.sym} 3900 100 0 0 {name=CW5 value=5f lvs_ignore=open}
C {lab_pin.sym} 3900 70 0 1 {name=l319 lab=xs}
C {lab_pin.sym} 3900 130 0 1 {name=l320 lab=vss}
C {capa.sym} 4000 100 0 0 {name=CW6 value=5f lvs_ignore=open}
C {lab_pin.sym} 4000 70 0 1 {name=l321 lab=xw}
C {lab_pin.sym} 4000 130 0 1 {name=l322 lab=vss}
C {capa.sym} 4100 100 0 0 {name=CW7 value=5f lvs_ignore=open}
C {lab_pin.sym} 4100 70 0 1 {name=l323 lab=xn}
C {lab_pin.sym} 4100 130 0 1 {name=l324 lab=vss}
C {capa.sym} 4200 100 0 0 {name=CW8 value=10f lvs_ignore=open}
C {lab_pin.sym} 4200 70 0 1 {name=l325 lab=fp}
C {lab_pin.sym} 4200 130 0 1 {name=l326 lab=vss}
C {capa.sym} 4300 100 0 0 {name=CW9 value=10f lvs_ignore=open}
C {lab_pin.sym} 4300 70 0 1 {name=l327 lab=fm}
C {lab_pin.sym} 4300 130 0 1 {name=l328 lab=vss}
