v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------
 cqc_prescaler.sch   Injection-locked ring divider by two
------------------------------------------------} -400 -400 0 0 0.3 0.3 {}
C {iopin.sym} -400 -200 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -170 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -140 0 0 {name=p3 lab=pd}
C {ipin.sym} -400 -110 0 0 {name=p4 lab=inj}
C {ipin.sym} -400 -80 0 0 {name=p5 lab=injb}
C {ipin.sym} -400 -50 0 0 {name=p6 lab=inj_en}
C {ipin.sym} -400 -20 0 0 {name=p7 lab=mode}
C {ipin.sym} -400 10 0 0 {name=p8 lab=cap0}
C {ipin.sym} -400 40 0 0 {name=p9 lab=cap1}
C {ipin.sym} -400 70 0 0 {name=p10 lab=cur0}
C {ipin.sym} -400 100 0 0 {name=p11 lab=cur1}
C {ipin.sym} -400 130 0 0 {name=p12 lab=cur2}
C {ipin.sym} -400 160 0 0 {name=p13 lab=cur3}
C {ipin.sym} -400 190 0 0 {name=p14 lab=cur4}
C {ipin.sym} -400 220 0 0 {name=p15 lab=cur5}
C {ipin.sym} -400 250 0 0 {name=p16 lab=cur6}
C {iopin.sym} -400 280 0 0 {name=p17 lab=ipre}
C {opin.sym} -400 310 0 0 {name=p18 lab=out}
T {---------------
  Current DAC
---------------} 0 -360 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 0 0 {name=MD1 l=1u w=1u ng=1 m=24 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -230 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 20 -170 0 0 {name=l2 lab=ipre}
C {lab_pin.sym} -20 -200 0 0 {name=l3 lab=ipre}
C {lab_pin.sym} 20 -200 0 0 {name=l4 lab=vdd}
T {24 units: 20 uA in, 0.83 uA unit} 60 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -50 0 0 {name=MD2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -80 0 0 {name=l5 lab=vdd}
C {lab_pin.sym} 20 -20 0 0 {name=l6 lab=ipre}
C {lab_pin.sym} -20 -50 0 0 {name=l7 lab=pdb}
C {lab_pin.sym} 20 -50 0 0 {name=l8 lab=vdd}
T {pd: bias to vdd, DAC off} 60 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 450 0 0 {name=MD4 l=1u w=1u ng=1 m=20 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 420 0 0 {name=l1001 lab=vdd}
C {lab_pin.sym} 20 480 0 0 {name=l1002 lab=ipre_mode}
C {lab_pin.sym} -20 450 0 0 {name=l1003 lab=ipre}
C {lab_pin.sym} 20 450 0 0 {name=l1004 lab=vdd}
T {mode 0: 44 units, currents x0.55} 60 430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=MD5 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l1005 lab=ipre_mode}
C {lab_pin.sym} 20 630 0 0 {name=l1006 lab=ipre}
C {lab_pin.sym} -20 600 0 0 {name=l1007 lab=mode}
C {lab_pin.sym} 20 600 0 0 {name=l1008 lab=vdd}
T {wide: drop << Vsg} 60 580 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 250 0 0 {name=CD1 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 220 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 0 280 0 0 {name=l10 lab=ipre}
T {150 fF: holds bias against ring kickback} 30 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 100 0 0 {name=MD3 l=1u w=1u ng=1 m=62 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 70 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 20 130 0 0 {name=l12 lab=vring}
C {lab_pin.sym} -20 100 0 0 {name=l13 lab=ipre}
C {lab_pin.sym} 20 100 0 0 {name=l14 lab=vdd}
T {fixed 52 uA: LSB 0.5 to 0.8 %} 60 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -200 0 0 {name=MC0 l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -230 0 0 {name=l15 lab=vdd}
C {lab_pin.sym} 520 -170 0 0 {name=l16 lab=vring}
C {lab_pin.sym} 480 -200 0 0 {name=l17 lab=gate0}
C {lab_pin.sym} 520 -200 0 0 {name=l18 lab=vdd}
T {1 unit, 1u/1u: low Vdsat} 560 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1050 -200 0 0 {name=MS0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1070 -230 0 0 {name=l19 lab=gate0}
C {lab_pin.sym} 1070 -170 0 0 {name=l20 lab=ipre}
C {lab_pin.sym} 1030 -200 0 0 {name=l21 lab=cur0}
C {lab_pin.sym} 1070 -200 0 0 {name=l22 lab=vss}
T {pass, static} 1110 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2150 -200 0 0 {name=MR0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2170 -230 0 0 {name=l23 lab=ipre}
C {lab_pin.sym} 2170 -170 0 0 {name=l24 lab=gate0}
C {lab_pin.sym} 2130 -200 0 0 {name=l25 lab=curb0}
C {lab_pin.sym} 2170 -200 0 0 {name=l26 lab=vdd}
T {PMOS pass: nmos alone is subthreshold} 2210 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 -200 0 0 {name=MV0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2720 -230 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 2720 -170 0 0 {name=l28 lab=curb0}
C {lab_pin.sym} 2680 -200 0 0 {name=l29 lab=cur0}
C {lab_pin.sym} 2720 -200 0 0 {name=l30 lab=vdd}
T {static} 2760 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3100 -200 0 0 {name=MW0 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3120 -230 0 0 {name=l31 lab=curb0}
C {lab_pin.sym} 3120 -170 0 0 {name=l32 lab=vss}
C {lab_pin.sym} 3080 -200 0 0 {name=l33 lab=cur0}
C {lab_pin.sym} 3120 -200 0 0 {name=l34 lab=vss}
T {static} 3160 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -200 0 0 {name=MU0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -230 0 0 {name=l35 lab=vdd}
C {lab_pin.sym} 1620 -170 0 0 {name=l36 lab=gate0}
C {lab_pin.sym} 1580 -200 0 0 {name=l37 lab=cur0}
C {lab_pin.sym} 1620 -200 0 0 {name=l38 lab=vdd}
T {off: gate to vdd} 1660 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 0 0 0 {name=MC1 l=1u w=1u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -30 0 0 {name=l39 lab=vdd}
C {lab_pin.sym} 520 30 0 0 {name=l40 lab=vring}
C {lab_pin.sym} 480 0 0 0 {name=l41 lab=gate1}
C {lab_pin.sym} 520 0 0 0 {name=l42 lab=vdd}
T {2 units, 1u/1u: low Vdsat} 560 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1050 0 0 0 {name=MS1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1070 -30 0 0 {name=l43 lab=gate1}
C {lab_pin.sym} 1070 30 0 0 {name=l44 lab=ipre}
C {lab_pin.sym} 1030 0 0 0 {name=l45 lab=cur1}
C {lab_pin.sym} 1070 0 0 0 {name=l46 lab=vss}
T {pass, static} 1110 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2150 0 0 0 {name=MR1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2170 -30 0 0 {name=l47 lab=ipre}
C {lab_pin.sym} 2170 30 0 0 {name=l48 lab=gate1}
C {lab_pin.sym} 2130 0 0 0 {name=l49 lab=curb1}
C {lab_pin.sym} 2170 0 0 0 {name=l50 lab=vdd}
T {PMOS pass: nmos alone is subthreshold} 2210 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 0 0 0 {name=MV1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2720 -30 0 0 {name=l51 lab=vdd}
C {lab_pin.sym} 2720 30 0 0 {name=l52 lab=curb1}
C {lab_pin.sym} 2680 0 0 0 {name=l53 lab=cur1}
C {lab_pin.sym} 2720 0 0 0 {name=l54 lab=vdd}
T {static} 2760 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3100 0 0 0 {name=MW1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3120 -30 0 0 {name=l55 lab=curb1}
C {lab_pin.sym} 3120 30 0 0 {name=l56 lab=vss}
C {lab_pin.sym} 3080 0 0 0 {name=l57 lab=cur1}
C {lab_pin.sym} 3120 0 0 0 {name=l58 lab=vss}
T {static} 3160 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 0 0 0 {name=MU1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 0 {name=l59 lab=vdd}
C {lab_pin.sym} 1620 30 0 0 {name=l60 lab=gate1}
C {lab_pin.sym} 1580 0 0 0 {name=l61 lab=cur1}
C {lab_pin.sym} 1620 0 0 0 {name=l62 lab=vdd}
T {off: gate to vdd} 1660 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 200 0 0 {name=MC2 l=1u w=1u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 170 0 0 {name=l63 lab=vdd}
C {lab_pin.sym} 520 230 0 0 {name=l64 lab=vring}
C {lab_pin.sym} 480 200 0 0 {name=l65 lab=gate2}
C {lab_pin.sym} 520 200 0 0 {name=l66 lab=vdd}
T {4 units, 1u/1u: low Vdsat} 560 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1050 200 0 0 {name=MS2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1070 170 0 0 {name=l67 lab=gate2}
C {lab_pin.sym} 1070 230 0 0 {name=l68 lab=ipre}
C {lab_pin.sym} 1030 200 0 0 {name=l69 lab=cur2}
C {lab_pin.sym} 1070 200 0 0 {name=l70 lab=vss}
T {pass, static} 1110 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2150 200 0 0 {name=MR2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2170 170 0 0 {name=l71 lab=ipre}
C {lab_pin.sym} 2170 230 0 0 {name=l72 lab=gate2}
C {lab_pin.sym} 2130 200 0 0 {name=l73 lab=curb2}
C {lab_pin.sym} 2170 200 0 0 {name=l74 lab=vdd}
T {PMOS pass: nmos alone is subthreshold} 2210 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 200 0 0 {name=MV2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2720 170 0 0 {name=l75 lab=vdd}
C {lab_pin.sym} 2720 230 0 0 {name=l76 lab=curb2}
C {lab_pin.sym} 2680 200 0 0 {name=l77 lab=cur2}
C {lab_pin.sym} 2720 200 0 0 {name=l78 lab=vdd}
T {static} 2760 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3100 200 0 0 {name=MW2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3120 170 0 0 {name=l79 lab=curb2}
C {lab_pin.sym} 3120 230 0 0 {name=l80 lab=vss}
C {lab_pin.sym} 3080 200 0 0 {name=l81 lab=cur2}
C {lab_pin.sym} 3120 200 0 0 {name=l82 lab=vss}
T {static} 3160 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 200 0 0 {name=MU2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 170 0 0 {name=l83 lab=vdd}
C {lab_pin.sym} 1620 230 0 0 {name=l84 lab=gate2}
C {lab_pin.sym} 1580 200 0 0 {name=l85 lab=cur2}
C {lab_pin.sym} 1620 200 0 0 {name=l86 lab=vdd}
T {off: gate to vdd} 1660 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 400 0 0 {name=MC3 l=1u w=1u ng=1 m=8 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 370 0 0 {name=l87 lab=vdd}
C {lab_pin.sym} 520 430 0 0 {name=l88 lab=vring}
C {lab_pin.sym} 480 400 0 0 {name=l89 lab=gate3}
C {lab_pin.sym} 520 400 0 0 {name=l90 lab=vdd}
T {8 units, 1u/1u: low Vdsat} 560 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1050 400 0 0 {name=MS3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1070 370 0 0 {name=l91 lab=gate3}
C {lab_pin.sym} 1070 430 0 0 {name=l92 lab=ipre}
C {lab_pin.sym} 1030 400 0 0 {name=l93 lab=cur3}
C {lab_pin.sym} 1070 400 0 0 {name=l94 lab=vss}
T {pass, static} 1110 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2150 400 0 0 {name=MR3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2170 370 0 0 {name=l95 lab=ipre}
C {lab_pin.sym} 2170 430 0 0 {name=l96 lab=gate3}
C {lab_pin.sym} 2130 400 0 0 {name=l97 lab=curb3}
C {lab_pin.sym} 2170 400 0 0 {name=l98 lab=vdd}
T {PMOS pass: nmos alone is subthreshold} 2210 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 400 0 0 {name=MV3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2720 370 0 0 {name=l99 lab=vdd}
C {lab_pin.sym} 2720 430 0 0 {name=l100 lab=curb3}
C {lab_pin.sym} 2680 400 0 0 {name=l101 lab=cur3}
C {lab_pin.sym} 2720 400 0 0 {name=l102 lab=vdd}
T {static} 2760 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3100 400 0 0 {name=MW3 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3120 370 0 0 {name=l103 lab=curb3}
C {lab_pin.sym} 3120 430 0 0 {name=l104 lab=vss}
C {lab_pin.sym} 3080 400 0 0 {name=l105 lab=cur3}
C {lab_pin.sym} 3120 400 0 0 {name=l106 lab=vss}
T {static} 3160 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 400 0 0 {name=MU3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 370 0 0 {name=l107 lab=vdd}
C {lab_pin.sym} 1620 430 0 0 {name=l108 lab=gate3}
C {lab_pin.sym} 1580 400 0 0 {name=l109 lab=cur3}
C {lab_pin.sym} 1620 400 0 0 {name=l110 lab=vdd}
T {off: gate to vdd} 1660 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 600 0 0 {name=MC4 l=1u w=1u ng=1 m=16 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 570 0 0 {name=l111 lab=vdd}
C {lab_pin.sym} 520 630 0 0 {name=l112 lab=vring}
C {lab_pin.sym} 480 600 0 0 {name=l113 lab=gate4}
C {lab_pin.sym} 520 600 0 0 {name=l114 lab=vdd}
T {16 units, 1u/1u: low Vdsat} 560 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1050 600 0 0 {name=MS4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1070 570 0 0 {name=l115 lab=gate4}
C {lab_pin.sym} 1070 630 0 0 {name=l116 lab=ipre}
C {lab_pin.sym} 1030 600 0 0 {name=l117 lab=cur4}
C {lab_pin.sym} 1070 600 0 0 {name=l118 lab=vss}
T {pass, static} 1110 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2150 600 0 0 {name=MR4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2170 570 0 0 {name=l119 lab=ipre}
C {lab_pin.sym} 2170 630 0 0 {name=l120 lab=gate4}
C {lab_pin.sym} 2130 600 0 0 {name=l121 lab=curb4}
C {lab_pin.sym} 2170 600 0 0 {name=l122 lab=vdd}
T {PMOS pass: nmos alone is subthreshold} 2210 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 600 0 0 {name=MV4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2720 570 0 0 {name=l123 lab=vdd}
C {lab_pin.sym} 2720 630 0 0 {name=l124 lab=curb4}
C {lab_pin.sym} 2680 600 0 0 {name=l125 lab=cur4}
C {lab_pin.sym} 2720 600 0 0 {name=l126 lab=vdd}
T {static} 2760 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3100 600 0 0 {name=MW4 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3120 570 0 0 {name=l127 lab=curb4}
C {lab_pin.sym} 3120 630 0 0 {name=l128 lab=vss}
C {lab_pin.sym} 3080 600 0 0 {name=l129 lab=cur4}
C {lab_pin.sym} 3120 600 0 0 {name=l130 lab=vss}
T {static} 3160 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 600 0 0 {name=MU4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 570 0 0 {name=l131 lab=vdd}
C {lab_pin.sym} 1620 630 0 0 {name=l132 lab=gate4}
C {lab_pin.sym} 1580 600 0 0 {name=l133 lab=cur4}
C {lab_pin.sym} 1620 600 0 0 {name=l134 lab=vdd}
T {off: gate to vdd} 1660 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 800 0 0 {name=MC5 l=1u w=1u ng=1 m=32 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 770 0 0 {name=l135 lab=vdd}
C {lab_pin.sym} 520 830 0 0 {name=l136 lab=vring}
C {lab_pin.sym} 480 800 0 0 {name=l137 lab=gate5}
C {lab_pin.sym} 520 800 0 0 {name=l138 lab=vdd}
T {32 units, 1u/1u: low Vdsat} 560 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1050 800 0 0 {name=MS5 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1070 770 0 0 {name=l139 lab=gate5}
C {lab_pin.sym} 1070 830 0 0 {name=l140 lab=ipre}
C {lab_pin.sym} 1030 800 0 0 {name=l141 lab=cur5}
C {lab_pin.sym} 1070 800 0 0 {name=l142 lab=vss}
T {pass, static} 1110 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2150 800 0 0 {name=MR5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2170 770 0 0 {name=l143 lab=ipre}
C {lab_pin.sym} 2170 830 0 0 {name=l144 lab=gate5}
C {lab_pin.sym} 2130 800 0 0 {name=l145 lab=curb5}
C {lab_pin.sym} 2170 800 0 0 {name=l146 lab=vdd}
T {PMOS pass: nmos alone is subthreshold} 2210 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 800 0 0 {name=MV5 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2720 770 0 0 {name=l147 lab=vdd}
C {lab_pin.sym} 2720 830 0 0 {name=l148 lab=curb5}
C {lab_pin.sym} 2680 800 0 0 {name=l149 lab=cur5}
C {lab_pin.sym} 2720 800 0 0 {name=l150 lab=vdd}
T {static} 2760 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3100 800 0 0 {name=MW5 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3120 770 0 0 {name=l151 lab=curb5}
C {lab_pin.sym} 3120 830 0 0 {name=l152 lab=vss}
C {lab_pin.sym} 3080 800 0 0 {name=l153 lab=cur5}
C {lab_pin.sym} 3120 800 0 0 {name=l154 lab=vss}
T {static} 3160 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 800 0 0 {name=MU5 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 770 0 0 {name=l155 lab=vdd}
C {lab_pin.sym} 1620 830 0 0 {name=l156 lab=gate5}
C {lab_pin.sym} 1580 800 0 0 {name=l157 lab=cur5}
C {lab_pin.sym} 1620 800 0 0 {name=l158 lab=vdd}
T {off: gate to vdd} 1660 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 1000 0 0 {name=MC6 l=1u w=1u ng=1 m=64 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 970 0 0 {name=l159 lab=vdd}
C {lab_pin.sym} 520 1030 0 0 {name=l160 lab=vring}
C {lab_pin.sym} 480 1000 0 0 {name=l161 lab=gate6}
C {lab_pin.sym} 520 1000 0 0 {name=l162 lab=vdd}
T {64 units, 1u/1u: low Vdsat} 560 980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1050 1000 0 0 {name=MS6 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1070 970 0 0 {name=l163 lab=gate6}
C {lab_pin.sym} 1070 1030 0 0 {name=l164 lab=ipre}
C {lab_pin.sym} 1030 1000 0 0 {name=l165 lab=cur6}
C {lab_pin.sym} 1070 1000 0 0 {name=l166 lab=vss}
T {pass, static} 1110 980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2150 1000 0 0 {name=MR6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2170 970 0 0 {name=l167 lab=ipre}
C {lab_pin.sym} 2170 1030 0 0 {name=l168 lab=gate6}
C {lab_pin.sym} 2130 1000 0 0 {name=l169 lab=curb6}
C {lab_pin.sym} 2170 1000 0 0 {name=l170 lab=vdd}
T {PMOS pass: nmos alone is subthreshold} 2210 980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 1000 0 0 {name=MV6 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2720 970 0 0 {name=l171 lab=vdd}
C {lab_pin.sym} 2720 1030 0 0 {name=l172 lab=curb6}
C {lab_pin.sym} 2680 1000 0 0 {name=l173 lab=cur6}
C {lab_pin.sym} 2720 1000 0 0 {name=l174 lab=vdd}
T {static} 2760 980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3100 1000 0 0 {name=MW6 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3120 970 0 0 {name=l175 lab=curb6}
C {lab_pin.sym} 3120 1030 0 0 {name=l176 lab=vss}
C {lab_pin.sym} 3080 1000 0 0 {name=l177 lab=cur6}
C {lab_pin.sym} 3120 1000 0 0 {name=l178 lab=vss}
T {static} 3160 980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1000 0 0 {name=MU6 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 970 0 0 {name=l179 lab=vdd}
C {lab_pin.sym} 1620 1030 0 0 {name=l180 lab=gate6}
C {lab_pin.sym} 1580 1000 0 0 {name=l181 lab=cur6}
C {lab_pin.sym} 1620 1000 0 0 {name=l182 lab=vdd}
T {off: gate to vdd} 1660 980 0 0 0.2 0.2 {}
T {-----------------------------
  Ring, stage A and stage B
-----------------------------} 3400 -360 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3400 -200 0 0 {name=MA1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3420 -230 0 0 {name=l183 lab=vring}
C {lab_pin.sym} 3420 -170 0 0 {name=l184 lab=an}
C {lab_pin.sym} 3380 -200 0 0 {name=l185 lab=bn}
C {lab_pin.sym} 3420 -200 0 0 {name=l186 lab=vring}
T {input: sets edge rate} 3460 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3400 -50 0 0 {name=MA2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3420 -80 0 0 {name=l187 lab=an}
C {lab_pin.sym} 3420 -20 0 0 {name=l188 lab=tail_a}
C {lab_pin.sym} 3380 -50 0 0 {name=l189 lab=bn}
C {lab_pin.sym} 3420 -50 0 0 {name=l190 lab=vss}
T {input, source on tail} 3460 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3400 100 0 0 {name=MA3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3420 70 0 0 {name=l191 lab=vring}
C {lab_pin.sym} 3420 130 0 0 {name=l192 lab=ap}
C {lab_pin.sym} 3380 100 0 0 {name=l193 lab=bp}
C {lab_pin.sym} 3420 100 0 0 {name=l194 lab=vring}
T {input: sets edge rate} 3460 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3400 250 0 0 {name=MA4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3420 220 0 0 {name=l195 lab=ap}
C {lab_pin.sym} 3420 280 0 0 {name=l196 lab=tail_a}
C {lab_pin.sym} 3380 250 0 0 {name=l197 lab=bp}
C {lab_pin.sym} 3420 250 0 0 {name=l198 lab=vss}
T {input, source on tail} 3460 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3400 400 0 0 {name=MA5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3420 370 0 0 {name=l199 lab=vring}
C {lab_pin.sym} 3420 430 0 0 {name=l200 lab=an}
C {lab_pin.sym} 3380 400 0 0 {name=l201 lab=ap}
C {lab_pin.sym} 3420 400 0 0 {name=l202 lab=vring}
T {latch = input: no CM latch} 3460 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3400 550 0 0 {name=MA6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3420 520 0 0 {name=l203 lab=an}
C {lab_pin.sym} 3420 580 0 0 {name=l204 lab=tail_a}
C {lab_pin.sym} 3380 550 0 0 {name=l205 lab=ap}
C {lab_pin.sym} 3420 550 0 0 {name=l206 lab=vss}
T {latch = input: no CM latch} 3460 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3400 700 0 0 {name=MA7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3420 670 0 0 {name=l207 lab=vring}
C {lab_pin.sym} 3420 730 0 0 {name=l208 lab=ap}
C {lab_pin.sym} 3380 700 0 0 {name=l209 lab=an}
C {lab_pin.sym} 3420 700 0 0 {name=l210 lab=vring}
T {latch = input: no CM latch} 3460 680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3400 850 0 0 {name=MA8 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3420 820 0 0 {name=l211 lab=ap}
C {lab_pin.sym} 3420 880 0 0 {name=l212 lab=tail_a}
C {lab_pin.sym} 3380 850 0 0 {name=l213 lab=an}
C {lab_pin.sym} 3420 850 0 0 {name=l214 lab=vss}
T {latch = input: no CM latch} 3460 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3950 -200 0 0 {name=MB1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3970 -230 0 0 {name=l215 lab=vring}
C {lab_pin.sym} 3970 -170 0 0 {name=l216 lab=bn}
C {lab_pin.sym} 3930 -200 0 0 {name=l217 lab=ap}
C {lab_pin.sym} 3970 -200 0 0 {name=l218 lab=vring}
T {input: sets edge rate} 4010 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3950 -50 0 0 {name=MB2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3970 -80 0 0 {name=l219 lab=bn}
C {lab_pin.sym} 3970 -20 0 0 {name=l220 lab=tail_b}
C {lab_pin.sym} 3930 -50 0 0 {name=l221 lab=ap}
C {lab_pin.sym} 3970 -50 0 0 {name=l222 lab=vss}
T {input, source on tail} 4010 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3950 100 0 0 {name=MB3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3970 70 0 0 {name=l223 lab=vring}
C {lab_pin.sym} 3970 130 0 0 {name=l224 lab=bp}
C {lab_pin.sym} 3930 100 0 0 {name=l225 lab=an}
C {lab_pin.sym} 3970 100 0 0 {name=l226 lab=vring}
T {input: sets edge rate} 4010 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3950 250 0 0 {name=MB4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3970 220 0 0 {name=l227 lab=bp}
C {lab_pin.sym} 3970 280 0 0 {name=l228 lab=tail_b}
C {lab_pin.sym} 3930 250 0 0 {name=l229 lab=an}
C {lab_pin.sym} 3970 250 0 0 {name=l230 lab=vss}
T {input, source on tail} 4010 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3950 400 0 0 {name=MB5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3970 370 0 0 {name=l231 lab=vring}
C {lab_pin.sym} 3970 430 0 0 {name=l232 lab=bn}
C {lab_pin.sym} 3930 400 0 0 {name=l233 lab=bp}
C {lab_pin.sym} 3970 400 0 0 {name=l234 lab=vring}
T {latch = input: no CM latch} 4010 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3950 550 0 0 {name=MB6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3970 520 0 0 {name=l235 lab=bn}
C {lab_pin.sym} 3970 580 0 0 {name=l236 lab=tail_b}
C {lab_pin.sym} 3930 550 0 0 {name=l237 lab=bp}
C {lab_pin.sym} 3970 550 0 0 {name=l238 lab=vss}
T {latch = input: no CM latch} 4010 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3950 700 0 0 {name=MB7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3970 670 0 0 {name=l239 lab=vring}
C {lab_pin.sym} 3970 730 0 0 {name=l240 lab=bp}
C {lab_pin.sym} 3930 700 0 0 {name=l241 lab=bn}
C {lab_pin.sym} 3970 700 0 0 {name=l242 lab=vring}
T {latch = input: no CM latch} 4010 680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3950 850 0 0 {name=MB8 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3970 820 0 0 {name=l243 lab=bp}
C {lab_pin.sym} 3970 880 0 0 {name=l244 lab=tail_b}
C {lab_pin.sym} 3930 850 0 0 {name=l245 lab=bn}
C {lab_pin.sym} 3970 850 0 0 {name=l246 lab=vss}
T {latch = input: no CM latch} 4010 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3400 1050 0 0 {name=MIA l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3420 1020 0 0 {name=l247 lab=tail_a}
C {lab_pin.sym} 3420 1080 0 0 {name=l248 lab=vss}
C {lab_pin.sym} 3380 1050 0 0 {name=l249 lab=gate_a}
C {lab_pin.sym} 3420 1050 0 0 {name=l250 lab=vss}
T {injector: small, low tail cap} 3460 1030 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3950 1050 0 0 {name=MIB l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3970 1020 0 0 {name=l251 lab=tail_b}
C {lab_pin.sym} 3970 1080 0 0 {name=l252 lab=vss}
C {lab_pin.sym} 3930 1050 0 0 {name=l253 lab=gate_b}
C {lab_pin.sym} 3970 1050 0 0 {name=l254 lab=vss}
T {injector: small, low tail cap} 4010 1030 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3400 1200 0 0 {name=MTA l=0.3u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3420 1170 0 0 {name=l255 lab=tail_a}
C {lab_pin.sym} 3420 1230 0 0 {name=l256 lab=vss}
C {lab_pin.sym} 3380 1200 0 0 {name=l257 lab=vdd}
C {lab_pin.sym} 3420 1200 0 0 {name=l258 lab=vss}
T {weak DC path: bounds lock range} 3460 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3950 1200 0 0 {name=MTB l=0.3u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3970 1170 0 0 {name=l259 lab=tail_b}
C {lab_pin.sym} 3970 1230 0 0 {name=l260 lab=vss}
C {lab_pin.sym} 3930 1200 0 0 {name=l261 lab=vdd}
C {lab_pin.sym} 3970 1200 0 0 {name=l262 lab=vss}
T {weak DC path: bounds lock range} 4010 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3400 1350 0 0 {name=MFA l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3420 1320 0 0 {name=l263 lab=ap}
C {lab_pin.sym} 3420 1380 0 0 {name=l264 lab=vss}
C {lab_pin.sym} 3380 1350 0 0 {name=l265 lab=pd}
C {lab_pin.sym} 3420 1350 0 0 {name=l266 lab=vss}
T {pd: ap low} 3460 1330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3950 1350 0 0 {name=MFB l=2u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3970 1320 0 0 {name=l267 lab=vdd}
C {lab_pin.sym} 3970 1380 0 0 {name=l268 lab=an}
C {lab_pin.sym} 3930 1350 0 0 {name=l269 lab=vdd}
C {lab_pin.sym} 3970 1350 0 0 {name=l270 lab=vdd}
T {held off: forcing an high drew 12 uA in pd} 4010 1330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3400 1500 0 0 {name=MFC l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3420 1470 0 0 {name=l271 lab=an}
C {lab_pin.sym} 3420 1530 0 0 {name=l272 lab=vss}
C {lab_pin.sym} 3380 1500 0 0 {name=l273 lab=vss}
C {lab_pin.sym} 3420 1500 0 0 {name=l274 lab=vss}
T {dummy: balances MFA} 3460 1480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3950 1500 0 0 {name=MFD l=2u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3970 1470 0 0 {name=l275 lab=vdd}
C {lab_pin.sym} 3970 1530 0 0 {name=l276 lab=ap}
C {lab_pin.sym} 3930 1500 0 0 {name=l277 lab=vdd}
C {lab_pin.sym} 3970 1500 0 0 {name=l278 lab=vdd}
T {dummy: balances MFB} 4010 1480 0 0 0.2 0.2 {}
T {-----------------
  Capacitor DAC
-----------------} 4600 -360 0 0 0.4 0.4 {}
T {No fixed capacitor: the drawn ring's own wiring, about 20 fF a node in the extraction,
sets the fastest cap code. Wire loads are the extraction's, not estimated here.} 4600 -230 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 4600 -50 0 0 {name=CT01 model=cap_cmim w=5.5e-6 l=5.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 4600 -80 0 0 {name=l281 lab=ap}
C {lab_pin.sym} 4600 -20 0 0 {name=l282 lab=ap_trim1}
T {cap MSB: 46 fF, x1.3 at code 2} 4630 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4600 100 0 0 {name=MT01 l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4620 70 0 0 {name=l283 lab=ap_trim1}
C {lab_pin.sym} 4620 130 0 0 {name=l284 lab=vss}
C {lab_pin.sym} 4580 100 0 0 {name=l285 lab=cap1}
C {lab_pin.sym} 4620 100 0 0 {name=l286 lab=vss}
T {Ron*C << period} 4660 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5050 100 0 0 {name=MP01 l=4u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5070 70 0 0 {name=l287 lab=vring}
C {lab_pin.sym} 5070 130 0 0 {name=l288 lab=ap_trim1}
C {lab_pin.sym} 5030 100 0 0 {name=l289 lab=cap1}
C {lab_pin.sym} 5070 100 0 0 {name=l290 lab=vdd}
T {off: plate to vring, >500k} 5110 80 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 4600 250 0 0 {name=CT00 model=cap_cmim w=3.85e-6 l=3.85e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 4600 220 0 0 {name=l291 lab=ap}
C {lab_pin.sym} 4600 280 0 0 {name=l292 lab=ap_trim0}
T {cap LSB: 23 fF, x1.4 at code 1} 4630 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4600 400 0 0 {name=MT00 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4620 370 0 0 {name=l293 lab=ap_trim0}
C {lab_pin.sym} 4620 430 0 0 {name=l294 lab=vss}
C {lab_pin.sym} 4580 400 0 0 {name=l295 lab=cap0}
C {lab_pin.sym} 4620 400 0 0 {name=l296 lab=vss}
T {Ron*C << period} 4660 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5050 400 0 0 {name=MP00 l=4u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5070 370 0 0 {name=l297 lab=vring}
C {lab_pin.sym} 5070 430 0 0 {name=l298 lab=ap_trim0}
C {lab_pin.sym} 5030 400 0 0 {name=l299 lab=cap0}
C {lab_pin.sym} 5070 400 0 0 {name=l300 lab=vdd}
T {off: plate to vring, >500k} 5110 380 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 5600 -50 0 0 {name=CT11 model=cap_cmim w=5.5e-6 l=5.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 5600 -80 0 0 {name=l315 lab=an}
C {lab_pin.sym} 5600 -20 0 0 {name=l316 lab=an_trim1}
T {cap MSB: 46 fF, x1.3 at code 2} 5630 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5600 100 0 0 {name=MT11 l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5620 70 0 0 {name=l317 lab=an_trim1}
C {lab_pin.sym} 5620 130 0 0 {name=l318 lab=vss}
C {lab_pin.sym} 5580 100 0 0 {name=l319 lab=cap1}
C {lab_pin.sym} 5620 100 0 0 {name=l320 lab=vss}
T {Ron*C << period} 5660 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 6050 100 0 0 {name=MP11 l=4u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 6070 70 0 0 {name=l321 lab=vring}
C {lab_pin.sym} 6070 130 0 0 {name=l322 lab=an_trim1}
C {lab_pin.sym} 6030 100 0 0 {name=l323 lab=cap1}
C {lab_pin.sym} 6070 100 0 0 {name=l324 lab=vdd}
T {off: plate to vring, >500k} 6110 80 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 5600 250 0 0 {name=CT10 model=cap_cmim w=3.85e-6 l=3.85e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 5600 220 0 0 {name=l325 lab=an}
C {lab_pin.sym} 5600 280 0 0 {name=l326 lab=an_trim0}
T {cap LSB: 23 fF, x1.4 at code 1} 5630 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5600 400 0 0 {name=MT10 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5620 370 0 0 {name=l327 lab=an_trim0}
C {lab_pin.sym} 5620 430 0 0 {name=l328 lab=vss}
C {lab_pin.sym} 5580 400 0 0 {name=l329 lab=cap0}
C {lab_pin.sym} 5620 400 0 0 {name=l330 lab=vss}
T {Ron*C << period} 5660 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 6050 400 0 0 {name=MP10 l=4u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 6070 370 0 0 {name=l331 lab=vring}
C {lab_pin.sym} 6070 430 0 0 {name=l332 lab=an_trim0}
C {lab_pin.sym} 6030 400 0 0 {name=l333 lab=cap0}
C {lab_pin.sym} 6070 400 0 0 {name=l334 lab=vdd}
T {off: plate to vring, >500k} 6110 380 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 6600 -50 0 0 {name=CT21 model=cap_cmim w=5.5e-6 l=5.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 6600 -80 0 0 {name=l349 lab=bp}
C {lab_pin.sym} 6600 -20 0 0 {name=l350 lab=bp_trim1}
T {cap MSB: 46 fF, x1.3 at code 2} 6630 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 6600 100 0 0 {name=MT21 l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 6620 70 0 0 {name=l351 lab=bp_trim1}
C {lab_pin.sym} 6620 130 0 0 {name=l352 lab=vss}
C {lab_pin.sym} 6580 100 0 0 {name=l353 lab=cap1}
C {lab_pin.sym} 6620 100 0 0 {name=l354 lab=vss}
T {Ron*C << period} 6660 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 7050 100 0 0 {name=MP21 l=4u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 7070 70 0 0 {name=l355 lab=vring}
C {lab_pin.sym} 7070 130 0 0 {name=l356 lab=bp_trim1}
C {lab_pin.sym} 7030 100 0 0 {name=l357 lab=cap1}
C {lab_pin.sym} 7070 100 0 0 {name=l358 lab=vdd}
T {off: plate to vring, >500k} 7110 80 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 6600 250 0 0 {name=CT20 model=cap_cmim w=3.85e-6 l=3.85e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 6600 220 0 0 {name=l359 lab=bp}
C {lab_pin.sym} 6600 280 0 0 {name=l360 lab=bp_trim0}
T {cap LSB: 23 fF, x1.4 at code 1} 6630 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 6600 400 0 0 {name=MT20 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 6620 370 0 0 {name=l361 lab=bp_trim0}
C {lab_pin.sym} 6620 430 0 0 {name=l362 lab=vss}
C {lab_pin.sym} 6580 400 0 0 {name=l363 lab=cap0}
C {lab_pin.sym} 6620 400 0 0 {name=l364 lab=vss}
T {Ron*C << period} 6660 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 7050 400 0 0 {name=MP20 l=4u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 7070 370 0 0 {name=l365 lab=vring}
C {lab_pin.sym} 7070 430 0 0 {name=l366 lab=bp_trim0}
C {lab_pin.sym} 7030 400 0 0 {name=l367 lab=cap0}
C {lab_pin.sym} 7070 400 0 0 {name=l368 lab=vdd}
T {off: plate to vring, >500k} 7110 380 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 7600 -50 0 0 {name=CT31 model=cap_cmim w=5.5e-6 l=5.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 7600 -80 0 0 {name=l383 lab=bn}
C {lab_pin.sym} 7600 -20 0 0 {name=l384 lab=bn_trim1}
T {cap MSB: 46 fF, x1.3 at code 2} 7630 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 7600 100 0 0 {name=MT31 l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 7620 70 0 0 {name=l385 lab=bn_trim1}
C {lab_pin.sym} 7620 130 0 0 {name=l386 lab=vss}
C {lab_pin.sym} 7580 100 0 0 {name=l387 lab=cap1}
C {lab_pin.sym} 7620 100 0 0 {name=l388 lab=vss}
T {Ron*C << period} 7660 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 8050 100 0 0 {name=MP31 l=4u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 8070 70 0 0 {name=l389 lab=vring}
C {lab_pin.sym} 8070 130 0 0 {name=l390 lab=bn_trim1}
C {lab_pin.sym} 8030 100 0 0 {name=l391 lab=cap1}
C {lab_pin.sym} 8070 100 0 0 {name=l392 lab=vdd}
T {off: plate to vring, >500k} 8110 80 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 7600 250 0 0 {name=CT30 model=cap_cmim w=3.85e-6 l=3.85e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 7600 220 0 0 {name=l393 lab=bn}
C {lab_pin.sym} 7600 280 0 0 {name=l394 lab=bn_trim0}
T {cap LSB: 23 fF, x1.4 at code 1} 7630 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 7600 400 0 0 {name=MT30 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 7620 370 0 0 {name=l395 lab=bn_trim0}
C {lab_pin.sym} 7620 430 0 0 {name=l396 lab=vss}
C {lab_pin.sym} 7580 400 0 0 {name=l397 lab=cap0}
C {lab_pin.sym} 7620 400 0 0 {name=l398 lab=vss}
T {Ron*C << period} 7660 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 8050 400 0 0 {name=MP30 l=4u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 8070 370 0 0 {name=l399 lab=vring}
C {lab_pin.sym} 8070 430 0 0 {name=l400 lab=bn_trim0}
C {lab_pin.sym} 8030 400 0 0 {name=l401 lab=cap0}
C {lab_pin.sym} 8070 400 0 0 {name=l402 lab=vdd}
T {off: plate to vring, >500k} 8110 380 0 0 0.2 0.2 {}
T {---------------------------------
  Injection gating and controls
---------------------------------} 0 1340 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1500 0 0 {name=MXAP l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1470 0 0 {name=l415 lab=vdd}
C {lab_pin.sym} 20 1530 0 0 {name=l416 lab=inj_a}
C {lab_pin.sym} -20 1500 0 0 {name=l417 lab=inj}
C {lab_pin.sym} 20 1500 0 0 {name=l418 lab=vdd}
T {light load on the d2s} 60 1480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1650 0 0 {name=MXAN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1620 0 0 {name=l419 lab=inj_a}
C {lab_pin.sym} 20 1680 0 0 {name=l420 lab=vss}
C {lab_pin.sym} -20 1650 0 0 {name=l421 lab=inj}
C {lab_pin.sym} 20 1650 0 0 {name=l422 lab=vss}
T {light load on the d2s} 60 1630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 550 1500 0 0 {name=MGA1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 570 1470 0 0 {name=l423 lab=vdd}
C {lab_pin.sym} 570 1530 0 0 {name=l424 lab=gate_a}
C {lab_pin.sym} 530 1500 0 0 {name=l425 lab=inj_a}
C {lab_pin.sym} 570 1500 0 0 {name=l426 lab=vdd}
T {drives one injector} 610 1480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1050 1500 0 0 {name=MGA2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1070 1470 0 0 {name=l427 lab=vdd}
C {lab_pin.sym} 1070 1530 0 0 {name=l428 lab=gate_a}
C {lab_pin.sym} 1030 1500 0 0 {name=l429 lab=inj_en}
C {lab_pin.sym} 1070 1500 0 0 {name=l430 lab=vdd}
T {drives one injector} 1110 1480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 550 1650 0 0 {name=MGA3 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 570 1620 0 0 {name=l431 lab=gate_a}
C {lab_pin.sym} 570 1680 0 0 {name=l432 lab=ga_mid}
C {lab_pin.sym} 530 1650 0 0 {name=l433 lab=inj_a}
C {lab_pin.sym} 570 1650 0 0 {name=l434 lab=vss}
T {series pair, 2x} 610 1630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 550 1800 0 0 {name=MGA4 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 570 1770 0 0 {name=l435 lab=ga_mid}
C {lab_pin.sym} 570 1830 0 0 {name=l436 lab=vss}
C {lab_pin.sym} 530 1800 0 0 {name=l437 lab=inj_en}
C {lab_pin.sym} 570 1800 0 0 {name=l438 lab=vss}
T {series pair, 2x} 610 1780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2000 0 0 {name=MXBP l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1970 0 0 {name=l439 lab=vdd}
C {lab_pin.sym} 20 2030 0 0 {name=l440 lab=inj_b}
C {lab_pin.sym} -20 2000 0 0 {name=l441 lab=injb}
C {lab_pin.sym} 20 2000 0 0 {name=l442 lab=vdd}
T {light load on the d2s} 60 1980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2150 0 0 {name=MXBN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2120 0 0 {name=l443 lab=inj_b}
C {lab_pin.sym} 20 2180 0 0 {name=l444 lab=vss}
C {lab_pin.sym} -20 2150 0 0 {name=l445 lab=injb}
C {lab_pin.sym} 20 2150 0 0 {name=l446 lab=vss}
T {light load on the d2s} 60 2130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 550 2000 0 0 {name=MGB1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 570 1970 0 0 {name=l447 lab=vdd}
C {lab_pin.sym} 570 2030 0 0 {name=l448 lab=gate_b}
C {lab_pin.sym} 530 2000 0 0 {name=l449 lab=inj_b}
C {lab_pin.sym} 570 2000 0 0 {name=l450 lab=vdd}
T {drives one injector} 610 1980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1050 2000 0 0 {name=MGB2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1070 1970 0 0 {name=l451 lab=vdd}
C {lab_pin.sym} 1070 2030 0 0 {name=l452 lab=gate_b}
C {lab_pin.sym} 1030 2000 0 0 {name=l453 lab=inj_en}
C {lab_pin.sym} 1070 2000 0 0 {name=l454 lab=vdd}
T {drives one injector} 1110 1980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 550 2150 0 0 {name=MGB3 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 570 2120 0 0 {name=l455 lab=gate_b}
C {lab_pin.sym} 570 2180 0 0 {name=l456 lab=gb_mid}
C {lab_pin.sym} 530 2150 0 0 {name=l457 lab=inj_b}
C {lab_pin.sym} 570 2150 0 0 {name=l458 lab=vss}
T {series pair, 2x} 610 2130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 550 2300 0 0 {name=MGB4 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 570 2270 0 0 {name=l459 lab=gb_mid}
C {lab_pin.sym} 570 2330 0 0 {name=l460 lab=vss}
C {lab_pin.sym} 530 2300 0 0 {name=l461 lab=inj_en}
C {lab_pin.sym} 570 2300 0 0 {name=l462 lab=vss}
T {series pair, 2x} 610 2280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2500 0 0 {name=MPDP l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2470 0 0 {name=l463 lab=vdd}
C {lab_pin.sym} 20 2530 0 0 {name=l464 lab=pdb}
C {lab_pin.sym} -20 2500 0 0 {name=l465 lab=pd}
C {lab_pin.sym} 20 2500 0 0 {name=l466 lab=vdd}
T {static} 60 2480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2650 0 0 {name=MPDN l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2620 0 0 {name=l467 lab=pdb}
C {lab_pin.sym} 20 2680 0 0 {name=l468 lab=vss}
C {lab_pin.sym} -20 2650 0 0 {name=l469 lab=pd}
C {lab_pin.sym} 20 2650 0 0 {name=l470 lab=vss}
T {static} 60 2630 0 0 0.2 0.2 {}
T {-----------------
  Output buffer
-----------------} 3400 1740 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3400 1900 0 0 {name=MOAP l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3420 1870 0 0 {name=l489 lab=vdd}
C {lab_pin.sym} 3420 1930 0 0 {name=l490 lab=out_b}
C {lab_pin.sym} 3380 1900 0 0 {name=l491 lab=ap}
C {lab_pin.sym} 3420 1900 0 0 {name=l492 lab=vdd}
T {weak: low threshold} 3460 1880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3400 2050 0 0 {name=MOAN l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3420 2020 0 0 {name=l493 lab=out_b}
C {lab_pin.sym} 3420 2080 0 0 {name=l494 lab=vss}
C {lab_pin.sym} 3380 2050 0 0 {name=l495 lab=ap}
C {lab_pin.sym} 3420 2050 0 0 {name=l496 lab=vss}
T {4x: reads a 0.6 V ring swing} 3460 2030 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3950 1900 0 0 {name=MODP l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3970 1870 0 0 {name=l497 lab=vdd}
C {lab_pin.sym} 3970 1930 0 0 {name=l498 lab=dummy}
C {lab_pin.sym} 3930 1900 0 0 {name=l499 lab=an}
C {lab_pin.sym} 3970 1900 0 0 {name=l500 lab=vdd}
T {dummy: balances an} 4010 1880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3950 2050 0 0 {name=MODN l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3970 2020 0 0 {name=l501 lab=dummy}
C {lab_pin.sym} 3970 2080 0 0 {name=l502 lab=vss}
C {lab_pin.sym} 3930 2050 0 0 {name=l503 lab=an}
C {lab_pin.sym} 3970 2050 0 0 {name=l504 lab=vss}
T {dummy: balances an} 4010 2030 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4500 1900 0 0 {name=MOBP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4520 1870 0 0 {name=l505 lab=vdd}
C {lab_pin.sym} 4520 1930 0 0 {name=l506 lab=out}
C {lab_pin.sym} 4480 1900 0 0 {name=l507 lab=out_b}
C {lab_pin.sym} 4520 1900 0 0 {name=l508 lab=vdd}
T {drives 2 mux2 + sampler} 4560 1880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4500 2050 0 0 {name=MOBN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4520 2020 0 0 {name=l509 lab=out}
C {lab_pin.sym} 4520 2080 0 0 {name=l510 lab=vss}
C {lab_pin.sym} 4480 2050 0 0 {name=l511 lab=out_b}
C {lab_pin.sym} 4520 2050 0 0 {name=l512 lab=vss}
T {drives 2 mux2 + sampler} 4560 2030 0 0 0.2 0.2 {}
