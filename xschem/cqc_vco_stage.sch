v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {--------------------------------------------------------
 cqc_vco_stage.sch   Starved pseudo-differential ring stage
--------------------------------------------------------} -200 -400 0 0 0.3 0.3 {}
C {iopin.sym} -200 -300 0 0 {name=p1 lab=vdd}
C {iopin.sym} -200 -280 0 0 {name=p2 lab=vss}
C {ipin.sym} -200 -260 0 0 {name=p3 lab=vbf}
C {ipin.sym} -200 -240 0 0 {name=p4 lab=vbc}
C {ipin.sym} -200 -220 0 0 {name=p5 lab=sleep}
C {ipin.sym} -200 -200 0 0 {name=p6 lab=pd}
C {ipin.sym} -200 -180 0 0 {name=p7 lab=pdb}
C {ipin.sym} -200 -160 0 0 {name=p8 lab=band0}
C {ipin.sym} -200 -140 0 0 {name=p9 lab=band1}
C {ipin.sym} -200 -120 0 0 {name=p10 lab=band2}
C {ipin.sym} -200 -100 0 0 {name=p11 lab=band3}
C {ipin.sym} -200 -80 0 0 {name=p12 lab=bandb0}
C {ipin.sym} -200 -60 0 0 {name=p13 lab=bandb1}
C {ipin.sym} -200 -40 0 0 {name=p14 lab=bandb2}
C {ipin.sym} -200 -20 0 0 {name=p15 lab=bandb3}
C {ipin.sym} -200 0 0 0 {name=p16 lab=inp}
C {ipin.sym} -200 20 0 0 {name=p17 lab=inn}
C {opin.sym} -200 40 0 0 {name=p18 lab=outp}
C {opin.sym} -200 60 0 0 {name=p19 lab=outn}
T {Split header and power switch} 0 -320 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -200 0 0 {name=M1 l=0.5u w=64u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 -230 0 0 {name=l1 lab=vsource}
C {lab_pin.sym} 120 -170 0 0 {name=l2 lab=vring}
C {lab_pin.sym} 80 -200 0 0 {name=l3 lab=vbf}
C {lab_pin.sym} 120 -200 0 0 {name=l4 lab=vdd}
T {fixed share: 8x its diode, 2x L for flicker} 140 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -40 0 0 {name=M38 l=1u w=60u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 -70 0 0 {name=l901 lab=vsource}
C {lab_pin.sym} 120 -10 0 0 {name=l902 lab=vring}
C {lab_pin.sym} 80 -40 0 0 {name=l903 lab=vbc}
C {lab_pin.sym} 120 -40 0 0 {name=l904 lab=vdd}
T {controlled share: long, matches its diode} 140 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 120 0 0 {name=M39 l=0.13u w=96u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 90 0 0 {name=l905 lab=vdd}
C {lab_pin.sym} 120 150 0 0 {name=l906 lab=vsource}
C {lab_pin.sym} 80 120 0 0 {name=l907 lab=sleep}
C {lab_pin.sym} 120 120 0 0 {name=l908 lab=vdd}
T {ring off in pd, vbf keeps its charge; at the sources, so the headers' drains still decouple vring} 140 110 0 0 0.2 0.2 {}
T {Input inverters} 300 -320 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -80 0 0 {name=M2 l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -110 0 0 {name=l5 lab=vring}
C {lab_pin.sym} 320 -50 0 0 {name=l6 lab=outn}
C {lab_pin.sym} 280 -80 0 0 {name=l7 lab=inp}
C {lab_pin.sym} 320 -80 0 0 {name=l8 lab=vdd}
T {2x nmos: equal edges} 340 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 40 0 0 {name=M3 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 10 0 0 {name=l9 lab=outn}
C {lab_pin.sym} 320 70 0 0 {name=l10 lab=vss}
C {lab_pin.sym} 280 40 0 0 {name=l11 lab=inp}
C {lab_pin.sym} 320 40 0 0 {name=l12 lab=vss}
T {min L: 590 MHz at ss} 340 30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -80 0 0 {name=M4 l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -110 0 0 {name=l13 lab=vring}
C {lab_pin.sym} 620 -50 0 0 {name=l14 lab=outp}
C {lab_pin.sym} 580 -80 0 0 {name=l15 lab=inn}
C {lab_pin.sym} 620 -80 0 0 {name=l16 lab=vdd}
T {matches M2} 640 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 40 0 0 {name=M5 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 10 0 0 {name=l17 lab=outp}
C {lab_pin.sym} 620 70 0 0 {name=l18 lab=vss}
C {lab_pin.sym} 580 40 0 0 {name=l19 lab=inn}
C {lab_pin.sym} 620 40 0 0 {name=l20 lab=vss}
T {matches M3} 640 30 0 0 0.2 0.2 {}
T {Cross-coupled load} 900 -320 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -80 0 0 {name=M6 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -110 0 0 {name=l21 lab=vring}
C {lab_pin.sym} 920 -50 0 0 {name=l22 lab=outn}
C {lab_pin.sym} 880 -80 0 0 {name=l23 lab=outp}
C {lab_pin.sym} 920 -80 0 0 {name=l24 lab=vdd}
T {half input: breaks common mode} 940 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 40 0 0 {name=M7 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 10 0 0 {name=l25 lab=outn}
C {lab_pin.sym} 920 70 0 0 {name=l26 lab=vss}
C {lab_pin.sym} 880 40 0 0 {name=l27 lab=outp}
C {lab_pin.sym} 920 40 0 0 {name=l28 lab=vss}
T {half input: keeps gain} 940 30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -80 0 0 {name=M8 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -110 0 0 {name=l29 lab=vring}
C {lab_pin.sym} 1220 -50 0 0 {name=l30 lab=outp}
C {lab_pin.sym} 1180 -80 0 0 {name=l31 lab=outn}
C {lab_pin.sym} 1220 -80 0 0 {name=l32 lab=vdd}
T {matches M6} 1240 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 40 0 0 {name=M9 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 10 0 0 {name=l33 lab=outp}
C {lab_pin.sym} 1220 70 0 0 {name=l34 lab=vss}
C {lab_pin.sym} 1180 40 0 0 {name=l35 lab=outn}
C {lab_pin.sym} 1220 40 0 0 {name=l36 lab=vss}
T {matches M7} 1240 30 0 0 0.2 0.2 {}
T {Power-down force} 1500 -320 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 40 0 0 {name=M10 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 10 0 0 {name=l37 lab=outp}
C {lab_pin.sym} 1520 70 0 0 {name=l38 lab=vss}
C {lab_pin.sym} 1480 40 0 0 {name=l39 lab=pd}
C {lab_pin.sym} 1520 40 0 0 {name=l40 lab=vss}
T {pulls outp low in pd} 1540 30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -80 0 0 {name=M11 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 -110 0 0 {name=l41 lab=vdd}
C {lab_pin.sym} 1520 -50 0 0 {name=l42 lab=outn}
C {lab_pin.sym} 1480 -80 0 0 {name=l43 lab=pdb}
C {lab_pin.sym} 1520 -80 0 0 {name=l44 lab=vdd}
T {pulls outn high in pd} 1540 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 40 0 0 {name=M12 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 10 0 0 {name=l45 lab=outn}
C {lab_pin.sym} 1720 70 0 0 {name=l46 lab=vss}
C {lab_pin.sym} 1680 40 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 1720 40 0 0 {name=l48 lab=vss}
T {dummy: equal loads} 1740 30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 -80 0 0 {name=M13 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 -110 0 0 {name=l49 lab=vdd}
C {lab_pin.sym} 1720 -50 0 0 {name=l50 lab=outp}
C {lab_pin.sym} 1680 -80 0 0 {name=l51 lab=vdd}
C {lab_pin.sym} 1720 -80 0 0 {name=l52 lab=vdd}
T {dummy: equal loads} 1740 -90 0 0 0.2 0.2 {}
T {Band capacitors, in circuit when the band bit is 0} 2000 -320 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 -200 0 0 {name=M14 l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 -230 0 0 {name=l53 lab=outp}
C {lab_pin.sym} 2020 -170 0 0 {name=l54 lab=bankp0}
C {lab_pin.sym} 1980 -200 0 0 {name=l55 lab=bandb0}
C {lab_pin.sym} 2020 -200 0 0 {name=l56 lab=vss}
T {Ron x C << edge} 2040 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 -100 0 0 {name=M15 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 -130 0 0 {name=l57 lab=outp}
C {lab_pin.sym} 2020 -70 0 0 {name=l58 lab=bankp0}
C {lab_pin.sym} 1980 -100 0 0 {name=l59 lab=band0}
C {lab_pin.sym} 2020 -100 0 0 {name=l60 lab=vdd}
T {2x nmos: passes highs} 2040 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2020 30 0 0 {name=C16 model=cap_cmim w=1.5e-6 l=1.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2020 0 0 0 {name=l61 lab=bankp0}
C {lab_pin.sym} 2020 60 0 0 {name=l62 lab=vss}
T {1 x 3.6 fF, binary} 2040 20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 200 0 0 {name=M17 l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 170 0 0 {name=l63 lab=outn}
C {lab_pin.sym} 2020 230 0 0 {name=l64 lab=bankn0}
C {lab_pin.sym} 1980 200 0 0 {name=l65 lab=bandb0}
C {lab_pin.sym} 2020 200 0 0 {name=l66 lab=vss}
T {Ron x C << edge} 2040 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 300 0 0 {name=M18 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 270 0 0 {name=l67 lab=outn}
C {lab_pin.sym} 2020 330 0 0 {name=l68 lab=bankn0}
C {lab_pin.sym} 1980 300 0 0 {name=l69 lab=band0}
C {lab_pin.sym} 2020 300 0 0 {name=l70 lab=vdd}
T {2x nmos: passes highs} 2040 290 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2020 430 0 0 {name=C19 model=cap_cmim w=1.5e-6 l=1.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2020 400 0 0 {name=l71 lab=bankn0}
C {lab_pin.sym} 2020 460 0 0 {name=l72 lab=vss}
T {1 x 3.6 fF, binary} 2040 420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 -200 0 0 {name=M20 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 -230 0 0 {name=l73 lab=outp}
C {lab_pin.sym} 2420 -170 0 0 {name=l74 lab=bankp1}
C {lab_pin.sym} 2380 -200 0 0 {name=l75 lab=bandb1}
C {lab_pin.sym} 2420 -200 0 0 {name=l76 lab=vss}
T {Ron x C << edge} 2440 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 -100 0 0 {name=M21 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 -130 0 0 {name=l77 lab=outp}
C {lab_pin.sym} 2420 -70 0 0 {name=l78 lab=bankp1}
C {lab_pin.sym} 2380 -100 0 0 {name=l79 lab=band1}
C {lab_pin.sym} 2420 -100 0 0 {name=l80 lab=vdd}
T {2x nmos: passes highs} 2440 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2420 30 0 0 {name=C22 model=cap_cmim w=1.5e-6 l=1.5e-6 m=2 spiceprefix=X}
C {lab_pin.sym} 2420 0 0 0 {name=l81 lab=bankp1}
C {lab_pin.sym} 2420 60 0 0 {name=l82 lab=vss}
T {2 x 3.6 fF, binary} 2440 20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 200 0 0 {name=M23 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 170 0 0 {name=l83 lab=outn}
C {lab_pin.sym} 2420 230 0 0 {name=l84 lab=bankn1}
C {lab_pin.sym} 2380 200 0 0 {name=l85 lab=bandb1}
C {lab_pin.sym} 2420 200 0 0 {name=l86 lab=vss}
T {Ron x C << edge} 2440 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 300 0 0 {name=M24 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 270 0 0 {name=l87 lab=outn}
C {lab_pin.sym} 2420 330 0 0 {name=l88 lab=bankn1}
C {lab_pin.sym} 2380 300 0 0 {name=l89 lab=band1}
C {lab_pin.sym} 2420 300 0 0 {name=l90 lab=vdd}
T {2x nmos: passes highs} 2440 290 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2420 430 0 0 {name=C25 model=cap_cmim w=1.5e-6 l=1.5e-6 m=2 spiceprefix=X}
C {lab_pin.sym} 2420 400 0 0 {name=l91 lab=bankn1}
C {lab_pin.sym} 2420 460 0 0 {name=l92 lab=vss}
T {2 x 3.6 fF, binary} 2440 420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 -200 0 0 {name=M26 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 -230 0 0 {name=l93 lab=outp}
C {lab_pin.sym} 2820 -170 0 0 {name=l94 lab=bankp2}
C {lab_pin.sym} 2780 -200 0 0 {name=l95 lab=bandb2}
C {lab_pin.sym} 2820 -200 0 0 {name=l96 lab=vss}
T {Ron x C << edge} 2840 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 -100 0 0 {name=M27 l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 -130 0 0 {name=l97 lab=outp}
C {lab_pin.sym} 2820 -70 0 0 {name=l98 lab=bankp2}
C {lab_pin.sym} 2780 -100 0 0 {name=l99 lab=band2}
C {lab_pin.sym} 2820 -100 0 0 {name=l100 lab=vdd}
T {2x nmos: passes highs} 2840 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2820 30 0 0 {name=C28 model=cap_cmim w=1.5e-6 l=1.5e-6 m=4 spiceprefix=X}
C {lab_pin.sym} 2820 0 0 0 {name=l101 lab=bankp2}
C {lab_pin.sym} 2820 60 0 0 {name=l102 lab=vss}
T {4 x 3.6 fF, binary} 2840 20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 200 0 0 {name=M29 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 170 0 0 {name=l103 lab=outn}
C {lab_pin.sym} 2820 230 0 0 {name=l104 lab=bankn2}
C {lab_pin.sym} 2780 200 0 0 {name=l105 lab=bandb2}
C {lab_pin.sym} 2820 200 0 0 {name=l106 lab=vss}
T {Ron x C << edge} 2840 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 300 0 0 {name=M30 l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 270 0 0 {name=l107 lab=outn}
C {lab_pin.sym} 2820 330 0 0 {name=l108 lab=bankn2}
C {lab_pin.sym} 2780 300 0 0 {name=l109 lab=band2}
C {lab_pin.sym} 2820 300 0 0 {name=l110 lab=vdd}
T {2x nmos: passes highs} 2840 290 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2820 430 0 0 {name=C31 model=cap_cmim w=1.5e-6 l=1.5e-6 m=4 spiceprefix=X}
C {lab_pin.sym} 2820 400 0 0 {name=l111 lab=bankn2}
C {lab_pin.sym} 2820 460 0 0 {name=l112 lab=vss}
T {4 x 3.6 fF, binary} 2840 420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 -200 0 0 {name=M32 l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3220 -230 0 0 {name=l113 lab=outp}
C {lab_pin.sym} 3220 -170 0 0 {name=l114 lab=bankp3}
C {lab_pin.sym} 3180 -200 0 0 {name=l115 lab=bandb3}
C {lab_pin.sym} 3220 -200 0 0 {name=l116 lab=vss}
T {Ron x C << edge} 3240 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 -100 0 0 {name=M33 l=0.13u w=3.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3220 -130 0 0 {name=l117 lab=outp}
C {lab_pin.sym} 3220 -70 0 0 {name=l118 lab=bankp3}
C {lab_pin.sym} 3180 -100 0 0 {name=l119 lab=band3}
C {lab_pin.sym} 3220 -100 0 0 {name=l120 lab=vdd}
T {2x nmos: passes highs} 3240 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3220 30 0 0 {name=C34 model=cap_cmim w=1.5e-6 l=1.5e-6 m=8 spiceprefix=X}
C {lab_pin.sym} 3220 0 0 0 {name=l121 lab=bankp3}
C {lab_pin.sym} 3220 60 0 0 {name=l122 lab=vss}
T {8 x 3.6 fF, binary} 3240 20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 200 0 0 {name=M35 l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3220 170 0 0 {name=l123 lab=outn}
C {lab_pin.sym} 3220 230 0 0 {name=l124 lab=bankn3}
C {lab_pin.sym} 3180 200 0 0 {name=l125 lab=bandb3}
C {lab_pin.sym} 3220 200 0 0 {name=l126 lab=vss}
T {Ron x C << edge} 3240 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 300 0 0 {name=M36 l=0.13u w=3.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3220 270 0 0 {name=l127 lab=outn}
C {lab_pin.sym} 3220 330 0 0 {name=l128 lab=bankn3}
C {lab_pin.sym} 3180 300 0 0 {name=l129 lab=band3}
C {lab_pin.sym} 3220 300 0 0 {name=l130 lab=vdd}
T {2x nmos: passes highs} 3240 290 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3220 430 0 0 {name=C37 model=cap_cmim w=1.5e-6 l=1.5e-6 m=8 spiceprefix=X}
C {lab_pin.sym} 3220 400 0 0 {name=l131 lab=bankn3}
C {lab_pin.sym} 3220 460 0 0 {name=l132 lab=vss}
T {8 x 3.6 fF, binary} 3240 420 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1500 200 0 0 {name=C62 model=cap_cmim w=3.5e-6 l=3.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1500 170 0 0 {name=l133 lab=outp}
C {lab_pin.sym} 1500 230 0 0 {name=l134 lab=vss}
T {19 fF: sets top band} 1520 190 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1600 200 0 0 {name=C63 model=cap_cmim w=3.5e-6 l=3.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1600 170 0 0 {name=l135 lab=outn}
C {lab_pin.sym} 1600 230 0 0 {name=l136 lab=vss}
T {19 fF: sets top band} 1620 190 0 0 0.2 0.2 {}
T {Wire estimates} 0 180 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 0 260 0 0 {name=C60 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 0 230 0 0 {name=l137 lab=outp}
C {lab_pin.sym} 0 290 0 0 {name=l138 lab=vss}
T {tap and next stage} 20 250 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 200 260 0 0 {name=C61 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 200 230 0 0 {name=l139 lab=outn}
C {lab_pin.sym} 200 290 0 0 {name=l140 lab=vss}
T {tap and next stage} 220 250 0 0 0.2 0.2 {}
