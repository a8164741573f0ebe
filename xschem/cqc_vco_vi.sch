v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {--------------------------------------------------------
 cqc_vco_vi.sch   Control voltage to ring header bias
--------------------------------------------------------} -200 -400 0 0 0.3 0.3 {}
C {iopin.sym} -200 -300 0 0 {name=p1 lab=vdd}
C {iopin.sym} -200 -280 0 0 {name=p2 lab=vss}
C {ipin.sym} -200 -260 0 0 {name=p3 lab=pd}
C {ipin.sym} -200 -240 0 0 {name=p4 lab=vctrl}
C {ipin.sym} -200 -220 0 0 {name=p5 lab=band0}
C {ipin.sym} -200 -200 0 0 {name=p6 lab=band1}
C {ipin.sym} -200 -180 0 0 {name=p7 lab=band2}
C {ipin.sym} -200 -160 0 0 {name=p8 lab=band3}
C {iopin.sym} -200 -140 0 0 {name=p9 lab=ivco}
C {opin.sym} -200 -120 0 0 {name=p10 lab=vbp}
C {opin.sym} -200 -100 0 0 {name=p11 lab=pdb}
C {opin.sym} -200 -80 0 0 {name=p12 lab=bandb0}
C {opin.sym} -200 -60 0 0 {name=p13 lab=bandb1}
C {opin.sym} -200 -40 0 0 {name=p14 lab=bandb2}
C {opin.sym} -200 -20 0 0 {name=p15 lab=bandb3}
T {Bias input} 0 -320 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -200 0 0 {name=M1 l=1.0u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 -230 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 120 -170 0 0 {name=l2 lab=ivco}
C {lab_pin.sym} 80 -200 0 0 {name=l3 lab=ivco}
C {lab_pin.sym} 120 -200 0 0 {name=l4 lab=vdd}
T {diode for the 20 uA sink} 140 -210 0 0 0.2 0.2 {}
T {Falling-with-temperature reference} 0 160 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 280 0 0 {name=M70 l=1.0u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 250 0 0 {name=l5 lab=vdd}
C {lab_pin.sym} 120 310 0 0 {name=l6 lab=mirror}
C {lab_pin.sym} 80 280 0 0 {name=l7 lab=mirror}
C {lab_pin.sym} 120 280 0 0 {name=l8 lab=vdd}
T {diode: Vgs/R current} 140 270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 280 0 0 {name=M71 l=1.0u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 250 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 420 310 0 0 {name=l10 lab=drain}
C {lab_pin.sym} 380 280 0 0 {name=l11 lab=mirror}
C {lab_pin.sym} 420 280 0 0 {name=l12 lab=vdd}
T {matches M70} 440 270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 400 0 0 {name=M72 l=1.0u w=12u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 370 0 0 {name=l13 lab=mirror}
C {lab_pin.sym} 120 430 0 0 {name=l14 lab=top}
C {lab_pin.sym} 80 400 0 0 {name=l15 lab=drain}
C {lab_pin.sym} 120 400 0 0 {name=l16 lab=vss}
T {wide: headroom at ss, -40 C} 140 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 400 0 0 {name=M73 l=1.0u w=12u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 370 0 0 {name=l17 lab=drain}
C {lab_pin.sym} 420 430 0 0 {name=l18 lab=vss}
C {lab_pin.sym} 380 400 0 0 {name=l19 lab=top}
C {lab_pin.sym} 420 400 0 0 {name=l20 lab=vss}
T {its Vgs sets the current} 440 390 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 120 520 0 0 {name=R2 w=0.5e-6 l=70e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 120 490 0 0 {name=l21 lab=top}
C {lab_pin.sym} 120 550 0 0 {name=l22 lab=vss}
T {Vgs/R share} 140 510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 280 0 0 {name=M74 l=10u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 250 0 0 {name=l23 lab=vdd}
C {lab_pin.sym} 720 310 0 0 {name=l24 lab=drain}
C {lab_pin.sym} 680 280 0 0 {name=l25 lab=vss}
C {lab_pin.sym} 720 280 0 0 {name=l26 lab=vdd}
T {weak: start-up} 740 270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 400 0 0 {name=M75 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 370 0 0 {name=l27 lab=drain}
C {lab_pin.sym} 720 430 0 0 {name=l28 lab=vss}
C {lab_pin.sym} 680 400 0 0 {name=l29 lab=pd}
C {lab_pin.sym} 720 400 0 0 {name=l30 lab=vss}
T {pd: reference off} 740 390 0 0 0.2 0.2 {}
T {Transconductor} 300 -320 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -200 0 0 {name=M2 l=1.0u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -230 0 0 {name=l31 lab=vdd}
C {lab_pin.sym} 320 -170 0 0 {name=l32 lab=gate}
C {lab_pin.sym} 280 -200 0 0 {name=l33 lab=gate}
C {lab_pin.sym} 320 -200 0 0 {name=l34 lab=vdd}
T {wide: keeps M3 saturated} 340 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -80 0 0 {name=M3 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -110 0 0 {name=l35 lab=gate}
C {lab_pin.sym} 320 -50 0 0 {name=l36 lab=source}
C {lab_pin.sym} 280 -80 0 0 {name=l37 lab=vctrl}
C {lab_pin.sym} 320 -80 0 0 {name=l38 lab=vss}
T {long: flicker} 340 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 320 20 0 0 {name=R1 w=1e-6 l=88e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 320 -10 0 0 {name=l39 lab=source}
C {lab_pin.sym} 320 50 0 0 {name=l40 lab=vss}
T {sets the gain} 340 10 0 0 0.2 0.2 {}
T {Gain legs, weighted like the capacitors} 600 -320 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -200 0 0 {name=M4 l=1.0u w=16.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -230 0 0 {name=l41 lab=vdd}
C {lab_pin.sym} 620 -170 0 0 {name=l42 lab=leggainbase}
C {lab_pin.sym} 580 -200 0 0 {name=l43 lab=gate}
C {lab_pin.sym} 620 -200 0 0 {name=l44 lab=vdd}
T {base capacitance share} 640 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -80 0 0 {name=M5 l=0.13u w=16.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -110 0 0 {name=l45 lab=leggainbase}
C {lab_pin.sym} 620 -50 0 0 {name=l46 lab=sum}
C {lab_pin.sym} 580 -80 0 0 {name=l47 lab=pd}
C {lab_pin.sym} 620 -80 0 0 {name=l48 lab=vdd}
T {switch} 640 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -200 0 0 {name=M6 l=1.0u w=0.762u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -230 0 0 {name=l49 lab=vdd}
C {lab_pin.sym} 920 -170 0 0 {name=l50 lab=leggain0}
C {lab_pin.sym} 880 -200 0 0 {name=l51 lab=gate}
C {lab_pin.sym} 920 -200 0 0 {name=l52 lab=vdd}
T {on with its capacitor} 940 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -80 0 0 {name=M7 l=0.13u w=0.762u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -110 0 0 {name=l53 lab=leggain0}
C {lab_pin.sym} 920 -50 0 0 {name=l54 lab=sum}
C {lab_pin.sym} 880 -80 0 0 {name=l55 lab=band0}
C {lab_pin.sym} 920 -80 0 0 {name=l56 lab=vdd}
T {switch} 940 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -200 0 0 {name=M8 l=1.0u w=1.524u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -230 0 0 {name=l57 lab=vdd}
C {lab_pin.sym} 1220 -170 0 0 {name=l58 lab=leggain1}
C {lab_pin.sym} 1180 -200 0 0 {name=l59 lab=gate}
C {lab_pin.sym} 1220 -200 0 0 {name=l60 lab=vdd}
T {on with its capacitor} 1240 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -80 0 0 {name=M9 l=0.13u w=1.524u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -110 0 0 {name=l61 lab=leggain1}
C {lab_pin.sym} 1220 -50 0 0 {name=l62 lab=sum}
C {lab_pin.sym} 1180 -80 0 0 {name=l63 lab=band1}
C {lab_pin.sym} 1220 -80 0 0 {name=l64 lab=vdd}
T {switch} 1240 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -200 0 0 {name=M10 l=1.0u w=3.048u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 -230 0 0 {name=l65 lab=vdd}
C {lab_pin.sym} 1520 -170 0 0 {name=l66 lab=leggain2}
C {lab_pin.sym} 1480 -200 0 0 {name=l67 lab=gate}
C {lab_pin.sym} 1520 -200 0 0 {name=l68 lab=vdd}
T {on with its capacitor} 1540 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -80 0 0 {name=M11 l=0.13u w=3.048u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 -110 0 0 {name=l69 lab=leggain2}
C {lab_pin.sym} 1520 -50 0 0 {name=l70 lab=sum}
C {lab_pin.sym} 1480 -80 0 0 {name=l71 lab=band2}
C {lab_pin.sym} 1520 -80 0 0 {name=l72 lab=vdd}
T {switch} 1540 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -200 0 0 {name=M12 l=1.0u w=6.095u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -230 0 0 {name=l73 lab=vdd}
C {lab_pin.sym} 1820 -170 0 0 {name=l74 lab=leggain3}
C {lab_pin.sym} 1780 -200 0 0 {name=l75 lab=gate}
C {lab_pin.sym} 1820 -200 0 0 {name=l76 lab=vdd}
T {on with its capacitor} 1840 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -80 0 0 {name=M13 l=0.13u w=6.095u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -110 0 0 {name=l77 lab=leggain3}
C {lab_pin.sym} 1820 -50 0 0 {name=l78 lab=sum}
C {lab_pin.sym} 1780 -80 0 0 {name=l79 lab=band3}
C {lab_pin.sym} 1820 -80 0 0 {name=l80 lab=vdd}
T {switch} 1840 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 -200 0 0 {name=M14 l=1.0u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 -230 0 0 {name=l81 lab=vdd}
C {lab_pin.sym} 2120 -170 0 0 {name=l82 lab=legfixedbase}
C {lab_pin.sym} 2080 -200 0 0 {name=l83 lab=ivco}
C {lab_pin.sym} 2120 -200 0 0 {name=l84 lab=vdd}
T {bias share, rises with T} 2140 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 -80 0 0 {name=M15 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 -110 0 0 {name=l85 lab=legfixedbase}
C {lab_pin.sym} 2120 -50 0 0 {name=l86 lab=sum}
C {lab_pin.sym} 2080 -80 0 0 {name=l87 lab=pd}
C {lab_pin.sym} 2120 -80 0 0 {name=l88 lab=vdd}
T {switch} 2140 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 -200 0 0 {name=M16 l=1.0u w=5.52u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 -230 0 0 {name=l89 lab=vdd}
C {lab_pin.sym} 2420 -170 0 0 {name=l90 lab=legcoldbase}
C {lab_pin.sym} 2380 -200 0 0 {name=l91 lab=mirror}
C {lab_pin.sym} 2420 -200 0 0 {name=l92 lab=vdd}
T {Vgs/R share, falls with T} 2440 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 -80 0 0 {name=M17 l=0.13u w=5.52u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 -110 0 0 {name=l93 lab=legcoldbase}
C {lab_pin.sym} 2420 -50 0 0 {name=l94 lab=sum}
C {lab_pin.sym} 2380 -80 0 0 {name=l95 lab=pd}
C {lab_pin.sym} 2420 -80 0 0 {name=l96 lab=vdd}
T {switch} 2440 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 -200 0 0 {name=M18 l=1.0u w=0.69u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2720 -230 0 0 {name=l97 lab=vdd}
C {lab_pin.sym} 2720 -170 0 0 {name=l98 lab=legcold0}
C {lab_pin.sym} 2680 -200 0 0 {name=l99 lab=mirror}
C {lab_pin.sym} 2720 -200 0 0 {name=l100 lab=vdd}
T {binary: evens band steps} 2740 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 -80 0 0 {name=M19 l=0.13u w=0.69u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2720 -110 0 0 {name=l101 lab=legcold0}
C {lab_pin.sym} 2720 -50 0 0 {name=l102 lab=sum}
C {lab_pin.sym} 2680 -80 0 0 {name=l103 lab=bandb0}
C {lab_pin.sym} 2720 -80 0 0 {name=l104 lab=vdd}
T {switch} 2740 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 -200 0 0 {name=M20 l=1.0u w=1.38u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 -230 0 0 {name=l105 lab=vdd}
C {lab_pin.sym} 3020 -170 0 0 {name=l106 lab=legcold1}
C {lab_pin.sym} 2980 -200 0 0 {name=l107 lab=mirror}
C {lab_pin.sym} 3020 -200 0 0 {name=l108 lab=vdd}
T {binary: evens band steps} 3040 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 -80 0 0 {name=M21 l=0.13u w=1.38u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 -110 0 0 {name=l109 lab=legcold1}
C {lab_pin.sym} 3020 -50 0 0 {name=l110 lab=sum}
C {lab_pin.sym} 2980 -80 0 0 {name=l111 lab=bandb1}
C {lab_pin.sym} 3020 -80 0 0 {name=l112 lab=vdd}
T {switch} 3040 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3300 -200 0 0 {name=M22 l=1.0u w=2.76u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3320 -230 0 0 {name=l113 lab=vdd}
C {lab_pin.sym} 3320 -170 0 0 {name=l114 lab=legcold2}
C {lab_pin.sym} 3280 -200 0 0 {name=l115 lab=mirror}
C {lab_pin.sym} 3320 -200 0 0 {name=l116 lab=vdd}
T {binary: evens band steps} 3340 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3300 -80 0 0 {name=M23 l=0.13u w=2.76u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3320 -110 0 0 {name=l117 lab=legcold2}
C {lab_pin.sym} 3320 -50 0 0 {name=l118 lab=sum}
C {lab_pin.sym} 3280 -80 0 0 {name=l119 lab=bandb2}
C {lab_pin.sym} 3320 -80 0 0 {name=l120 lab=vdd}
T {switch} 3340 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 -200 0 0 {name=M24 l=1.0u w=5.52u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3620 -230 0 0 {name=l121 lab=vdd}
C {lab_pin.sym} 3620 -170 0 0 {name=l122 lab=legcold3}
C {lab_pin.sym} 3580 -200 0 0 {name=l123 lab=mirror}
C {lab_pin.sym} 3620 -200 0 0 {name=l124 lab=vdd}
T {binary: evens band steps} 3640 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 -80 0 0 {name=M25 l=0.13u w=5.52u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3620 -110 0 0 {name=l125 lab=legcold3}
C {lab_pin.sym} 3620 -50 0 0 {name=l126 lab=sum}
C {lab_pin.sym} 3580 -80 0 0 {name=l127 lab=bandb3}
C {lab_pin.sym} 3620 -80 0 0 {name=l128 lab=vdd}
T {switch} 3640 -90 0 0 0.2 0.2 {}
T {Header reference} 3900 -320 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3900 40 0 0 {name=M26 l=1.0u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3920 10 0 0 {name=l129 lab=sum}
C {lab_pin.sym} 3920 70 0 0 {name=l130 lab=vss}
C {lab_pin.sym} 3880 40 0 0 {name=l131 lab=sum}
C {lab_pin.sym} 3920 40 0 0 {name=l132 lab=vss}
T {diode: sums the legs} 3940 30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4200 40 0 0 {name=M27 l=1.0u w=8.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4220 10 0 0 {name=l133 lab=vbp}
C {lab_pin.sym} 4220 70 0 0 {name=l134 lab=vss}
C {lab_pin.sym} 4180 40 0 0 {name=l135 lab=sum}
C {lab_pin.sym} 4220 40 0 0 {name=l136 lab=vss}
T {2.15x: sets band centres} 4240 30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4200 -200 0 0 {name=M28 l=0.26u w=10.4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4220 -230 0 0 {name=l137 lab=vdd}
C {lab_pin.sym} 4220 -170 0 0 {name=l138 lab=vbp}
C {lab_pin.sym} 4180 -200 0 0 {name=l139 lab=vbp}
C {lab_pin.sym} 4220 -200 0 0 {name=l140 lab=vdd}
T {1/3.85 of one header} 4240 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4500 -200 0 0 {name=M29 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4520 -230 0 0 {name=l141 lab=vdd}
C {lab_pin.sym} 4520 -170 0 0 {name=l142 lab=vbp}
C {lab_pin.sym} 4480 -200 0 0 {name=l143 lab=pdb}
C {lab_pin.sym} 4520 -200 0 0 {name=l144 lab=vdd}
T {pd: headers off} 4540 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4500 40 0 0 {name=M30 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4520 10 0 0 {name=l145 lab=sum}
C {lab_pin.sym} 4520 70 0 0 {name=l146 lab=vss}
C {lab_pin.sym} 4480 40 0 0 {name=l147 lab=pd}
C {lab_pin.sym} 4520 40 0 0 {name=l148 lab=vss}
T {pd: legs off} 4540 30 0 0 0.2 0.2 {}
T {Control inverters} 4800 -320 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4800 -200 0 0 {name=M31 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4820 -230 0 0 {name=l149 lab=vdd}
C {lab_pin.sym} 4820 -170 0 0 {name=l150 lab=pdb}
C {lab_pin.sym} 4780 -200 0 0 {name=l151 lab=pd}
C {lab_pin.sym} 4820 -200 0 0 {name=l152 lab=vdd}
T {min: static logic} 4840 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4800 -80 0 0 {name=M32 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4820 -110 0 0 {name=l153 lab=pdb}
C {lab_pin.sym} 4820 -50 0 0 {name=l154 lab=vss}
C {lab_pin.sym} 4780 -80 0 0 {name=l155 lab=pd}
C {lab_pin.sym} 4820 -80 0 0 {name=l156 lab=vss}
T {min: static logic} 4840 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5000 -200 0 0 {name=M33 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5020 -230 0 0 {name=l157 lab=vdd}
C {lab_pin.sym} 5020 -170 0 0 {name=l158 lab=bandb0}
C {lab_pin.sym} 4980 -200 0 0 {name=l159 lab=band0}
C {lab_pin.sym} 5020 -200 0 0 {name=l160 lab=vdd}
T {min: static logic} 5040 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5000 -80 0 0 {name=M34 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5020 -110 0 0 {name=l161 lab=bandb0}
C {lab_pin.sym} 5020 -50 0 0 {name=l162 lab=vss}
C {lab_pin.sym} 4980 -80 0 0 {name=l163 lab=band0}
C {lab_pin.sym} 5020 -80 0 0 {name=l164 lab=vss}
T {min: static logic} 5040 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5200 -200 0 0 {name=M35 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5220 -230 0 0 {name=l165 lab=vdd}
C {lab_pin.sym} 5220 -170 0 0 {name=l166 lab=bandb1}
C {lab_pin.sym} 5180 -200 0 0 {name=l167 lab=band1}
C {lab_pin.sym} 5220 -200 0 0 {name=l168 lab=vdd}
T {min: static logic} 5240 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5200 -80 0 0 {name=M36 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5220 -110 0 0 {name=l169 lab=bandb1}
C {lab_pin.sym} 5220 -50 0 0 {name=l170 lab=vss}
C {lab_pin.sym} 5180 -80 0 0 {name=l171 lab=band1}
C {lab_pin.sym} 5220 -80 0 0 {name=l172 lab=vss}
T {min: static logic} 5240 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5400 -200 0 0 {name=M37 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5420 -230 0 0 {name=l173 lab=vdd}
C {lab_pin.sym} 5420 -170 0 0 {name=l174 lab=bandb2}
C {lab_pin.sym} 5380 -200 0 0 {name=l175 lab=band2}
C {lab_pin.sym} 5420 -200 0 0 {name=l176 lab=vdd}
T {min: static logic} 5440 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5400 -80 0 0 {name=M38 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5420 -110 0 0 {name=l177 lab=bandb2}
C {lab_pin.sym} 5420 -50 0 0 {name=l178 lab=vss}
C {lab_pin.sym} 5380 -80 0 0 {name=l179 lab=band2}
C {lab_pin.sym} 5420 -80 0 0 {name=l180 lab=vss}
T {min: static logic} 5440 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5600 -200 0 0 {name=M39 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5620 -230 0 0 {name=l181 lab=vdd}
C {lab_pin.sym} 5620 -170 0 0 {name=l182 lab=bandb3}
C {lab_pin.sym} 5580 -200 0 0 {name=l183 lab=band3}
C {lab_pin.sym} 5620 -200 0 0 {name=l184 lab=vdd}
T {min: static logic} 5640 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5600 -80 0 0 {name=M40 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5620 -110 0 0 {name=l185 lab=bandb3}
C {lab_pin.sym} 5620 -50 0 0 {name=l186 lab=vss}
C {lab_pin.sym} 5580 -80 0 0 {name=l187 lab=band3}
C {lab_pin.sym} 5620 -80 0 0 {name=l188 lab=vss}
T {min: static logic} 5640 -90 0 0 0.2 0.2 {}
