v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {compare inverter, twice minimum, because clkb also carries the kick cancellation caps to both inputs and must hold still while the latch regenerates} -20 -240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -120 0 0 {name=MI2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -150 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -20 -120 0 0 {name=l2 lab=compare}
C {lab_pin.sym} 20 -90 0 1 {name=l3 lab=clkb}
C {lab_pin.sym} 20 -120 0 1 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MI1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l5 lab=clkb}
C {lab_pin.sym} -20 0 0 0 {name=l6 lab=compare}
C {lab_pin.sym} 20 30 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l8 lab=vss}
T {tail switch. L=0.5u limits the current at slow_hot and 0.40 V common mode, which keeps the pair near weak inversion for noise, and still drops only a few mV at slow_cold} 280 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -200 0 0 {name=MT l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -230 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 280 -200 0 0 {name=l10 lab=clkb}
C {lab_pin.sym} 320 -170 0 1 {name=l11 lab=tail}
C {lab_pin.sym} 320 -200 0 1 {name=l12 lab=vdd}
T {input pair. L=0.2u gives the most current per um2 of gate at slow_cold, 0.70 V common mode (|Vth| falls with L only up to about 0.5u). 2 um fingers, because wide single fingers carry far less current per um. Body on vdd keeps the reset input capacitance flat with common mode at slow_hot} 280 -100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 0 0 0 {name=M1 l=0.2u w=28u ng=14 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l13 lab=tail}
C {lab_pin.sym} 280 0 0 0 {name=l14 lab=inp}
C {lab_pin.sym} 320 30 0 1 {name=l15 lab=xa}
C {lab_pin.sym} 320 0 0 1 {name=l16 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 550 0 0 0 {name=M2 l=0.2u w=28u ng=14 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 570 -30 0 1 {name=l17 lab=tail}
C {lab_pin.sym} 530 0 0 0 {name=l18 lab=inn}
C {lab_pin.sym} 570 30 0 1 {name=l19 lab=xb}
C {lab_pin.sym} 570 0 0 1 {name=l20 lab=vdd}
T {integration caps, about 63 fF each. They set the noise at slow_hot and the decision time at slow_cold} 280 120 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 220 0 0 {name=C1 model=cap_cmim w=6.5e-6 l=6.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 190 0 1 {name=l21 lab=xa}
C {lab_pin.sym} 300 250 0 1 {name=l22 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 550 220 0 0 {name=C2 model=cap_cmim w=6.5e-6 l=6.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 550 190 0 1 {name=l23 lab=xb}
C {lab_pin.sym} 550 250 0 1 {name=l24 lab=vss}
T {latch PMOS, each in its own n-well tied to its source, so that they turn on early at slow_cold} 830 -100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 850 0 0 0 {name=M3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 870 -30 0 1 {name=l25 lab=xa}
C {lab_pin.sym} 830 0 0 0 {name=l26 lab=outp}
C {lab_pin.sym} 870 30 0 1 {name=l27 lab=outn}
C {lab_pin.sym} 870 0 0 1 {name=l28 lab=xa}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 0 0 0 {name=M4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 -30 0 1 {name=l29 lab=xb}
C {lab_pin.sym} 1080 0 0 0 {name=l30 lab=outn}
C {lab_pin.sym} 1120 30 0 1 {name=l31 lab=outp}
C {lab_pin.sym} 1120 0 0 1 {name=l32 lab=xb}
T {latch NMOS} 830 120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 850 200 0 0 {name=M5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 870 170 0 1 {name=l33 lab=outn}
C {lab_pin.sym} 830 200 0 0 {name=l34 lab=outp}
C {lab_pin.sym} 870 230 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 870 200 0 1 {name=l36 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 200 0 0 {name=M6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 170 0 1 {name=l37 lab=outp}
C {lab_pin.sym} 1080 200 0 0 {name=l38 lab=outn}
C {lab_pin.sym} 1120 230 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 1120 200 0 1 {name=l40 lab=vss}
T {reset switches, minimum width to keep the integration nodes light} 1380 -100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 0 0 0 {name=MR1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 -30 0 1 {name=l41 lab=xa}
C {lab_pin.sym} 1380 0 0 0 {name=l42 lab=clkb}
C {lab_pin.sym} 1420 30 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 1420 0 0 1 {name=l44 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 0 0 0 {name=MR2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 1 {name=l45 lab=xb}
C {lab_pin.sym} 1580 0 0 0 {name=l46 lab=clkb}
C {lab_pin.sym} 1620 30 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 1620 0 0 1 {name=l48 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 200 0 0 {name=MR3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 170 0 1 {name=l49 lab=outn}
C {lab_pin.sym} 1380 200 0 0 {name=l50 lab=clkb}
C {lab_pin.sym} 1420 230 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 1420 200 0 1 {name=l52 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 200 0 0 {name=MR4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 170 0 1 {name=l53 lab=outp}
C {lab_pin.sym} 1580 200 0 0 {name=l54 lab=clkb}
C {lab_pin.sym} 1620 230 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 1620 200 0 1 {name=l56 lab=vss}
T {tail reset. A floating tail relaxed through the input pair for microseconds after each frame and dragged the held P top plate, so it is held at vss in reset} 1380 -340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 -220 0 0 {name=MR5 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 -250 0 1 {name=l103 lab=tail}
C {lab_pin.sym} 1380 -220 0 0 {name=l104 lab=clkb}
C {lab_pin.sym} 1420 -190 0 1 {name=l105 lab=vss}
C {lab_pin.sym} 1420 -220 0 1 {name=l106 lab=vss}
T {NOR SR latch, minimum size. outp sets and outn resets through their buffers, and both rest low in reset} 1880 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 -200 0 0 {name=MP1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1920 -230 0 1 {name=l57 lab=vdd}
C {lab_pin.sym} 1880 -200 0 0 {name=l58 lab=outn_buffer}
C {lab_pin.sym} 1920 -170 0 1 {name=l59 lab=q_stack}
C {lab_pin.sym} 1920 -200 0 1 {name=l60 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 -80 0 0 {name=MP2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1920 -110 0 1 {name=l61 lab=q_stack}
C {lab_pin.sym} 1880 -80 0 0 {name=l62 lab=qb}
C {lab_pin.sym} 1920 -50 0 1 {name=l63 lab=q}
C {lab_pin.sym} 1920 -80 0 1 {name=l64 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 60 0 0 {name=MN1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 30 0 1 {name=l65 lab=q}
C {lab_pin.sym} 1880 60 0 0 {name=l66 lab=outn_buffer}
C {lab_pin.sym} 1920 90 0 1 {name=l67 lab=vss}
C {lab_pin.sym} 1920 60 0 1 {name=l68 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 180 0 0 {name=MN2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 150 0 1 {name=l69 lab=q}
C {lab_pin.sym} 1880 180 0 0 {name=l70 lab=qb}
C {lab_pin.sym} 1920 210 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 1920 180 0 1 {name=l72 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2150 -200 0 0 {name=MP3 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2170 -230 0 1 {name=l73 lab=vdd}
C {lab_pin.sym} 2130 -200 0 0 {name=l74 lab=outp_buffer}
C {lab_pin.sym} 2170 -170 0 1 {name=l75 lab=qb_stack}
C {lab_pin.sym} 2170 -200 0 1 {name=l76 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2150 -80 0 0 {name=MP4 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2170 -110 0 1 {name=l77 lab=qb_stack}
C {lab_pin.sym} 2130 -80 0 0 {name=l78 lab=q}
C {lab_pin.sym} 2170 -50 0 1 {name=l79 lab=qb}
C {lab_pin.sym} 2170 -80 0 1 {name=l80 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2150 60 0 0 {name=MN3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2170 30 0 1 {name=l81 lab=qb}
C {lab_pin.sym} 2130 60 0 0 {name=l82 lab=outp_buffer}
C {lab_pin.sym} 2170 90 0 1 {name=l83 lab=vss}
C {lab_pin.sym} 2170 60 0 1 {name=l84 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2150 180 0 0 {name=MN4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2170 150 0 1 {name=l85 lab=qb}
C {lab_pin.sym} 2130 180 0 0 {name=l86 lab=q}
C {lab_pin.sym} 2170 210 0 1 {name=l87 lab=vss}
C {lab_pin.sym} 2170 180 0 1 {name=l88 lab=vss}
T {output buffers. The SR latch's input gates load outp and outn by an amount that depends on the state it holds, which moved the threshold with the previous decision, so each side drives the latch through two inverters} 1380 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 440 0 0 {name=MD1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 410 0 1 {name=l107 lab=vdd}
C {lab_pin.sym} 1380 440 0 0 {name=l108 lab=outp}
C {lab_pin.sym} 1420 470 0 1 {name=l109 lab=outp_bar}
C {lab_pin.sym} 1420 440 0 1 {name=l110 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 560 0 0 {name=MD2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 530 0 1 {name=l111 lab=outp_bar}
C {lab_pin.sym} 1380 560 0 0 {name=l112 lab=outp}
C {lab_pin.sym} 1420 590 0 1 {name=l113 lab=vss}
C {lab_pin.sym} 1420 560 0 1 {name=l114 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 440 0 0 {name=MD3 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 410 0 1 {name=l115 lab=vdd}
C {lab_pin.sym} 1580 440 0 0 {name=l116 lab=outp_bar}
C {lab_pin.sym} 1620 470 0 1 {name=l117 lab=outp_buffer}
C {lab_pin.sym} 1620 440 0 1 {name=l118 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 560 0 0 {name=MD4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 530 0 1 {name=l119 lab=outp_buffer}
C {lab_pin.sym} 1580 560 0 0 {name=l120 lab=outp_bar}
C {lab_pin.sym} 1620 590 0 1 {name=l121 lab=vss}
C {lab_pin.sym} 1620 560 0 1 {name=l122 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 700 0 0 {name=MD5 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 670 0 1 {name=l123 lab=vdd}
C {lab_pin.sym} 1380 700 0 0 {name=l124 lab=outn}
C {lab_pin.sym} 1420 730 0 1 {name=l125 lab=outn_bar}
C {lab_pin.sym} 1420 700 0 1 {name=l126 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 820 0 0 {name=MD6 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 790 0 1 {name=l127 lab=outn_bar}
C {lab_pin.sym} 1380 820 0 0 {name=l128 lab=outn}
C {lab_pin.sym} 1420 850 0 1 {name=l129 lab=vss}
C {lab_pin.sym} 1420 820 0 1 {name=l130 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 700 0 0 {name=MD7 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 670 0 1 {name=l131 lab=vdd}
C {lab_pin.sym} 1580 700 0 0 {name=l132 lab=outn_bar}
C {lab_pin.sym} 1620 730 0 1 {name=l133 lab=outn_buffer}
C {lab_pin.sym} 1620 700 0 1 {name=l134 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 820 0 0 {name=MD8 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 790 0 1 {name=l135 lab=outn_buffer}
C {lab_pin.sym} 1580 820 0 0 {name=l136 lab=outn_bar}
C {lab_pin.sym} 1620 850 0 1 {name=l137 lab=vss}
C {lab_pin.sym} 1620 820 0 1 {name=l138 lab=vss}
T {output buffer, decision = q} 2430 -240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2450 -120 0 0 {name=MB2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2470 -150 0 1 {name=l89 lab=vdd}
C {lab_pin.sym} 2430 -120 0 0 {name=l90 lab=qb}
C {lab_pin.sym} 2470 -90 0 1 {name=l91 lab=decision}
C {lab_pin.sym} 2470 -120 0 1 {name=l92 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2450 0 0 0 {name=MB1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2470 -30 0 1 {name=l93 lab=decision}
C {lab_pin.sym} 2430 0 0 0 {name=l94 lab=qb}
C {lab_pin.sym} 2470 30 0 1 {name=l95 lab=vss}
C {lab_pin.sym} 2470 0 0 1 {name=l96 lab=vss}
T {est. wire, to the logic's bridge} 2680 -100 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2700 0 0 0 {name=C3 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 2700 -30 0 1 {name=l97 lab=decision}
C {lab_pin.sym} 2700 30 0 1 {name=l98 lab=vss}
T {est. wire, latch outputs, 2 fF as on every node between the latch stages} 2680 120 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2700 220 0 0 {name=C4 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2700 190 0 1 {name=l99 lab=outp}
C {lab_pin.sym} 2700 250 0 1 {name=l100 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2900 220 0 0 {name=C5 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2900 190 0 1 {name=l101 lab=outn}
C {lab_pin.sym} 2900 250 0 1 {name=l102 lab=vss}
T {est. wire, so that no node between the latch stages is left without capacitance; at 1 fF a mismatch sample of the column lost its timestep at a decision} 3100 120 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 3100 220 0 0 {name=C6 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 3100 190 0 1 {name=l301 lab=outp_bar}
C {lab_pin.sym} 3100 250 0 1 {name=l302 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 3300 220 0 0 {name=C7 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 3300 190 0 1 {name=l303 lab=outn_bar}
C {lab_pin.sym} 3300 250 0 1 {name=l304 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 3500 220 0 0 {name=C8 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 3500 190 0 1 {name=l305 lab=outp_buffer}
C {lab_pin.sym} 3500 250 0 1 {name=l306 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 3700 220 0 0 {name=C9 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 3700 190 0 1 {name=l307 lab=outn_buffer}
C {lab_pin.sym} 3700 250 0 1 {name=l308 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 3900 220 0 0 {name=C10 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 3900 190 0 1 {name=l309 lab=q}
C {lab_pin.sym} 3900 250 0 1 {name=l310 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 4100 220 0 0 {name=C11 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 4100 190 0 1 {name=l311 lab=qb}
C {lab_pin.sym} 4100 250 0 1 {name=l312 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 4300 220 0 0 {name=C12 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 4300 190 0 1 {name=l313 lab=clkb}
C {lab_pin.sym} 4300 250 0 1 {name=l314 lab=vss}
T {kick cancellation, about 16 fF each. clkb falls by vdd as the tail rises, so each cap takes back about the charge that the pair puts on its held top plate at 0.70 V and slow_cold, where a raised common mode starves the pair} 280 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 -480 0 0 {name=C13 model=cap_cmim w=3.25e-6 l=3.25e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 -510 0 1 {name=l315 lab=inp}
C {lab_pin.sym} 300 -450 0 1 {name=l316 lab=clkb}
C {sg13g2_pr/cap_cmim.sym} 550 -480 0 0 {name=C14 model=cap_cmim w=3.25e-6 l=3.25e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 550 -510 0 1 {name=l317 lab=inn}
C {lab_pin.sym} 550 -450 0 1 {name=l318 lab=clkb}
C {ipin.sym} -300 -300 0 0 {name=p1 lab=inp}
C {ipin.sym} -300 -260 0 0 {name=p2 lab=inn}
C {ipin.sym} -300 -220 0 0 {name=p3 lab=compare}
C {opin.sym} -200 -180 0 0 {name=p4 lab=decision}
C {iopin.sym} -200 -140 0 0 {name=p5 lab=vdd}
C {iopin.sym} -200 -100 0 0 {name=p6 lab=vss}
