v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {posxtal clock buffer, typed out by xschem/posxtal_buf.py} -400 -560 0 0 0.4 0.4 {}
T {Input inverter M4-M6 biased at the trip point of its replica M1-M3 through R1, so that IN sets no DC level and the duty cycle stays near 50 %. M6 limits the pull-down of first to 1.6 uA, and its short units come from NB through M11-M14.} -400 -480 0 0 0.3 0.3 {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=VDDB}
C {iopin.sym} -400 -360 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -320 0 0 {name=p3 lab=NB}
C {ipin.sym} -400 -280 0 0 {name=p4 lab=IN}
C {opin.sym} -400 -240 0 0 {name=p5 lab=OUT}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 280 0 0 {name=M11 w=4u l=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -380 250 0 0 {name=l1 sig_type=std_logic lab=pbias}
C {lab_pin.sym} -420 280 0 0 {name=l2 sig_type=std_logic lab=NB}
C {lab_pin.sym} -380 310 0 0 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -380 280 0 0 {name=l4 sig_type=std_logic lab=VSS}
T {four NB units, 0.4 uA} -310 270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 -40 0 0 {name=M12 w=2u l=1u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -380 -70 0 0 {name=l5 sig_type=std_logic lab=VDDB}
C {lab_pin.sym} -420 -40 0 0 {name=l6 sig_type=std_logic lab=pbias}
C {lab_pin.sym} -380 -10 0 0 {name=l7 sig_type=std_logic lab=pbias}
C {lab_pin.sym} -380 -40 0 0 {name=l8 sig_type=std_logic lab=VDDB}
T {diode of two P units, 0.2 uA each} -310 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -40 0 0 {name=M13 w=2u l=1u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -70 0 1 {name=l9 sig_type=std_logic lab=VDDB}
C {lab_pin.sym} -20 -40 0 0 {name=l10 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 20 -10 0 1 {name=l11 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 20 -40 0 1 {name=l12 sig_type=std_logic lab=VDDB}
T {two P units, 0.4 uA} 90 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 280 0 0 {name=M14 w=2u l=1u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 250 0 1 {name=l13 sig_type=std_logic lab=nbias}
C {lab_pin.sym} -20 280 0 0 {name=l14 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 20 310 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 280 0 1 {name=l16 sig_type=std_logic lab=VSS}
T {diode of two short N units, 0.2 uA each} 90 270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -40 0 0 {name=M1 w=4u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -70 0 1 {name=l17 sig_type=std_logic lab=VDDB}
C {lab_pin.sym} 380 -40 0 1 {name=l18 sig_type=std_logic lab=trip}
C {lab_pin.sym} 420 -10 0 1 {name=l19 sig_type=std_logic lab=trip}
C {lab_pin.sym} 420 -40 0 1 {name=l20 sig_type=std_logic lab=VDDB}
T {replica of M4, trip one VSG at 1.6 uA below VDDB} 490 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 120 0 0 {name=M2 w=0.5u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 90 0 1 {name=l21 sig_type=std_logic lab=trip}
C {lab_pin.sym} 380 120 0 1 {name=l22 sig_type=std_logic lab=trip}
C {lab_pin.sym} 420 150 0 1 {name=l23 sig_type=std_logic lab=replica_low}
C {lab_pin.sym} 420 120 0 1 {name=l24 sig_type=std_logic lab=VSS}
T {replica of M5} 490 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 280 0 0 {name=M3 w=8u l=1u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 250 0 1 {name=l25 sig_type=std_logic lab=replica_low}
C {lab_pin.sym} 380 280 0 1 {name=l26 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 420 310 0 1 {name=l27 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 280 0 1 {name=l28 sig_type=std_logic lab=VSS}
T {eight short units, 1.6 uA} 490 270 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 120 0 0 {name=C1 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 800 90 0 1 {name=l29 sig_type=std_logic lab=trip}
C {lab_pin.sym} 800 150 0 1 {name=l30 sig_type=std_logic lab=VSS}
T {150 fF holds the trip level against the 10 MHz current of R1} 890 110 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 800 -200 0 0 {name=R1 w=0.5e-6 l=340e-6 model=rhigh body=sub! spiceprefix=X b=0 m=1
value="expr_eng(  ( 1.6e-4 / @w + 1360.0 * ( (@b + 1)* @l + ( 1.081*( @w - 0.04e-6 ) + 0.18e-6 )*@b ) / ( @w - 0.04e-6 ) ) / @m  )"}
C {lab_pin.sym} 800 -230 0 1 {name=l31 sig_type=std_logic lab=trip}
C {lab_pin.sym} 800 -170 0 1 {name=l32 sig_type=std_logic lab=sense}
T {1 Mohm, high-pass corner near 1 MHz, half the capacitance of 2 Mohm on sense} 890 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 -200 0 0 {name=C2 model=cap_cmim w=8e-6 l=8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 -230 0 1 {name=l33 sig_type=std_logic lab=IN}
C {lab_pin.sym} 1200 -170 0 1 {name=l34 sig_type=std_logic lab=sense}
T {96 fF coupling, IN sees about 40 fF when drawn} 1290 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -40 0 0 {name=M4 w=4u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -70 0 1 {name=l35 sig_type=std_logic lab=VDDB}
C {lab_pin.sym} 1580 -40 0 1 {name=l36 sig_type=std_logic lab=sense}
C {lab_pin.sym} 1620 -10 0 1 {name=l37 sig_type=std_logic lab=first}
C {lab_pin.sym} 1620 -40 0 1 {name=l38 sig_type=std_logic lab=VDDB}
T {2 um2, sets the trip against M6, 2.2 mV sigma offset to M1} 1690 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 120 0 0 {name=M5 w=0.5u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 90 0 1 {name=l39 sig_type=std_logic lab=first}
C {lab_pin.sym} 1580 120 0 1 {name=l40 sig_type=std_logic lab=sense}
C {lab_pin.sym} 1620 150 0 1 {name=l41 sig_type=std_logic lab=input_low}
C {lab_pin.sym} 1620 120 0 1 {name=l42 sig_type=std_logic lab=VSS}
T {small, since M6 and not M5 sets the trip} 1690 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 280 0 0 {name=M6 w=8u l=1u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 250 0 1 {name=l43 sig_type=std_logic lab=input_low}
C {lab_pin.sym} 1580 280 0 1 {name=l44 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 1620 310 0 1 {name=l45 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1620 280 0 1 {name=l46 sig_type=std_logic lab=VSS}
T {copy of M3, short so that its drain holds little charge in triode} 1690 270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 120 0 0 {name=M7 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 90 0 1 {name=l47 sig_type=std_logic lab=second}
C {lab_pin.sym} 1980 120 0 1 {name=l48 sig_type=std_logic lab=first}
C {lab_pin.sym} 2020 150 0 1 {name=l49 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2020 120 0 1 {name=l50 sig_type=std_logic lab=VSS}
T {minimum load on first} 2090 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 -40 0 0 {name=M8 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 -70 0 1 {name=l51 sig_type=std_logic lab=VDDB}
C {lab_pin.sym} 1980 -40 0 1 {name=l52 sig_type=std_logic lab=first}
C {lab_pin.sym} 2020 -10 0 1 {name=l53 sig_type=std_logic lab=second}
C {lab_pin.sym} 2020 -40 0 1 {name=l54 sig_type=std_logic lab=VDDB}
T {minimum load on first} 2090 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 120 0 0 {name=M9 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 90 0 1 {name=l55 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 2380 120 0 1 {name=l56 sig_type=std_logic lab=second}
C {lab_pin.sym} 2420 150 0 1 {name=l57 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2420 120 0 1 {name=l58 sig_type=std_logic lab=VSS}
T {1.2 ns fall into 100 fF at tt, little crowbar current} 2490 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 -40 0 0 {name=M10 w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 -70 0 1 {name=l59 sig_type=std_logic lab=VDDB}
C {lab_pin.sym} 2380 -40 0 1 {name=l60 sig_type=std_logic lab=second}
C {lab_pin.sym} 2420 -10 0 1 {name=l61 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 2420 -40 0 1 {name=l62 sig_type=std_logic lab=VDDB}
T {1.2 ns rise into 100 fF at tt, little crowbar current} 2490 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1200 120 0 0 {name=C3 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1200 90 0 1 {name=l63 sig_type=std_logic lab=sense}
C {lab_pin.sym} 1200 150 0 1 {name=l64 sig_type=std_logic lab=VSS}
T {wire load} 1240 110 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2000 320 0 0 {name=C4 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 2000 290 0 1 {name=l65 sig_type=std_logic lab=first}
C {lab_pin.sym} 2000 350 0 1 {name=l66 sig_type=std_logic lab=VSS}
T {wire load} 2040 310 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2400 320 0 0 {name=C5 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 2400 290 0 1 {name=l67 sig_type=std_logic lab=second}
C {lab_pin.sym} 2400 350 0 1 {name=l68 sig_type=std_logic lab=VSS}
T {wire load} 2440 310 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2800 120 0 0 {name=C6 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 2800 90 0 1 {name=l69 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 2800 150 0 1 {name=l70 sig_type=std_logic lab=VSS}
T {wire load} 2840 110 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 800 360 0 0 {name=C7 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 800 330 0 1 {name=l71 sig_type=std_logic lab=trip}
C {lab_pin.sym} 800 390 0 1 {name=l72 sig_type=std_logic lab=VSS}
T {wire load} 840 350 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} -400 440 0 0 {name=C8 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} -400 410 0 0 {name=l73 sig_type=std_logic lab=pbias}
C {lab_pin.sym} -400 470 0 0 {name=l74 sig_type=std_logic lab=VSS}
T {wire load} -360 430 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 440 0 0 {name=C9 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 0 410 0 1 {name=l75 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 0 470 0 1 {name=l76 sig_type=std_logic lab=VSS}
T {wire load} 40 430 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1600 440 0 0 {name=C10 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1600 410 0 1 {name=l77 sig_type=std_logic lab=input_low}
C {lab_pin.sym} 1600 470 0 1 {name=l78 sig_type=std_logic lab=VSS}
T {wire load} 1640 430 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 400 440 0 0 {name=C11 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 400 410 0 1 {name=l79 sig_type=std_logic lab=replica_low}
C {lab_pin.sym} 400 470 0 1 {name=l80 sig_type=std_logic lab=VSS}
T {wire load} 440 430 0 0 0.2 0.2 {}
