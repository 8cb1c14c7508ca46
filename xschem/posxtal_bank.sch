v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {posxtal trim bank, typed out by xschem/posxtal_bank.py} -600 -480 0 0 0.2 0.2 {}
C {iopin.sym} -600 -400 0 0 {name=p1 lab=VDD}
C {iopin.sym} -600 -370 0 0 {name=p2 lab=VSS}
C {iopin.sym} -600 -340 0 0 {name=p3 lab=X}
C {ipin.sym} -600 -310 0 0 {name=p4 lab=T4}
C {ipin.sym} -600 -280 0 0 {name=p5 lab=T3}
C {ipin.sym} -600 -250 0 0 {name=p6 lab=T2}
C {ipin.sym} -600 -220 0 0 {name=p7 lab=T1}
C {ipin.sym} -600 -190 0 0 {name=p8 lab=T0}
C {sg13g2_pr/cap_cmim.sym} -400 0 0 0 {name=CFIX model=cap_cmim w=67.65u l=67.65u m=1 spiceprefix=X}
C {lab_pin.sym} -400 -30 0 1 {name=l1 lab=X}
C {lab_pin.sym} -400 30 0 1 {name=l2 lab=VSS}
T {fixed part, 8 pF at code 0 less pad 0.26 pF, bond pad 0.2 pF, core 0.4 pF and open branches (tt)} -360 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} -400 200 0 0 {name=CWX model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} -400 170 0 1 {name=l3 lab=X}
C {lab_pin.sym} -400 230 0 1 {name=l4 lab=VSS}
T {TopMetal1 run of X across the array} -360 180 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 200 -300 0 0 {name=C0 model=cap_cmim w=16.17u l=16.17u m=1 spiceprefix=X}
C {lab_pin.sym} 200 -330 0 1 {name=l5 lab=X}
C {lab_pin.sym} 200 -270 0 1 {name=l6 lab=B0}
T {unit 0.387 pF step plus 7.5 fF left by an open unit, binary by m} 240 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 200 -100 0 0 {name=CWB0 model=cparasitic C=3.5f spiceprefix=X}
C {lab_pin.sym} 200 -130 0 1 {name=l7 lab=B0}
C {lab_pin.sym} 200 -70 0 1 {name=l8 lab=VSS}
T {Metal5 bottom plate to substrate 1.5 fF per unit, plus 2 fF wire} 240 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 100 0 0 {name=MS0 l=0.13u w=7u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 70 0 1 {name=l9 lab=B0}
C {lab_pin.sym} 220 130 0 1 {name=l10 lab=M0}
C {lab_pin.sym} 180 100 0 0 {name=l11 lab=T0}
C {lab_pin.sym} 220 100 0 1 {name=l12 lab=VSS}
T {switch half at the plate, 7u per unit, 11.4 ohm with MI at 16 units (tt). Open it sees Vgs = -B and leaks nothing} 260 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 300 0 0 {name=MI0 l=0.13u w=7u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 270 0 1 {name=l13 lab=M0}
C {lab_pin.sym} 220 330 0 1 {name=l14 lab=VSS}
C {lab_pin.sym} 180 300 0 0 {name=l15 lab=T0}
C {lab_pin.sym} 220 300 0 1 {name=l16 lab=VSS}
T {inverter NMOS and lower switch half, as MS} 260 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 500 0 0 {name=MIP0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 470 0 1 {name=l17 lab=VDD}
C {lab_pin.sym} 220 530 0 1 {name=l18 lab=M0}
C {lab_pin.sym} 180 500 0 0 {name=l19 lab=T0}
C {lab_pin.sym} 220 500 0 1 {name=l20 lab=VDD}
T {inverter PMOS, holds M at VDD against MI leakage (0.4 uA at ff_hot)} 260 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 650 100 0 0 {name=MHU0 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 670 70 0 1 {name=l21 lab=M0}
C {lab_pin.sym} 670 130 0 1 {name=l22 lab=B0}
C {lab_pin.sym} 630 100 0 0 {name=l23 lab=M0}
C {lab_pin.sym} 670 100 0 1 {name=l24 lab=VSS}
T {open-plate pull-up, a diode from M at VDD, so an open plate rests near VDD - VT and its troughs stay above VSS} 710 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 650 300 0 0 {name=MHD0 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 670 270 0 1 {name=l25 lab=B0}
C {lab_pin.sym} 670 330 0 1 {name=l26 lab=VSS}
C {lab_pin.sym} 630 300 0 0 {name=l27 lab=VSS}
C {lab_pin.sym} 670 300 0 1 {name=l28 lab=VSS}
T {open-plate pull-down, minimum off NMOS, a leak that keeps the pull-up conducting} 710 280 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1100 -300 0 0 {name=C1 model=cap_cmim w=16.17u l=16.17u m=2 spiceprefix=X}
C {lab_pin.sym} 1100 -330 0 1 {name=l29 lab=X}
C {lab_pin.sym} 1100 -270 0 1 {name=l30 lab=B1}
T {unit 0.387 pF step plus 7.5 fF left by an open unit, binary by m} 1140 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1100 -100 0 0 {name=CWB1 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1100 -130 0 1 {name=l31 lab=B1}
C {lab_pin.sym} 1100 -70 0 1 {name=l32 lab=VSS}
T {Metal5 bottom plate to substrate 1.5 fF per unit, plus 2 fF wire} 1140 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 100 0 0 {name=MS1 l=0.13u w=7u ng=2 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 70 0 1 {name=l33 lab=B1}
C {lab_pin.sym} 1120 130 0 1 {name=l34 lab=M1}
C {lab_pin.sym} 1080 100 0 0 {name=l35 lab=T1}
C {lab_pin.sym} 1120 100 0 1 {name=l36 lab=VSS}
T {switch half at the plate, 7u per unit, 11.4 ohm with MI at 16 units (tt). Open it sees Vgs = -B and leaks nothing} 1160 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 300 0 0 {name=MI1 l=0.13u w=7u ng=2 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 270 0 1 {name=l37 lab=M1}
C {lab_pin.sym} 1120 330 0 1 {name=l38 lab=VSS}
C {lab_pin.sym} 1080 300 0 0 {name=l39 lab=T1}
C {lab_pin.sym} 1120 300 0 1 {name=l40 lab=VSS}
T {inverter NMOS and lower switch half, as MS} 1160 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 500 0 0 {name=MIP1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 470 0 1 {name=l41 lab=VDD}
C {lab_pin.sym} 1120 530 0 1 {name=l42 lab=M1}
C {lab_pin.sym} 1080 500 0 0 {name=l43 lab=T1}
C {lab_pin.sym} 1120 500 0 1 {name=l44 lab=VDD}
T {inverter PMOS, holds M at VDD against MI leakage (0.4 uA at ff_hot)} 1160 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1550 100 0 0 {name=MHU1 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1570 70 0 1 {name=l45 lab=M1}
C {lab_pin.sym} 1570 130 0 1 {name=l46 lab=B1}
C {lab_pin.sym} 1530 100 0 0 {name=l47 lab=M1}
C {lab_pin.sym} 1570 100 0 1 {name=l48 lab=VSS}
T {open-plate pull-up, a diode from M at VDD, so an open plate rests near VDD - VT and its troughs stay above VSS} 1610 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1550 300 0 0 {name=MHD1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1570 270 0 1 {name=l49 lab=B1}
C {lab_pin.sym} 1570 330 0 1 {name=l50 lab=VSS}
C {lab_pin.sym} 1530 300 0 0 {name=l51 lab=VSS}
C {lab_pin.sym} 1570 300 0 1 {name=l52 lab=VSS}
T {open-plate pull-down, minimum off NMOS, a leak that keeps the pull-up conducting} 1610 280 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2000 -300 0 0 {name=C2 model=cap_cmim w=16.17u l=16.17u m=4 spiceprefix=X}
C {lab_pin.sym} 2000 -330 0 1 {name=l53 lab=X}
C {lab_pin.sym} 2000 -270 0 1 {name=l54 lab=B2}
T {unit 0.387 pF step plus 7.5 fF left by an open unit, binary by m} 2040 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2000 -100 0 0 {name=CWB2 model=cparasitic C=8f spiceprefix=X}
C {lab_pin.sym} 2000 -130 0 1 {name=l55 lab=B2}
C {lab_pin.sym} 2000 -70 0 1 {name=l56 lab=VSS}
T {Metal5 bottom plate to substrate 1.5 fF per unit, plus 2 fF wire} 2040 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 100 0 0 {name=MS2 l=0.13u w=7u ng=2 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 70 0 1 {name=l57 lab=B2}
C {lab_pin.sym} 2020 130 0 1 {name=l58 lab=M2}
C {lab_pin.sym} 1980 100 0 0 {name=l59 lab=T2}
C {lab_pin.sym} 2020 100 0 1 {name=l60 lab=VSS}
T {switch half at the plate, 7u per unit, 11.4 ohm with MI at 16 units (tt). Open it sees Vgs = -B and leaks nothing} 2060 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 300 0 0 {name=MI2 l=0.13u w=7u ng=2 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 270 0 1 {name=l61 lab=M2}
C {lab_pin.sym} 2020 330 0 1 {name=l62 lab=VSS}
C {lab_pin.sym} 1980 300 0 0 {name=l63 lab=T2}
C {lab_pin.sym} 2020 300 0 1 {name=l64 lab=VSS}
T {inverter NMOS and lower switch half, as MS} 2060 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 500 0 0 {name=MIP2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 470 0 1 {name=l65 lab=VDD}
C {lab_pin.sym} 2020 530 0 1 {name=l66 lab=M2}
C {lab_pin.sym} 1980 500 0 0 {name=l67 lab=T2}
C {lab_pin.sym} 2020 500 0 1 {name=l68 lab=VDD}
T {inverter PMOS, holds M at VDD against MI leakage (0.4 uA at ff_hot)} 2060 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2450 100 0 0 {name=MHU2 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2470 70 0 1 {name=l69 lab=M2}
C {lab_pin.sym} 2470 130 0 1 {name=l70 lab=B2}
C {lab_pin.sym} 2430 100 0 0 {name=l71 lab=M2}
C {lab_pin.sym} 2470 100 0 1 {name=l72 lab=VSS}
T {open-plate pull-up, a diode from M at VDD, so an open plate rests near VDD - VT and its troughs stay above VSS} 2510 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2450 300 0 0 {name=MHD2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2470 270 0 1 {name=l73 lab=B2}
C {lab_pin.sym} 2470 330 0 1 {name=l74 lab=VSS}
C {lab_pin.sym} 2430 300 0 0 {name=l75 lab=VSS}
C {lab_pin.sym} 2470 300 0 1 {name=l76 lab=VSS}
T {open-plate pull-down, minimum off NMOS, a leak that keeps the pull-up conducting} 2510 280 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2900 -300 0 0 {name=C3 model=cap_cmim w=16.17u l=16.17u m=8 spiceprefix=X}
C {lab_pin.sym} 2900 -330 0 1 {name=l77 lab=X}
C {lab_pin.sym} 2900 -270 0 1 {name=l78 lab=B3}
T {unit 0.387 pF step plus 7.5 fF left by an open unit, binary by m} 2940 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2900 -100 0 0 {name=CWB3 model=cparasitic C=14f spiceprefix=X}
C {lab_pin.sym} 2900 -130 0 1 {name=l79 lab=B3}
C {lab_pin.sym} 2900 -70 0 1 {name=l80 lab=VSS}
T {Metal5 bottom plate to substrate 1.5 fF per unit, plus 2 fF wire} 2940 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2900 100 0 0 {name=MS3 l=0.13u w=7u ng=2 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2920 70 0 1 {name=l81 lab=B3}
C {lab_pin.sym} 2920 130 0 1 {name=l82 lab=M3}
C {lab_pin.sym} 2880 100 0 0 {name=l83 lab=T3}
C {lab_pin.sym} 2920 100 0 1 {name=l84 lab=VSS}
T {switch half at the plate, 7u per unit, 11.4 ohm with MI at 16 units (tt). Open it sees Vgs = -B and leaks nothing} 2960 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2900 300 0 0 {name=MI3 l=0.13u w=7u ng=2 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2920 270 0 1 {name=l85 lab=M3}
C {lab_pin.sym} 2920 330 0 1 {name=l86 lab=VSS}
C {lab_pin.sym} 2880 300 0 0 {name=l87 lab=T3}
C {lab_pin.sym} 2920 300 0 1 {name=l88 lab=VSS}
T {inverter NMOS and lower switch half, as MS} 2960 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2900 500 0 0 {name=MIP3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2920 470 0 1 {name=l89 lab=VDD}
C {lab_pin.sym} 2920 530 0 1 {name=l90 lab=M3}
C {lab_pin.sym} 2880 500 0 0 {name=l91 lab=T3}
C {lab_pin.sym} 2920 500 0 1 {name=l92 lab=VDD}
T {inverter PMOS, holds M at VDD against MI leakage (0.4 uA at ff_hot)} 2960 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3350 100 0 0 {name=MHU3 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3370 70 0 1 {name=l93 lab=M3}
C {lab_pin.sym} 3370 130 0 1 {name=l94 lab=B3}
C {lab_pin.sym} 3330 100 0 0 {name=l95 lab=M3}
C {lab_pin.sym} 3370 100 0 1 {name=l96 lab=VSS}
T {open-plate pull-up, a diode from M at VDD, so an open plate rests near VDD - VT and its troughs stay above VSS} 3410 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3350 300 0 0 {name=MHD3 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3370 270 0 1 {name=l97 lab=B3}
C {lab_pin.sym} 3370 330 0 1 {name=l98 lab=VSS}
C {lab_pin.sym} 3330 300 0 0 {name=l99 lab=VSS}
C {lab_pin.sym} 3370 300 0 1 {name=l100 lab=VSS}
T {open-plate pull-down, minimum off NMOS, a leak that keeps the pull-up conducting} 3410 280 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3800 -300 0 0 {name=C4 model=cap_cmim w=16.17u l=16.17u m=16 spiceprefix=X}
C {lab_pin.sym} 3800 -330 0 1 {name=l101 lab=X}
C {lab_pin.sym} 3800 -270 0 1 {name=l102 lab=B4}
T {unit 0.387 pF step plus 7.5 fF left by an open unit, binary by m} 3840 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 3800 -100 0 0 {name=CWB4 model=cparasitic C=26f spiceprefix=X}
C {lab_pin.sym} 3800 -130 0 1 {name=l103 lab=B4}
C {lab_pin.sym} 3800 -70 0 1 {name=l104 lab=VSS}
T {Metal5 bottom plate to substrate 1.5 fF per unit, plus 2 fF wire} 3840 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3800 100 0 0 {name=MS4 l=0.13u w=7u ng=2 m=16 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3820 70 0 1 {name=l105 lab=B4}
C {lab_pin.sym} 3820 130 0 1 {name=l106 lab=M4}
C {lab_pin.sym} 3780 100 0 0 {name=l107 lab=T4}
C {lab_pin.sym} 3820 100 0 1 {name=l108 lab=VSS}
T {switch half at the plate, 7u per unit, 11.4 ohm with MI at 16 units (tt). Open it sees Vgs = -B and leaks nothing} 3860 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3800 300 0 0 {name=MI4 l=0.13u w=7u ng=2 m=16 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3820 270 0 1 {name=l109 lab=M4}
C {lab_pin.sym} 3820 330 0 1 {name=l110 lab=VSS}
C {lab_pin.sym} 3780 300 0 0 {name=l111 lab=T4}
C {lab_pin.sym} 3820 300 0 1 {name=l112 lab=VSS}
T {inverter NMOS and lower switch half, as MS} 3860 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3800 500 0 0 {name=MIP4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3820 470 0 1 {name=l113 lab=VDD}
C {lab_pin.sym} 3820 530 0 1 {name=l114 lab=M4}
C {lab_pin.sym} 3780 500 0 0 {name=l115 lab=T4}
C {lab_pin.sym} 3820 500 0 1 {name=l116 lab=VDD}
T {inverter PMOS, holds M at VDD against MI leakage (0.4 uA at ff_hot)} 3860 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4250 100 0 0 {name=MHU4 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4270 70 0 1 {name=l117 lab=M4}
C {lab_pin.sym} 4270 130 0 1 {name=l118 lab=B4}
C {lab_pin.sym} 4230 100 0 0 {name=l119 lab=M4}
C {lab_pin.sym} 4270 100 0 1 {name=l120 lab=VSS}
T {open-plate pull-up, a diode from M at VDD, so an open plate rests near VDD - VT and its troughs stay above VSS} 4310 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4250 300 0 0 {name=MHD4 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4270 270 0 1 {name=l121 lab=B4}
C {lab_pin.sym} 4270 330 0 1 {name=l122 lab=VSS}
C {lab_pin.sym} 4230 300 0 0 {name=l123 lab=VSS}
C {lab_pin.sym} 4270 300 0 1 {name=l124 lab=VSS}
T {open-plate pull-down, minimum off NMOS, a leak that keeps the pull-up conducting} 4310 280 0 0 0.2 0.2 {}
