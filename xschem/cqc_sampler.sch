v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {--------------------------------------------
 cqc_sampler.sch   Prescaler phase window against the injecting edge
--------------------------------------------} -200 -400 0 0 0.3 0.3 {}
C {iopin.sym} -200 -300 0 0 {name=p1 lab=vdd}
C {iopin.sym} -200 -280 0 0 {name=p2 lab=vss}
C {ipin.sym} -200 -260 0 0 {name=p3 lab=pd}
C {ipin.sym} -200 -240 0 0 {name=p4 lab=clk}
C {ipin.sym} -200 -220 0 0 {name=p5 lab=inj}
C {ipin.sym} -200 -200 0 0 {name=p6 lab=ref}
C {ipin.sym} -400 -200 0 0 {name=p12 lab=bypass}
C {ipin.sym} -200 -180 0 0 {name=p7 lab=trim0}
C {ipin.sym} -200 -160 0 0 {name=p8 lab=trim1}
C {ipin.sym} -200 -140 0 0 {name=p9 lab=trim2}
C {opin.sym} -200 -120 0 0 {name=p10 lab=early}
C {opin.sym} -200 -100 0 0 {name=p11 lab=late}
C {opin.sym} -400 -100 0 0 {name=p13 lab=slip_state}
T {early = 1: the rising tap edge comes before the window (latch 1 already sees tap high)} -200 -120 0 0 0.2 0.2 {}
T {late = 1: it comes after the window (latch 2 still sees tap low)} -200 -100 0 0 0.2 0.2 {}
T {both 1: a falling tap edge lies in the window, so the trim is on the wrong edge} -200 -80 0 0 0.2 0.2 {}
T {--------------------
  Clock delay trim
--------------------} -40 0 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 120 0 0 {name=M1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 120 0 0 {name=l1 lab=clk}
C {lab_pin.sym} 20 150 0 1 {name=l2 lab=trim_in}
C {lab_pin.sym} 20 90 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 20 120 0 1 {name=l4 lab=vdd}
T {2x nmos: equal edges} 50 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 220 0 0 {name=M2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 220 0 0 {name=l5 lab=clk}
C {lab_pin.sym} 20 190 0 1 {name=l6 lab=trim_in}
C {lab_pin.sym} 20 250 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 20 220 0 1 {name=l8 lab=vss}
T {light load on clk} 50 210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 250 120 0 0 {name=M3 l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 230 120 0 0 {name=l9 lab=trim_in}
C {lab_pin.sym} 270 150 0 1 {name=l10 lab=trim_charge}
C {lab_pin.sym} 270 90 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 270 120 0 1 {name=l12 lab=vdd}
T {wide: R2 sets the step} 300 110 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 350 60 0 0 {name=R2 w=1e-6 l=2.2e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 350 30 0 0 {name=l350 lab=trim_charge}
C {lab_pin.sym} 350 90 0 0 {name=l351 lab=trim_node}
T {rhigh: 60 ps a 15 fF unit} 380 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 220 0 0 {name=M4 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 230 220 0 0 {name=l13 lab=trim_in}
C {lab_pin.sym} 270 190 0 1 {name=l14 lab=trim_node}
C {lab_pin.sym} 270 250 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 270 220 0 1 {name=l16 lab=vss}
T {resets caps, not timed} 300 210 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 450 150 0 0 {name=C1 model=cap_cmim w=3.1u l=3.1u m=1 spiceprefix=X}
C {lab_pin.sym} 450 120 0 1 {name=l17 lab=trim_node}
C {lab_pin.sym} 450 180 0 1 {name=l18 lab=trim_cap0}
T {1 x 15 fF} 480 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 430 260 0 0 {name=M5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 410 260 0 0 {name=l19 lab=trim0}
C {lab_pin.sym} 450 230 0 1 {name=l20 lab=trim_cap0}
C {lab_pin.sym} 450 290 0 1 {name=l21 lab=vss}
C {lab_pin.sym} 450 260 0 1 {name=l22 lab=vss}
T {bottom-plate switch} 480 250 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 650 150 0 0 {name=C2 model=cap_cmim w=3.1u l=3.1u m=2 spiceprefix=X}
C {lab_pin.sym} 650 120 0 1 {name=l23 lab=trim_node}
C {lab_pin.sym} 650 180 0 1 {name=l24 lab=trim_cap1}
T {2 x 15 fF} 680 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 630 260 0 0 {name=M6 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 610 260 0 0 {name=l25 lab=trim1}
C {lab_pin.sym} 650 230 0 1 {name=l26 lab=trim_cap1}
C {lab_pin.sym} 650 290 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 650 260 0 1 {name=l28 lab=vss}
T {bottom-plate switch} 680 250 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 850 150 0 0 {name=C3 model=cap_cmim w=3.1u l=3.1u m=4 spiceprefix=X}
C {lab_pin.sym} 850 120 0 1 {name=l29 lab=trim_node}
C {lab_pin.sym} 850 180 0 1 {name=l30 lab=trim_cap2}
T {4 x 15 fF} 880 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 830 260 0 0 {name=M7 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 810 260 0 0 {name=l31 lab=trim2}
C {lab_pin.sym} 850 230 0 1 {name=l32 lab=trim_cap2}
C {lab_pin.sym} 850 290 0 1 {name=l33 lab=vss}
C {lab_pin.sym} 850 260 0 1 {name=l34 lab=vss}
T {bottom-plate switch} 880 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 120 0 0 {name=M8 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1080 120 0 0 {name=l35 lab=trim_node}
C {lab_pin.sym} 1120 150 0 1 {name=l36 lab=trim_out}
C {lab_pin.sym} 1120 90 0 1 {name=l37 lab=vdd}
C {lab_pin.sym} 1120 120 0 1 {name=l38 lab=vdd}
T {2x nmos: equal edges} 1150 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 220 0 0 {name=M9 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1080 220 0 0 {name=l39 lab=trim_node}
C {lab_pin.sym} 1120 190 0 1 {name=l40 lab=trim_out}
C {lab_pin.sym} 1120 250 0 1 {name=l41 lab=vss}
C {lab_pin.sym} 1120 220 0 1 {name=l42 lab=vss}
T {squares slow edge} 1150 210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1350 120 0 0 {name=M10 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1330 120 0 0 {name=l43 lab=trim_out}
C {lab_pin.sym} 1370 150 0 1 {name=l44 lab=clock1}
C {lab_pin.sym} 1370 90 0 1 {name=l45 lab=vdd}
C {lab_pin.sym} 1370 120 0 1 {name=l46 lab=vdd}
T {2x nmos: equal edges} 1400 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1350 220 0 0 {name=M11 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1330 220 0 0 {name=l47 lab=trim_out}
C {lab_pin.sym} 1370 190 0 1 {name=l48 lab=clock1}
C {lab_pin.sym} 1370 250 0 1 {name=l49 lab=vss}
C {lab_pin.sym} 1370 220 0 1 {name=l50 lab=vss}
T {drives latch 1} 1400 210 0 0 0.2 0.2 {}
T {----------------
  Window delay
----------------} -40 420 0 0 0.25 0.25 {}
T {The window is an RC delay, because gate delays spread by -24 to +40 % over the corners.} -40 460 0 0 0.2 0.2 {}
T {A MOS gate capacitor is used, since its spread runs against the resistor's where a MIM's adds to it.} -40 480 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 0 570 0 0 {name=R1 w=1e-6 l=3.6e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 540 0 0 {name=l51 lab=trim_out}
C {lab_pin.sym} 0 600 0 0 {name=l52 lab=window_node}
T {rhigh: window 120 ps} 50 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 570 0 0 {name=M12 l=1u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 230 570 0 0 {name=l59 lab=window_node}
C {lab_pin.sym} 270 540 0 1 {name=l60 lab=vss}
C {lab_pin.sym} 270 600 0 1 {name=l56 lab=vss}
C {lab_pin.sym} 270 570 0 1 {name=l57 lab=vss}
T {gate cap, see below} 300 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 540 0 0 {name=M14 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 480 540 0 0 {name=l61 lab=window_node}
C {lab_pin.sym} 520 570 0 1 {name=l62 lab=clock2}
C {lab_pin.sym} 520 510 0 1 {name=l63 lab=vdd}
C {lab_pin.sym} 520 540 0 1 {name=l64 lab=vdd}
T {as M10} 550 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 640 0 0 {name=M15 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 640 0 0 {name=l65 lab=window_node}
C {lab_pin.sym} 520 610 0 1 {name=l66 lab=clock2}
C {lab_pin.sym} 520 670 0 1 {name=l67 lab=vss}
C {lab_pin.sym} 520 640 0 1 {name=l68 lab=vss}
T {drives latch 2} 550 630 0 0 0.2 0.2 {}
T {----------------------------
  Delayed tap complement
----------------------------} -40 800 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 920 0 0 {name=M18 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 920 0 0 {name=l77 lab=tap}
C {lab_pin.sym} 20 950 0 1 {name=l78 lab=tap_n}
C {lab_pin.sym} 20 890 0 1 {name=l79 lab=vdd}
C {lab_pin.sym} 20 920 0 1 {name=l80 lab=vdd}
T {2x nmos: equal edges} 50 910 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1020 0 0 {name=M19 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 1020 0 0 {name=l81 lab=tap}
C {lab_pin.sym} 20 990 0 1 {name=l82 lab=tap_n}
C {lab_pin.sym} 20 1050 0 1 {name=l83 lab=vss}
C {lab_pin.sym} 20 1020 0 1 {name=l84 lab=vss}
T {light load on tap} 50 1010 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 250 920 0 0 {name=M20 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 230 920 0 0 {name=l85 lab=pd}
C {lab_pin.sym} 270 950 0 1 {name=l86 lab=pd_n}
C {lab_pin.sym} 270 890 0 1 {name=l87 lab=vdd}
C {lab_pin.sym} 270 920 0 1 {name=l88 lab=vdd}
T {static, min} 300 910 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 1020 0 0 {name=M21 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 230 1020 0 0 {name=l89 lab=pd}
C {lab_pin.sym} 270 990 0 1 {name=l90 lab=pd_n}
C {lab_pin.sym} 270 1050 0 1 {name=l91 lab=vss}
C {lab_pin.sym} 270 1020 0 1 {name=l92 lab=vss}
T {static, min} 300 1010 0 0 0.2 0.2 {}
T {-----------------------
  StrongARM latch one
-----------------------} 1760 -120 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2050 400 0 0 {name=M22 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2030 400 0 0 {name=l93 lab=clock1}
C {lab_pin.sym} 2070 370 0 1 {name=l94 lab=one_tail}
C {lab_pin.sym} 2070 430 0 1 {name=l95 lab=vss}
C {lab_pin.sym} 2070 400 0 1 {name=l96 lab=vss}
T {tail: fast decision} 2100 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 300 0 0 {name=M23 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 300 0 0 {name=l97 lab=tap}
C {lab_pin.sym} 1820 270 0 1 {name=l98 lab=one_x}
C {lab_pin.sym} 1820 330 0 1 {name=l99 lab=one_tail}
C {lab_pin.sym} 1820 300 0 1 {name=l100 lab=vss}
T {full-swing input} 1850 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 300 0 0 {name=M24 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2280 300 0 0 {name=l101 lab=tap_n}
C {lab_pin.sym} 2320 270 0 1 {name=l102 lab=one_y}
C {lab_pin.sym} 2320 330 0 1 {name=l103 lab=one_tail}
C {lab_pin.sym} 2320 300 0 1 {name=l104 lab=vss}
T {full-swing input} 2350 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 200 0 0 {name=M25 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 200 0 0 {name=l105 lab=one_p}
C {lab_pin.sym} 1820 170 0 1 {name=l106 lab=one_m}
C {lab_pin.sym} 1820 230 0 1 {name=l107 lab=one_x}
C {lab_pin.sym} 1820 200 0 1 {name=l108 lab=vss}
T {regeneration} 1850 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 200 0 0 {name=M26 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2280 200 0 0 {name=l109 lab=one_m}
C {lab_pin.sym} 2320 170 0 1 {name=l110 lab=one_p}
C {lab_pin.sym} 2320 230 0 1 {name=l111 lab=one_y}
C {lab_pin.sym} 2320 200 0 1 {name=l112 lab=vss}
T {regeneration} 2350 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 100 0 0 {name=M27 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 100 0 0 {name=l113 lab=one_p}
C {lab_pin.sym} 1820 130 0 1 {name=l114 lab=one_m}
C {lab_pin.sym} 1820 70 0 1 {name=l115 lab=vdd}
C {lab_pin.sym} 1820 100 0 1 {name=l116 lab=vdd}
T {regeneration} 1850 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 100 0 0 {name=M28 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2280 100 0 0 {name=l117 lab=one_m}
C {lab_pin.sym} 2320 130 0 1 {name=l118 lab=one_p}
C {lab_pin.sym} 2320 70 0 1 {name=l119 lab=vdd}
C {lab_pin.sym} 2320 100 0 1 {name=l120 lab=vdd}
T {regeneration} 2350 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 0 0 0 {name=M29 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 0 0 0 {name=l121 lab=clock1}
C {lab_pin.sym} 1820 30 0 1 {name=l122 lab=one_m}
C {lab_pin.sym} 1820 -30 0 1 {name=l123 lab=vdd}
C {lab_pin.sym} 1820 0 0 1 {name=l124 lab=vdd}
T {reset, min} 1850 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 0 0 0 {name=M30 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2280 0 0 0 {name=l125 lab=clock1}
C {lab_pin.sym} 2320 30 0 1 {name=l126 lab=one_p}
C {lab_pin.sym} 2320 -30 0 1 {name=l127 lab=vdd}
C {lab_pin.sym} 2320 0 0 1 {name=l128 lab=vdd}
T {reset, min} 2350 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2050 0 0 0 {name=M31 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2030 0 0 0 {name=l129 lab=clock1}
C {lab_pin.sym} 2070 30 0 1 {name=l130 lab=one_x}
C {lab_pin.sym} 2070 -30 0 1 {name=l131 lab=vdd}
C {lab_pin.sym} 2070 0 0 1 {name=l132 lab=vdd}
T {reset, min} 2100 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2050 100 0 0 {name=M32 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2030 100 0 0 {name=l133 lab=clock1}
C {lab_pin.sym} 2070 130 0 1 {name=l134 lab=one_y}
C {lab_pin.sym} 2070 70 0 1 {name=l135 lab=vdd}
C {lab_pin.sym} 2070 100 0 1 {name=l136 lab=vdd}
T {reset, min} 2100 90 0 0 0.2 0.2 {}
T {----------------
  SR latch one
----------------} 2510 -120 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2550 0 0 0 {name=M33 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2530 0 0 0 {name=l137 lab=one_m}
C {lab_pin.sym} 2570 30 0 1 {name=l138 lab=one_high}
C {lab_pin.sym} 2570 -30 0 1 {name=l139 lab=vdd}
C {lab_pin.sym} 2570 0 0 1 {name=l140 lab=vdd}
T {holds only, min} 2600 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2750 0 0 0 {name=M34 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2730 0 0 0 {name=l141 lab=one_low}
C {lab_pin.sym} 2770 30 0 1 {name=l142 lab=one_high}
C {lab_pin.sym} 2770 -30 0 1 {name=l143 lab=vdd}
C {lab_pin.sym} 2770 0 0 1 {name=l144 lab=vdd}
T {holds only, min} 2800 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2550 100 0 0 {name=M35 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2530 100 0 0 {name=l145 lab=one_m}
C {lab_pin.sym} 2570 70 0 1 {name=l146 lab=one_high}
C {lab_pin.sym} 2570 130 0 1 {name=l147 lab=one_high_s}
C {lab_pin.sym} 2570 100 0 1 {name=l148 lab=vss}
T {2-stack, equal edges} 2600 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2550 200 0 0 {name=M36 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2530 200 0 0 {name=l149 lab=one_low}
C {lab_pin.sym} 2570 170 0 1 {name=l150 lab=one_high_s}
C {lab_pin.sym} 2570 230 0 1 {name=l151 lab=vss}
C {lab_pin.sym} 2570 200 0 1 {name=l152 lab=vss}
T {2-stack, equal edges} 2600 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2550 300 0 0 {name=M37 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2530 300 0 0 {name=l153 lab=one_p}
C {lab_pin.sym} 2570 330 0 1 {name=l154 lab=one_low}
C {lab_pin.sym} 2570 270 0 1 {name=l155 lab=vdd}
C {lab_pin.sym} 2570 300 0 1 {name=l156 lab=vdd}
T {holds only, min} 2600 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2750 300 0 0 {name=M38 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2730 300 0 0 {name=l157 lab=one_high}
C {lab_pin.sym} 2770 330 0 1 {name=l158 lab=one_low}
C {lab_pin.sym} 2770 270 0 1 {name=l159 lab=vdd}
C {lab_pin.sym} 2770 300 0 1 {name=l160 lab=vdd}
T {holds only, min} 2800 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2550 400 0 0 {name=M39 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2530 400 0 0 {name=l161 lab=one_p}
C {lab_pin.sym} 2570 370 0 1 {name=l162 lab=one_low}
C {lab_pin.sym} 2570 430 0 1 {name=l163 lab=one_low_s}
C {lab_pin.sym} 2570 400 0 1 {name=l164 lab=vss}
T {2-stack, equal edges} 2600 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2550 500 0 0 {name=M40 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2530 500 0 0 {name=l165 lab=one_high}
C {lab_pin.sym} 2570 470 0 1 {name=l166 lab=one_low_s}
C {lab_pin.sym} 2570 530 0 1 {name=l167 lab=vss}
C {lab_pin.sym} 2570 500 0 1 {name=l168 lab=vss}
T {2-stack, equal edges} 2600 490 0 0 0.2 0.2 {}
T {-----------------------
  StrongARM latch two
-----------------------} 1760 580 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2050 1100 0 0 {name=M41 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2030 1100 0 0 {name=l169 lab=clock2}
C {lab_pin.sym} 2070 1070 0 1 {name=l170 lab=two_tail}
C {lab_pin.sym} 2070 1130 0 1 {name=l171 lab=vss}
C {lab_pin.sym} 2070 1100 0 1 {name=l172 lab=vss}
T {tail: fast decision} 2100 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1000 0 0 {name=M42 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 1000 0 0 {name=l173 lab=tap}
C {lab_pin.sym} 1820 970 0 1 {name=l174 lab=two_x}
C {lab_pin.sym} 1820 1030 0 1 {name=l175 lab=two_tail}
C {lab_pin.sym} 1820 1000 0 1 {name=l176 lab=vss}
T {full-swing input} 1850 990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 1000 0 0 {name=M43 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2280 1000 0 0 {name=l177 lab=tap_n}
C {lab_pin.sym} 2320 970 0 1 {name=l178 lab=two_y}
C {lab_pin.sym} 2320 1030 0 1 {name=l179 lab=two_tail}
C {lab_pin.sym} 2320 1000 0 1 {name=l180 lab=vss}
T {full-swing input} 2350 990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 900 0 0 {name=M44 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 900 0 0 {name=l181 lab=two_p}
C {lab_pin.sym} 1820 870 0 1 {name=l182 lab=two_m}
C {lab_pin.sym} 1820 930 0 1 {name=l183 lab=two_x}
C {lab_pin.sym} 1820 900 0 1 {name=l184 lab=vss}
T {regeneration} 1850 890 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 900 0 0 {name=M45 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2280 900 0 0 {name=l185 lab=two_m}
C {lab_pin.sym} 2320 870 0 1 {name=l186 lab=two_p}
C {lab_pin.sym} 2320 930 0 1 {name=l187 lab=two_y}
C {lab_pin.sym} 2320 900 0 1 {name=l188 lab=vss}
T {regeneration} 2350 890 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 800 0 0 {name=M46 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 800 0 0 {name=l189 lab=two_p}
C {lab_pin.sym} 1820 830 0 1 {name=l190 lab=two_m}
C {lab_pin.sym} 1820 770 0 1 {name=l191 lab=vdd}
C {lab_pin.sym} 1820 800 0 1 {name=l192 lab=vdd}
T {regeneration} 1850 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 800 0 0 {name=M47 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2280 800 0 0 {name=l193 lab=two_m}
C {lab_pin.sym} 2320 830 0 1 {name=l194 lab=two_p}
C {lab_pin.sym} 2320 770 0 1 {name=l195 lab=vdd}
C {lab_pin.sym} 2320 800 0 1 {name=l196 lab=vdd}
T {regeneration} 2350 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 700 0 0 {name=M48 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 700 0 0 {name=l197 lab=clock2}
C {lab_pin.sym} 1820 730 0 1 {name=l198 lab=two_m}
C {lab_pin.sym} 1820 670 0 1 {name=l199 lab=vdd}
C {lab_pin.sym} 1820 700 0 1 {name=l200 lab=vdd}
T {reset, min} 1850 690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 700 0 0 {name=M49 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2280 700 0 0 {name=l201 lab=clock2}
C {lab_pin.sym} 2320 730 0 1 {name=l202 lab=two_p}
C {lab_pin.sym} 2320 670 0 1 {name=l203 lab=vdd}
C {lab_pin.sym} 2320 700 0 1 {name=l204 lab=vdd}
T {reset, min} 2350 690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2050 700 0 0 {name=M50 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2030 700 0 0 {name=l205 lab=clock2}
C {lab_pin.sym} 2070 730 0 1 {name=l206 lab=two_x}
C {lab_pin.sym} 2070 670 0 1 {name=l207 lab=vdd}
C {lab_pin.sym} 2070 700 0 1 {name=l208 lab=vdd}
T {reset, min} 2100 690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2050 800 0 0 {name=M51 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2030 800 0 0 {name=l209 lab=clock2}
C {lab_pin.sym} 2070 830 0 1 {name=l210 lab=two_y}
C {lab_pin.sym} 2070 770 0 1 {name=l211 lab=vdd}
C {lab_pin.sym} 2070 800 0 1 {name=l212 lab=vdd}
T {reset, min} 2100 790 0 0 0.2 0.2 {}
T {----------------
  SR latch two
----------------} 2510 580 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2550 700 0 0 {name=M52 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2530 700 0 0 {name=l213 lab=two_m}
C {lab_pin.sym} 2570 730 0 1 {name=l214 lab=two_high}
C {lab_pin.sym} 2570 670 0 1 {name=l215 lab=vdd}
C {lab_pin.sym} 2570 700 0 1 {name=l216 lab=vdd}
T {holds only, min} 2600 690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2750 700 0 0 {name=M53 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2730 700 0 0 {name=l217 lab=two_low}
C {lab_pin.sym} 2770 730 0 1 {name=l218 lab=two_high}
C {lab_pin.sym} 2770 670 0 1 {name=l219 lab=vdd}
C {lab_pin.sym} 2770 700 0 1 {name=l220 lab=vdd}
T {holds only, min} 2800 690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2550 800 0 0 {name=M54 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2530 800 0 0 {name=l221 lab=two_m}
C {lab_pin.sym} 2570 770 0 1 {name=l222 lab=two_high}
C {lab_pin.sym} 2570 830 0 1 {name=l223 lab=two_high_s}
C {lab_pin.sym} 2570 800 0 1 {name=l224 lab=vss}
T {2-stack, equal edges} 2600 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2550 900 0 0 {name=M55 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2530 900 0 0 {name=l225 lab=two_low}
C {lab_pin.sym} 2570 870 0 1 {name=l226 lab=two_high_s}
C {lab_pin.sym} 2570 930 0 1 {name=l227 lab=vss}
C {lab_pin.sym} 2570 900 0 1 {name=l228 lab=vss}
T {2-stack, equal edges} 2600 890 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2550 1000 0 0 {name=M56 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2530 1000 0 0 {name=l229 lab=two_p}
C {lab_pin.sym} 2570 1030 0 1 {name=l230 lab=two_low}
C {lab_pin.sym} 2570 970 0 1 {name=l231 lab=vdd}
C {lab_pin.sym} 2570 1000 0 1 {name=l232 lab=vdd}
T {holds only, min} 2600 990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2750 1000 0 0 {name=M57 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2730 1000 0 0 {name=l233 lab=two_high}
C {lab_pin.sym} 2770 1030 0 1 {name=l234 lab=two_low}
C {lab_pin.sym} 2770 970 0 1 {name=l235 lab=vdd}
C {lab_pin.sym} 2770 1000 0 1 {name=l236 lab=vdd}
T {holds only, min} 2800 990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2550 1100 0 0 {name=M58 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2530 1100 0 0 {name=l237 lab=two_p}
C {lab_pin.sym} 2570 1070 0 1 {name=l238 lab=two_low}
C {lab_pin.sym} 2570 1130 0 1 {name=l239 lab=two_low_s}
C {lab_pin.sym} 2570 1100 0 1 {name=l240 lab=vss}
T {2-stack, equal edges} 2600 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2550 1200 0 0 {name=M59 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2530 1200 0 0 {name=l241 lab=two_high}
C {lab_pin.sym} 2570 1170 0 1 {name=l242 lab=two_low_s}
C {lab_pin.sym} 2570 1230 0 1 {name=l243 lab=vss}
C {lab_pin.sym} 2570 1200 0 1 {name=l244 lab=vss}
T {2-stack, equal edges} 2600 1190 0 0 0.2 0.2 {}
T {-------------------
  Retiming to ref
-------------------} 2960 -120 0 0 0.25 0.25 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 3100 0 0 0 {name=x1 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 3010 -20 0 0 {name=l245 lab=ref}
C {lab_pin.sym} 3010 0 0 0 {name=l246 lab=one_high}
C {lab_pin.sym} 3010 20 0 0 {name=l247 lab=pd_n}
C {lab_pin.sym} 3190 -20 0 1 {name=l248 lab=early}
C {lab_pin.sym} 3190 0 0 1 {name=l249 lab=early_n}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 3100 200 0 0 {name=x2 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 3010 180 0 0 {name=l250 lab=ref}
C {lab_pin.sym} 3010 200 0 0 {name=l251 lab=two_low}
C {lab_pin.sym} 3010 220 0 0 {name=l252 lab=pd_n}
C {lab_pin.sym} 3190 180 0 1 {name=l253 lab=late}
C {lab_pin.sym} 3190 200 0 1 {name=l254 lab=late_n}
C {sg13g2_pr/cap_cpara.sym} 3300 30 0 0 {name=C5 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 3300 0 0 1 {name=l255 lab=early}
C {lab_pin.sym} 3300 60 0 1 {name=l256 lab=vss}
T {wire to logic, est.} 3330 20 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 3300 230 0 0 {name=C6 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 3300 200 0 1 {name=l257 lab=late}
C {lab_pin.sym} 3300 260 0 1 {name=l258 lab=vss}
T {wire to logic, est.} 3330 220 0 0 0.2 0.2 {}
T {-------------------
  Slip detector
-------------------} 2960 380 0 0 0.25 0.25 {}
C {sg13g2_stdcells/sg13g2_dlygate4sd3_1.sym} 2800 480 0 0 {name=x6 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 2760 480 0 0 {name=l276 lab=clk}
C {lab_pin.sym} 2840 480 0 1 {name=l277 lab=slip_clock}
T {0.37 ns at tt: balances the lock edges of both modes} 2700 520 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 3100 500 0 0 {name=x3 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 3010 480 0 0 {name=l259 lab=slip_clock}
C {lab_pin.sym} 3010 500 0 0 {name=l260 lab=bypass}
C {lab_pin.sym} 3010 520 0 0 {name=l261 lab=pd_n}
C {lab_pin.sym} 3190 480 0 1 {name=l262 lab=slip}
C {lab_pin.sym} 3190 500 0 1 {name=l263 lab=slip_n}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 3100 700 0 0 {name=x4 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 3010 680 0 0 {name=l264 lab=ref}
C {lab_pin.sym} 3010 700 0 0 {name=l265 lab=slip}
C {lab_pin.sym} 3010 720 0 0 {name=l266 lab=pd_n}
C {lab_pin.sym} 3190 680 0 1 {name=l267 lab=slip_meta}
C {lab_pin.sym} 3190 700 0 1 {name=l268 lab=slip_meta_n}
T {slip changes asynchronously to ref} 3230 690 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 3100 900 0 0 {name=x5 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 3010 880 0 0 {name=l269 lab=ref}
C {lab_pin.sym} 3010 900 0 0 {name=l270 lab=slip_meta}
C {lab_pin.sym} 3010 920 0 0 {name=l271 lab=pd_n}
C {lab_pin.sym} 3190 880 0 1 {name=l272 lab=slip_state}
C {lab_pin.sym} 3190 900 0 1 {name=l273 lab=slip_state_n}
C {sg13g2_pr/cap_cpara.sym} 3300 910 0 0 {name=C7 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 3300 880 0 1 {name=l274 lab=slip_state}
C {lab_pin.sym} 3300 940 0 1 {name=l275 lab=vss}
T {wire to logic, est.} 3330 900 0 0 0.2 0.2 {}
T {-----------------------------
  Tap delay, trim replica
-----------------------------} -40 1280 0 0 0.25 0.25 {}
T {The tap passes a copy of the clock trim held at code 7, so the corner moves both delays alike} -40 1320 0 0 0.2 0.2 {}
T {and the trim only spans the prescaler's phase, which lies 70 to 310 ps after the tap edge.} -40 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1400 0 0 {name=M60 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 1400 0 0 {name=l300 lab=inj}
C {lab_pin.sym} 20 1430 0 1 {name=l301 lab=tap_in}
C {lab_pin.sym} 20 1370 0 1 {name=l302 lab=vdd}
C {lab_pin.sym} 20 1400 0 1 {name=l303 lab=vdd}
T {as M1} 50 1390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1500 0 0 {name=M61 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 1500 0 0 {name=l304 lab=inj}
C {lab_pin.sym} 20 1470 0 1 {name=l305 lab=tap_in}
C {lab_pin.sym} 20 1530 0 1 {name=l306 lab=vss}
C {lab_pin.sym} 20 1500 0 1 {name=l307 lab=vss}
T {as M2} 50 1490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 250 1400 0 0 {name=M62 l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 230 1400 0 0 {name=l308 lab=tap_in}
C {lab_pin.sym} 270 1430 0 1 {name=l309 lab=tap_charge}
C {lab_pin.sym} 270 1370 0 1 {name=l310 lab=vdd}
C {lab_pin.sym} 270 1400 0 1 {name=l311 lab=vdd}
T {as M3} 300 1390 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 350 1340 0 0 {name=R3 w=1e-6 l=2.2e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 350 1310 0 0 {name=l352 lab=tap_charge}
C {lab_pin.sym} 350 1370 0 0 {name=l353 lab=tap_node}
T {as R2} 380 1330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 1500 0 0 {name=M63 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 230 1500 0 0 {name=l312 lab=tap_in}
C {lab_pin.sym} 270 1470 0 1 {name=l313 lab=tap_node}
C {lab_pin.sym} 270 1530 0 1 {name=l314 lab=vss}
C {lab_pin.sym} 270 1500 0 1 {name=l315 lab=vss}
T {as M4} 300 1490 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 450 1430 0 0 {name=C8 model=cap_cmim w=3.1u l=3.1u m=1 spiceprefix=X}
C {lab_pin.sym} 450 1400 0 1 {name=l316 lab=tap_node}
C {lab_pin.sym} 450 1460 0 1 {name=l317 lab=tap_cap0}
T {1 x 15 fF} 480 1420 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 650 1430 0 0 {name=C9 model=cap_cmim w=3.1u l=3.1u m=2 spiceprefix=X}
C {lab_pin.sym} 650 1400 0 1 {name=l318 lab=tap_node}
C {lab_pin.sym} 650 1460 0 1 {name=l319 lab=tap_cap1}
T {2 x 15 fF} 680 1420 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 850 1430 0 0 {name=C10 model=cap_cmim w=3.1u l=3.1u m=4 spiceprefix=X}
C {lab_pin.sym} 850 1400 0 1 {name=l320 lab=tap_node}
C {lab_pin.sym} 850 1460 0 1 {name=l321 lab=tap_cap2}
T {4 x 15 fF} 880 1420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 430 1540 0 0 {name=M64 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 410 1540 0 0 {name=l322 lab=vdd}
C {lab_pin.sym} 450 1510 0 1 {name=l323 lab=tap_cap0}
C {lab_pin.sym} 450 1570 0 1 {name=l324 lab=vss}
C {lab_pin.sym} 450 1540 0 1 {name=l325 lab=vss}
T {on, as trim0 = 1} 480 1530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 630 1540 0 0 {name=M65 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 610 1540 0 0 {name=l326 lab=vdd}
C {lab_pin.sym} 650 1510 0 1 {name=l327 lab=tap_cap1}
C {lab_pin.sym} 650 1570 0 1 {name=l328 lab=vss}
C {lab_pin.sym} 650 1540 0 1 {name=l329 lab=vss}
T {on, as trim1 = 1} 680 1530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 830 1540 0 0 {name=M66 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 810 1540 0 0 {name=l330 lab=vdd}
C {lab_pin.sym} 850 1510 0 1 {name=l331 lab=tap_cap2}
C {lab_pin.sym} 850 1570 0 1 {name=l332 lab=vss}
C {lab_pin.sym} 850 1540 0 1 {name=l333 lab=vss}
T {on, as trim2 = 1} 880 1530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 1400 0 0 {name=M67 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1080 1400 0 0 {name=l334 lab=tap_node}
C {lab_pin.sym} 1120 1430 0 1 {name=l335 lab=tap_out}
C {lab_pin.sym} 1120 1370 0 1 {name=l336 lab=vdd}
C {lab_pin.sym} 1120 1400 0 1 {name=l337 lab=vdd}
T {as M8} 1150 1390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 1500 0 0 {name=M68 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1080 1500 0 0 {name=l338 lab=tap_node}
C {lab_pin.sym} 1120 1470 0 1 {name=l339 lab=tap_out}
C {lab_pin.sym} 1120 1530 0 1 {name=l340 lab=vss}
C {lab_pin.sym} 1120 1500 0 1 {name=l341 lab=vss}
T {as M9} 1150 1490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1350 1400 0 0 {name=M69 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1330 1400 0 0 {name=l342 lab=tap_out}
C {lab_pin.sym} 1370 1430 0 1 {name=l343 lab=tap}
C {lab_pin.sym} 1370 1370 0 1 {name=l344 lab=vdd}
C {lab_pin.sym} 1370 1400 0 1 {name=l345 lab=vdd}
T {as M10} 1400 1390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1350 1500 0 0 {name=M70 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1330 1500 0 0 {name=l346 lab=tap_out}
C {lab_pin.sym} 1370 1470 0 1 {name=l347 lab=tap}
C {lab_pin.sym} 1370 1530 0 1 {name=l348 lab=vss}
C {lab_pin.sym} 1370 1500 0 1 {name=l349 lab=vss}
T {drives both latches} 1400 1490 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1100 1700 0 0 {name=R4 w=1e-6 l=3.6e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1100 1670 0 0 {name=l354 lab=tap_out}
C {lab_pin.sym} 1100 1730 0 0 {name=l355 lab=tap_window}
T {as R1: tap_out sees trim_out's load} 1150 1690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1350 1700 0 0 {name=M71 l=1u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1330 1700 0 0 {name=l356 lab=tap_window}
C {lab_pin.sym} 1370 1670 0 1 {name=l357 lab=vss}
C {lab_pin.sym} 1370 1730 0 1 {name=l358 lab=vss}
C {lab_pin.sym} 1370 1700 0 1 {name=l359 lab=vss}
T {as M12} 1400 1690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1700 0 0 {name=M72 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 1700 0 0 {name=l360 lab=tap_window}
C {lab_pin.sym} 1620 1730 0 1 {name=l361 lab=tap_dummy}
C {lab_pin.sym} 1620 1670 0 1 {name=l362 lab=vdd}
C {lab_pin.sym} 1620 1700 0 1 {name=l363 lab=vdd}
T {as M14} 1650 1690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1800 0 0 {name=M73 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 1800 0 0 {name=l364 lab=tap_window}
C {lab_pin.sym} 1620 1770 0 1 {name=l365 lab=tap_dummy}
C {lab_pin.sym} 1620 1830 0 1 {name=l366 lab=vss}
C {lab_pin.sym} 1620 1800 0 1 {name=l367 lab=vss}
T {as M15} 1650 1790 0 0 0.2 0.2 {}
