v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {--------------------------------------------
 cqc_pfd.sch   Tri-state phase-frequency detector
--------------------------------------------} -200 -400 0 0 0.3 0.3 {}
C {iopin.sym} -200 -300 0 0 {name=p1 lab=vdd}
C {iopin.sym} -200 -280 0 0 {name=p2 lab=vss}
C {ipin.sym} -200 -260 0 0 {name=p3 lab=pd}
C {ipin.sym} -200 -240 0 0 {name=p4 lab=ref}
C {ipin.sym} -200 -220 0 0 {name=p5 lab=fb}
C {opin.sym} -200 -200 0 0 {name=p6 lab=up}
C {opin.sym} -200 -180 0 0 {name=p7 lab=upb}
C {opin.sym} -200 -160 0 0 {name=p8 lab=dn}
C {opin.sym} -200 -140 0 0 {name=p9 lab=dnb}
T {---------------------------------
  Up: clock input and arm latch
---------------------------------} -40 -120 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=ref}
C {lab_pin.sym} 20 -30 0 1 {name=l2 lab=clkb_u}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {light clock load} 50 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 100 0 0 {name=M2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 100 0 0 {name=l5 lab=ref}
C {lab_pin.sym} 20 70 0 1 {name=l6 lab=vdd}
C {lab_pin.sym} 20 130 0 1 {name=l7 lab=clkb_u}
C {lab_pin.sym} 20 100 0 1 {name=l8 lab=vdd}
T {light clock load} 50 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=M3 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 200 0 0 {name=l9 lab=clkb_u}
C {lab_pin.sym} 20 170 0 1 {name=l10 lab=armb_u}
C {lab_pin.sym} 20 230 0 1 {name=l11 lab=a1_u}
C {lab_pin.sym} 20 200 0 1 {name=l12 lab=vss}
T {arms while the clock is low} 50 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=M4 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 300 0 0 {name=l13 lab=both_n}
C {lab_pin.sym} 20 270 0 1 {name=l14 lab=a1_u}
C {lab_pin.sym} 20 330 0 1 {name=l15 lab=a2_u}
C {lab_pin.sym} 20 300 0 1 {name=l16 lab=vss}
T {not while both are set} 50 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=M5 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 400 0 0 {name=l17 lab=pdb}
C {lab_pin.sym} 20 370 0 1 {name=l18 lab=a2_u}
C {lab_pin.sym} 20 430 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 20 400 0 1 {name=l20 lab=vss}
T {not under pd} 50 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 500 0 0 {name=M6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 500 0 0 {name=l21 lab=both_n}
C {lab_pin.sym} 20 470 0 1 {name=l22 lab=vdd}
C {lab_pin.sym} 20 530 0 1 {name=l23 lab=armb_u}
C {lab_pin.sym} 20 500 0 1 {name=l24 lab=vdd}
T {disarms at reset} 50 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=M7 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 600 0 0 {name=l25 lab=pdb}
C {lab_pin.sym} 20 570 0 1 {name=l26 lab=vdd}
C {lab_pin.sym} 20 630 0 1 {name=l27 lab=armb_u}
C {lab_pin.sym} 20 600 0 1 {name=l28 lab=vdd}
T {disarms under pd} 50 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 700 0 0 {name=M8 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 700 0 0 {name=l29 lab=armb_u}
C {lab_pin.sym} 20 670 0 1 {name=l30 lab=arm_u}
C {lab_pin.sym} 20 730 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 20 700 0 1 {name=l32 lab=vss}
T {keeper, forward} 50 690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 800 0 0 {name=M9 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 800 0 0 {name=l33 lab=armb_u}
C {lab_pin.sym} 20 770 0 1 {name=l34 lab=vdd}
C {lab_pin.sym} 20 830 0 1 {name=l35 lab=arm_u}
C {lab_pin.sym} 20 800 0 1 {name=l36 lab=vdd}
T {keeper, forward} 50 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 900 0 0 {name=M10 l=0.4u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 900 0 0 {name=l37 lab=arm_u}
C {lab_pin.sym} 20 870 0 1 {name=l38 lab=armb_u}
C {lab_pin.sym} 20 930 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 20 900 0 1 {name=l40 lab=vss}
T {weak: stack wins} 50 890 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1000 0 0 {name=M11 l=0.4u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 1000 0 0 {name=l41 lab=arm_u}
C {lab_pin.sym} 20 970 0 1 {name=l42 lab=vdd}
C {lab_pin.sym} 20 1030 0 1 {name=l43 lab=armb_u}
C {lab_pin.sym} 20 1000 0 1 {name=l44 lab=vdd}
T {weak: pull-up wins} 50 990 0 0 0.2 0.2 {}
T {-------------
  Up: state
-------------} 410 -120 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 450 0 0 0 {name=M12 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 430 0 0 0 {name=l45 lab=clkb_u}
C {lab_pin.sym} 470 -30 0 1 {name=l46 lab=s1_u}
C {lab_pin.sym} 470 30 0 1 {name=l47 lab=q_u}
C {lab_pin.sym} 470 0 0 1 {name=l48 lab=vdd}
T {3u: sets q in 30 ps} 500 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 450 100 0 0 {name=M13 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 430 100 0 0 {name=l49 lab=armb_u}
C {lab_pin.sym} 470 70 0 1 {name=l50 lab=s2_u}
C {lab_pin.sym} 470 130 0 1 {name=l51 lab=s1_u}
C {lab_pin.sym} 470 100 0 1 {name=l52 lab=vdd}
T {only when armed} 500 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 450 200 0 0 {name=M14 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 430 200 0 0 {name=l53 lab=rst}
C {lab_pin.sym} 470 170 0 1 {name=l54 lab=vdd}
C {lab_pin.sym} 470 230 0 1 {name=l55 lab=s2_u}
C {lab_pin.sym} 470 200 0 1 {name=l56 lab=vdd}
T {never during reset} 500 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 450 300 0 0 {name=M15 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 430 300 0 0 {name=l57 lab=rst}
C {lab_pin.sym} 470 270 0 1 {name=l58 lab=q_u}
C {lab_pin.sym} 470 330 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 470 300 0 1 {name=l60 lab=vss}
T {reset: clears q fast} 500 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 450 400 0 0 {name=M16 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 430 400 0 0 {name=l61 lab=q_u}
C {lab_pin.sym} 470 370 0 1 {name=l62 lab=qn_u}
C {lab_pin.sym} 470 430 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 470 400 0 1 {name=l64 lab=vss}
T {2x: qn close behind q} 500 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 450 500 0 0 {name=M17 l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 430 500 0 0 {name=l65 lab=q_u}
C {lab_pin.sym} 470 470 0 1 {name=l66 lab=vdd}
C {lab_pin.sym} 470 530 0 1 {name=l67 lab=qn_u}
C {lab_pin.sym} 470 500 0 1 {name=l68 lab=vdd}
T {2x: qn close behind q} 500 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 450 600 0 0 {name=M18 l=0.4u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 430 600 0 0 {name=l69 lab=qn_u}
C {lab_pin.sym} 470 570 0 1 {name=l70 lab=q_u}
C {lab_pin.sym} 470 630 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 470 600 0 1 {name=l72 lab=vss}
T {weak: set stack wins} 500 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 450 700 0 0 {name=M19 l=0.4u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 430 700 0 0 {name=l73 lab=qn_u}
C {lab_pin.sym} 470 670 0 1 {name=l74 lab=vdd}
C {lab_pin.sym} 470 730 0 1 {name=l75 lab=q_u}
C {lab_pin.sym} 470 700 0 1 {name=l76 lab=vdd}
T {weak: reset wins} 500 690 0 0 0.2 0.2 {}
T {---------------
  Up: drivers
---------------} 860 -120 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 0 0 0 {name=M20 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 880 0 0 0 {name=l77 lab=q_u}
C {lab_pin.sym} 920 -30 0 1 {name=l78 lab=m_u}
C {lab_pin.sym} 920 30 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 920 0 0 1 {name=l80 lab=vss}
T {to up} 950 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 100 0 0 {name=M21 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 880 100 0 0 {name=l81 lab=q_u}
C {lab_pin.sym} 920 70 0 1 {name=l82 lab=vdd}
C {lab_pin.sym} 920 130 0 1 {name=l83 lab=m_u}
C {lab_pin.sym} 920 100 0 1 {name=l84 lab=vdd}
T {to up} 950 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 200 0 0 {name=M22 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 880 200 0 0 {name=l85 lab=qn_u}
C {lab_pin.sym} 920 170 0 1 {name=l86 lab=mb_u}
C {lab_pin.sym} 920 230 0 1 {name=l87 lab=vss}
C {lab_pin.sym} 920 200 0 1 {name=l88 lab=vss}
T {to upb} 950 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 300 0 0 {name=M23 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 880 300 0 0 {name=l89 lab=qn_u}
C {lab_pin.sym} 920 270 0 1 {name=l90 lab=vdd}
C {lab_pin.sym} 920 330 0 1 {name=l91 lab=mb_u}
C {lab_pin.sym} 920 300 0 1 {name=l92 lab=vdd}
T {to upb} 950 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 400 0 0 {name=M24 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 880 400 0 0 {name=l93 lab=mb_u}
C {lab_pin.sym} 920 370 0 1 {name=l94 lab=m_u}
C {lab_pin.sym} 920 430 0 1 {name=l95 lab=vss}
C {lab_pin.sym} 920 400 0 1 {name=l96 lab=vss}
T {cross pair: aligns} 950 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 500 0 0 {name=M25 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 880 500 0 0 {name=l97 lab=mb_u}
C {lab_pin.sym} 920 470 0 1 {name=l98 lab=vdd}
C {lab_pin.sym} 920 530 0 1 {name=l99 lab=m_u}
C {lab_pin.sym} 920 500 0 1 {name=l100 lab=vdd}
T {the complements} 950 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 600 0 0 {name=M26 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 880 600 0 0 {name=l101 lab=m_u}
C {lab_pin.sym} 920 570 0 1 {name=l102 lab=mb_u}
C {lab_pin.sym} 920 630 0 1 {name=l103 lab=vss}
C {lab_pin.sym} 920 600 0 1 {name=l104 lab=vss}
T {cross pair: aligns} 950 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 700 0 0 {name=M27 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 880 700 0 0 {name=l105 lab=m_u}
C {lab_pin.sym} 920 670 0 1 {name=l106 lab=vdd}
C {lab_pin.sym} 920 730 0 1 {name=l107 lab=mb_u}
C {lab_pin.sym} 920 700 0 1 {name=l108 lab=vdd}
T {the complements} 950 690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1350 0 0 0 {name=M28 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1330 0 0 0 {name=l109 lab=m_u}
C {lab_pin.sym} 1370 -30 0 1 {name=l110 lab=up}
C {lab_pin.sym} 1370 30 0 1 {name=l111 lab=vss}
C {lab_pin.sym} 1370 0 0 1 {name=l112 lab=vss}
T {12u pump switch: ~50 ps edge} 1400 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1350 100 0 0 {name=M29 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1330 100 0 0 {name=l113 lab=m_u}
C {lab_pin.sym} 1370 70 0 1 {name=l114 lab=vdd}
C {lab_pin.sym} 1370 130 0 1 {name=l115 lab=up}
C {lab_pin.sym} 1370 100 0 1 {name=l116 lab=vdd}
T {12u pump switch: ~50 ps edge} 1400 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1350 200 0 0 {name=M30 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1330 200 0 0 {name=l117 lab=mb_u}
C {lab_pin.sym} 1370 170 0 1 {name=l118 lab=upb}
C {lab_pin.sym} 1370 230 0 1 {name=l119 lab=vss}
C {lab_pin.sym} 1370 200 0 1 {name=l120 lab=vss}
T {matches the true side} 1400 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1350 300 0 0 {name=M31 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1330 300 0 0 {name=l121 lab=mb_u}
C {lab_pin.sym} 1370 270 0 1 {name=l122 lab=vdd}
C {lab_pin.sym} 1370 330 0 1 {name=l123 lab=upb}
C {lab_pin.sym} 1370 300 0 1 {name=l124 lab=vdd}
T {matches the true side} 1400 290 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1370 450 0 0 {name=C1 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1370 420 0 1 {name=l125 lab=up}
C {lab_pin.sym} 1370 480 0 1 {name=l126 lab=vss}
T {wire to pump, est.} 1400 440 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1370 600 0 0 {name=C2 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1370 570 0 1 {name=l127 lab=upb}
C {lab_pin.sym} 1370 630 0 1 {name=l128 lab=vss}
T {wire to pump, est.} 1400 590 0 0 0.2 0.2 {}
T {-----------------------------------
  Down: clock input and arm latch
-----------------------------------} -40 1280 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1400 0 0 {name=M32 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 1400 0 0 {name=l129 lab=fb}
C {lab_pin.sym} 20 1370 0 1 {name=l130 lab=clkb_d}
C {lab_pin.sym} 20 1430 0 1 {name=l131 lab=vss}
C {lab_pin.sym} 20 1400 0 1 {name=l132 lab=vss}
T {light clock load} 50 1390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1500 0 0 {name=M33 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 1500 0 0 {name=l133 lab=fb}
C {lab_pin.sym} 20 1470 0 1 {name=l134 lab=vdd}
C {lab_pin.sym} 20 1530 0 1 {name=l135 lab=clkb_d}
C {lab_pin.sym} 20 1500 0 1 {name=l136 lab=vdd}
T {light clock load} 50 1490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1600 0 0 {name=M34 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 1600 0 0 {name=l137 lab=clkb_d}
C {lab_pin.sym} 20 1570 0 1 {name=l138 lab=armb_d}
C {lab_pin.sym} 20 1630 0 1 {name=l139 lab=a1_d}
C {lab_pin.sym} 20 1600 0 1 {name=l140 lab=vss}
T {arms while the clock is low} 50 1590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1700 0 0 {name=M35 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 1700 0 0 {name=l141 lab=both_n}
C {lab_pin.sym} 20 1670 0 1 {name=l142 lab=a1_d}
C {lab_pin.sym} 20 1730 0 1 {name=l143 lab=a2_d}
C {lab_pin.sym} 20 1700 0 1 {name=l144 lab=vss}
T {not while both are set} 50 1690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1800 0 0 {name=M36 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 1800 0 0 {name=l145 lab=pdb}
C {lab_pin.sym} 20 1770 0 1 {name=l146 lab=a2_d}
C {lab_pin.sym} 20 1830 0 1 {name=l147 lab=vss}
C {lab_pin.sym} 20 1800 0 1 {name=l148 lab=vss}
T {not under pd} 50 1790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1900 0 0 {name=M37 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 1900 0 0 {name=l149 lab=both_n}
C {lab_pin.sym} 20 1870 0 1 {name=l150 lab=vdd}
C {lab_pin.sym} 20 1930 0 1 {name=l151 lab=armb_d}
C {lab_pin.sym} 20 1900 0 1 {name=l152 lab=vdd}
T {disarms at reset} 50 1890 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2000 0 0 {name=M38 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 2000 0 0 {name=l153 lab=pdb}
C {lab_pin.sym} 20 1970 0 1 {name=l154 lab=vdd}
C {lab_pin.sym} 20 2030 0 1 {name=l155 lab=armb_d}
C {lab_pin.sym} 20 2000 0 1 {name=l156 lab=vdd}
T {disarms under pd} 50 1990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2100 0 0 {name=M39 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 2100 0 0 {name=l157 lab=armb_d}
C {lab_pin.sym} 20 2070 0 1 {name=l158 lab=arm_d}
C {lab_pin.sym} 20 2130 0 1 {name=l159 lab=vss}
C {lab_pin.sym} 20 2100 0 1 {name=l160 lab=vss}
T {keeper, forward} 50 2090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2200 0 0 {name=M40 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 2200 0 0 {name=l161 lab=armb_d}
C {lab_pin.sym} 20 2170 0 1 {name=l162 lab=vdd}
C {lab_pin.sym} 20 2230 0 1 {name=l163 lab=arm_d}
C {lab_pin.sym} 20 2200 0 1 {name=l164 lab=vdd}
T {keeper, forward} 50 2190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2300 0 0 {name=M41 l=0.4u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 2300 0 0 {name=l165 lab=arm_d}
C {lab_pin.sym} 20 2270 0 1 {name=l166 lab=armb_d}
C {lab_pin.sym} 20 2330 0 1 {name=l167 lab=vss}
C {lab_pin.sym} 20 2300 0 1 {name=l168 lab=vss}
T {weak: stack wins} 50 2290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2400 0 0 {name=M42 l=0.4u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 2400 0 0 {name=l169 lab=arm_d}
C {lab_pin.sym} 20 2370 0 1 {name=l170 lab=vdd}
C {lab_pin.sym} 20 2430 0 1 {name=l171 lab=armb_d}
C {lab_pin.sym} 20 2400 0 1 {name=l172 lab=vdd}
T {weak: pull-up wins} 50 2390 0 0 0.2 0.2 {}
T {---------------
  Down: state
---------------} 410 1280 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 450 1400 0 0 {name=M43 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 430 1400 0 0 {name=l173 lab=clkb_d}
C {lab_pin.sym} 470 1370 0 1 {name=l174 lab=s1_d}
C {lab_pin.sym} 470 1430 0 1 {name=l175 lab=q_d}
C {lab_pin.sym} 470 1400 0 1 {name=l176 lab=vdd}
T {3u: sets q in 30 ps} 500 1390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 450 1500 0 0 {name=M44 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 430 1500 0 0 {name=l177 lab=armb_d}
C {lab_pin.sym} 470 1470 0 1 {name=l178 lab=s2_d}
C {lab_pin.sym} 470 1530 0 1 {name=l179 lab=s1_d}
C {lab_pin.sym} 470 1500 0 1 {name=l180 lab=vdd}
T {only when armed} 500 1490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 450 1600 0 0 {name=M45 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 430 1600 0 0 {name=l181 lab=rst}
C {lab_pin.sym} 470 1570 0 1 {name=l182 lab=vdd}
C {lab_pin.sym} 470 1630 0 1 {name=l183 lab=s2_d}
C {lab_pin.sym} 470 1600 0 1 {name=l184 lab=vdd}
T {never during reset} 500 1590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 450 1700 0 0 {name=M46 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 430 1700 0 0 {name=l185 lab=rst}
C {lab_pin.sym} 470 1670 0 1 {name=l186 lab=q_d}
C {lab_pin.sym} 470 1730 0 1 {name=l187 lab=vss}
C {lab_pin.sym} 470 1700 0 1 {name=l188 lab=vss}
T {reset: clears q fast} 500 1690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 450 1800 0 0 {name=M47 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 430 1800 0 0 {name=l189 lab=q_d}
C {lab_pin.sym} 470 1770 0 1 {name=l190 lab=qn_d}
C {lab_pin.sym} 470 1830 0 1 {name=l191 lab=vss}
C {lab_pin.sym} 470 1800 0 1 {name=l192 lab=vss}
T {2x: qn close behind q} 500 1790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 450 1900 0 0 {name=M48 l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 430 1900 0 0 {name=l193 lab=q_d}
C {lab_pin.sym} 470 1870 0 1 {name=l194 lab=vdd}
C {lab_pin.sym} 470 1930 0 1 {name=l195 lab=qn_d}
C {lab_pin.sym} 470 1900 0 1 {name=l196 lab=vdd}
T {2x: qn close behind q} 500 1890 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 450 2000 0 0 {name=M49 l=0.4u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 430 2000 0 0 {name=l197 lab=qn_d}
C {lab_pin.sym} 470 1970 0 1 {name=l198 lab=q_d}
C {lab_pin.sym} 470 2030 0 1 {name=l199 lab=vss}
C {lab_pin.sym} 470 2000 0 1 {name=l200 lab=vss}
T {weak: set stack wins} 500 1990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 450 2100 0 0 {name=M50 l=0.4u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 430 2100 0 0 {name=l201 lab=qn_d}
C {lab_pin.sym} 470 2070 0 1 {name=l202 lab=vdd}
C {lab_pin.sym} 470 2130 0 1 {name=l203 lab=q_d}
C {lab_pin.sym} 470 2100 0 1 {name=l204 lab=vdd}
T {weak: reset wins} 500 2090 0 0 0.2 0.2 {}
T {-----------------
  Down: drivers
-----------------} 860 1280 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1400 0 0 {name=M51 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 880 1400 0 0 {name=l205 lab=q_d}
C {lab_pin.sym} 920 1370 0 1 {name=l206 lab=m_d}
C {lab_pin.sym} 920 1430 0 1 {name=l207 lab=vss}
C {lab_pin.sym} 920 1400 0 1 {name=l208 lab=vss}
T {to dn} 950 1390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 1500 0 0 {name=M52 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 880 1500 0 0 {name=l209 lab=q_d}
C {lab_pin.sym} 920 1470 0 1 {name=l210 lab=vdd}
C {lab_pin.sym} 920 1530 0 1 {name=l211 lab=m_d}
C {lab_pin.sym} 920 1500 0 1 {name=l212 lab=vdd}
T {to dn} 950 1490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1600 0 0 {name=M53 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 880 1600 0 0 {name=l213 lab=qn_d}
C {lab_pin.sym} 920 1570 0 1 {name=l214 lab=mb_d}
C {lab_pin.sym} 920 1630 0 1 {name=l215 lab=vss}
C {lab_pin.sym} 920 1600 0 1 {name=l216 lab=vss}
T {to dnb} 950 1590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 1700 0 0 {name=M54 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 880 1700 0 0 {name=l217 lab=qn_d}
C {lab_pin.sym} 920 1670 0 1 {name=l218 lab=vdd}
C {lab_pin.sym} 920 1730 0 1 {name=l219 lab=mb_d}
C {lab_pin.sym} 920 1700 0 1 {name=l220 lab=vdd}
T {to dnb} 950 1690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1800 0 0 {name=M55 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 880 1800 0 0 {name=l221 lab=mb_d}
C {lab_pin.sym} 920 1770 0 1 {name=l222 lab=m_d}
C {lab_pin.sym} 920 1830 0 1 {name=l223 lab=vss}
C {lab_pin.sym} 920 1800 0 1 {name=l224 lab=vss}
T {cross pair: aligns} 950 1790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 1900 0 0 {name=M56 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 880 1900 0 0 {name=l225 lab=mb_d}
C {lab_pin.sym} 920 1870 0 1 {name=l226 lab=vdd}
C {lab_pin.sym} 920 1930 0 1 {name=l227 lab=m_d}
C {lab_pin.sym} 920 1900 0 1 {name=l228 lab=vdd}
T {the complements} 950 1890 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 2000 0 0 {name=M57 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 880 2000 0 0 {name=l229 lab=m_d}
C {lab_pin.sym} 920 1970 0 1 {name=l230 lab=mb_d}
C {lab_pin.sym} 920 2030 0 1 {name=l231 lab=vss}
C {lab_pin.sym} 920 2000 0 1 {name=l232 lab=vss}
T {cross pair: aligns} 950 1990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 2100 0 0 {name=M58 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 880 2100 0 0 {name=l233 lab=m_d}
C {lab_pin.sym} 920 2070 0 1 {name=l234 lab=vdd}
C {lab_pin.sym} 920 2130 0 1 {name=l235 lab=mb_d}
C {lab_pin.sym} 920 2100 0 1 {name=l236 lab=vdd}
T {the complements} 950 2090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1350 1400 0 0 {name=M59 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1330 1400 0 0 {name=l237 lab=m_d}
C {lab_pin.sym} 1370 1370 0 1 {name=l238 lab=dn}
C {lab_pin.sym} 1370 1430 0 1 {name=l239 lab=vss}
C {lab_pin.sym} 1370 1400 0 1 {name=l240 lab=vss}
T {12u pump switch: ~50 ps edge} 1400 1390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1350 1500 0 0 {name=M60 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1330 1500 0 0 {name=l241 lab=m_d}
C {lab_pin.sym} 1370 1470 0 1 {name=l242 lab=vdd}
C {lab_pin.sym} 1370 1530 0 1 {name=l243 lab=dn}
C {lab_pin.sym} 1370 1500 0 1 {name=l244 lab=vdd}
T {12u pump switch: ~50 ps edge} 1400 1490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1350 1600 0 0 {name=M61 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1330 1600 0 0 {name=l245 lab=mb_d}
C {lab_pin.sym} 1370 1570 0 1 {name=l246 lab=dnb}
C {lab_pin.sym} 1370 1630 0 1 {name=l247 lab=vss}
C {lab_pin.sym} 1370 1600 0 1 {name=l248 lab=vss}
T {matches the true side} 1400 1590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1350 1700 0 0 {name=M62 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1330 1700 0 0 {name=l249 lab=mb_d}
C {lab_pin.sym} 1370 1670 0 1 {name=l250 lab=vdd}
C {lab_pin.sym} 1370 1730 0 1 {name=l251 lab=dnb}
C {lab_pin.sym} 1370 1700 0 1 {name=l252 lab=vdd}
T {matches the true side} 1400 1690 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1370 1850 0 0 {name=C3 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1370 1820 0 1 {name=l253 lab=dn}
C {lab_pin.sym} 1370 1880 0 1 {name=l254 lab=vss}
T {wire to pump, est.} 1400 1840 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1370 2000 0 0 {name=C4 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1370 1970 0 1 {name=l255 lab=dnb}
C {lab_pin.sym} 1370 2030 0 1 {name=l256 lab=vss}
T {wire to pump, est.} 1400 1990 0 0 0.2 0.2 {}
T {---------
  Reset
---------} 1960 -120 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 0 0 0 {name=M63 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1980 0 0 0 {name=l257 lab=q_u}
C {lab_pin.sym} 2020 -30 0 1 {name=l258 lab=both_n}
C {lab_pin.sym} 2020 30 0 1 {name=l259 lab=b1}
C {lab_pin.sym} 2020 0 0 1 {name=l260 lab=vss}
T {both set: starts reset} 2050 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 100 0 0 {name=M64 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1980 100 0 0 {name=l261 lab=q_d}
C {lab_pin.sym} 2020 70 0 1 {name=l262 lab=b1}
C {lab_pin.sym} 2020 130 0 1 {name=l263 lab=vss}
C {lab_pin.sym} 2020 100 0 1 {name=l264 lab=vss}
T {both set: starts reset} 2050 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 200 0 0 {name=M65 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1980 200 0 0 {name=l265 lab=q_u}
C {lab_pin.sym} 2020 170 0 1 {name=l266 lab=vdd}
C {lab_pin.sym} 2020 230 0 1 {name=l267 lab=both_n}
C {lab_pin.sym} 2020 200 0 1 {name=l268 lab=vdd}
T {light load on q} 2050 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 300 0 0 {name=M66 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1980 300 0 0 {name=l269 lab=q_d}
C {lab_pin.sym} 2020 270 0 1 {name=l270 lab=vdd}
C {lab_pin.sym} 2020 330 0 1 {name=l271 lab=both_n}
C {lab_pin.sym} 2020 300 0 1 {name=l272 lab=vdd}
T {light load on q} 2050 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 450 0 0 {name=M67 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1980 450 0 0 {name=l273 lab=both_n}
C {lab_pin.sym} 2020 420 0 1 {name=l274 lab=late0}
C {lab_pin.sym} 2020 480 0 1 {name=l275 lab=vss}
C {lab_pin.sym} 2020 450 0 1 {name=l276 lab=vss}
T {four stages: 330 ps pulse} 2050 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 550 0 0 {name=M68 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1980 550 0 0 {name=l277 lab=both_n}
C {lab_pin.sym} 2020 520 0 1 {name=l278 lab=vdd}
C {lab_pin.sym} 2020 580 0 1 {name=l279 lab=late0}
C {lab_pin.sym} 2020 550 0 1 {name=l280 lab=vdd}
T {four stages: 330 ps pulse} 2050 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 650 0 0 {name=M69 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1980 650 0 0 {name=l281 lab=late0}
C {lab_pin.sym} 2020 620 0 1 {name=l282 lab=late1}
C {lab_pin.sym} 2020 680 0 1 {name=l283 lab=vss}
C {lab_pin.sym} 2020 650 0 1 {name=l284 lab=vss}
T {four stages: 330 ps pulse} 2050 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 750 0 0 {name=M70 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1980 750 0 0 {name=l285 lab=late0}
C {lab_pin.sym} 2020 720 0 1 {name=l286 lab=vdd}
C {lab_pin.sym} 2020 780 0 1 {name=l287 lab=late1}
C {lab_pin.sym} 2020 750 0 1 {name=l288 lab=vdd}
T {four stages: 330 ps pulse} 2050 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 850 0 0 {name=M71 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1980 850 0 0 {name=l289 lab=late1}
C {lab_pin.sym} 2020 820 0 1 {name=l290 lab=late2}
C {lab_pin.sym} 2020 880 0 1 {name=l291 lab=vss}
C {lab_pin.sym} 2020 850 0 1 {name=l292 lab=vss}
T {four stages: 330 ps pulse} 2050 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 950 0 0 {name=M72 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1980 950 0 0 {name=l293 lab=late1}
C {lab_pin.sym} 2020 920 0 1 {name=l294 lab=vdd}
C {lab_pin.sym} 2020 980 0 1 {name=l295 lab=late2}
C {lab_pin.sym} 2020 950 0 1 {name=l296 lab=vdd}
T {four stages: 330 ps pulse} 2050 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1050 0 0 {name=M73 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1980 1050 0 0 {name=l297 lab=late2}
C {lab_pin.sym} 2020 1020 0 1 {name=l298 lab=both_n_late}
C {lab_pin.sym} 2020 1080 0 1 {name=l299 lab=vss}
C {lab_pin.sym} 2020 1050 0 1 {name=l300 lab=vss}
T {four stages: 330 ps pulse} 2050 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 1150 0 0 {name=M74 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1980 1150 0 0 {name=l301 lab=late2}
C {lab_pin.sym} 2020 1120 0 1 {name=l302 lab=vdd}
C {lab_pin.sym} 2020 1180 0 1 {name=l303 lab=both_n_late}
C {lab_pin.sym} 2020 1150 0 1 {name=l304 lab=vdd}
T {four stages: 330 ps pulse} 2050 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1300 0 0 {name=M75 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1980 1300 0 0 {name=l305 lab=both_n_late}
C {lab_pin.sym} 2020 1270 0 1 {name=l306 lab=rst}
C {lab_pin.sym} 2020 1330 0 1 {name=l307 lab=r1}
C {lab_pin.sym} 2020 1300 0 1 {name=l308 lab=vss}
T {drives four gates} 2050 1290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1400 0 0 {name=M76 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1980 1400 0 0 {name=l309 lab=pdb}
C {lab_pin.sym} 2020 1370 0 1 {name=l310 lab=r1}
C {lab_pin.sym} 2020 1430 0 1 {name=l311 lab=vss}
C {lab_pin.sym} 2020 1400 0 1 {name=l312 lab=vss}
T {pd holds reset} 2050 1390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 1500 0 0 {name=M77 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1980 1500 0 0 {name=l313 lab=both_n_late}
C {lab_pin.sym} 2020 1470 0 1 {name=l314 lab=vdd}
C {lab_pin.sym} 2020 1530 0 1 {name=l315 lab=rst}
C {lab_pin.sym} 2020 1500 0 1 {name=l316 lab=vdd}
T {drives four gates} 2050 1490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 1600 0 0 {name=M78 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1980 1600 0 0 {name=l317 lab=pdb}
C {lab_pin.sym} 2020 1570 0 1 {name=l318 lab=vdd}
C {lab_pin.sym} 2020 1630 0 1 {name=l319 lab=rst}
C {lab_pin.sym} 2020 1600 0 1 {name=l320 lab=vdd}
T {pd holds reset} 2050 1590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1750 0 0 {name=M79 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1980 1750 0 0 {name=l321 lab=pd}
C {lab_pin.sym} 2020 1720 0 1 {name=l322 lab=pdb}
C {lab_pin.sym} 2020 1780 0 1 {name=l323 lab=vss}
C {lab_pin.sym} 2020 1750 0 1 {name=l324 lab=vss}
T {static} 2050 1740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 1850 0 0 {name=M80 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1980 1850 0 0 {name=l325 lab=pd}
C {lab_pin.sym} 2020 1820 0 1 {name=l326 lab=vdd}
C {lab_pin.sym} 2020 1880 0 1 {name=l327 lab=pdb}
C {lab_pin.sym} 2020 1850 0 1 {name=l328 lab=vdd}
T {static} 2050 1840 0 0 0.2 0.2 {}
