v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Drawn by xschem/gen/ota.tcl from its device table. Edit the table and rerun it.} -400 -680 0 0 0.2 0.2 {}
T {Fully differential OTA} -400 -620 0 0 0.6 0.6 {}
C {iopin.sym} -300 -530 0 0 {name=p1 lab=vdd}
C {iopin.sym} -300 -500 0 0 {name=p2 lab=vss}
C {ipin.sym} -300 -470 0 0 {name=p3 lab=inp}
C {ipin.sym} -300 -440 0 0 {name=p4 lab=inn}
C {opin.sym} -300 -410 0 0 {name=p5 lab=outp}
C {opin.sym} -300 -380 0 0 {name=p6 lab=outn}
C {ipin.sym} -300 -350 0 0 {name=p7 lab=vcm}
C {ipin.sym} -300 -320 0 0 {name=p8 lab=ib}
C {ipin.sym} -300 -290 0 0 {name=p9 lab=pd}
C {ipin.sym} -300 -260 0 0 {name=p10 lab=pdn}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MNB l=2u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
N 20 -30 20 -50 {lab=ib}
C {lab_pin.sym} 20 -50 1 0 {name=l1 sig_type=std_logic lab=ib}
N -20 0 -40 0 {lab=ib}
C {lab_pin.sym} -40 0 0 0 {name=l2 sig_type=std_logic lab=ib}
N 20 30 20 50 {lab=vss}
C {lab_pin.sym} 20 50 3 0 {name=l3 sig_type=std_logic lab=vss}
N 20 0 40 0 {lab=vss}
C {lab_pin.sym} 40 0 0 1 {name=l4 sig_type=std_logic lab=vss}
T {ib diode: 10 uA, L 2u for mirror accuracy} 45 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 0 0 0 {name=MNR l=2u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
N 320 -30 320 -50 {lab=pb}
C {lab_pin.sym} 320 -50 1 0 {name=l5 sig_type=std_logic lab=pb}
N 280 0 260 0 {lab=ib}
C {lab_pin.sym} 260 0 0 0 {name=l6 sig_type=std_logic lab=ib}
N 320 30 320 50 {lab=vss}
C {lab_pin.sym} 320 50 3 0 {name=l7 sig_type=std_logic lab=vss}
N 320 0 340 0 {lab=vss}
C {lab_pin.sym} 340 0 0 1 {name=l8 sig_type=std_logic lab=vss}
T {1:1 copy of ib into the PMOS reference} 345 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -420 0 0 {name=MPB l=2u w=10u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
N 320 -450 320 -470 {lab=vdd}
C {lab_pin.sym} 320 -470 1 0 {name=l9 sig_type=std_logic lab=vdd}
N 280 -420 260 -420 {lab=pb}
C {lab_pin.sym} 260 -420 0 0 {name=l10 sig_type=std_logic lab=pb}
N 320 -390 320 -370 {lab=pb}
C {lab_pin.sym} 320 -370 3 0 {name=l11 sig_type=std_logic lab=pb}
N 320 -420 340 -420 {lab=vdd}
C {lab_pin.sym} 340 -420 0 1 {name=l12 sig_type=std_logic lab=vdd}
T {PMOS reference: 2 units of 5u/2u, 10 uA} 345 -375 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 750 -420 0 0 {name=MP0 l=2u w=40u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
N 770 -450 770 -470 {lab=vdd}
C {lab_pin.sym} 770 -470 1 0 {name=l13 sig_type=std_logic lab=vdd}
N 730 -420 710 -420 {lab=pb}
C {lab_pin.sym} 710 -420 0 0 {name=l14 sig_type=std_logic lab=pb}
N 770 -390 770 -370 {lab=tail}
C {lab_pin.sym} 770 -370 3 0 {name=l15 sig_type=std_logic lab=tail}
N 770 -420 790 -420 {lab=vdd}
C {lab_pin.sym} 790 -420 0 1 {name=l16 sig_type=std_logic lab=vdd}
T {tail: 8 units, 40 uA} 795 -375 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -250 0 0 {name=MP1 l=1u w=80u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
N 620 -280 620 -300 {lab=tail}
C {lab_pin.sym} 620 -300 1 0 {name=l17 sig_type=std_logic lab=tail}
N 580 -250 560 -250 {lab=inp}
C {lab_pin.sym} 560 -250 0 0 {name=l18 sig_type=std_logic lab=inp}
N 620 -220 620 -200 {lab=x1}
C {lab_pin.sym} 620 -200 3 0 {name=l19 sig_type=std_logic lab=x1}
N 620 -250 640 -250 {lab=tail}
C {lab_pin.sym} 640 -250 0 1 {name=l20 sig_type=std_logic lab=tail}
T {input: gm 0.25 mS at 20 uA, L 1u for ro} 645 -205 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 -250 0 0 {name=MP2 l=1u w=80u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
N 920 -280 920 -300 {lab=tail}
C {lab_pin.sym} 920 -300 1 0 {name=l21 sig_type=std_logic lab=tail}
N 880 -250 860 -250 {lab=inn}
C {lab_pin.sym} 860 -250 0 0 {name=l22 sig_type=std_logic lab=inn}
N 920 -220 920 -200 {lab=x2}
C {lab_pin.sym} 920 -200 3 0 {name=l23 sig_type=std_logic lab=x2}
N 920 -250 940 -250 {lab=tail}
C {lab_pin.sym} 940 -250 0 1 {name=l24 sig_type=std_logic lab=tail}
T {input: matched to MP1} 945 -205 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 0 0 0 {name=MN3 l=3u w=10u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
N 620 -30 620 -50 {lab=x1}
C {lab_pin.sym} 620 -50 1 0 {name=l25 sig_type=std_logic lab=x1}
N 580 0 560 0 {lab=cmfb}
C {lab_pin.sym} 560 0 0 0 {name=l26 sig_type=std_logic lab=cmfb}
N 620 30 620 50 {lab=vss}
C {lab_pin.sym} 620 50 3 0 {name=l27 sig_type=std_logic lab=vss}
N 620 0 640 0 {lab=vss}
C {lab_pin.sym} 640 0 0 1 {name=l28 sig_type=std_logic lab=vss}
T {load: 4 fingers of MN12, L 3u for ro 1.7 MOhm} 645 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 0 0 0 {name=MN4 l=3u w=10u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
N 920 -30 920 -50 {lab=x2}
C {lab_pin.sym} 920 -50 1 0 {name=l29 sig_type=std_logic lab=x2}
N 880 0 860 0 {lab=cmfb}
C {lab_pin.sym} 860 0 0 0 {name=l30 sig_type=std_logic lab=cmfb}
N 920 30 920 50 {lab=vss}
C {lab_pin.sym} 920 50 3 0 {name=l31 sig_type=std_logic lab=vss}
N 920 0 940 0 {lab=vss}
C {lab_pin.sym} 940 0 0 1 {name=l32 sig_type=std_logic lab=vss}
T {load: matched to MN3} 945 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 -420 0 0 {name=MP7 l=2u w=60u ng=12 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1520 -450 1520 -470 {lab=vdd}
C {lab_pin.sym} 1520 -470 1 0 {name=l33 sig_type=std_logic lab=vdd}
N 1480 -420 1460 -420 {lab=pb}
C {lab_pin.sym} 1460 -420 0 0 {name=l34 sig_type=std_logic lab=pb}
N 1520 -390 1520 -370 {lab=outp}
C {lab_pin.sym} 1520 -370 3 0 {name=l35 sig_type=std_logic lab=outp}
N 1520 -420 1540 -420 {lab=vdd}
C {lab_pin.sym} 1540 -420 0 1 {name=l36 sig_type=std_logic lab=vdd}
T {stage-2 source: 12 units, 60 uA} 1545 -375 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 0 0 0 {name=MN5 l=1u w=80u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1520 -30 1520 -50 {lab=outp}
C {lab_pin.sym} 1520 -50 1 0 {name=l37 sig_type=std_logic lab=outp}
N 1480 0 1460 0 {lab=x1}
C {lab_pin.sym} 1460 0 0 0 {name=l38 sig_type=std_logic lab=x1}
N 1520 30 1520 50 {lab=vss}
C {lab_pin.sym} 1520 50 3 0 {name=l39 sig_type=std_logic lab=vss}
N 1520 0 1540 0 {lab=vss}
C {lab_pin.sym} 1540 0 0 1 {name=l40 sig_type=std_logic lab=vss}
T {stage 2: gm 0.8 mS puts p2 above 2.5x GBW} 1545 45 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1250 -270 0 0 {name=RZ1 w=1e-6 l=7.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N 1250 -300 1250 -320 {lab=x1}
C {lab_pin.sym} 1250 -320 1 0 {name=l41 sig_type=std_logic lab=x1}
N 1250 -240 1250 -220 {lab=z1}
C {lab_pin.sym} 1250 -220 3 0 {name=l42 sig_type=std_logic lab=z1}
T {nulling R 2 kOhm, above 1/gm2: zero in the LHP} 1295 -225 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1250 -120 0 0 {name=CC1 model=cap_cmim w=40e-6 l=40e-6 m=1 spiceprefix=X}
N 1250 -150 1250 -170 {lab=z1}
C {lab_pin.sym} 1250 -170 1 0 {name=l43 sig_type=std_logic lab=z1}
N 1250 -90 1250 -70 {lab=outp}
C {lab_pin.sym} 1250 -70 3 0 {name=l44 sig_type=std_logic lab=outp}
T {Miller C 2.4 pF: GBW = gm1/(2 pi Cc), 15 MHz} 1295 -75 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 -420 0 0 {name=MP8 l=2u w=60u ng=12 m=1 model=sg13_hv_pmos spiceprefix=X}
N 2020 -450 2020 -470 {lab=vdd}
C {lab_pin.sym} 2020 -470 1 0 {name=l45 sig_type=std_logic lab=vdd}
N 1980 -420 1960 -420 {lab=pb}
C {lab_pin.sym} 1960 -420 0 0 {name=l46 sig_type=std_logic lab=pb}
N 2020 -390 2020 -370 {lab=outn}
C {lab_pin.sym} 2020 -370 3 0 {name=l47 sig_type=std_logic lab=outn}
N 2020 -420 2040 -420 {lab=vdd}
C {lab_pin.sym} 2040 -420 0 1 {name=l48 sig_type=std_logic lab=vdd}
T {stage-2 source: matched to MP7} 2045 -375 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 0 0 0 {name=MN6 l=1u w=80u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
N 2020 -30 2020 -50 {lab=outn}
C {lab_pin.sym} 2020 -50 1 0 {name=l49 sig_type=std_logic lab=outn}
N 1980 0 1960 0 {lab=x2}
C {lab_pin.sym} 1960 0 0 0 {name=l50 sig_type=std_logic lab=x2}
N 2020 30 2020 50 {lab=vss}
C {lab_pin.sym} 2020 50 3 0 {name=l51 sig_type=std_logic lab=vss}
N 2020 0 2040 0 {lab=vss}
C {lab_pin.sym} 2040 0 0 1 {name=l52 sig_type=std_logic lab=vss}
T {stage 2: matched to MN5} 2045 45 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1750 -270 0 0 {name=RZ2 w=1e-6 l=7.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N 1750 -300 1750 -320 {lab=x2}
C {lab_pin.sym} 1750 -320 1 0 {name=l53 sig_type=std_logic lab=x2}
N 1750 -240 1750 -220 {lab=z2}
C {lab_pin.sym} 1750 -220 3 0 {name=l54 sig_type=std_logic lab=z2}
T {nulling R: matched to RZ1} 1795 -225 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1750 -120 0 0 {name=CC2 model=cap_cmim w=40e-6 l=40e-6 m=1 spiceprefix=X}
N 1750 -150 1750 -170 {lab=z2}
C {lab_pin.sym} 1750 -170 1 0 {name=l55 sig_type=std_logic lab=z2}
N 1750 -90 1750 -70 {lab=outn}
C {lab_pin.sym} 1750 -70 3 0 {name=l56 sig_type=std_logic lab=outn}
T {Miller C: matched to CC1} 1795 -75 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2400 -270 0 0 {name=RCM1 w=0.5e-6 l=55e-6 model=rppd body=vss spiceprefix=X b=19 m=1}
N 2400 -300 2400 -320 {lab=outp}
C {lab_pin.sym} 2400 -320 1 0 {name=l57 sig_type=std_logic lab=outp}
N 2400 -240 2400 -220 {lab=cms}
C {lab_pin.sym} 2400 -220 3 0 {name=l58 sig_type=std_logic lab=cms}
T {CM sense: about 570 kOhm, light output load} 2445 -225 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2650 -270 0 0 {name=RCM2 w=0.5e-6 l=55e-6 model=rppd body=vss spiceprefix=X b=19 m=1}
N 2650 -300 2650 -320 {lab=outn}
C {lab_pin.sym} 2650 -320 1 0 {name=l59 sig_type=std_logic lab=outn}
N 2650 -240 2650 -220 {lab=cms}
C {lab_pin.sym} 2650 -220 3 0 {name=l60 sig_type=std_logic lab=cms}
T {CM sense: matched to RCM1} 2695 -225 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2400 -120 0 0 {name=CCM1 model=cap_cmim w=8e-6 l=8e-6 m=1 spiceprefix=X}
N 2400 -150 2400 -170 {lab=outp}
C {lab_pin.sym} 2400 -170 1 0 {name=l61 sig_type=std_logic lab=outp}
N 2400 -90 2400 -70 {lab=cms}
C {lab_pin.sym} 2400 -70 3 0 {name=l62 sig_type=std_logic lab=cms}
T {bypass: cancels the sense-node pole} 2445 -75 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2650 -120 0 0 {name=CCM2 model=cap_cmim w=8e-6 l=8e-6 m=1 spiceprefix=X}
N 2650 -150 2650 -170 {lab=outn}
C {lab_pin.sym} 2650 -170 1 0 {name=l63 sig_type=std_logic lab=outn}
N 2650 -90 2650 -70 {lab=cms}
C {lab_pin.sym} 2650 -70 3 0 {name=l64 sig_type=std_logic lab=cms}
T {bypass: matched to CCM1} 2695 -75 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3150 -420 0 0 {name=MP9 l=2u w=10u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
N 3170 -450 3170 -470 {lab=vdd}
C {lab_pin.sym} 3170 -470 1 0 {name=l65 sig_type=std_logic lab=vdd}
N 3130 -420 3110 -420 {lab=pb}
C {lab_pin.sym} 3110 -420 0 0 {name=l66 sig_type=std_logic lab=pb}
N 3170 -390 3170 -370 {lab=tcm}
C {lab_pin.sym} 3170 -370 3 0 {name=l67 sig_type=std_logic lab=tcm}
N 3170 -420 3190 -420 {lab=vdd}
C {lab_pin.sym} 3190 -420 0 1 {name=l68 sig_type=std_logic lab=vdd}
T {CMFB tail: 2 units, 10 uA} 3195 -375 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3000 -250 0 0 {name=MP10 l=1u w=10u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
N 3020 -280 3020 -300 {lab=tcm}
C {lab_pin.sym} 3020 -300 1 0 {name=l69 sig_type=std_logic lab=tcm}
N 2980 -250 2960 -250 {lab=cms}
C {lab_pin.sym} 2960 -250 0 0 {name=l70 sig_type=std_logic lab=cms}
N 3020 -220 3020 -200 {lab=cmfb}
C {lab_pin.sym} 3020 -200 3 0 {name=l71 sig_type=std_logic lab=cmfb}
N 3020 -250 3040 -250 {lab=tcm}
C {lab_pin.sym} 3040 -250 0 1 {name=l72 sig_type=std_logic lab=tcm}
T {error pair: PMOS for 1.0 V inputs} 3045 -205 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3300 -250 0 0 {name=MP11 l=1u w=10u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
N 3320 -280 3320 -300 {lab=tcm}
C {lab_pin.sym} 3320 -300 1 0 {name=l73 sig_type=std_logic lab=tcm}
N 3280 -250 3260 -250 {lab=vcm}
C {lab_pin.sym} 3260 -250 0 0 {name=l74 sig_type=std_logic lab=vcm}
N 3320 -220 3320 -200 {lab=cmr}
C {lab_pin.sym} 3320 -200 3 0 {name=l75 sig_type=std_logic lab=cmr}
N 3320 -250 3340 -250 {lab=tcm}
C {lab_pin.sym} 3340 -250 0 1 {name=l76 sig_type=std_logic lab=tcm}
T {error pair: matched to MP10} 3345 -205 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3000 0 0 0 {name=MN12 l=3u w=2.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 3020 -30 3020 -50 {lab=cmfb}
C {lab_pin.sym} 3020 -50 1 0 {name=l77 sig_type=std_logic lab=cmfb}
N 2980 0 2960 0 {lab=cmfb}
C {lab_pin.sym} 2960 0 0 0 {name=l78 sig_type=std_logic lab=cmfb}
N 3020 30 3020 50 {lab=vss}
C {lab_pin.sym} 3020 50 3 0 {name=l79 sig_type=std_logic lab=vss}
N 3020 0 3040 0 {lab=vss}
C {lab_pin.sym} 3040 0 0 1 {name=l80 sig_type=std_logic lab=vss}
T {diode: drives MN3/MN4 at 1:4} 3045 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3300 0 0 0 {name=MN13 l=3u w=2.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 3320 -30 3320 -50 {lab=cmr}
C {lab_pin.sym} 3320 -50 1 0 {name=l81 sig_type=std_logic lab=cmr}
N 3280 0 3260 0 {lab=cmr}
C {lab_pin.sym} 3260 0 0 0 {name=l82 sig_type=std_logic lab=cmr}
N 3320 30 3320 50 {lab=vss}
C {lab_pin.sym} 3320 50 3 0 {name=l83 sig_type=std_logic lab=vss}
N 3320 0 3340 0 {lab=vss}
C {lab_pin.sym} 3340 0 0 1 {name=l84 sig_type=std_logic lab=vss}
T {diode: balances MN12} 3345 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 250 0 0 {name=MPDIB l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 20 220 20 200 {lab=ib}
C {lab_pin.sym} 20 200 1 0 {name=l85 sig_type=std_logic lab=ib}
N -20 250 -40 250 {lab=pd}
C {lab_pin.sym} -40 250 0 0 {name=l86 sig_type=std_logic lab=pd}
N 20 280 20 300 {lab=vss}
C {lab_pin.sym} 20 300 3 0 {name=l87 sig_type=std_logic lab=vss}
N 20 250 40 250 {lab=vss}
C {lab_pin.sym} 40 250 0 1 {name=l88 sig_type=std_logic lab=vss}
T {pulls ib to vss in power-down} 45 295 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 150 -420 0 0 {name=MPUPB l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 170 -450 170 -470 {lab=vdd}
C {lab_pin.sym} 170 -470 1 0 {name=l89 sig_type=std_logic lab=vdd}
N 130 -420 110 -420 {lab=pdn}
C {lab_pin.sym} 110 -420 0 0 {name=l90 sig_type=std_logic lab=pdn}
N 170 -390 170 -370 {lab=pb}
C {lab_pin.sym} 170 -370 3 0 {name=l91 sig_type=std_logic lab=pb}
N 170 -420 190 -420 {lab=vdd}
C {lab_pin.sym} 190 -420 0 1 {name=l92 sig_type=std_logic lab=vdd}
T {pulls pb to vdd} 195 -375 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3000 250 0 0 {name=MPDCM l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 3020 220 3020 200 {lab=cmfb}
C {lab_pin.sym} 3020 200 1 0 {name=l93 sig_type=std_logic lab=cmfb}
N 2980 250 2960 250 {lab=pd}
C {lab_pin.sym} 2960 250 0 0 {name=l94 sig_type=std_logic lab=pd}
N 3020 280 3020 300 {lab=vss}
C {lab_pin.sym} 3020 300 3 0 {name=l95 sig_type=std_logic lab=vss}
N 3020 250 3040 250 {lab=vss}
C {lab_pin.sym} 3040 250 0 1 {name=l96 sig_type=std_logic lab=vss}
T {pulls cmfb to vss} 3045 295 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3300 250 0 0 {name=MPDCR l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 3320 220 3320 200 {lab=cmr}
C {lab_pin.sym} 3320 200 1 0 {name=l97 sig_type=std_logic lab=cmr}
N 3280 250 3260 250 {lab=pd}
C {lab_pin.sym} 3260 250 0 0 {name=l98 sig_type=std_logic lab=pd}
N 3320 280 3320 300 {lab=vss}
C {lab_pin.sym} 3320 300 3 0 {name=l99 sig_type=std_logic lab=vss}
N 3320 250 3340 250 {lab=vss}
C {lab_pin.sym} 3340 250 0 1 {name=l100 sig_type=std_logic lab=vss}
T {pulls cmr to vss} 3345 295 0 0 0.2 0.2 {}
C {capa.sym} 450 170 0 0 {name=Cw1 m=1 value=10f lvs_ignore=open}
N 450 140 450 120 {lab=pb}
C {lab_pin.sym} 450 120 1 0 {name=l101 sig_type=std_logic lab=pb}
N 450 200 450 220 {lab=vss}
C {lab_pin.sym} 450 220 3 0 {name=l102 sig_type=std_logic lab=vss}
T {wire load} 495 215 0 0 0.2 0.2 {}
C {capa.sym} 1050 170 0 0 {name=Cw2 m=1 value=5f lvs_ignore=open}
N 1050 140 1050 120 {lab=tail}
C {lab_pin.sym} 1050 120 1 0 {name=l103 sig_type=std_logic lab=tail}
N 1050 200 1050 220 {lab=vss}
C {lab_pin.sym} 1050 220 3 0 {name=l104 sig_type=std_logic lab=vss}
T {wire load} 1095 215 0 0 0.2 0.2 {}
C {capa.sym} 550 170 0 0 {name=Cw3 m=1 value=5f lvs_ignore=open}
N 550 140 550 120 {lab=x1}
C {lab_pin.sym} 550 120 1 0 {name=l105 sig_type=std_logic lab=x1}
N 550 200 550 220 {lab=vss}
C {lab_pin.sym} 550 220 3 0 {name=l106 sig_type=std_logic lab=vss}
T {wire load} 595 215 0 0 0.2 0.2 {}
C {capa.sym} 1150 170 0 0 {name=Cw4 m=1 value=5f lvs_ignore=open}
N 1150 140 1150 120 {lab=x2}
C {lab_pin.sym} 1150 120 1 0 {name=l107 sig_type=std_logic lab=x2}
N 1150 200 1150 220 {lab=vss}
C {lab_pin.sym} 1150 220 3 0 {name=l108 sig_type=std_logic lab=vss}
T {wire load} 1195 215 0 0 0.2 0.2 {}
C {capa.sym} 1350 170 0 0 {name=Cw5 m=1 value=2f lvs_ignore=open}
N 1350 140 1350 120 {lab=z1}
C {lab_pin.sym} 1350 120 1 0 {name=l109 sig_type=std_logic lab=z1}
N 1350 200 1350 220 {lab=vss}
C {lab_pin.sym} 1350 220 3 0 {name=l110 sig_type=std_logic lab=vss}
T {wire load} 1395 215 0 0 0.2 0.2 {}
C {capa.sym} 1850 170 0 0 {name=Cw6 m=1 value=2f lvs_ignore=open}
N 1850 140 1850 120 {lab=z2}
C {lab_pin.sym} 1850 120 1 0 {name=l111 sig_type=std_logic lab=z2}
N 1850 200 1850 220 {lab=vss}
C {lab_pin.sym} 1850 220 3 0 {name=l112 sig_type=std_logic lab=vss}
T {wire load} 1895 215 0 0 0.2 0.2 {}
C {capa.sym} 1650 170 0 0 {name=Cw7 m=1 value=10f lvs_ignore=open}
N 1650 140 1650 120 {lab=outp}
C {lab_pin.sym} 1650 120 1 0 {name=l113 sig_type=std_logic lab=outp}
N 1650 200 1650 220 {lab=vss}
C {lab_pin.sym} 1650 220 3 0 {name=l114 sig_type=std_logic lab=vss}
T {wire load} 1695 215 0 0 0.2 0.2 {}
C {capa.sym} 2150 170 0 0 {name=Cw8 m=1 value=10f lvs_ignore=open}
N 2150 140 2150 120 {lab=outn}
C {lab_pin.sym} 2150 120 1 0 {name=l115 sig_type=std_logic lab=outn}
N 2150 200 2150 220 {lab=vss}
C {lab_pin.sym} 2150 220 3 0 {name=l116 sig_type=std_logic lab=vss}
T {wire load} 2195 215 0 0 0.2 0.2 {}
C {capa.sym} 2850 170 0 0 {name=Cw9 m=1 value=5f lvs_ignore=open}
N 2850 140 2850 120 {lab=cms}
C {lab_pin.sym} 2850 120 1 0 {name=l117 sig_type=std_logic lab=cms}
N 2850 200 2850 220 {lab=vss}
C {lab_pin.sym} 2850 220 3 0 {name=l118 sig_type=std_logic lab=vss}
T {wire load} 2895 215 0 0 0.2 0.2 {}
C {capa.sym} 3450 170 0 0 {name=Cw10 m=1 value=3f lvs_ignore=open}
N 3450 140 3450 120 {lab=tcm}
C {lab_pin.sym} 3450 120 1 0 {name=l119 sig_type=std_logic lab=tcm}
N 3450 200 3450 220 {lab=vss}
C {lab_pin.sym} 3450 220 3 0 {name=l120 sig_type=std_logic lab=vss}
T {wire load} 3495 215 0 0 0.2 0.2 {}
C {capa.sym} 3550 170 0 0 {name=Cw11 m=1 value=5f lvs_ignore=open}
N 3550 140 3550 120 {lab=cmfb}
C {lab_pin.sym} 3550 120 1 0 {name=l121 sig_type=std_logic lab=cmfb}
N 3550 200 3550 220 {lab=vss}
C {lab_pin.sym} 3550 220 3 0 {name=l122 sig_type=std_logic lab=vss}
T {wire load} 3595 215 0 0 0.2 0.2 {}
C {capa.sym} 3650 170 0 0 {name=Cw12 m=1 value=2f lvs_ignore=open}
N 3650 140 3650 120 {lab=cmr}
C {lab_pin.sym} 3650 120 1 0 {name=l123 sig_type=std_logic lab=cmr}
N 3650 200 3650 220 {lab=vss}
C {lab_pin.sym} 3650 220 3 0 {name=l124 sig_type=std_logic lab=vss}
T {wire load} 3695 215 0 0 0.2 0.2 {}
T {Two-stage fully differential OTA, resistive CMFB steering the stage-1 loads} -400 -700 0 0 0.3 0.3 {}
