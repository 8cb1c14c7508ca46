v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {posxtal amplitude regulator: rectifying detector, rppd threshold, proportional OTA} -400 -520 0 0 0.4 0.4 {}
C {iopin.sym} -400 -440 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -410 0 0 {name=p2 lab=VSS}
C {iopin.sym} -400 -380 0 0 {name=p3 lab=NB}
C {iopin.sym} -400 -350 0 0 {name=p4 lab=XI}
C {opin.sym} -400 -320 0 0 {name=p5 lab=VCTL}

T {bias branch} -100 -460 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -200 0 0 {name=MNR l=20u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -230 0 1 {name=l1 lab=PR}
C {lab_pin.sym} -20 -200 0 0 {name=l2 lab=NB}
C {lab_pin.sym} 20 -170 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 20 -200 0 1 {name=l4 lab=VSS}
T {one NB unit, 100 nA from the 10-unit diode} -60 -160 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 0 -400 0 0 {name=MPR l=10u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -430 0 1 {name=l5 lab=VDD}
C {lab_pin.sym} -20 -400 0 0 {name=l6 lab=PR}
C {lab_pin.sym} 20 -370 0 1 {name=l7 lab=PR}
C {lab_pin.sym} 20 -400 0 1 {name=l8 lab=VDD}
T {PMOS unit 2u/10u, 1.1% sigma per copy} -60 -360 0 0 0.2 0.2 {}

T {detector and twin} 200 -460 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -400 0 0 {name=MPD l=10u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -430 0 1 {name=l9 lab=VDD}
C {lab_pin.sym} 280 -400 0 0 {name=l10 lab=PR}
C {lab_pin.sym} 320 -370 0 1 {name=l11 lab=DETP}
C {lab_pin.sym} 320 -400 0 1 {name=l12 lab=VDD}
T {100 nA into the detector} 240 -360 0 0 0.2 0.2 {}

C {sg13g2_pr/rppd.sym} 300 -250 0 0 {name=RTH w=0.5e-6 l=1487.2e-6 model=rppd body=sub! spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 -280 0 1 {name=l13 lab=DETP}
C {lab_pin.sym} 300 -220 0 1 {name=l14 lab=DET}
T {0.77 Mohm, 84 mV threshold at 110 nA, TC1 170 ppm/K} 240 -200 0 0 0.2 0.2 {}

C {sg13g2_pr/cap_cmim.sym} 200 -100 0 0 {name=CC model=cap_cmim w=25.8e-6 l=25.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 -130 0 1 {name=l15 lab=XI}
C {lab_pin.sym} 200 -70 0 1 {name=l16 lab=DET}
T {1 pF against about 0.15 pF at DET} 140 -50 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=MDET l=8u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l17 lab=DET}
C {lab_pin.sym} 280 0 0 0 {name=l18 lab=DET}
C {lab_pin.sym} 320 30 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 320 0 0 1 {name=l20 lab=VSS}
T {diode detector, weak inversion, 0.6 mV sigma(Vt)} 240 40 0 0 0.2 0.2 {}

C {sg13g2_pr/cap_cmim.sym} 300 150 0 0 {name=CDP model=cap_cmim w=18.3e-6 l=18.3e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 120 0 1 {name=l21 lab=DETP}
C {lab_pin.sym} 300 180 0 1 {name=l23 lab=VSS}
T {0.5 pF MIM, 0.4 us with RTH, 3 mV of ripple left on DETP; a MOS cap here leaked through its gate or sat in depletion} 240 190 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 600 -400 0 0 {name=MPT2 l=10u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -430 0 1 {name=l25 lab=VDD}
C {lab_pin.sym} 580 -400 0 0 {name=l26 lab=PR}
C {lab_pin.sym} 620 -370 0 1 {name=l27 lab=TW}
C {lab_pin.sym} 620 -400 0 1 {name=l28 lab=VDD}
T {100 nA into the twin} 540 -360 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=MTW l=8u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l29 lab=TW}
C {lab_pin.sym} 580 0 0 0 {name=l30 lab=TW}
C {lab_pin.sym} 620 30 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 620 0 0 1 {name=l32 lab=VSS}
T {twin of MDET, sees no swing} 540 40 0 0 0.2 0.2 {}

T {OTA, output on VCTL} 900 -460 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -400 0 0 {name=MPT l=10u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -430 0 1 {name=l33 lab=VDD}
C {lab_pin.sym} 980 -400 0 0 {name=l34 lab=PR}
C {lab_pin.sym} 1020 -370 0 1 {name=l35 lab=CS}
C {lab_pin.sym} 1020 -400 0 1 {name=l36 lab=VDD}
T {4 units, 400 nA tail} 940 -360 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 900 -200 0 0 {name=MP1 l=4u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -230 0 1 {name=l37 lab=CS}
C {lab_pin.sym} 880 -200 0 0 {name=l38 lab=DETP}
C {lab_pin.sym} 920 -170 0 1 {name=l39 lab=MIR}
C {lab_pin.sym} 920 -200 0 1 {name=l40 lab=VDD}
T {pair, weak inversion, gm near 6 uS, 0.4 mV sigma(Vt)} 840 -160 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -200 0 0 {name=MP2 l=4u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 -230 0 1 {name=l41 lab=CS}
C {lab_pin.sym} 1080 -200 0 0 {name=l42 lab=TW}
C {lab_pin.sym} 1120 -170 0 1 {name=l43 lab=VCTL}
C {lab_pin.sym} 1120 -200 0 1 {name=l44 lab=VDD}

C {sg13g2_pr/sg13_lv_nmos.sym} 900 0 0 0 {name=MNA l=20u w=5u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 1 {name=l45 lab=MIR}
C {lab_pin.sym} 880 0 0 0 {name=l46 lab=MIR}
C {lab_pin.sym} 920 30 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 920 0 0 1 {name=l48 lab=VSS}
T {5 NB units each, MIR near VR so VCTL balances where MNO is saturated} 840 40 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 1100 0 0 0 {name=MNO l=20u w=5u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 -30 0 1 {name=l49 lab=VCTL}
C {lab_pin.sym} 1080 0 0 0 {name=l50 lab=MIR}
C {lab_pin.sym} 1120 30 0 1 {name=l51 lab=VSS}
C {lab_pin.sym} 1120 0 0 1 {name=l52 lab=VSS}

T {defined conductance and pole} 1300 -460 0 0 0.3 0.3 {}
C {sg13g2_pr/rhigh.sym} 1400 -200 0 0 {name=RL w=0.5e-6 l=5700e-6 model=rhigh body=sub! spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 -230 0 1 {name=l53 lab=VCTL}
C {lab_pin.sym} 1400 -170 0 1 {name=l54 lab=VR}
T {18 Mohm at tt, 12 at ff_hot, about 7.5 Mohm beside MNO, OTA gain near 35 at tt} 1340 -150 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -400 0 0 {name=MPF l=10u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 -430 0 1 {name=l55 lab=VDD}
C {lab_pin.sym} 1380 -400 0 0 {name=l56 lab=PR}
C {lab_pin.sym} 1420 -370 0 1 {name=l57 lab=VR}
C {lab_pin.sym} 1420 -400 0 1 {name=l58 lab=VDD}
T {100 nA into VR} 1340 -360 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 1400 0 0 0 {name=MREF l=20u w=6u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 -30 0 1 {name=l59 lab=VR}
C {lab_pin.sym} 1380 0 0 0 {name=l60 lab=VR}
C {lab_pin.sym} 1420 30 0 1 {name=l61 lab=VSS}
C {lab_pin.sym} 1420 0 0 1 {name=l62 lab=VSS}
T {6 units at 17 nA each, the current per unit of MC when regulated} 1340 40 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 1700 0 0 0 {name=CV l=8u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 -30 0 1 {name=l63 lab=VSS}
C {lab_pin.sym} 1680 0 0 0 {name=l64 lab=VCTL}
C {lab_pin.sym} 1720 30 0 1 {name=l65 lab=VSS}
C {lab_pin.sym} 1720 0 0 1 {name=l66 lab=VSS}
T {about 0.1 pF in depletion; the 0.95 pF gate of MC sets the pole, 15 to 25 us with RL} 1640 40 0 0 0.2 0.2 {}

C {sg13g2_pr/cap_cpara.sym} 1900 -300 0 0 {name=CWDET model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1900 -330 0 1 {name=l67 lab=DET}
C {lab_pin.sym} 1900 -270 0 1 {name=l68 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2000 -300 0 0 {name=CWDETP model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 2000 -330 0 1 {name=l69 lab=DETP}
C {lab_pin.sym} 2000 -270 0 1 {name=l70 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2100 -300 0 0 {name=CWXI model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 2100 -330 0 1 {name=l71 lab=XI}
C {lab_pin.sym} 2100 -270 0 1 {name=l72 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2200 -300 0 0 {name=CWVCTL model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 2200 -330 0 1 {name=l73 lab=VCTL}
C {lab_pin.sym} 2200 -270 0 1 {name=l74 lab=VSS}
T {estimated wire loads} 1900 -230 0 0 0.2 0.2 {}
