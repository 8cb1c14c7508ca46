v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {posxtal bias resistor, typed out by xschem/posxtal_rbias.py} -400 -400 0 0 0.4 0.4 {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -270 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -240 0 0 {name=p3 lab=NB}
C {iopin.sym} -400 -210 0 0 {name=p4 lab=XI}
C {iopin.sym} -400 -180 0 0 {name=p5 lab=XO}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MN1 l=20u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=n1}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=NB}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=VSS}
T {four NB units in series, a quarter unit's current} -60 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=MN2 l=20u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l5 sig_type=std_logic lab=n2}
C {lab_pin.sym} 380 0 0 0 {name=l6 sig_type=std_logic lab=NB}
C {lab_pin.sym} 420 30 0 1 {name=l7 sig_type=std_logic lab=n1}
C {lab_pin.sym} 420 0 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {NB stack} 340 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=MN3 l=20u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l9 sig_type=std_logic lab=n3}
C {lab_pin.sym} 780 0 0 0 {name=l10 sig_type=std_logic lab=NB}
C {lab_pin.sym} 820 30 0 1 {name=l11 sig_type=std_logic lab=n2}
C {lab_pin.sym} 820 0 0 1 {name=l12 sig_type=std_logic lab=VSS}
T {NB stack} 740 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=MN4 l=20u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l13 sig_type=std_logic lab=PG}
C {lab_pin.sym} 1180 0 0 0 {name=l14 sig_type=std_logic lab=NB}
C {lab_pin.sym} 1220 30 0 1 {name=l15 sig_type=std_logic lab=n3}
C {lab_pin.sym} 1220 0 0 1 {name=l16 sig_type=std_logic lab=VSS}
T {NB stack} 1140 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 0 0 0 {name=MP0 l=2u w=1u ng=1 m=20 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 1 {name=l17 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1580 0 0 0 {name=l18 sig_type=std_logic lab=PG}
C {lab_pin.sym} 1620 30 0 1 {name=l19 sig_type=std_logic lab=PG}
C {lab_pin.sym} 1620 0 0 1 {name=l20 sig_type=std_logic lab=VDD}
T {diode m=20, about 1/350 to each l 40 um source} 1540 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 0 0 0 {name=MPA1 l=10u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 1 {name=l21 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1980 0 0 0 {name=l22 sig_type=std_logic lab=PG}
C {lab_pin.sym} 2020 30 0 1 {name=l23 sig_type=std_logic lab=sa1}
C {lab_pin.sym} 2020 0 0 1 {name=l24 sig_type=std_logic lab=VDD}
T {62 pA replica current, l 40 um in four} 1940 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 250 0 0 {name=MPA2 l=10u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 220 0 1 {name=l25 sig_type=std_logic lab=sa1}
C {lab_pin.sym} -20 250 0 0 {name=l26 sig_type=std_logic lab=PG}
C {lab_pin.sym} 20 280 0 1 {name=l27 sig_type=std_logic lab=sa2}
C {lab_pin.sym} 20 250 0 1 {name=l28 sig_type=std_logic lab=VDD}
T {source stack} -60 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 250 0 0 {name=MPA3 l=10u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 220 0 1 {name=l29 sig_type=std_logic lab=sa2}
C {lab_pin.sym} 380 250 0 0 {name=l30 sig_type=std_logic lab=PG}
C {lab_pin.sym} 420 280 0 1 {name=l31 sig_type=std_logic lab=sa3}
C {lab_pin.sym} 420 250 0 1 {name=l32 sig_type=std_logic lab=VDD}
T {source stack} 340 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 250 0 0 {name=MPA4 l=10u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 220 0 1 {name=l33 sig_type=std_logic lab=sa3}
C {lab_pin.sym} 780 250 0 0 {name=l34 sig_type=std_logic lab=PG}
C {lab_pin.sym} 820 280 0 1 {name=l35 sig_type=std_logic lab=GA}
C {lab_pin.sym} 820 250 0 1 {name=l36 sig_type=std_logic lab=VDD}
T {source stack} 740 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 250 0 0 {name=MPB1 l=10u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 220 0 1 {name=l37 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1180 250 0 0 {name=l38 sig_type=std_logic lab=PG}
C {lab_pin.sym} 1220 280 0 1 {name=l39 sig_type=std_logic lab=sb1}
C {lab_pin.sym} 1220 250 0 1 {name=l40 sig_type=std_logic lab=VDD}
T {62 pA replica current, l 40 um in four} 1140 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 250 0 0 {name=MPB2 l=10u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 220 0 1 {name=l41 sig_type=std_logic lab=sb1}
C {lab_pin.sym} 1580 250 0 0 {name=l42 sig_type=std_logic lab=PG}
C {lab_pin.sym} 1620 280 0 1 {name=l43 sig_type=std_logic lab=sb2}
C {lab_pin.sym} 1620 250 0 1 {name=l44 sig_type=std_logic lab=VDD}
T {source stack} 1540 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 250 0 0 {name=MPB3 l=10u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 220 0 1 {name=l45 sig_type=std_logic lab=sb2}
C {lab_pin.sym} 1980 250 0 0 {name=l46 sig_type=std_logic lab=PG}
C {lab_pin.sym} 2020 280 0 1 {name=l47 sig_type=std_logic lab=sb3}
C {lab_pin.sym} 2020 250 0 1 {name=l48 sig_type=std_logic lab=VDD}
T {source stack} 1940 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 500 0 0 {name=MPB4 l=10u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 470 0 1 {name=l49 sig_type=std_logic lab=sb3}
C {lab_pin.sym} -20 500 0 0 {name=l50 sig_type=std_logic lab=PG}
C {lab_pin.sym} 20 530 0 1 {name=l51 sig_type=std_logic lab=GB}
C {lab_pin.sym} 20 500 0 1 {name=l52 sig_type=std_logic lab=VDD}
T {source stack} -60 550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 500 0 0 {name=MOS1 l=20u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 470 0 1 {name=l53 sig_type=std_logic lab=XOF}
C {lab_pin.sym} 380 500 0 0 {name=l54 sig_type=std_logic lab=NB}
C {lab_pin.sym} 420 530 0 1 {name=l55 sig_type=std_logic lab=mos1}
C {lab_pin.sym} 420 500 0 1 {name=l56 sig_type=std_logic lab=VSS}
T {two NB units in series, 50 nA through ROFF} 340 550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 500 0 0 {name=MOS2 l=20u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 470 0 1 {name=l57 sig_type=std_logic lab=mos1}
C {lab_pin.sym} 780 500 0 0 {name=l58 sig_type=std_logic lab=NB}
C {lab_pin.sym} 820 530 0 1 {name=l59 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 500 0 1 {name=l60 sig_type=std_logic lab=VSS}
T {ROFF sink} 740 550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 500 0 0 {name=MF l=10u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 470 0 1 {name=l61 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1180 500 0 0 {name=l62 sig_type=std_logic lab=XOF}
C {lab_pin.sym} 1220 530 0 1 {name=l63 sig_type=std_logic lab=XF}
C {lab_pin.sym} 1220 500 0 1 {name=l64 sig_type=std_logic lab=VSS}
T {follower, VGS 0.2 V ff_hot to 0.4 V ss_cold} 1140 550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 500 0 0 {name=MFS l=20u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 470 0 1 {name=l65 sig_type=std_logic lab=XF}
C {lab_pin.sym} 1580 500 0 0 {name=l66 sig_type=std_logic lab=NB}
C {lab_pin.sym} 1620 530 0 1 {name=l67 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1620 500 0 1 {name=l68 sig_type=std_logic lab=VSS}
T {one NB unit, 0.1 uA follower bias} 1540 550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 500 0 0 {name=MRA1 l=10u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 470 0 1 {name=l69 sig_type=std_logic lab=GA}
C {lab_pin.sym} 1980 500 0 0 {name=l70 sig_type=std_logic lab=GA}
C {lab_pin.sym} 2020 530 0 1 {name=l71 sig_type=std_logic lab=mra1}
C {lab_pin.sym} 2020 500 0 1 {name=l72 sig_type=std_logic lab=VSS}
T {replica, 8 nA per square: VGS 23 mV ff_hot to 270 mV ss_cold} 1940 550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 750 0 0 {name=MRA2 l=10u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 720 0 1 {name=l73 sig_type=std_logic lab=mra1}
C {lab_pin.sym} -20 750 0 0 {name=l74 sig_type=std_logic lab=GA}
C {lab_pin.sym} 20 780 0 1 {name=l75 sig_type=std_logic lab=mra2}
C {lab_pin.sym} 20 750 0 1 {name=l76 sig_type=std_logic lab=VSS}
T {replica stack} -60 800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 750 0 0 {name=MRA3 l=10u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 720 0 1 {name=l77 sig_type=std_logic lab=mra2}
C {lab_pin.sym} 380 750 0 0 {name=l78 sig_type=std_logic lab=GA}
C {lab_pin.sym} 420 780 0 1 {name=l79 sig_type=std_logic lab=mra3}
C {lab_pin.sym} 420 750 0 1 {name=l80 sig_type=std_logic lab=VSS}
T {replica stack} 340 800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 750 0 0 {name=MRA4 l=10u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 720 0 1 {name=l81 sig_type=std_logic lab=mra3}
C {lab_pin.sym} 780 750 0 0 {name=l82 sig_type=std_logic lab=GA}
C {lab_pin.sym} 820 780 0 1 {name=l83 sig_type=std_logic lab=XF}
C {lab_pin.sym} 820 750 0 1 {name=l84 sig_type=std_logic lab=VSS}
T {replica stack} 740 800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 750 0 0 {name=MMA1 l=10u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 720 0 1 {name=l85 sig_type=std_logic lab=XS}
C {lab_pin.sym} 1180 750 0 0 {name=l86 sig_type=std_logic lab=GA}
C {lab_pin.sym} 1220 780 0 1 {name=l87 sig_type=std_logic lab=mma1}
C {lab_pin.sym} 1220 750 0 1 {name=l88 sig_type=std_logic lab=VSS}
T {main, twice the replica W/L: g = 4 I0 / UT, 110 Mohm tt} 1140 800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 750 0 0 {name=MMA2 l=10u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 720 0 1 {name=l89 sig_type=std_logic lab=mma1}
C {lab_pin.sym} 1580 750 0 0 {name=l90 sig_type=std_logic lab=GA}
C {lab_pin.sym} 1620 780 0 1 {name=l91 sig_type=std_logic lab=XI}
C {lab_pin.sym} 1620 750 0 1 {name=l92 sig_type=std_logic lab=VSS}
T {main stack} 1540 800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 750 0 0 {name=MRB1 l=10u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 720 0 1 {name=l93 sig_type=std_logic lab=GB}
C {lab_pin.sym} 1980 750 0 0 {name=l94 sig_type=std_logic lab=GB}
C {lab_pin.sym} 2020 780 0 1 {name=l95 sig_type=std_logic lab=mrb1}
C {lab_pin.sym} 2020 750 0 1 {name=l96 sig_type=std_logic lab=VSS}
T {replica, 8 nA per square: VGS 23 mV ff_hot to 270 mV ss_cold} 1940 800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1000 0 0 {name=MRB2 l=10u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 970 0 1 {name=l97 sig_type=std_logic lab=mrb1}
C {lab_pin.sym} -20 1000 0 0 {name=l98 sig_type=std_logic lab=GB}
C {lab_pin.sym} 20 1030 0 1 {name=l99 sig_type=std_logic lab=mrb2}
C {lab_pin.sym} 20 1000 0 1 {name=l100 sig_type=std_logic lab=VSS}
T {replica stack} -60 1050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1000 0 0 {name=MRB3 l=10u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 970 0 1 {name=l101 sig_type=std_logic lab=mrb2}
C {lab_pin.sym} 380 1000 0 0 {name=l102 sig_type=std_logic lab=GB}
C {lab_pin.sym} 420 1030 0 1 {name=l103 sig_type=std_logic lab=mrb3}
C {lab_pin.sym} 420 1000 0 1 {name=l104 sig_type=std_logic lab=VSS}
T {replica stack} 340 1050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1000 0 0 {name=MRB4 l=10u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 970 0 1 {name=l105 sig_type=std_logic lab=mrb3}
C {lab_pin.sym} 780 1000 0 0 {name=l106 sig_type=std_logic lab=GB}
C {lab_pin.sym} 820 1030 0 1 {name=l107 sig_type=std_logic lab=XIF}
C {lab_pin.sym} 820 1000 0 1 {name=l108 sig_type=std_logic lab=VSS}
T {replica stack} 740 1050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1000 0 0 {name=MMB1 l=10u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 970 0 1 {name=l109 sig_type=std_logic lab=XI}
C {lab_pin.sym} 1180 1000 0 0 {name=l110 sig_type=std_logic lab=GB}
C {lab_pin.sym} 1220 1030 0 1 {name=l111 sig_type=std_logic lab=mmb1}
C {lab_pin.sym} 1220 1000 0 1 {name=l112 sig_type=std_logic lab=VSS}
T {main, twice the replica W/L: g = 4 I0 / UT, 110 Mohm tt} 1140 1050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1000 0 0 {name=MMB2 l=10u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 970 0 1 {name=l113 sig_type=std_logic lab=mmb1}
C {lab_pin.sym} 1580 1000 0 0 {name=l114 sig_type=std_logic lab=GB}
C {lab_pin.sym} 1620 1030 0 1 {name=l115 sig_type=std_logic lab=XS}
C {lab_pin.sym} 1620 1000 0 1 {name=l116 sig_type=std_logic lab=VSS}
T {main stack} 1540 1050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 1000 0 0 {name=MPOS l=2u w=1u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 970 0 1 {name=l117 sig_type=std_logic lab=PS}
C {lab_pin.sym} 1980 1000 0 0 {name=l118 sig_type=std_logic lab=PG}
C {lab_pin.sym} 2020 1030 0 1 {name=l119 sig_type=std_logic lab=OS}
C {lab_pin.sym} 2020 1000 0 1 {name=l120 sig_type=std_logic lab=VDD}
T {2.2 nA, two units of MP0: 120 fF to the threshold in about 30 us} 1940 1050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1250 0 0 {name=MPI l=4u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1220 0 1 {name=l121 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 1250 0 0 {name=l122 sig_type=std_logic lab=OS}
C {lab_pin.sym} 20 1280 0 1 {name=l123 sig_type=std_logic lab=SW}
C {lab_pin.sym} 20 1250 0 1 {name=l124 sig_type=std_logic lab=VDD}
T {one-shot inverter, long, since OS crosses its threshold in 10 us and its shoot-through counts in VDD} -60 1300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1250 0 0 {name=MNI l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1220 0 1 {name=l125 sig_type=std_logic lab=SW}
C {lab_pin.sym} 380 1250 0 0 {name=l126 sig_type=std_logic lab=OS}
C {lab_pin.sym} 420 1280 0 1 {name=l127 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 1250 0 1 {name=l128 sig_type=std_logic lab=VSS}
T {one-shot inverter, short, to hold SW down against XI's swing through MSW} 340 1300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1250 0 0 {name=MSW l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1220 0 1 {name=l129 sig_type=std_logic lab=XF}
C {lab_pin.sym} 780 1250 0 0 {name=l130 sig_type=std_logic lab=SW}
C {lab_pin.sym} 820 1280 0 1 {name=l131 sig_type=std_logic lab=XI}
C {lab_pin.sym} 820 1250 0 1 {name=l132 sig_type=std_logic lab=VSS}
T {power-up switch, narrow because XI's troughs give it VGS > 0 when open} 740 1300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1250 0 0 {name=MRD l=10u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1220 0 1 {name=l133 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1180 1250 0 0 {name=l134 sig_type=std_logic lab=RD}
C {lab_pin.sym} 1220 1280 0 1 {name=l135 sig_type=std_logic lab=RD}
C {lab_pin.sym} 1220 1250 0 1 {name=l136 sig_type=std_logic lab=VDD}
T {ramp diode, CR's current at the supply's slew} 1140 1300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1250 0 0 {name=MRM l=10u w=1u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 1220 0 1 {name=l137 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1580 1250 0 0 {name=l138 sig_type=std_logic lab=RD}
C {lab_pin.sym} 1620 1280 0 1 {name=l139 sig_type=std_logic lab=RH}
C {lab_pin.sym} 1620 1250 0 1 {name=l140 sig_type=std_logic lab=VDD}
T {two units of MRD: RH rises above 0.4 V/ms, long for 50 pA off at ff_hot} 1540 1300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 1250 0 0 {name=MSI l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 1220 0 1 {name=l141 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1980 1250 0 0 {name=l142 sig_type=std_logic lab=PG}
C {lab_pin.sym} 2020 1280 0 1 {name=l143 sig_type=std_logic lab=SD}
C {lab_pin.sym} 2020 1250 0 1 {name=l144 sig_type=std_logic lab=VDD}
T {one unit of MP0, the ramp threshold's current} 1940 1300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1500 0 0 {name=MSD l=10u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1470 0 1 {name=l145 sig_type=std_logic lab=SD}
C {lab_pin.sym} -20 1500 0 0 {name=l146 sig_type=std_logic lab=SD}
C {lab_pin.sym} 20 1530 0 1 {name=l147 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 1500 0 1 {name=l148 sig_type=std_logic lab=VSS}
T {sink diode} -60 1550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1500 0 0 {name=MSM l=10u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1470 0 1 {name=l149 sig_type=std_logic lab=RH}
C {lab_pin.sym} 380 1500 0 0 {name=l150 sig_type=std_logic lab=SD}
C {lab_pin.sym} 420 1530 0 1 {name=l151 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 1500 0 1 {name=l152 sig_type=std_logic lab=VSS}
T {RH's sink, 1.1 nA} 340 1550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1500 0 0 {name=MPG l=10u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 1470 0 1 {name=l153 sig_type=std_logic lab=PW}
C {lab_pin.sym} 780 1500 0 0 {name=l154 sig_type=std_logic lab=RH}
C {lab_pin.sym} 820 1530 0 1 {name=l155 sig_type=std_logic lab=PS}
C {lab_pin.sym} 820 1500 0 1 {name=l156 sig_type=std_logic lab=VDD}
T {gates the one-shot's current, long: a short one leaks 0.1 nA at ff_hot} 740 1550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1500 0 0 {name=MPW l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1470 0 1 {name=l157 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1180 1500 0 0 {name=l158 sig_type=std_logic lab=NB}
C {lab_pin.sym} 1220 1530 0 1 {name=l159 sig_type=std_logic lab=PW}
C {lab_pin.sym} 1220 1500 0 1 {name=l160 sig_type=std_logic lab=VDD}
T {off until VDD clears NB by a threshold: below that PG lies at VSS and MPOS would pass VDD to OS} 1140 1550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1500 0 0 {name=MOF l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 1470 0 1 {name=l161 sig_type=std_logic lab=OS}
C {lab_pin.sym} 1580 1500 0 0 {name=l162 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1620 1530 0 1 {name=l163 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1620 1500 0 1 {name=l164 sig_type=std_logic lab=VDD}
T {OS follows VDD down, 0.23 V left after 20 us off at ss_cold} 1540 1550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 1500 0 0 {name=MRF l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 1470 0 1 {name=l165 sig_type=std_logic lab=RD}
C {lab_pin.sym} 1980 1500 0 0 {name=l166 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2020 1530 0 1 {name=l167 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2020 1500 0 1 {name=l168 sig_type=std_logic lab=VDD}
T {RD follows VDD down, 0.27 V left after 20 us off at ss_cold} 1940 1550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1750 0 0 {name=MPN l=20u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1720 0 1 {name=l169 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 1750 0 0 {name=l170 sig_type=std_logic lab=SW}
C {lab_pin.sym} 20 1780 0 1 {name=l171 sig_type=std_logic lab=SWN}
C {lab_pin.sym} 20 1750 0 1 {name=l172 sig_type=std_logic lab=VDD}
T {SWN inverter, weak, so that SWN's edge kicks no node above VDD} -60 1800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1750 0 0 {name=MNN l=4u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1720 0 1 {name=l173 sig_type=std_logic lab=SWN}
C {lab_pin.sym} 380 1750 0 0 {name=l174 sig_type=std_logic lab=SW}
C {lab_pin.sym} 420 1780 0 1 {name=l175 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 1750 0 1 {name=l176 sig_type=std_logic lab=VSS}
T {SWN inverter} 340 1800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1750 0 0 {name=MBA l=0.5u w=1u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 1720 0 1 {name=l177 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 780 1750 0 0 {name=l178 sig_type=std_logic lab=PG}
C {lab_pin.sym} 820 1780 0 1 {name=l179 sig_type=std_logic lab=BA}
C {lab_pin.sym} 820 1750 0 1 {name=l180 sig_type=std_logic lab=VDD}
T {4.5 nA at ss_cold} 740 1800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1750 0 0 {name=MSA l=20u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1720 0 1 {name=l181 sig_type=std_logic lab=BA}
C {lab_pin.sym} 1180 1750 0 0 {name=l182 sig_type=std_logic lab=SWN}
C {lab_pin.sym} 1220 1780 0 1 {name=l183 sig_type=std_logic lab=GA}
C {lab_pin.sym} 1220 1750 0 1 {name=l184 sig_type=std_logic lab=VDD}
T {gate start-up switch, 6 pA off at ff_hot against the replica's 62} 1140 1800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1750 0 0 {name=MBB l=0.5u w=1u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 1720 0 1 {name=l185 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1580 1750 0 0 {name=l186 sig_type=std_logic lab=PG}
C {lab_pin.sym} 1620 1780 0 1 {name=l187 sig_type=std_logic lab=BB}
C {lab_pin.sym} 1620 1750 0 1 {name=l188 sig_type=std_logic lab=VDD}
T {4.5 nA at ss_cold} 1540 1800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 1750 0 0 {name=MSB l=20u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 1720 0 1 {name=l189 sig_type=std_logic lab=BB}
C {lab_pin.sym} 1980 1750 0 0 {name=l190 sig_type=std_logic lab=SWN}
C {lab_pin.sym} 2020 1780 0 1 {name=l191 sig_type=std_logic lab=GB}
C {lab_pin.sym} 2020 1750 0 1 {name=l192 sig_type=std_logic lab=VDD}
T {gate start-up switch, 6 pA off at ff_hot against the replica's 62} 1940 1800 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 1700 0 0 {name=ROFF w=0.5e-6 l=5400e-6 model=rppd body=sub! b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 0 1670 0 1 {name=l193 sig_type=std_logic lab=XO}
C {lab_pin.sym} 0 1730 0 1 {name=l194 sig_type=std_logic lab=XOF}
T {2.8 Mohm, 140 mV at 50 nA, the follower's headroom at ff_hot} -60 1750 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 1700 0 0 {name=CLP w=18e-6 l=18e-6 model=cap_cmim m=1 spiceprefix=X}
C {lab_pin.sym} 400 1670 0 1 {name=l195 sig_type=std_logic lab=XOF}
C {lab_pin.sym} 400 1730 0 1 {name=l196 sig_type=std_logic lab=VSS}
T {0.49 pF, 1.4 us with ROFF: 4 mV of ripple on XOF} 340 1750 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 1700 0 0 {name=CF w=18e-6 l=18e-6 model=cap_cmim m=1 spiceprefix=X}
C {lab_pin.sym} 800 1670 0 1 {name=l197 sig_type=std_logic lab=XF}
C {lab_pin.sym} 800 1730 0 1 {name=l198 sig_type=std_logic lab=VSS}
T {0.49 pF, holds XF against CX's current through RX} 740 1750 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1200 1700 0 0 {name=RX w=0.5e-6 l=338e-6 model=rhigh body=sub! b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 1670 0 1 {name=l199 sig_type=std_logic lab=XF}
C {lab_pin.sym} 1200 1730 0 1 {name=l200 sig_type=std_logic lab=XS}
T {1 Mohm, gives XS the follower's DC level} 1140 1750 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1600 1700 0 0 {name=CX w=18e-6 l=18e-6 model=cap_cmim m=1 spiceprefix=X}
C {lab_pin.sym} 1600 1670 0 1 {name=l201 sig_type=std_logic lab=XI}
C {lab_pin.sym} 1600 1730 0 1 {name=l202 sig_type=std_logic lab=XS}
T {0.49 pF, 94% of XI's swing on XS, so the main devices see almost none} 1540 1750 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 2000 1700 0 0 {name=RB w=0.5e-6 l=1690e-6 model=rhigh body=sub! b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 2000 1670 0 1 {name=l203 sig_type=std_logic lab=XI}
C {lab_pin.sym} 2000 1730 0 1 {name=l204 sig_type=std_logic lab=XIF}
T {5 Mohm low pass of XI for replica B} 1940 1750 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2400 1700 0 0 {name=CB w=14e-6 l=14e-6 model=cap_cmim m=1 spiceprefix=X}
C {lab_pin.sym} 2400 1670 0 1 {name=l205 sig_type=std_logic lab=XIF}
C {lab_pin.sym} 2400 1730 0 1 {name=l206 sig_type=std_logic lab=VSS}
T {0.3 pF, 1.5 us with RB} 2340 1750 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2800 1700 0 0 {name=CBA w=18e-6 l=18e-6 model=cap_cmim m=1 spiceprefix=X}
C {lab_pin.sym} 2800 1670 0 1 {name=l207 sig_type=std_logic lab=XF}
C {lab_pin.sym} 2800 1730 0 1 {name=l208 sig_type=std_logic lab=GA}
T {0.49 pF, carries XF's DC steps to GA, which the replica moves at 62 pA} 2740 1750 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3200 1700 0 0 {name=CBB w=18e-6 l=18e-6 model=cap_cmim m=1 spiceprefix=X}
C {lab_pin.sym} 3200 1670 0 1 {name=l209 sig_type=std_logic lab=XIF}
C {lab_pin.sym} 3200 1730 0 1 {name=l210 sig_type=std_logic lab=GB}
T {0.49 pF, carries XIF's DC steps to GB} 3140 1750 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3600 1700 0 0 {name=COS w=8.9e-6 l=8.9e-6 model=cap_cmim m=1 spiceprefix=X}
C {lab_pin.sym} 3600 1670 0 1 {name=l211 sig_type=std_logic lab=OS}
C {lab_pin.sym} 3600 1730 0 1 {name=l212 sig_type=std_logic lab=VSS}
T {120 fF one-shot timing, large against MPI's gate, which lifts OS with the supply} 3540 1750 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 4000 1700 0 0 {name=CR w=30e-6 l=30e-6 model=cap_cmim m=1 spiceprefix=X}
C {lab_pin.sym} 4000 1670 0 1 {name=l213 sig_type=std_logic lab=RD}
C {lab_pin.sym} 4000 1730 0 1 {name=l214 sig_type=std_logic lab=VSS}
T {1.35 pF, the largest single cap_cmim: 0.7 nA at 0.5 V/ms} 3940 1750 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 1300 0 0 {name=CGA model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 0 1270 0 1 {name=l215 sig_type=std_logic lab=GA}
C {lab_pin.sym} 0 1330 0 1 {name=l216 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 150 1300 0 0 {name=CGB model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 150 1270 0 1 {name=l217 sig_type=std_logic lab=GB}
C {lab_pin.sym} 150 1330 0 1 {name=l218 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 300 1300 0 0 {name=CPG model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 300 1270 0 1 {name=l219 sig_type=std_logic lab=PG}
C {lab_pin.sym} 300 1330 0 1 {name=l220 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 450 1300 0 0 {name=CXI model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 450 1270 0 1 {name=l221 sig_type=std_logic lab=XI}
C {lab_pin.sym} 450 1330 0 1 {name=l222 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 600 1300 0 0 {name=CXO model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 600 1270 0 1 {name=l223 sig_type=std_logic lab=XO}
C {lab_pin.sym} 600 1330 0 1 {name=l224 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 750 1300 0 0 {name=CXS model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 750 1270 0 1 {name=l225 sig_type=std_logic lab=XS}
C {lab_pin.sym} 750 1330 0 1 {name=l226 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 900 1300 0 0 {name=CXF model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 900 1270 0 1 {name=l227 sig_type=std_logic lab=XF}
C {lab_pin.sym} 900 1330 0 1 {name=l228 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1050 1300 0 0 {name=CXOF model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1050 1270 0 1 {name=l229 sig_type=std_logic lab=XOF}
C {lab_pin.sym} 1050 1330 0 1 {name=l230 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1200 1300 0 0 {name=CXIF model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1200 1270 0 1 {name=l231 sig_type=std_logic lab=XIF}
C {lab_pin.sym} 1200 1330 0 1 {name=l232 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1350 1300 0 0 {name=CRD model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1350 1270 0 1 {name=l233 sig_type=std_logic lab=RD}
C {lab_pin.sym} 1350 1330 0 1 {name=l234 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1500 1300 0 0 {name=CRH model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1500 1270 0 1 {name=l235 sig_type=std_logic lab=RH}
C {lab_pin.sym} 1500 1330 0 1 {name=l236 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1650 1300 0 0 {name=CSWN model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1650 1270 0 1 {name=l237 sig_type=std_logic lab=SWN}
C {lab_pin.sym} 1650 1330 0 1 {name=l238 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1800 1300 0 0 {name=CSD model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1800 1270 0 1 {name=l239 sig_type=std_logic lab=SD}
C {lab_pin.sym} 1800 1330 0 1 {name=l240 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1950 1300 0 0 {name=CPW model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1950 1270 0 1 {name=l241 sig_type=std_logic lab=PW}
C {lab_pin.sym} 1950 1330 0 1 {name=l242 sig_type=std_logic lab=VSS}
T {estimated wire loads} -60 1350 0 0 0.2 0.2 {}
