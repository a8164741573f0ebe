v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {--------------------------------------------
 cqc_tspc.sch   TSPC divide by 4 or 6
--------------------------------------------} -200 -400 0 0 0.3 0.3 {}
C {iopin.sym} -200 -300 0 0 {name=p1 lab=vdd}
C {iopin.sym} -200 -280 0 0 {name=p2 lab=vss}
C {ipin.sym} -200 -260 0 0 {name=p3 lab=pd}
C {ipin.sym} -200 -240 0 0 {name=p4 lab=mode}
C {ipin.sym} -200 -220 0 0 {name=p5 lab=in}
C {opin.sym} -200 -200 0 0 {name=p6 lab=out}
T {---------------------
  Clock gate and pd
---------------------} -40 -120 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=in}
C {lab_pin.sym} 20 30 0 1 {name=l2 lab=gate}
C {lab_pin.sym} 20 -30 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {series pair: 2x} 50 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 100 0 0 {name=M2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 100 0 0 {name=l5 lab=pd}
C {lab_pin.sym} 20 130 0 1 {name=l6 lab=clock}
C {lab_pin.sym} 20 70 0 1 {name=l7 lab=gate}
C {lab_pin.sym} 20 100 0 1 {name=l8 lab=vdd}
T {series pair: 2x} 50 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=M3 l=0.13u w=0.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 200 0 0 {name=l9 lab=in}
C {lab_pin.sym} 20 170 0 1 {name=l10 lab=clock}
C {lab_pin.sym} 20 230 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 20 200 0 1 {name=l12 lab=vss}
T {light input load} 50 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=M4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 300 0 0 {name=l13 lab=pd}
C {lab_pin.sym} 20 270 0 1 {name=l14 lab=clock}
C {lab_pin.sym} 20 330 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 20 300 0 1 {name=l16 lab=vss}
T {static, min} 50 290 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 200 230 0 0 {name=C1 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 200 200 0 1 {name=l17 lab=clock}
C {lab_pin.sym} 200 260 0 1 {name=l18 lab=vss}
T {clock wire, est.} 230 220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 450 0 0 {name=M5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 450 0 0 {name=l19 lab=pd}
C {lab_pin.sym} 20 480 0 1 {name=l20 lab=pd_n}
C {lab_pin.sym} 20 420 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 20 450 0 1 {name=l22 lab=vdd}
T {static, min} 50 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 550 0 0 {name=M6 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 550 0 0 {name=l23 lab=pd}
C {lab_pin.sym} 20 520 0 1 {name=l24 lab=pd_n}
C {lab_pin.sym} 20 580 0 1 {name=l25 lab=vss}
C {lab_pin.sym} 20 550 0 1 {name=l26 lab=vss}
T {static, min} 50 540 0 0 0.2 0.2 {}
T {---------------
  TSPC flop a
---------------} 360 -120 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=M7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 0 0 0 {name=l27 lab=next}
C {lab_pin.sym} 420 30 0 1 {name=l28 lab=a0}
C {lab_pin.sym} 420 -30 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} 420 0 0 1 {name=l30 lab=vdd}
T {series pair} 450 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 100 0 0 {name=M8 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 100 0 0 {name=l31 lab=clock}
C {lab_pin.sym} 420 130 0 1 {name=l32 lab=a1}
C {lab_pin.sym} 420 70 0 1 {name=l33 lab=a0}
C {lab_pin.sym} 420 100 0 1 {name=l34 lab=vdd}
T {series pair} 450 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 200 0 0 {name=M9 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 200 0 0 {name=l35 lab=next}
C {lab_pin.sym} 420 170 0 1 {name=l36 lab=a1}
C {lab_pin.sym} 420 230 0 1 {name=l37 lab=vss}
C {lab_pin.sym} 420 200 0 1 {name=l38 lab=vss}
T {single, min} 450 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 650 0 0 0 {name=M10 l=0.13u w=0.7u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 630 0 0 0 {name=l39 lab=clock}
C {lab_pin.sym} 670 30 0 1 {name=l40 lab=a2}
C {lab_pin.sym} 670 -30 0 1 {name=l41 lab=vdd}
C {lab_pin.sym} 670 0 0 1 {name=l42 lab=vdd}
T {precharge} 700 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 650 100 0 0 {name=M11 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 630 100 0 0 {name=l43 lab=a1}
C {lab_pin.sym} 670 70 0 1 {name=l44 lab=a2}
C {lab_pin.sym} 670 130 0 1 {name=l45 lab=a3}
C {lab_pin.sym} 670 100 0 1 {name=l46 lab=vss}
T {2-stack eval} 700 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 650 200 0 0 {name=M12 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 630 200 0 0 {name=l47 lab=clock}
C {lab_pin.sym} 670 170 0 1 {name=l48 lab=a3}
C {lab_pin.sym} 670 230 0 1 {name=l49 lab=vss}
C {lab_pin.sym} 670 200 0 1 {name=l50 lab=vss}
T {2-stack eval} 700 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 0 0 0 {name=M13 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 880 0 0 0 {name=l51 lab=a2}
C {lab_pin.sym} 920 30 0 1 {name=l52 lab=a_n}
C {lab_pin.sym} 920 -30 0 1 {name=l53 lab=vdd}
C {lab_pin.sym} 920 0 0 1 {name=l54 lab=vdd}
T {single pull-up} 950 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 100 0 0 {name=M14 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 880 100 0 0 {name=l55 lab=clock}
C {lab_pin.sym} 920 70 0 1 {name=l56 lab=a_n}
C {lab_pin.sym} 920 130 0 1 {name=l57 lab=a4}
C {lab_pin.sym} 920 100 0 1 {name=l58 lab=vss}
T {2-stack pull-down} 950 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 200 0 0 {name=M15 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 880 200 0 0 {name=l59 lab=a2}
C {lab_pin.sym} 920 170 0 1 {name=l60 lab=a4}
C {lab_pin.sym} 920 230 0 1 {name=l61 lab=vss}
C {lab_pin.sym} 920 200 0 1 {name=l62 lab=vss}
T {2-stack pull-down} 950 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 320 0 0 {name=M16 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 880 320 0 0 {name=l63 lab=pd_n}
C {lab_pin.sym} 920 350 0 1 {name=l64 lab=a_n}
C {lab_pin.sym} 920 290 0 1 {name=l65 lab=vdd}
C {lab_pin.sym} 920 320 0 1 {name=l66 lab=vdd}
T {reset only, min} 950 310 0 0 0.2 0.2 {}
T {---------------
  TSPC flop b
---------------} 360 480 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 600 0 0 {name=M17 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 600 0 0 {name=l67 lab=a}
C {lab_pin.sym} 420 630 0 1 {name=l68 lab=b0}
C {lab_pin.sym} 420 570 0 1 {name=l69 lab=vdd}
C {lab_pin.sym} 420 600 0 1 {name=l70 lab=vdd}
T {series pair} 450 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 700 0 0 {name=M18 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 700 0 0 {name=l71 lab=clock}
C {lab_pin.sym} 420 730 0 1 {name=l72 lab=b1}
C {lab_pin.sym} 420 670 0 1 {name=l73 lab=b0}
C {lab_pin.sym} 420 700 0 1 {name=l74 lab=vdd}
T {series pair} 450 690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 800 0 0 {name=M19 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 800 0 0 {name=l75 lab=a}
C {lab_pin.sym} 420 770 0 1 {name=l76 lab=b1}
C {lab_pin.sym} 420 830 0 1 {name=l77 lab=vss}
C {lab_pin.sym} 420 800 0 1 {name=l78 lab=vss}
T {single, min} 450 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 650 600 0 0 {name=M20 l=0.13u w=0.7u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 630 600 0 0 {name=l79 lab=clock}
C {lab_pin.sym} 670 630 0 1 {name=l80 lab=b2}
C {lab_pin.sym} 670 570 0 1 {name=l81 lab=vdd}
C {lab_pin.sym} 670 600 0 1 {name=l82 lab=vdd}
T {precharge} 700 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 650 700 0 0 {name=M21 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 630 700 0 0 {name=l83 lab=b1}
C {lab_pin.sym} 670 670 0 1 {name=l84 lab=b2}
C {lab_pin.sym} 670 730 0 1 {name=l85 lab=b3}
C {lab_pin.sym} 670 700 0 1 {name=l86 lab=vss}
T {2-stack eval} 700 690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 650 800 0 0 {name=M22 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 630 800 0 0 {name=l87 lab=clock}
C {lab_pin.sym} 670 770 0 1 {name=l88 lab=b3}
C {lab_pin.sym} 670 830 0 1 {name=l89 lab=vss}
C {lab_pin.sym} 670 800 0 1 {name=l90 lab=vss}
T {2-stack eval} 700 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 600 0 0 {name=M23 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 880 600 0 0 {name=l91 lab=b2}
C {lab_pin.sym} 920 630 0 1 {name=l92 lab=b_n}
C {lab_pin.sym} 920 570 0 1 {name=l93 lab=vdd}
C {lab_pin.sym} 920 600 0 1 {name=l94 lab=vdd}
T {single pull-up} 950 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 700 0 0 {name=M24 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 880 700 0 0 {name=l95 lab=clock}
C {lab_pin.sym} 920 670 0 1 {name=l96 lab=b_n}
C {lab_pin.sym} 920 730 0 1 {name=l97 lab=b4}
C {lab_pin.sym} 920 700 0 1 {name=l98 lab=vss}
T {2-stack pull-down} 950 690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 800 0 0 {name=M25 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 880 800 0 0 {name=l99 lab=b2}
C {lab_pin.sym} 920 770 0 1 {name=l100 lab=b4}
C {lab_pin.sym} 920 830 0 1 {name=l101 lab=vss}
C {lab_pin.sym} 920 800 0 1 {name=l102 lab=vss}
T {2-stack pull-down} 950 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 920 0 0 {name=M26 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 880 920 0 0 {name=l103 lab=pd_n}
C {lab_pin.sym} 920 950 0 1 {name=l104 lab=b_n}
C {lab_pin.sym} 920 890 0 1 {name=l105 lab=vdd}
C {lab_pin.sym} 920 920 0 1 {name=l106 lab=vdd}
T {reset only, min} 950 910 0 0 0.2 0.2 {}
T {---------------
  TSPC flop c
---------------} 360 1080 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1200 0 0 {name=M27 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 1200 0 0 {name=l107 lab=b}
C {lab_pin.sym} 420 1230 0 1 {name=l108 lab=c0}
C {lab_pin.sym} 420 1170 0 1 {name=l109 lab=vdd}
C {lab_pin.sym} 420 1200 0 1 {name=l110 lab=vdd}
T {series pair} 450 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1300 0 0 {name=M28 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 1300 0 0 {name=l111 lab=clock}
C {lab_pin.sym} 420 1330 0 1 {name=l112 lab=c1}
C {lab_pin.sym} 420 1270 0 1 {name=l113 lab=c0}
C {lab_pin.sym} 420 1300 0 1 {name=l114 lab=vdd}
T {series pair} 450 1290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1400 0 0 {name=M29 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 1400 0 0 {name=l115 lab=b}
C {lab_pin.sym} 420 1370 0 1 {name=l116 lab=c1}
C {lab_pin.sym} 420 1430 0 1 {name=l117 lab=vss}
C {lab_pin.sym} 420 1400 0 1 {name=l118 lab=vss}
T {single, min} 450 1390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 650 1200 0 0 {name=M30 l=0.13u w=0.7u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 630 1200 0 0 {name=l119 lab=clock}
C {lab_pin.sym} 670 1230 0 1 {name=l120 lab=c2}
C {lab_pin.sym} 670 1170 0 1 {name=l121 lab=vdd}
C {lab_pin.sym} 670 1200 0 1 {name=l122 lab=vdd}
T {precharge} 700 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 650 1300 0 0 {name=M31 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 630 1300 0 0 {name=l123 lab=c1}
C {lab_pin.sym} 670 1270 0 1 {name=l124 lab=c2}
C {lab_pin.sym} 670 1330 0 1 {name=l125 lab=c3}
C {lab_pin.sym} 670 1300 0 1 {name=l126 lab=vss}
T {2-stack eval} 700 1290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 650 1400 0 0 {name=M32 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 630 1400 0 0 {name=l127 lab=clock}
C {lab_pin.sym} 670 1370 0 1 {name=l128 lab=c3}
C {lab_pin.sym} 670 1430 0 1 {name=l129 lab=vss}
C {lab_pin.sym} 670 1400 0 1 {name=l130 lab=vss}
T {2-stack eval} 700 1390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 1200 0 0 {name=M33 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 880 1200 0 0 {name=l131 lab=c2}
C {lab_pin.sym} 920 1230 0 1 {name=l132 lab=c_n}
C {lab_pin.sym} 920 1170 0 1 {name=l133 lab=vdd}
C {lab_pin.sym} 920 1200 0 1 {name=l134 lab=vdd}
T {single pull-up} 950 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1300 0 0 {name=M34 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 880 1300 0 0 {name=l135 lab=clock}
C {lab_pin.sym} 920 1270 0 1 {name=l136 lab=c_n}
C {lab_pin.sym} 920 1330 0 1 {name=l137 lab=c4}
C {lab_pin.sym} 920 1300 0 1 {name=l138 lab=vss}
T {2-stack pull-down} 950 1290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1400 0 0 {name=M35 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 880 1400 0 0 {name=l139 lab=c2}
C {lab_pin.sym} 920 1370 0 1 {name=l140 lab=c4}
C {lab_pin.sym} 920 1430 0 1 {name=l141 lab=vss}
C {lab_pin.sym} 920 1400 0 1 {name=l142 lab=vss}
T {2-stack pull-down} 950 1390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 1520 0 0 {name=M36 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 880 1520 0 0 {name=l143 lab=pd_n}
C {lab_pin.sym} 920 1550 0 1 {name=l144 lab=c_n}
C {lab_pin.sym} 920 1490 0 1 {name=l145 lab=vdd}
C {lab_pin.sym} 920 1520 0 1 {name=l146 lab=vdd}
T {reset only, min} 950 1510 0 0 0.2 0.2 {}
T {----------------
  True outputs
----------------} 1160 -120 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=M37 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 0 0 0 {name=l147 lab=a_n}
C {lab_pin.sym} 1220 30 0 1 {name=l148 lab=a}
C {lab_pin.sym} 1220 -30 0 1 {name=l149 lab=vdd}
C {lab_pin.sym} 1220 0 0 1 {name=l150 lab=vdd}
T {2x nmos: equal edges} 1250 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 100 0 0 {name=M38 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 100 0 0 {name=l151 lab=a_n}
C {lab_pin.sym} 1220 70 0 1 {name=l152 lab=a}
C {lab_pin.sym} 1220 130 0 1 {name=l153 lab=vss}
C {lab_pin.sym} 1220 100 0 1 {name=l154 lab=vss}
T {feeds flop b only} 1250 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 300 0 0 {name=M39 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 300 0 0 {name=l155 lab=b_n}
C {lab_pin.sym} 1220 330 0 1 {name=l156 lab=b}
C {lab_pin.sym} 1220 270 0 1 {name=l157 lab=vdd}
C {lab_pin.sym} 1220 300 0 1 {name=l158 lab=vdd}
T {2x nmos: equal edges} 1250 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 400 0 0 {name=M40 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 400 0 0 {name=l159 lab=b_n}
C {lab_pin.sym} 1220 370 0 1 {name=l160 lab=b}
C {lab_pin.sym} 1220 430 0 1 {name=l161 lab=vss}
C {lab_pin.sym} 1220 400 0 1 {name=l162 lab=vss}
T {flop c + next-state} 1250 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 600 0 0 {name=M41 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 600 0 0 {name=l163 lab=c_n}
C {lab_pin.sym} 1220 630 0 1 {name=l164 lab=c}
C {lab_pin.sym} 1220 570 0 1 {name=l165 lab=vdd}
C {lab_pin.sym} 1220 600 0 1 {name=l166 lab=vdd}
T {2x nmos: equal edges} 1250 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 700 0 0 {name=M42 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 700 0 0 {name=l167 lab=c_n}
C {lab_pin.sym} 1220 670 0 1 {name=l168 lab=c}
C {lab_pin.sym} 1220 730 0 1 {name=l169 lab=vss}
C {lab_pin.sym} 1220 700 0 1 {name=l170 lab=vss}
T {next-state only} 1250 690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 900 0 0 {name=M43 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 900 0 0 {name=l171 lab=mode}
C {lab_pin.sym} 1220 930 0 1 {name=l172 lab=mode_n}
C {lab_pin.sym} 1220 870 0 1 {name=l173 lab=vdd}
C {lab_pin.sym} 1220 900 0 1 {name=l174 lab=vdd}
T {static, min} 1250 890 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1000 0 0 {name=M44 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 1000 0 0 {name=l175 lab=mode}
C {lab_pin.sym} 1220 970 0 1 {name=l176 lab=mode_n}
C {lab_pin.sym} 1220 1030 0 1 {name=l177 lab=vss}
C {lab_pin.sym} 1220 1000 0 1 {name=l178 lab=vss}
T {static, min} 1250 990 0 0 0.2 0.2 {}
T {------------------------
  Next state of flop a
------------------------} 1560 -120 0 0 0.25 0.25 {}
T {next = NOT(mode.c + b.(mode_n + a_n))} 1520 -60 0 0 0.2 0.2 {}
T {b.a_n term clears the 010/101 lock-up} 1520 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 0 0 0 {name=M45 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 0 0 0 {name=l179 lab=mode}
C {lab_pin.sym} 1620 30 0 1 {name=l180 lab=up1}
C {lab_pin.sym} 1620 -30 0 1 {name=l181 lab=vdd}
C {lab_pin.sym} 1620 0 0 1 {name=l182 lab=vdd}
T {3-stack pull-up} 1650 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 100 0 0 {name=M46 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 100 0 0 {name=l183 lab=c}
C {lab_pin.sym} 1620 130 0 1 {name=l184 lab=up1}
C {lab_pin.sym} 1620 70 0 1 {name=l185 lab=vdd}
C {lab_pin.sym} 1620 100 0 1 {name=l186 lab=vdd}
T {3-stack pull-up} 1650 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 200 0 0 {name=M47 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 200 0 0 {name=l187 lab=b}
C {lab_pin.sym} 1620 230 0 1 {name=l188 lab=next}
C {lab_pin.sym} 1620 170 0 1 {name=l189 lab=up1}
C {lab_pin.sym} 1620 200 0 1 {name=l190 lab=vdd}
T {3-stack pull-up} 1650 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 300 0 0 {name=M48 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 300 0 0 {name=l191 lab=mode_n}
C {lab_pin.sym} 1620 330 0 1 {name=l192 lab=up2}
C {lab_pin.sym} 1620 270 0 1 {name=l193 lab=up1}
C {lab_pin.sym} 1620 300 0 1 {name=l194 lab=vdd}
T {3-stack pull-up} 1650 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 400 0 0 {name=M49 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 400 0 0 {name=l195 lab=a_n}
C {lab_pin.sym} 1620 430 0 1 {name=l196 lab=next}
C {lab_pin.sym} 1620 370 0 1 {name=l197 lab=up2}
C {lab_pin.sym} 1620 400 0 1 {name=l198 lab=vdd}
T {3-stack pull-up} 1650 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 0 0 0 {name=M50 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1880 0 0 0 {name=l199 lab=mode}
C {lab_pin.sym} 1920 -30 0 1 {name=l200 lab=next}
C {lab_pin.sym} 1920 30 0 1 {name=l201 lab=down1}
C {lab_pin.sym} 1920 0 0 1 {name=l202 lab=vss}
T {2-stack pull-down} 1950 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 100 0 0 {name=M51 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1880 100 0 0 {name=l203 lab=c}
C {lab_pin.sym} 1920 70 0 1 {name=l204 lab=down1}
C {lab_pin.sym} 1920 130 0 1 {name=l205 lab=vss}
C {lab_pin.sym} 1920 100 0 1 {name=l206 lab=vss}
T {2-stack pull-down} 1950 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 200 0 0 {name=M52 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1880 200 0 0 {name=l207 lab=b}
C {lab_pin.sym} 1920 170 0 1 {name=l208 lab=next}
C {lab_pin.sym} 1920 230 0 1 {name=l209 lab=down2}
C {lab_pin.sym} 1920 200 0 1 {name=l210 lab=vss}
T {2-stack pull-down} 1950 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 300 0 0 {name=M53 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1880 300 0 0 {name=l211 lab=mode_n}
C {lab_pin.sym} 1920 270 0 1 {name=l212 lab=down2}
C {lab_pin.sym} 1920 330 0 1 {name=l213 lab=vss}
C {lab_pin.sym} 1920 300 0 1 {name=l214 lab=vss}
T {2-stack pull-down} 1950 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 400 0 0 {name=M54 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1880 400 0 0 {name=l215 lab=a_n}
C {lab_pin.sym} 1920 370 0 1 {name=l216 lab=down2}
C {lab_pin.sym} 1920 430 0 1 {name=l217 lab=vss}
C {lab_pin.sym} 1920 400 0 1 {name=l218 lab=vss}
T {2-stack pull-down} 1950 390 0 0 0.2 0.2 {}
T {----------
  Output
----------} 1560 560 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 700 0 0 {name=M55 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 700 0 0 {name=l219 lab=a_n}
C {lab_pin.sym} 1620 730 0 1 {name=l220 lab=out}
C {lab_pin.sym} 1620 670 0 1 {name=l221 lab=vdd}
C {lab_pin.sym} 1620 700 0 1 {name=l222 lab=vdd}
T {2x nmos: equal edges} 1650 690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 800 0 0 {name=M56 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 800 0 0 {name=l223 lab=a_n}
C {lab_pin.sym} 1620 770 0 1 {name=l224 lab=out}
C {lab_pin.sym} 1620 830 0 1 {name=l225 lab=vss}
C {lab_pin.sym} 1620 800 0 1 {name=l226 lab=vss}
T {drives pfd + flop clock} 1650 790 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1800 930 0 0 {name=C2 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1800 900 0 1 {name=l227 lab=out}
C {lab_pin.sym} 1800 960 0 1 {name=l228 lab=vss}
T {wire to pfd + logic, est.} 1830 920 0 0 0.2 0.2 {}
