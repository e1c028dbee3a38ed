v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {gated bias for the column load, 250 nA reference plus a 125 nA cascode branch} 0 -400 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -250 0 0 {name=M1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {input switch, opens the ibias pin in power-down} 60 -280 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -280 0 1 {name=l1 lab=ibias}
C {lab_pin.sym} -20 -250 0 0 {name=l2 lab=enable}
C {lab_pin.sym} 20 -220 0 1 {name=l3 lab=vg}
C {lab_pin.sym} 20 -250 0 1 {name=l4 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -100 0 0 {name=M2 l=3u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {reference cascode, one finger of the load cascode} 60 -130 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -130 0 1 {name=l5 lab=vg}
C {lab_pin.sym} -20 -100 0 0 {name=l6 lab=vc}
C {lab_pin.sym} 20 -70 0 1 {name=l7 lab=reference}
C {lab_pin.sym} 20 -100 0 1 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 50 0 0 {name=M3 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {reference, one finger of the load, 1:8} 60 20 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 20 0 1 {name=l9 lab=reference}
C {lab_pin.sym} -20 50 0 0 {name=l10 lab=vg}
C {lab_pin.sym} 20 80 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 20 50 0 1 {name=l12 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=M4 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {vg pull-down in power-down, L=0.5u for low leakage} 60 170 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 170 0 1 {name=l13 lab=vg}
C {lab_pin.sym} -20 200 0 0 {name=l14 lab=enable_b}
C {lab_pin.sym} 20 230 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 20 200 0 1 {name=l16 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 50 0 0 {name=M5 l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {half the reference, 125 nA for the cascode bias} 460 20 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 20 0 1 {name=l17 lab=mirror}
C {lab_pin.sym} 380 50 0 0 {name=l18 lab=vg}
C {lab_pin.sym} 420 80 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 420 50 0 1 {name=l20 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -250 0 0 {name=M6 l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {PMOS mirror diode} 460 -280 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 -280 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 380 -250 0 0 {name=l22 lab=mirror}
C {lab_pin.sym} 420 -220 0 1 {name=l23 lab=mirror}
C {lab_pin.sym} 420 -250 0 1 {name=l24 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -250 0 0 {name=M7 l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {PMOS mirror output} 760 -280 0 0 0.2 0.2 {}
C {lab_pin.sym} 720 -280 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 680 -250 0 0 {name=l26 lab=mirror}
C {lab_pin.sym} 720 -220 0 1 {name=l27 lab=vc}
C {lab_pin.sym} 720 -250 0 1 {name=l28 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -100 0 0 {name=M8 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {mirror pull-up in power-down} 460 -130 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 -130 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} 380 -100 0 0 {name=l30 lab=enable}
C {lab_pin.sym} 420 -70 0 1 {name=l31 lab=mirror}
C {lab_pin.sym} 420 -100 0 1 {name=l32 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -100 0 0 {name=M9 l=20u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {cascode bias diode, W/L 1/67 puts vc 0.15 to 0.24 V above vg} 760 -130 0 0 0.2 0.2 {}
C {lab_pin.sym} 720 -130 0 1 {name=l33 lab=vc}
C {lab_pin.sym} 680 -100 0 0 {name=l34 lab=vc}
C {lab_pin.sym} 720 -70 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 720 -100 0 1 {name=l36 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 50 0 0 {name=M10 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {vc pull-down in power-down} 760 20 0 0 0.2 0.2 {}
C {lab_pin.sym} 720 20 0 1 {name=l37 lab=vc}
C {lab_pin.sym} 680 50 0 0 {name=l38 lab=enable_b}
C {lab_pin.sym} 720 80 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 720 50 0 1 {name=l40 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -250 0 0 {name=M11 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {enable buffer, minimum size} 1160 -280 0 0 0.2 0.2 {}
C {lab_pin.sym} 1120 -280 0 1 {name=l41 lab=vdd}
C {lab_pin.sym} 1080 -250 0 0 {name=l42 lab=bias_on}
C {lab_pin.sym} 1120 -220 0 1 {name=l43 lab=enable_b}
C {lab_pin.sym} 1120 -250 0 1 {name=l44 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 -150 0 0 {name=M12 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 -180 0 1 {name=l45 lab=enable_b}
C {lab_pin.sym} 1080 -150 0 0 {name=l46 lab=bias_on}
C {lab_pin.sym} 1120 -120 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 1120 -150 0 1 {name=l48 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 0 0 0 {name=M13 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 -30 0 1 {name=l49 lab=vdd}
C {lab_pin.sym} 1080 0 0 0 {name=l50 lab=enable_b}
C {lab_pin.sym} 1120 30 0 1 {name=l51 lab=enable}
C {lab_pin.sym} 1120 0 0 1 {name=l52 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 100 0 0 {name=M14 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 70 0 1 {name=l53 lab=enable}
C {lab_pin.sym} 1080 100 0 0 {name=l54 lab=enable_b}
C {lab_pin.sym} 1120 130 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 1120 100 0 1 {name=l56 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1500 -250 0 0 {name=C1 model=cparasitic C=10f spiceprefix=X}
T {est. wire, vg line to the load} 1530 -260 0 0 0.2 0.2 {}
C {lab_pin.sym} 1500 -280 0 1 {name=l57 lab=vg}
C {lab_pin.sym} 1500 -220 0 1 {name=l58 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1500 -100 0 0 {name=C2 model=cparasitic C=10f spiceprefix=X}
T {est. wire, vc line to the load} 1530 -110 0 0 0.2 0.2 {}
C {lab_pin.sym} 1500 -130 0 1 {name=l59 lab=vc}
C {lab_pin.sym} 1500 -70 0 1 {name=l60 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1500 50 0 0 {name=C3 model=cparasitic C=5f spiceprefix=X}
T {est. wire, ibias pin} 1530 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 1500 20 0 1 {name=l61 lab=ibias}
C {lab_pin.sym} 1500 80 0 1 {name=l62 lab=vss}
C {iopin.sym} -300 -300 0 0 {name=p1 lab=ibias}
C {opin.sym} -300 -250 0 0 {name=p2 lab=vg}
C {opin.sym} -300 -200 0 0 {name=p3 lab=vc}
C {ipin.sym} -300 -150 0 0 {name=p4 lab=bias_on}
C {iopin.sym} -300 -100 0 0 {name=p5 lab=vdd}
C {iopin.sym} -300 -50 0 0 {name=p6 lab=vss}
