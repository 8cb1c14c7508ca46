v {xschem version=3.4.7 file_version=1.2}
T {bank of round sizes for tests/test_budget.py} 0 -100 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=CFIX model=cap_cmim w=40u l=40u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 100 0 0 0 {name=C0 model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 200 0 0 0 {name=C1 model=cap_cmim w=10u l=10u m=2 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 300 0 0 0 {name=C2 model=cap_cmim w=10u l=10u m=4 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 400 0 0 0 {name=C3 model=cap_cmim w=10u l=10u m=8 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 500 0 0 0 {name=C4 model=cap_cmim w=10u l=10u m=16 spiceprefix=X}
