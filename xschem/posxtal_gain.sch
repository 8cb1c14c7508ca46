v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {posxtal gain stage: M1 with its mirror-fed PMOS load} -400 -420 0 0 0.4 0.4 {}
C {iopin.sym} -400 -340 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -310 0 0 {name=p2 lab=VSS}
C {iopin.sym} -400 -280 0 0 {name=p3 lab=IBIAS}
C {ipin.sym} -400 -250 0 0 {name=p4 lab=VCTL}
C {iopin.sym} -400 -220 0 0 {name=p5 lab=XI}
C {iopin.sym} -400 -190 0 0 {name=p6 lab=XO}
C {iopin.sym} -400 -160 0 0 {name=p7 lab=NB}

C {sg13g2_pr/rppd.sym} -200 -200 0 0 {name=RIN w=0.5e-6 l=38e-6 model=rppd body=sub! spiceprefix=X b=0 m=1}
C {lab_pin.sym} -200 -230 0 1 {name=l1 lab=IBIAS}
C {lab_pin.sym} -200 -170 0 1 {name=l2 lab=NB}
T {20 kohm, keeps the pin's capacitance and noise off NB} -260 -150 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MNB l=20u w=10u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l3 lab=NB}
C {lab_pin.sym} -20 0 0 0 {name=l4 lab=NB}
C {lab_pin.sym} 20 30 0 1 {name=l5 lab=VSS}
C {lab_pin.sym} 20 0 0 1 {name=l6 lab=VSS}
T {1 uA diode of 10 NMOS units (1u/20u), every NB mirror counts these units} -60 40 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 300 -300 0 0 {name=MPD l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -330 0 1 {name=l11 lab=VDD}
C {lab_pin.sym} 280 -300 0 0 {name=l12 lab=PB}
C {lab_pin.sym} 320 -270 0 1 {name=l13 lab=PB}
C {lab_pin.sym} 320 -300 0 1 {name=l14 lab=VDD}
T {diode of one 2u/1u finger, 1:25 to MPL by count} 240 -260 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=ML l=20u w=24u ng=24 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l15 lab=PB}
C {lab_pin.sym} 280 0 0 0 {name=l16 lab=NB}
C {lab_pin.sym} 320 30 0 1 {name=l17 lab=NC}
C {lab_pin.sym} 320 0 0 1 {name=l18 lab=VSS}
T {24 units, 2.4 uA limit, so 50 to 55 uA start-up in M1} 240 40 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 300 200 0 0 {name=MC l=20u w=16u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 170 0 1 {name=l19 lab=NC}
C {lab_pin.sym} 280 200 0 0 {name=l20 lab=VCTL}
C {lab_pin.sym} 320 230 0 1 {name=l21 lab=VSS}
C {lab_pin.sym} 320 200 0 1 {name=l22 lab=VSS}
T {16 units, 0.3 uA near VCTL = VR, strong enough that ML limits at start-up} 240 240 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 300 400 0 0 {name=CPB l=10u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 370 0 1 {name=l23 lab=VDD}
C {lab_pin.sym} 280 400 0 0 {name=l24 lab=PB}
C {lab_pin.sym} 320 430 0 1 {name=l25 lab=VDD}
C {lab_pin.sym} 320 400 0 1 {name=l26 lab=VDD}
T {1 pF, holds PB against XO through Cgd of MPL} 240 440 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 600 -300 0 0 {name=MPL l=1u w=50u ng=25 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -330 0 1 {name=l27 lab=VDD}
C {lab_pin.sym} 580 -300 0 0 {name=l28 lab=PB}
C {lab_pin.sym} 620 -270 0 1 {name=l29 lab=XO}
C {lab_pin.sym} 620 -300 0 1 {name=l30 lab=VDD}
T {25 fingers of MPD, |VDS| above 0.2 V at ss -40 C} 540 -260 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=M1 l=0.5u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l31 lab=XO}
C {lab_pin.sym} 580 0 0 0 {name=l32 lab=XI}
C {lab_pin.sym} 620 30 0 1 {name=l33 lab=VSS}
C {lab_pin.sym} 620 0 0 1 {name=l34 lab=VSS}
T {gm 690 uS at 50 uA, ss 85 C} 540 40 0 0 0.2 0.2 {}

C {sg13g2_pr/cap_cpara.sym} 800 -100 0 0 {name=CWXI model=cparasitic C=15f spiceprefix=X}
C {lab_pin.sym} 800 -130 0 1 {name=l35 lab=XI}
C {lab_pin.sym} 800 -70 0 1 {name=l36 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 900 -100 0 0 {name=CWXO model=cparasitic C=15f spiceprefix=X}
C {lab_pin.sym} 900 -130 0 1 {name=l37 lab=XO}
C {lab_pin.sym} 900 -70 0 1 {name=l38 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1000 -100 0 0 {name=CWPB model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1000 -130 0 1 {name=l39 lab=PB}
C {lab_pin.sym} 1000 -70 0 1 {name=l40 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1100 -100 0 0 {name=CWNB model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1100 -130 0 1 {name=l41 lab=NB}
C {lab_pin.sym} 1100 -70 0 1 {name=l42 lab=VSS}
T {estimated wire loads} 800 -30 0 0 0.2 0.2 {}
