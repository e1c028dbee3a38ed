v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {sampling switches, P side (mp, lp)} 0 -260 0 0 0.3 0.3 {}
T {input inverter, minimum size} -20 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -120 0 0 {name=M2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -150 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -20 -120 0 0 {name=l2 lab=sample_p}
C {lab_pin.sym} 20 -90 0 1 {name=l3 lab=sample_p_b}
C {lab_pin.sym} 20 -120 0 1 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l5 lab=sample_p_b}
C {lab_pin.sym} -20 0 0 0 {name=l6 lab=sample_p}
C {lab_pin.sym} 20 30 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l8 lab=vss}
T {NMOS gate driver, long L sets edges of 0.5 to 1 ns into two gates and their dummies} 230 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 250 -120 0 0 {name=M4 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 270 -150 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 230 -120 0 0 {name=l10 lab=sample_p_b}
C {lab_pin.sym} 270 -90 0 1 {name=l11 lab=gate_p}
C {lab_pin.sym} 270 -120 0 1 {name=l12 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 0 0 0 {name=M3 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 270 -30 0 1 {name=l13 lab=gate_p}
C {lab_pin.sym} 230 0 0 0 {name=l14 lab=sample_p_b}
C {lab_pin.sym} 270 30 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 270 0 0 1 {name=l16 lab=vss}
T {PMOS gate driver, same as the NMOS one. It switches one stage earlier, which is small against its own edge} 480 -240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -120 0 0 {name=M6 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -150 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 480 -120 0 0 {name=l18 lab=sample_p}
C {lab_pin.sym} 520 -90 0 1 {name=l19 lab=gate_p_b}
C {lab_pin.sym} 520 -120 0 1 {name=l20 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 0 0 0 {name=M5 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 -30 0 1 {name=l21 lab=gate_p_b}
C {lab_pin.sym} 480 0 0 0 {name=l22 lab=sample_p}
C {lab_pin.sym} 520 30 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 520 0 0 1 {name=l24 lab=vss}
T {transmission gate to mp. Long NMOS for its lower threshold, 16 kOhm worst at slow_cold} 780 -240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -120 0 0 {name=M8 l=0.3u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -150 0 1 {name=l25 lab=col}
C {lab_pin.sym} 780 -120 0 0 {name=l26 lab=gate_p_b}
C {lab_pin.sym} 820 -90 0 1 {name=l27 lab=mp}
C {lab_pin.sym} 820 -120 0 1 {name=l28 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=M7 l=0.5u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l29 lab=col}
C {lab_pin.sym} 780 0 0 0 {name=l30 lab=gate_p}
C {lab_pin.sym} 820 30 0 1 {name=l31 lab=mp}
C {lab_pin.sym} 820 0 0 1 {name=l32 lab=vss}
T {plate-side dummies. The NMOS dummy is 0.55 of the switch, not 0.5, because that flattens the step over 0.2 to 0.7 V at every corner} 1030 -240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1050 -120 0 0 {name=M10 l=0.3u w=0.75u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1070 -150 0 1 {name=l33 lab=mp}
C {lab_pin.sym} 1030 -120 0 0 {name=l34 lab=gate_p}
C {lab_pin.sym} 1070 -90 0 1 {name=l35 lab=mp}
C {lab_pin.sym} 1070 -120 0 1 {name=l36 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1050 0 0 0 {name=M9 l=0.5u w=0.66u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1070 -30 0 1 {name=l37 lab=mp}
C {lab_pin.sym} 1030 0 0 0 {name=l38 lab=gate_p_b}
C {lab_pin.sym} 1070 30 0 1 {name=l39 lab=mp}
C {lab_pin.sym} 1070 0 0 1 {name=l40 lab=vss}
T {transmission gate to lp, as mp} 1280 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -120 0 0 {name=M12 l=0.3u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 -150 0 1 {name=l41 lab=col}
C {lab_pin.sym} 1280 -120 0 0 {name=l42 lab=gate_p_b}
C {lab_pin.sym} 1320 -90 0 1 {name=l43 lab=lp}
C {lab_pin.sym} 1320 -120 0 1 {name=l44 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 0 0 0 {name=M11 l=0.5u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 -30 0 1 {name=l45 lab=col}
C {lab_pin.sym} 1280 0 0 0 {name=l46 lab=gate_p}
C {lab_pin.sym} 1320 30 0 1 {name=l47 lab=lp}
C {lab_pin.sym} 1320 0 0 1 {name=l48 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1550 -120 0 0 {name=M14 l=0.3u w=0.75u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1570 -150 0 1 {name=l49 lab=lp}
C {lab_pin.sym} 1530 -120 0 0 {name=l50 lab=gate_p}
C {lab_pin.sym} 1570 -90 0 1 {name=l51 lab=lp}
C {lab_pin.sym} 1570 -120 0 1 {name=l52 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1550 0 0 0 {name=M13 l=0.5u w=0.66u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1570 -30 0 1 {name=l53 lab=lp}
C {lab_pin.sym} 1530 0 0 0 {name=l54 lab=gate_p_b}
C {lab_pin.sym} 1570 30 0 1 {name=l55 lab=lp}
C {lab_pin.sym} 1570 0 0 1 {name=l56 lab=vss}
T {sampling switches, N side (mn, ln), same sizes as P} 0 240 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 380 0 0 {name=M16 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 350 0 1 {name=l57 lab=vdd}
C {lab_pin.sym} -20 380 0 0 {name=l58 lab=sample_n}
C {lab_pin.sym} 20 410 0 1 {name=l59 lab=sample_n_b}
C {lab_pin.sym} 20 380 0 1 {name=l60 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 500 0 0 {name=M15 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 470 0 1 {name=l61 lab=sample_n_b}
C {lab_pin.sym} -20 500 0 0 {name=l62 lab=sample_n}
C {lab_pin.sym} 20 530 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 20 500 0 1 {name=l64 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 250 380 0 0 {name=M18 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 270 350 0 1 {name=l65 lab=vdd}
C {lab_pin.sym} 230 380 0 0 {name=l66 lab=sample_n_b}
C {lab_pin.sym} 270 410 0 1 {name=l67 lab=gate_n}
C {lab_pin.sym} 270 380 0 1 {name=l68 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 500 0 0 {name=M17 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 270 470 0 1 {name=l69 lab=gate_n}
C {lab_pin.sym} 230 500 0 0 {name=l70 lab=sample_n_b}
C {lab_pin.sym} 270 530 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 270 500 0 1 {name=l72 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 380 0 0 {name=M20 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 350 0 1 {name=l73 lab=vdd}
C {lab_pin.sym} 480 380 0 0 {name=l74 lab=sample_n}
C {lab_pin.sym} 520 410 0 1 {name=l75 lab=gate_n_b}
C {lab_pin.sym} 520 380 0 1 {name=l76 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 500 0 0 {name=M19 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 470 0 1 {name=l77 lab=gate_n_b}
C {lab_pin.sym} 480 500 0 0 {name=l78 lab=sample_n}
C {lab_pin.sym} 520 530 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 520 500 0 1 {name=l80 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 380 0 0 {name=M22 l=0.3u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 350 0 1 {name=l81 lab=col}
C {lab_pin.sym} 780 380 0 0 {name=l82 lab=gate_n_b}
C {lab_pin.sym} 820 410 0 1 {name=l83 lab=mn}
C {lab_pin.sym} 820 380 0 1 {name=l84 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 500 0 0 {name=M21 l=0.5u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 470 0 1 {name=l85 lab=col}
C {lab_pin.sym} 780 500 0 0 {name=l86 lab=gate_n}
C {lab_pin.sym} 820 530 0 1 {name=l87 lab=mn}
C {lab_pin.sym} 820 500 0 1 {name=l88 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1050 380 0 0 {name=M24 l=0.3u w=0.75u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1070 350 0 1 {name=l89 lab=mn}
C {lab_pin.sym} 1030 380 0 0 {name=l90 lab=gate_n}
C {lab_pin.sym} 1070 410 0 1 {name=l91 lab=mn}
C {lab_pin.sym} 1070 380 0 1 {name=l92 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1050 500 0 0 {name=M23 l=0.5u w=0.66u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1070 470 0 1 {name=l93 lab=mn}
C {lab_pin.sym} 1030 500 0 0 {name=l94 lab=gate_n_b}
C {lab_pin.sym} 1070 530 0 1 {name=l95 lab=mn}
C {lab_pin.sym} 1070 500 0 1 {name=l96 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 380 0 0 {name=M26 l=0.3u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 350 0 1 {name=l97 lab=col}
C {lab_pin.sym} 1280 380 0 0 {name=l98 lab=gate_n_b}
C {lab_pin.sym} 1320 410 0 1 {name=l99 lab=ln}
C {lab_pin.sym} 1320 380 0 1 {name=l100 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 500 0 0 {name=M25 l=0.5u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 470 0 1 {name=l101 lab=col}
C {lab_pin.sym} 1280 500 0 0 {name=l102 lab=gate_n}
C {lab_pin.sym} 1320 530 0 1 {name=l103 lab=ln}
C {lab_pin.sym} 1320 500 0 1 {name=l104 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1550 380 0 0 {name=M28 l=0.3u w=0.75u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1570 350 0 1 {name=l105 lab=ln}
C {lab_pin.sym} 1530 380 0 0 {name=l106 lab=gate_n}
C {lab_pin.sym} 1570 410 0 1 {name=l107 lab=ln}
C {lab_pin.sym} 1570 380 0 1 {name=l108 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1550 500 0 0 {name=M27 l=0.5u w=0.66u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1570 470 0 1 {name=l109 lab=ln}
C {lab_pin.sym} 1530 500 0 0 {name=l110 lab=gate_n_b}
C {lab_pin.sym} 1570 530 0 1 {name=l111 lab=ln}
C {lab_pin.sym} 1570 500 0 1 {name=l112 lab=vss}
T {est. wire, col to both sides} 1830 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1800 -120 0 0 {name=C1 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1800 -150 0 1 {name=l113 lab=col}
C {lab_pin.sym} 1800 -90 0 1 {name=l114 lab=vss}
T {est. wire, plate stubs} 1830 20 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1800 0 0 0 {name=C2 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1800 -30 0 1 {name=l115 lab=mp}
C {lab_pin.sym} 1800 30 0 1 {name=l116 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1900 0 0 0 {name=C3 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1900 -30 0 1 {name=l117 lab=lp}
C {lab_pin.sym} 1900 30 0 1 {name=l118 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1800 120 0 0 {name=C4 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1800 90 0 1 {name=l119 lab=mn}
C {lab_pin.sym} 1800 150 0 1 {name=l120 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1900 120 0 0 {name=C5 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1900 90 0 1 {name=l121 lab=ln}
C {lab_pin.sym} 1900 150 0 1 {name=l122 lab=vss}
T {est. wire, gate lines} 1830 260 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1800 280 0 0 {name=C6 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1800 250 0 1 {name=l123 lab=gate_p}
C {lab_pin.sym} 1800 310 0 1 {name=l124 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1900 280 0 0 {name=C7 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1900 250 0 1 {name=l125 lab=gate_p_b}
C {lab_pin.sym} 1900 310 0 1 {name=l126 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1800 400 0 0 {name=C8 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1800 370 0 1 {name=l127 lab=gate_n}
C {lab_pin.sym} 1800 430 0 1 {name=l128 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1900 400 0 0 {name=C9 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1900 370 0 1 {name=l129 lab=gate_n_b}
C {lab_pin.sym} 1900 430 0 1 {name=l130 lab=vss}
C {iopin.sym} -400 -200 0 0 {name=p1 lab=col}
C {iopin.sym} -400 -160 0 0 {name=p2 lab=mp}
C {iopin.sym} -400 -120 0 0 {name=p3 lab=lp}
C {iopin.sym} -400 -80 0 0 {name=p4 lab=mn}
C {iopin.sym} -400 -40 0 0 {name=p5 lab=ln}
C {ipin.sym} -400 0 0 0 {name=p6 lab=sample_p}
C {ipin.sym} -400 40 0 0 {name=p7 lab=sample_n}
C {opin.sym} -400 80 0 0 {name=p8 lab=gate_p}
C {opin.sym} -400 120 0 0 {name=p9 lab=gate_n}
C {iopin.sym} -400 160 0 0 {name=p10 lab=vdd}
C {iopin.sym} -400 200 0 0 {name=p11 lab=vss}
