v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {--------------------------------------------------------
 cqc_d2s.sch   Differential to CMOS clock buffer
--------------------------------------------------------} -200 -400 0 0 0.3 0.3 {}
C {iopin.sym} -200 -300 0 0 {name=p1 lab=vdd}
C {iopin.sym} -200 -280 0 0 {name=p2 lab=vss}
C {ipin.sym} -200 -260 0 0 {name=p6 lab=pd}
C {ipin.sym} -200 -240 0 0 {name=p3 lab=inp}
C {ipin.sym} -200 -220 0 0 {name=p4 lab=inn}
C {opin.sym} -200 -200 0 0 {name=p5 lab=out}
T {PMOS pair, mirror load} 0 -320 0 0 0.3 0.3 {}
T {The ring taps cross near 0.4 V, where only a PMOS pair has gain.
The tail gate is pd, so the tail is fully on in operation and off in power-down.} 0 -290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -200 0 0 {name=M1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -230 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 220 -170 0 0 {name=l2 lab=tail}
C {lab_pin.sym} 180 -200 0 0 {name=l3 lab=pd}
C {lab_pin.sym} 220 -200 0 0 {name=l4 lab=vdd}
T {on unless pd: sets the slew of y} 240 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -80 0 0 {name=M2 l=0.2u w=3u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 -110 0 0 {name=l5 lab=tail}
C {lab_pin.sym} 120 -50 0 0 {name=l6 lab=mirror}
C {lab_pin.sym} 80 -80 0 0 {name=l7 lab=inp}
C {lab_pin.sym} 120 -80 0 0 {name=l8 lab=vdd}
T {0.2 um: offset; ring load as before} 140 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -80 0 0 {name=M3 l=0.2u w=3u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -110 0 0 {name=l9 lab=tail}
C {lab_pin.sym} 420 -50 0 0 {name=l10 lab=y}
C {lab_pin.sym} 380 -80 0 0 {name=l11 lab=inn}
C {lab_pin.sym} 420 -80 0 0 {name=l12 lab=vdd}
T {matches M2} 440 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 40 0 0 {name=M4 l=0.2u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 10 0 0 {name=l13 lab=mirror}
C {lab_pin.sym} 120 70 0 0 {name=l14 lab=vss}
C {lab_pin.sym} 80 40 0 0 {name=l15 lab=mirror}
C {lab_pin.sym} 120 40 0 0 {name=l16 lab=vss}
T {0.2 um: mirror offset} 140 30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 40 0 0 {name=M5 l=0.2u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 10 0 0 {name=l17 lab=y}
C {lab_pin.sym} 420 70 0 0 {name=l18 lab=vss}
C {lab_pin.sym} 380 40 0 0 {name=l19 lab=mirror}
C {lab_pin.sym} 420 40 0 0 {name=l20 lab=vss}
T {matches M4} 440 30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 180 0 0 {name=M10 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 150 0 0 {name=l41 lab=y}
C {lab_pin.sym} 420 210 0 0 {name=l42 lab=vss}
C {lab_pin.sym} 380 180 0 0 {name=l43 lab=pd}
C {lab_pin.sym} 420 180 0 0 {name=l44 lab=vss}
T {min: holds y low in pd, light on y} 440 170 0 0 0.2 0.2 {}
T {Inverter chain} 700 -320 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -80 0 0 {name=M6 l=0.13u w=2.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -110 0 0 {name=l21 lab=vdd}
C {lab_pin.sym} 720 -50 0 0 {name=l22 lab=z}
C {lab_pin.sym} 680 -80 0 0 {name=l23 lab=y}
C {lab_pin.sym} 720 -80 0 0 {name=l24 lab=vdd}
T {wide: equal edges at ss} 740 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 40 0 0 {name=M7 l=0.13u w=1.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 10 0 0 {name=l25 lab=z}
C {lab_pin.sym} 720 70 0 0 {name=l26 lab=vss}
C {lab_pin.sym} 680 40 0 0 {name=l27 lab=y}
C {lab_pin.sym} 720 40 0 0 {name=l28 lab=vss}
T {small: light load on y} 740 30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -80 0 0 {name=M8 l=0.13u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -110 0 0 {name=l29 lab=vdd}
C {lab_pin.sym} 1020 -50 0 0 {name=l30 lab=out}
C {lab_pin.sym} 980 -80 0 0 {name=l31 lab=z}
C {lab_pin.sym} 1020 -80 0 0 {name=l32 lab=vdd}
T {2.6x M6, M7} 1040 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 40 0 0 {name=M9 l=0.13u w=4.4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 10 0 0 {name=l33 lab=out}
C {lab_pin.sym} 1020 70 0 0 {name=l34 lab=vss}
C {lab_pin.sym} 980 40 0 0 {name=l35 lab=z}
C {lab_pin.sym} 1020 40 0 0 {name=l36 lab=vss}
T {drives two inv_2 and 30 fF} 1040 30 0 0 0.2 0.2 {}
T {Wire estimates} 700 180 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 700 260 0 0 {name=C1 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 700 230 0 0 {name=l37 lab=y}
C {lab_pin.sym} 700 290 0 0 {name=l38 lab=vss}
T {pair to inverter} 720 250 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 900 260 0 0 {name=C2 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 900 230 0 0 {name=l39 lab=out}
C {lab_pin.sym} 900 290 0 0 {name=l40 lab=vss}
T {output stub} 920 250 0 0 0.2 0.2 {}
