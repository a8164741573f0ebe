v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {--------------------------------------------
 cqc_div2.sch   TSPC divide by 2 of a VCO tap
--------------------------------------------} -200 -400 0 0 0.3 0.3 {}
C {iopin.sym} -200 -300 0 0 {name=p1 lab=vdd}
C {iopin.sym} -200 -280 0 0 {name=p2 lab=vss}
C {ipin.sym} -200 -260 0 0 {name=p3 lab=pd}
C {ipin.sym} -200 -240 0 0 {name=p4 lab=in}
C {opin.sym} -200 -220 0 0 {name=p5 lab=out}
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
C {lab_pin.sym} 380 0 0 0 {name=l27 lab=a_n}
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
C {lab_pin.sym} 380 200 0 0 {name=l35 lab=a_n}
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
T {----------
  Output
----------} 1160 -120 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=M17 l=0.13u w=1.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 0 0 0 {name=l67 lab=a_n}
C {lab_pin.sym} 1220 30 0 1 {name=l68 lab=out}
C {lab_pin.sym} 1220 -30 0 1 {name=l69 lab=vdd}
C {lab_pin.sym} 1220 0 0 1 {name=l70 lab=vdd}
T {2x nmos: equal edges} 1250 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 100 0 0 {name=M18 l=0.13u w=0.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 100 0 0 {name=l71 lab=a_n}
C {lab_pin.sym} 1220 70 0 1 {name=l72 lab=out}
C {lab_pin.sym} 1220 130 0 1 {name=l73 lab=vss}
C {lab_pin.sym} 1220 100 0 1 {name=l74 lab=vss}
T {drives mux + wire} 1250 90 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1400 230 0 0 {name=C2 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 1400 200 0 1 {name=l75 lab=out}
C {lab_pin.sym} 1400 260 0 1 {name=l76 lab=vss}
T {wire to fbsel, est.} 1430 220 0 0 0.2 0.2 {}
