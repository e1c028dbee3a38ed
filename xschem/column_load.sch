v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {column load, 2 uA from an 8x copy of the bias mirror} 0 -260 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -100 0 0 {name=M2 l=3u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
T {cascode, long L for output resistance, weak inversion keeps col down to 0.2 V} 60 -130 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -130 0 1 {name=l1 lab=col}
C {lab_pin.sym} -20 -100 0 0 {name=l2 lab=vc}
C {lab_pin.sym} 20 -70 0 1 {name=l3 lab=cascode}
C {lab_pin.sym} 20 -100 0 1 {name=l4 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 50 0 0 {name=M1 l=2u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
T {sink, eight fingers of the mirror's 2u/2u reference, L=2u for matching} 60 20 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 20 0 1 {name=l5 lab=cascode}
C {lab_pin.sym} -20 50 0 0 {name=l6 lab=vg}
C {lab_pin.sym} 20 80 0 1 {name=l7 lab=source}
C {lab_pin.sym} 20 50 0 1 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=M3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {power-down switch, wide so it drops about 1 mV at 2 uA} 60 170 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 170 0 1 {name=l9 lab=source}
C {lab_pin.sym} -20 200 0 0 {name=l10 lab=enable}
C {lab_pin.sym} 20 230 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 20 200 0 1 {name=l12 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -100 0 0 {name=M4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {enable buffer, minimum size} 560 -130 0 0 0.2 0.2 {}
C {lab_pin.sym} 520 -130 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} 480 -100 0 0 {name=l14 lab=bias_on}
C {lab_pin.sym} 520 -70 0 1 {name=l15 lab=enable_b}
C {lab_pin.sym} 520 -100 0 1 {name=l16 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 0 0 0 {name=M5 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 -30 0 1 {name=l17 lab=enable_b}
C {lab_pin.sym} 480 0 0 0 {name=l18 lab=bias_on}
C {lab_pin.sym} 520 30 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 520 0 0 1 {name=l20 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 150 0 0 {name=M6 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 120 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 480 150 0 0 {name=l22 lab=enable_b}
C {lab_pin.sym} 520 180 0 1 {name=l23 lab=enable}
C {lab_pin.sym} 520 150 0 1 {name=l24 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 250 0 0 {name=M7 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 220 0 1 {name=l25 lab=enable}
C {lab_pin.sym} 480 250 0 0 {name=l26 lab=enable_b}
C {lab_pin.sym} 520 280 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 520 250 0 1 {name=l28 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 900 -100 0 0 {name=C1 model=cparasitic C=5f spiceprefix=X}
T {est. wire, col through the column} 930 -110 0 0 0.2 0.2 {}
C {lab_pin.sym} 900 -130 0 1 {name=l29 lab=col}
C {lab_pin.sym} 900 -70 0 1 {name=l30 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 900 50 0 0 {name=C2 model=cparasitic C=2f spiceprefix=X}
T {est. wire, cascode node} 930 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 900 20 0 1 {name=l31 lab=cascode}
C {lab_pin.sym} 900 80 0 1 {name=l32 lab=vss}
C {iopin.sym} -300 -200 0 0 {name=p1 lab=col}
C {ipin.sym} -300 -150 0 0 {name=p2 lab=vg}
C {ipin.sym} -300 -100 0 0 {name=p3 lab=vc}
C {ipin.sym} -300 -50 0 0 {name=p4 lab=bias_on}
C {iopin.sym} -300 0 0 0 {name=p5 lab=vdd}
C {iopin.sym} -300 50 0 0 {name=p6 lab=vss}
