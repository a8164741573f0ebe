v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------
 cqc_cp.sch   Current-steering charge pump with force switches
------------------------------------------------} -200 -420 0 0 0.3 0.3 {}
C {iopin.sym} -200 -280 0 0 {name=p1 lab=vdd}
C {iopin.sym} -200 -260 0 0 {name=p2 lab=vss}
C {ipin.sym} -200 -240 0 0 {name=p3 lab=pd}
C {ipin.sym} -200 -220 0 0 {name=p4 lab=up}
C {ipin.sym} -200 -200 0 0 {name=p5 lab=upb}
C {ipin.sym} -200 -180 0 0 {name=p6 lab=dn}
C {ipin.sym} -200 -160 0 0 {name=p7 lab=dnb}
C {ipin.sym} -200 -140 0 0 {name=p8 lab=mode}
C {ipin.sym} -200 -120 0 0 {name=p9 lab=trim0}
C {ipin.sym} -200 -100 0 0 {name=p10 lab=trim1}
C {ipin.sym} -200 -80 0 0 {name=p11 lab=trim2}
C {ipin.sym} -400 -80 0 0 {name=p19 lab=trim3}
C {ipin.sym} -200 -60 0 0 {name=p12 lab=force0}
C {ipin.sym} -200 -40 0 0 {name=p13 lab=force1}
C {iopin.sym} -200 -20 0 0 {name=p14 lab=icp}
C {ipin.sym} -200 0 0 0 {name=p15 lab=vlo}
C {ipin.sym} -200 20 0 0 {name=p16 lab=vmid}
C {ipin.sym} -200 40 0 0 {name=p17 lab=vhi}
C {iopin.sym} -200 60 0 0 {name=p18 lab=vctrl}
T {---- Control ----} -40 -70 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=pd}
C {lab_pin.sym} 20 0 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 30 0 0 {name=l4 lab=pdb}
T {min: static control} 40 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 160 0 0 {name=M2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 130 0 0 {name=l5 lab=pdb}
C {lab_pin.sym} -20 160 0 0 {name=l6 lab=pd}
C {lab_pin.sym} 20 160 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 20 190 0 0 {name=l8 lab=vss}
T {min: static control} 40 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 320 0 0 {name=M3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 290 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} -20 320 0 0 {name=l10 lab=mode}
C {lab_pin.sym} 20 320 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 20 350 0 0 {name=l12 lab=modeb}
T {min: static control} 40 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 480 0 0 {name=M4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 450 0 0 {name=l13 lab=modeb}
C {lab_pin.sym} -20 480 0 0 {name=l14 lab=mode}
C {lab_pin.sym} 20 480 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 20 510 0 0 {name=l16 lab=vss}
T {min: static control} 40 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 640 0 0 {name=M5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 610 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} -20 640 0 0 {name=l18 lab=force0}
C {lab_pin.sym} 20 640 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} 20 670 0 0 {name=l20 lab=force0b}
T {min: static control} 40 630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 800 0 0 {name=M6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 770 0 0 {name=l21 lab=force0b}
C {lab_pin.sym} -20 800 0 0 {name=l22 lab=force0}
C {lab_pin.sym} 20 800 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 20 830 0 0 {name=l24 lab=vss}
T {min: static control} 40 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 960 0 0 {name=M7 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 930 0 0 {name=l25 lab=vdd}
C {lab_pin.sym} -20 960 0 0 {name=l26 lab=force1}
C {lab_pin.sym} 20 960 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 20 990 0 0 {name=l28 lab=force1b}
T {min: static control} 40 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1120 0 0 {name=M8 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1090 0 0 {name=l29 lab=force1b}
C {lab_pin.sym} -20 1120 0 0 {name=l30 lab=force1}
C {lab_pin.sym} 20 1120 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 20 1150 0 0 {name=l32 lab=vss}
T {min: static control} 40 1110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 0 0 0 {name=M9 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 460 -30 0 0 {name=l33 lab=vdd}
C {lab_pin.sym} 420 0 0 0 {name=l34 lab=force0}
C {lab_pin.sym} 460 0 0 0 {name=l35 lab=vdd}
C {lab_pin.sym} 460 30 0 0 {name=l36 lab=nor}
T {2x: series pair} 480 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 160 0 0 {name=M10 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 460 130 0 0 {name=l37 lab=nor}
C {lab_pin.sym} 420 160 0 0 {name=l38 lab=force1}
C {lab_pin.sym} 460 160 0 0 {name=l39 lab=vdd}
C {lab_pin.sym} 460 190 0 0 {name=l40 lab=forcedb}
T {2x: series pair} 480 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 320 0 0 {name=M11 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 460 290 0 0 {name=l41 lab=forcedb}
C {lab_pin.sym} 420 320 0 0 {name=l42 lab=force0}
C {lab_pin.sym} 460 320 0 0 {name=l43 lab=vss}
C {lab_pin.sym} 460 350 0 0 {name=l44 lab=vss}
T {min: static control} 480 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 480 0 0 {name=M12 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 460 450 0 0 {name=l45 lab=forcedb}
C {lab_pin.sym} 420 480 0 0 {name=l46 lab=force1}
C {lab_pin.sym} 460 480 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 460 510 0 0 {name=l48 lab=vss}
T {min: static control} 480 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 640 0 0 {name=M13 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 460 610 0 0 {name=l49 lab=vdd}
C {lab_pin.sym} 420 640 0 0 {name=l50 lab=forcedb}
C {lab_pin.sym} 460 640 0 0 {name=l51 lab=vdd}
C {lab_pin.sym} 460 670 0 0 {name=l52 lab=forced}
T {min: static control} 480 630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 800 0 0 {name=M14 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 460 770 0 0 {name=l53 lab=forced}
C {lab_pin.sym} 420 800 0 0 {name=l54 lab=forcedb}
C {lab_pin.sym} 460 800 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 460 830 0 0 {name=l56 lab=vss}
T {min: static control} 480 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 960 0 0 {name=M15 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 460 930 0 0 {name=l57 lab=vdd}
C {lab_pin.sym} 420 960 0 0 {name=l58 lab=pdb}
C {lab_pin.sym} 460 960 0 0 {name=l59 lab=vdd}
C {lab_pin.sym} 460 990 0 0 {name=l60 lab=icp}
T {pd: reference off} 480 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 1120 0 0 {name=M16 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 460 1090 0 0 {name=l61 lab=vdd}
C {lab_pin.sym} 420 1120 0 0 {name=l62 lab=pdb}
C {lab_pin.sym} 460 1120 0 0 {name=l63 lab=vdd}
C {lab_pin.sym} 460 1150 0 0 {name=l64 lab=pbias}
T {pd: up sources off} 480 1110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 1280 0 0 {name=M17 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 460 1250 0 0 {name=l65 lab=nbias}
C {lab_pin.sym} 420 1280 0 0 {name=l66 lab=pd}
C {lab_pin.sym} 460 1280 0 0 {name=l67 lab=vss}
C {lab_pin.sym} 460 1310 0 0 {name=l68 lab=vss}
T {pd: down sources off} 480 1270 0 0 0.2 0.2 {}
T {---- Trim ----} 840 -70 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 0 0 0 {name=M18 l=4u w=1u ng=1 m=20 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 900 -30 0 0 {name=l349 lab=vdd}
C {lab_pin.sym} 860 0 0 0 {name=l350 lab=icp}
C {lab_pin.sym} 900 0 0 0 {name=l351 lab=vdd}
C {lab_pin.sym} 900 30 0 0 {name=l352 lab=icp}
T {20 units: reference at codes 12 to 15, long L: matching} 920 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1320 0 0 0 {name=M19 l=4u w=1u ng=1 m=5 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1340 -30 0 0 {name=l353 lab=vdd}
C {lab_pin.sym} 1300 0 0 0 {name=l354 lab=ref_a}
C {lab_pin.sym} 1340 0 0 0 {name=l355 lab=vdd}
C {lab_pin.sym} 1340 30 0 0 {name=l356 lab=icp}
T {5 units: 25 at codes 8 to 11} 1360 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1760 0 0 0 {name=M20 l=4u w=1u ng=1 m=7 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 -30 0 0 {name=l357 lab=vdd}
C {lab_pin.sym} 1740 0 0 0 {name=l358 lab=ref_b}
C {lab_pin.sym} 1780 0 0 0 {name=l359 lab=vdd}
C {lab_pin.sym} 1780 30 0 0 {name=l360 lab=icp}
T {7 units: 32 at codes 4 to 7} 1800 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 0 0 0 {name=M21 l=4u w=1u ng=1 m=9 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 -30 0 0 {name=l361 lab=vdd}
C {lab_pin.sym} 2180 0 0 0 {name=l362 lab=ref_c}
C {lab_pin.sym} 2220 0 0 0 {name=l363 lab=vdd}
C {lab_pin.sym} 2220 30 0 0 {name=l364 lab=icp}
T {9 units: 41 at codes 0 to 3} 2240 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 160 0 0 {name=M22 l=4u w=1.86u ng=1 m=15 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 900 130 0 0 {name=l365 lab=vdd}
C {lab_pin.sym} 860 160 0 0 {name=l366 lab=icp}
C {lab_pin.sym} 900 160 0 0 {name=l367 lab=vdd}
C {lab_pin.sym} 900 190 0 0 {name=l368 lab=nbias}
T {15 legs, 1.86x width: code 7 at 17.5 uA} 920 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1320 160 0 0 {name=M23 l=4u w=1.86u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1340 130 0 0 {name=l369 lab=vdd}
C {lab_pin.sym} 1300 160 0 0 {name=l370 lab=leg_0}
C {lab_pin.sym} 1340 160 0 0 {name=l371 lab=vdd}
C {lab_pin.sym} 1340 190 0 0 {name=l372 lab=nbias}
T {1 leg} 1360 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1760 160 0 0 {name=M24 l=4u w=1.86u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 130 0 0 {name=l373 lab=vdd}
C {lab_pin.sym} 1740 160 0 0 {name=l374 lab=leg_1}
C {lab_pin.sym} 1780 160 0 0 {name=l375 lab=vdd}
C {lab_pin.sym} 1780 190 0 0 {name=l376 lab=nbias}
T {2 legs} 1800 150 0 0 0.2 0.2 {}
T {---- Trim decode ----} 840 -1270 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 -1200 0 0 {name=M87 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 900 -1230 0 0 {name=l377 lab=vdd}
C {lab_pin.sym} 860 -1200 0 0 {name=l378 lab=trim0}
C {lab_pin.sym} 900 -1200 0 0 {name=l379 lab=vdd}
C {lab_pin.sym} 900 -1170 0 0 {name=l380 lab=trim0b}
T {min: static control} 920 -1210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1320 -1200 0 0 {name=M88 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1340 -1230 0 0 {name=l381 lab=trim0b}
C {lab_pin.sym} 1300 -1200 0 0 {name=l382 lab=trim0}
C {lab_pin.sym} 1340 -1200 0 0 {name=l383 lab=vss}
C {lab_pin.sym} 1340 -1170 0 0 {name=l384 lab=vss}
T {min: static control} 1360 -1210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1760 -1200 0 0 {name=M89 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 -1230 0 0 {name=l385 lab=vdd}
C {lab_pin.sym} 1740 -1200 0 0 {name=l386 lab=trim1}
C {lab_pin.sym} 1780 -1200 0 0 {name=l387 lab=vdd}
C {lab_pin.sym} 1780 -1170 0 0 {name=l388 lab=trim1b}
T {min: static control} 1800 -1210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 -1200 0 0 {name=M90 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 -1230 0 0 {name=l389 lab=trim1b}
C {lab_pin.sym} 2180 -1200 0 0 {name=l390 lab=trim1}
C {lab_pin.sym} 2220 -1200 0 0 {name=l391 lab=vss}
C {lab_pin.sym} 2220 -1170 0 0 {name=l392 lab=vss}
T {min: static control} 2240 -1210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2640 -1200 0 0 {name=M91 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2660 -1230 0 0 {name=l393 lab=vdd}
C {lab_pin.sym} 2620 -1200 0 0 {name=l394 lab=trim3}
C {lab_pin.sym} 2660 -1200 0 0 {name=l395 lab=vdd}
C {lab_pin.sym} 2660 -1170 0 0 {name=l396 lab=trim3b}
T {min: static control} 2680 -1210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3080 -1200 0 0 {name=M92 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3100 -1230 0 0 {name=l397 lab=trim3b}
C {lab_pin.sym} 3060 -1200 0 0 {name=l398 lab=trim3}
C {lab_pin.sym} 3100 -1200 0 0 {name=l399 lab=vss}
C {lab_pin.sym} 3100 -1170 0 0 {name=l400 lab=vss}
T {min: static control} 3120 -1210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 -1040 0 0 {name=M93 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 900 -1070 0 0 {name=l401 lab=vdd}
C {lab_pin.sym} 860 -1040 0 0 {name=l402 lab=trim2}
C {lab_pin.sym} 900 -1040 0 0 {name=l403 lab=vdd}
C {lab_pin.sym} 900 -1010 0 0 {name=l404 lab=nand23}
T {min: static control} 920 -1050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1320 -1040 0 0 {name=M94 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1340 -1070 0 0 {name=l405 lab=vdd}
C {lab_pin.sym} 1300 -1040 0 0 {name=l406 lab=trim3}
C {lab_pin.sym} 1340 -1040 0 0 {name=l407 lab=vdd}
C {lab_pin.sym} 1340 -1010 0 0 {name=l408 lab=nand23}
T {min: static control} 1360 -1050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1760 -1040 0 0 {name=M95 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 -1070 0 0 {name=l409 lab=nand23}
C {lab_pin.sym} 1740 -1040 0 0 {name=l410 lab=trim2}
C {lab_pin.sym} 1780 -1040 0 0 {name=l411 lab=vss}
C {lab_pin.sym} 1780 -1010 0 0 {name=l412 lab=nand23_mid}
T {2x: series pair} 1800 -1050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 -1040 0 0 {name=M96 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 -1070 0 0 {name=l413 lab=nand23_mid}
C {lab_pin.sym} 2180 -1040 0 0 {name=l414 lab=trim3}
C {lab_pin.sym} 2220 -1040 0 0 {name=l415 lab=vss}
C {lab_pin.sym} 2220 -1010 0 0 {name=l416 lab=vss}
T {2x: series pair} 2240 -1050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2640 -1040 0 0 {name=M97 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2660 -1070 0 0 {name=l417 lab=vdd}
C {lab_pin.sym} 2620 -1040 0 0 {name=l418 lab=nand23}
C {lab_pin.sym} 2660 -1040 0 0 {name=l419 lab=vdd}
C {lab_pin.sym} 2660 -1010 0 0 {name=l420 lab=and23}
T {min: static control} 2680 -1050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3080 -1040 0 0 {name=M98 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3100 -1070 0 0 {name=l421 lab=and23}
C {lab_pin.sym} 3060 -1040 0 0 {name=l422 lab=nand23}
C {lab_pin.sym} 3100 -1040 0 0 {name=l423 lab=vss}
C {lab_pin.sym} 3100 -1010 0 0 {name=l424 lab=vss}
T {min: static control} 3120 -1050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 -880 0 0 {name=M99 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 900 -910 0 0 {name=l425 lab=vdd}
C {lab_pin.sym} 860 -880 0 0 {name=l426 lab=trim2}
C {lab_pin.sym} 900 -880 0 0 {name=l427 lab=vdd}
C {lab_pin.sym} 900 -850 0 0 {name=l428 lab=nor23_mid}
T {2x: series pair} 920 -890 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1320 -880 0 0 {name=M100 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1340 -910 0 0 {name=l429 lab=nor23_mid}
C {lab_pin.sym} 1300 -880 0 0 {name=l430 lab=trim3}
C {lab_pin.sym} 1340 -880 0 0 {name=l431 lab=vdd}
C {lab_pin.sym} 1340 -850 0 0 {name=l432 lab=nor23}
T {2x: series pair} 1360 -890 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1760 -880 0 0 {name=M101 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 -910 0 0 {name=l433 lab=nor23}
C {lab_pin.sym} 1740 -880 0 0 {name=l434 lab=trim2}
C {lab_pin.sym} 1780 -880 0 0 {name=l435 lab=vss}
C {lab_pin.sym} 1780 -850 0 0 {name=l436 lab=vss}
T {min: static control} 1800 -890 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 -880 0 0 {name=M102 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 -910 0 0 {name=l437 lab=nor23}
C {lab_pin.sym} 2180 -880 0 0 {name=l438 lab=trim3}
C {lab_pin.sym} 2220 -880 0 0 {name=l439 lab=vss}
C {lab_pin.sym} 2220 -850 0 0 {name=l440 lab=vss}
T {min: static control} 2240 -890 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2640 -880 0 0 {name=M103 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2660 -910 0 0 {name=l441 lab=vdd}
C {lab_pin.sym} 2620 -880 0 0 {name=l442 lab=nor23}
C {lab_pin.sym} 2660 -880 0 0 {name=l443 lab=vdd}
C {lab_pin.sym} 2660 -850 0 0 {name=l444 lab=or23}
T {min: static control} 2680 -890 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3080 -880 0 0 {name=M104 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3100 -910 0 0 {name=l445 lab=or23}
C {lab_pin.sym} 3060 -880 0 0 {name=l446 lab=nor23}
C {lab_pin.sym} 3100 -880 0 0 {name=l447 lab=vss}
C {lab_pin.sym} 3100 -850 0 0 {name=l448 lab=vss}
T {min: static control} 3120 -890 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 -720 0 0 {name=M105 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 900 -750 0 0 {name=l449 lab=icp}
C {lab_pin.sym} 860 -720 0 0 {name=l450 lab=nand23}
C {lab_pin.sym} 900 -720 0 0 {name=l451 lab=vss}
C {lab_pin.sym} 900 -690 0 0 {name=l452 lab=ref_a}
T {passes icp, gate load only} 920 -730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1320 -720 0 0 {name=M106 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1340 -750 0 0 {name=l453 lab=ref_a}
C {lab_pin.sym} 1300 -720 0 0 {name=l454 lab=and23}
C {lab_pin.sym} 1340 -720 0 0 {name=l455 lab=vdd}
C {lab_pin.sym} 1340 -690 0 0 {name=l456 lab=icp}
T {passes icp, gate load only} 1360 -730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1760 -720 0 0 {name=M107 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 -750 0 0 {name=l457 lab=vdd}
C {lab_pin.sym} 1740 -720 0 0 {name=l458 lab=nand23}
C {lab_pin.sym} 1780 -720 0 0 {name=l459 lab=vdd}
C {lab_pin.sym} 1780 -690 0 0 {name=l460 lab=ref_a}
T {off: gates to vdd} 1800 -730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 -720 0 0 {name=M108 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 -750 0 0 {name=l461 lab=icp}
C {lab_pin.sym} 2180 -720 0 0 {name=l462 lab=trim3b}
C {lab_pin.sym} 2220 -720 0 0 {name=l463 lab=vss}
C {lab_pin.sym} 2220 -690 0 0 {name=l464 lab=ref_b}
T {passes icp, gate load only} 2240 -730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2640 -720 0 0 {name=M109 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2660 -750 0 0 {name=l465 lab=ref_b}
C {lab_pin.sym} 2620 -720 0 0 {name=l466 lab=trim3}
C {lab_pin.sym} 2660 -720 0 0 {name=l467 lab=vdd}
C {lab_pin.sym} 2660 -690 0 0 {name=l468 lab=icp}
T {passes icp, gate load only} 2680 -730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3080 -720 0 0 {name=M110 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3100 -750 0 0 {name=l469 lab=vdd}
C {lab_pin.sym} 3060 -720 0 0 {name=l470 lab=trim3b}
C {lab_pin.sym} 3100 -720 0 0 {name=l471 lab=vdd}
C {lab_pin.sym} 3100 -690 0 0 {name=l472 lab=ref_b}
T {off: gates to vdd} 3120 -730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 -560 0 0 {name=M111 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 900 -590 0 0 {name=l473 lab=icp}
C {lab_pin.sym} 860 -560 0 0 {name=l474 lab=nor23}
C {lab_pin.sym} 900 -560 0 0 {name=l475 lab=vss}
C {lab_pin.sym} 900 -530 0 0 {name=l476 lab=ref_c}
T {passes icp, gate load only} 920 -570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1320 -560 0 0 {name=M112 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1340 -590 0 0 {name=l477 lab=ref_c}
C {lab_pin.sym} 1300 -560 0 0 {name=l478 lab=or23}
C {lab_pin.sym} 1340 -560 0 0 {name=l479 lab=vdd}
C {lab_pin.sym} 1340 -530 0 0 {name=l480 lab=icp}
T {passes icp, gate load only} 1360 -570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1760 -560 0 0 {name=M113 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 -590 0 0 {name=l481 lab=vdd}
C {lab_pin.sym} 1740 -560 0 0 {name=l482 lab=nor23}
C {lab_pin.sym} 1780 -560 0 0 {name=l483 lab=vdd}
C {lab_pin.sym} 1780 -530 0 0 {name=l484 lab=ref_c}
T {off: gates to vdd} 1800 -570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 -560 0 0 {name=M114 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 -590 0 0 {name=l485 lab=icp}
C {lab_pin.sym} 2180 -560 0 0 {name=l486 lab=trim0}
C {lab_pin.sym} 2220 -560 0 0 {name=l487 lab=vss}
C {lab_pin.sym} 2220 -530 0 0 {name=l488 lab=leg_0}
T {passes icp, gate load only} 2240 -570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2640 -560 0 0 {name=M115 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2660 -590 0 0 {name=l489 lab=leg_0}
C {lab_pin.sym} 2620 -560 0 0 {name=l490 lab=trim0b}
C {lab_pin.sym} 2660 -560 0 0 {name=l491 lab=vdd}
C {lab_pin.sym} 2660 -530 0 0 {name=l492 lab=icp}
T {passes icp, gate load only} 2680 -570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3080 -560 0 0 {name=M116 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3100 -590 0 0 {name=l493 lab=vdd}
C {lab_pin.sym} 3060 -560 0 0 {name=l494 lab=trim0}
C {lab_pin.sym} 3100 -560 0 0 {name=l495 lab=vdd}
C {lab_pin.sym} 3100 -530 0 0 {name=l496 lab=leg_0}
T {off: gates to vdd} 3120 -570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 -400 0 0 {name=M117 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 900 -430 0 0 {name=l497 lab=icp}
C {lab_pin.sym} 860 -400 0 0 {name=l498 lab=trim1}
C {lab_pin.sym} 900 -400 0 0 {name=l499 lab=vss}
C {lab_pin.sym} 900 -370 0 0 {name=l500 lab=leg_1}
T {passes icp, gate load only} 920 -410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1320 -400 0 0 {name=M118 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1340 -430 0 0 {name=l501 lab=leg_1}
C {lab_pin.sym} 1300 -400 0 0 {name=l502 lab=trim1b}
C {lab_pin.sym} 1340 -400 0 0 {name=l503 lab=vdd}
C {lab_pin.sym} 1340 -370 0 0 {name=l504 lab=icp}
T {passes icp, gate load only} 1360 -410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1760 -400 0 0 {name=M119 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 -430 0 0 {name=l505 lab=vdd}
C {lab_pin.sym} 1740 -400 0 0 {name=l506 lab=trim1}
C {lab_pin.sym} 1780 -400 0 0 {name=l507 lab=vdd}
C {lab_pin.sym} 1780 -370 0 0 {name=l508 lab=leg_1}
T {off: gates to vdd} 1800 -410 0 0 0.2 0.2 {}
T {---- Down sources ----} 840 410 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3080 0 0 0 {name=M28 l=4u w=1u ng=1 m=3 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3100 -30 0 0 {name=l109 lab=vdd}
C {lab_pin.sym} 3060 0 0 0 {name=l110 lab=icp}
C {lab_pin.sym} 3100 0 0 0 {name=l111 lab=vdd}
C {lab_pin.sym} 3100 30 0 0 {name=l112 lab=ncas}
T {3 units: 1.7 uA for the cascode bias at codes 4 to 7} 3120 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3080 160 0 0 {name=M29 l=4u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3100 130 0 0 {name=l113 lab=ncas}
C {lab_pin.sym} 3060 160 0 0 {name=l114 lab=ncas}
C {lab_pin.sym} 3100 160 0 0 {name=l115 lab=vss}
C {lab_pin.sym} 3100 190 0 0 {name=l116 lab=vss}
T {weak diode: 0.18 V across the sources} 3120 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 480 0 0 {name=M30 l=0.5u w=2u ng=1 m=10 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 900 450 0 0 {name=l117 lab=nbias}
C {lab_pin.sym} 860 480 0 0 {name=l118 lab=ncas}
C {lab_pin.sym} 900 480 0 0 {name=l119 lab=vss}
C {lab_pin.sym} 900 510 0 0 {name=l120 lab=nmid}
T {cascode: flat over the window} 920 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 640 0 0 {name=M31 l=4u w=2u ng=1 m=10 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 900 610 0 0 {name=l121 lab=nmid}
C {lab_pin.sym} 860 640 0 0 {name=l122 lab=nbias}
C {lab_pin.sym} 900 640 0 0 {name=l123 lab=vss}
C {lab_pin.sym} 900 670 0 0 {name=l124 lab=nfoot}
T {10 units take the trimmed 17.5 uA} 920 630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 800 0 0 {name=M32 l=0.13u w=1u ng=1 m=10 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 900 770 0 0 {name=l125 lab=nfoot}
C {lab_pin.sym} 860 800 0 0 {name=l126 lab=pdb}
C {lab_pin.sym} 900 800 0 0 {name=l127 lab=vss}
C {lab_pin.sym} 900 830 0 0 {name=l128 lab=vss}
T {one switch a unit} 920 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1320 480 0 0 {name=M33 l=0.5u w=2u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1340 450 0 0 {name=l129 lab=pbias}
C {lab_pin.sym} 1300 480 0 0 {name=l130 lab=ncas}
C {lab_pin.sym} 1340 480 0 0 {name=l131 lab=vss}
C {lab_pin.sym} 1340 510 0 0 {name=l132 lab=nmidm}
T {cascode: flat over the window} 1360 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1320 640 0 0 {name=M34 l=4u w=2u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1340 610 0 0 {name=l133 lab=nmidm}
C {lab_pin.sym} 1300 640 0 0 {name=l134 lab=nbias}
C {lab_pin.sym} 1340 640 0 0 {name=l135 lab=vss}
C {lab_pin.sym} 1340 670 0 0 {name=l136 lab=nmirror}
T {2 units feed the up side} 1360 630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1320 800 0 0 {name=M35 l=0.13u w=1u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1340 770 0 0 {name=l137 lab=nmirror}
C {lab_pin.sym} 1300 800 0 0 {name=l138 lab=pdb}
C {lab_pin.sym} 1340 800 0 0 {name=l139 lab=vss}
C {lab_pin.sym} 1340 830 0 0 {name=l140 lab=vss}
T {one switch a unit} 1360 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1760 480 0 0 {name=M36 l=0.5u w=2u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 450 0 0 {name=l141 lab=ndrain}
C {lab_pin.sym} 1740 480 0 0 {name=l142 lab=ncas}
C {lab_pin.sym} 1780 480 0 0 {name=l143 lab=vss}
C {lab_pin.sym} 1780 510 0 0 {name=l144 lab=nmida}
T {cascode: flat over the window} 1800 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1760 640 0 0 {name=M37 l=4u w=2u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 610 0 0 {name=l145 lab=nmida}
C {lab_pin.sym} 1740 640 0 0 {name=l146 lab=nbias}
C {lab_pin.sym} 1780 640 0 0 {name=l147 lab=vss}
C {lab_pin.sym} 1780 670 0 0 {name=l148 lab=nfoota}
T {8 units, always on} 1800 630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1760 800 0 0 {name=M38 l=0.13u w=1u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 770 0 0 {name=l149 lab=nfoota}
C {lab_pin.sym} 1740 800 0 0 {name=l150 lab=pdb}
C {lab_pin.sym} 1780 800 0 0 {name=l151 lab=vss}
C {lab_pin.sym} 1780 830 0 0 {name=l152 lab=vss}
T {one switch a unit} 1800 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 480 0 0 {name=M39 l=0.5u w=2u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 450 0 0 {name=l153 lab=ndrain}
C {lab_pin.sym} 2180 480 0 0 {name=l154 lab=ncas}
C {lab_pin.sym} 2220 480 0 0 {name=l155 lab=vss}
C {lab_pin.sym} 2220 510 0 0 {name=l156 lab=nmidb}
T {cascode: flat over the window} 2240 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 640 0 0 {name=M40 l=4u w=2u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 610 0 0 {name=l157 lab=nmidb}
C {lab_pin.sym} 2180 640 0 0 {name=l158 lab=nbias}
C {lab_pin.sym} 2220 640 0 0 {name=l159 lab=vss}
C {lab_pin.sym} 2220 670 0 0 {name=l160 lab=nfootb}
T {4 more units at N = 12} 2240 630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 800 0 0 {name=M41 l=0.13u w=1u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 770 0 0 {name=l161 lab=nfootb}
C {lab_pin.sym} 2180 800 0 0 {name=l162 lab=mode}
C {lab_pin.sym} 2220 800 0 0 {name=l163 lab=vss}
C {lab_pin.sym} 2220 830 0 0 {name=l164 lab=vss}
T {one switch a unit} 2240 790 0 0 0.2 0.2 {}
T {---- Up sources ----} 840 1050 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1320 1280 0 0 {name=M42 l=4u w=8u ng=2 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1340 1250 0 0 {name=l165 lab=phead}
C {lab_pin.sym} 1300 1280 0 0 {name=l166 lab=pbias}
C {lab_pin.sym} 1340 1280 0 0 {name=l167 lab=vdd}
C {lab_pin.sym} 1340 1310 0 0 {name=l168 lab=pbias}
T {2 units, diode of the up side, W/L 2: headroom at code 15, 2 fingers as the units} 1360 1270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1320 1120 0 0 {name=M43 l=0.13u w=2u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1340 1090 0 0 {name=l169 lab=vdd}
C {lab_pin.sym} 1300 1120 0 0 {name=l170 lab=pd}
C {lab_pin.sym} 1340 1120 0 0 {name=l171 lab=vdd}
C {lab_pin.sym} 1340 1150 0 0 {name=l172 lab=phead}
T {matches the unit switches} 1360 1110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1760 1280 0 0 {name=M44 l=4u w=8u ng=2 m=8 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 1250 0 0 {name=l173 lab=pheada}
C {lab_pin.sym} 1740 1280 0 0 {name=l174 lab=pbias}
C {lab_pin.sym} 1780 1280 0 0 {name=l175 lab=vdd}
C {lab_pin.sym} 1780 1310 0 0 {name=l176 lab=pdrain}
T {8 units, always on, 2 fingers: shared drain, less pdrain} 1800 1270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1760 1120 0 0 {name=M45 l=0.13u w=2u ng=1 m=8 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 1090 0 0 {name=l177 lab=vdd}
C {lab_pin.sym} 1740 1120 0 0 {name=l178 lab=pd}
C {lab_pin.sym} 1780 1120 0 0 {name=l179 lab=vdd}
C {lab_pin.sym} 1780 1150 0 0 {name=l180 lab=pheada}
T {one switch a unit} 1800 1110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 1280 0 0 {name=M46 l=4u w=8u ng=2 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 1250 0 0 {name=l181 lab=pheadb}
C {lab_pin.sym} 2180 1280 0 0 {name=l182 lab=pbias}
C {lab_pin.sym} 2220 1280 0 0 {name=l183 lab=vdd}
C {lab_pin.sym} 2220 1310 0 0 {name=l184 lab=pdrain}
T {4 more units at N = 12, 2 fingers} 2240 1270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 1120 0 0 {name=M47 l=0.13u w=2u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 1090 0 0 {name=l185 lab=vdd}
C {lab_pin.sym} 2180 1120 0 0 {name=l186 lab=modeb}
C {lab_pin.sym} 2220 1120 0 0 {name=l187 lab=vdd}
C {lab_pin.sym} 2220 1150 0 0 {name=l188 lab=pheadb}
T {one switch a unit} 2240 1110 0 0 0.2 0.2 {}
T {---- Steering ----} 3040 410 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3080 480 0 0 {name=M48 l=0.13u w=12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3100 450 0 0 {name=l189 lab=pdrain}
C {lab_pin.sym} 3060 480 0 0 {name=l190 lab=upb}
C {lab_pin.sym} 3100 480 0 0 {name=l191 lab=vdd}
C {lab_pin.sym} 3100 510 0 0 {name=l192 lab=vctrl}
T {min L: short edges, 12u: pdrain settles within the pulse} 3120 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3520 480 0 0 {name=M49 l=0.13u w=12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3540 450 0 0 {name=l193 lab=pdrain}
C {lab_pin.sym} 3500 480 0 0 {name=l194 lab=up}
C {lab_pin.sym} 3540 480 0 0 {name=l195 lab=vdd}
C {lab_pin.sym} 3540 510 0 0 {name=l196 lab=dump}
T {matches M48} 3560 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3080 640 0 0 {name=M50 l=0.13u w=12u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3100 610 0 0 {name=l197 lab=vctrl}
C {lab_pin.sym} 3060 640 0 0 {name=l198 lab=dn}
C {lab_pin.sym} 3100 640 0 0 {name=l199 lab=vss}
C {lab_pin.sym} 3100 670 0 0 {name=l200 lab=ndrain}
T {min L: short edges, 12u: same charge injection as M48} 3120 630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3520 640 0 0 {name=M51 l=0.13u w=12u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3540 610 0 0 {name=l201 lab=dump}
C {lab_pin.sym} 3500 640 0 0 {name=l202 lab=dnb}
C {lab_pin.sym} 3540 640 0 0 {name=l203 lab=vss}
C {lab_pin.sym} 3540 670 0 0 {name=l204 lab=ndrain}
T {matches M50} 3560 630 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3960 160 0 0 {name=C1 model=cap_cmim w=36e-6 l=37e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3960 130 0 0 {name=l205 lab=dump}
C {lab_pin.sym} 3960 190 0 0 {name=l206 lab=vss}
T {2 pF holds dump through a 2 ns pulse} 4000 150 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 3960 800 0 0 {name=C2 model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 3960 770 0 0 {name=l207 lab=vctrl}
C {lab_pin.sym} 3960 830 0 0 {name=l208 lab=vss}
T {route to the VCO, est.} 4000 790 0 0 0.2 0.2 {}
T {---- Dump buffer ----} 4360 -230 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4400 960 0 0 {name=M52 l=8u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4420 930 0 0 {name=l209 lab=ntail}
C {lab_pin.sym} 4380 960 0 0 {name=l210 lab=nbias}
C {lab_pin.sym} 4420 960 0 0 {name=l211 lab=vss}
C {lab_pin.sym} 4420 990 0 0 {name=l212 lab=nfootc}
T {1 unit: 1.75 uA tail} 4440 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4400 1120 0 0 {name=M53 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4420 1090 0 0 {name=l213 lab=nfootc}
C {lab_pin.sym} 4380 1120 0 0 {name=l214 lab=pdb}
C {lab_pin.sym} 4420 1120 0 0 {name=l215 lab=vss}
C {lab_pin.sym} 4420 1150 0 0 {name=l216 lab=vss}
T {one switch a unit} 4440 1110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4840 960 0 0 {name=M54 l=8u w=4u ng=1 m=12 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4860 930 0 0 {name=l217 lab=ntail}
C {lab_pin.sym} 4820 960 0 0 {name=l218 lab=nbias}
C {lab_pin.sym} 4860 960 0 0 {name=l219 lab=vss}
C {lab_pin.sym} 4860 990 0 0 {name=l220 lab=nfootd}
T {12 units: force drive} 4880 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4840 1120 0 0 {name=M55 l=0.13u w=1u ng=1 m=12 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4860 1090 0 0 {name=l221 lab=nfootd}
C {lab_pin.sym} 4820 1120 0 0 {name=l222 lab=forced}
C {lab_pin.sym} 4860 1120 0 0 {name=l223 lab=vss}
C {lab_pin.sym} 4860 1150 0 0 {name=l224 lab=vss}
T {boost only when forced} 4880 1110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4400 800 0 0 {name=M56 l=0.5u w=16u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4420 770 0 0 {name=l225 lab=wing}
C {lab_pin.sym} 4380 800 0 0 {name=l226 lab=dump}
C {lab_pin.sym} 4420 800 0 0 {name=l227 lab=vss}
C {lab_pin.sym} 4420 830 0 0 {name=l228 lab=ntail}
T {wide: weak inversion, gm} 4440 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4840 800 0 0 {name=M57 l=0.5u w=16u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4860 770 0 0 {name=l229 lab=source}
C {lab_pin.sym} 4820 800 0 0 {name=l230 lab=buffer}
C {lab_pin.sym} 4860 800 0 0 {name=l231 lab=vss}
C {lab_pin.sym} 4860 830 0 0 {name=l232 lab=ntail}
T {matches M56} 4880 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5280 -160 0 0 {name=M58 l=4u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5300 -190 0 0 {name=l233 lab=pheadc}
C {lab_pin.sym} 5260 -160 0 0 {name=l234 lab=pbias}
C {lab_pin.sym} 5300 -160 0 0 {name=l235 lab=vdd}
C {lab_pin.sym} 5300 -130 0 0 {name=l236 lab=ptail}
T {1 unit: 1.75 uA tail} 5320 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5280 -320 0 0 {name=M59 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5300 -350 0 0 {name=l237 lab=vdd}
C {lab_pin.sym} 5260 -320 0 0 {name=l238 lab=pd}
C {lab_pin.sym} 5300 -320 0 0 {name=l239 lab=vdd}
C {lab_pin.sym} 5300 -290 0 0 {name=l240 lab=pheadc}
T {one switch a unit} 5320 -330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5720 -160 0 0 {name=M60 l=4u w=8u ng=1 m=12 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5740 -190 0 0 {name=l241 lab=pheadd}
C {lab_pin.sym} 5700 -160 0 0 {name=l242 lab=pbias}
C {lab_pin.sym} 5740 -160 0 0 {name=l243 lab=vdd}
C {lab_pin.sym} 5740 -130 0 0 {name=l244 lab=ptail}
T {12 units: force drive} 5760 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5720 -320 0 0 {name=M61 l=0.13u w=2u ng=1 m=12 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5740 -350 0 0 {name=l245 lab=vdd}
C {lab_pin.sym} 5700 -320 0 0 {name=l246 lab=forcedb}
C {lab_pin.sym} 5740 -320 0 0 {name=l247 lab=vdd}
C {lab_pin.sym} 5740 -290 0 0 {name=l248 lab=pheadd}
T {boost only when forced} 5760 -330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5280 0 0 0 {name=M62 l=0.5u w=32u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5300 -30 0 0 {name=l249 lab=ptail}
C {lab_pin.sym} 5260 0 0 0 {name=l250 lab=buffer}
C {lab_pin.sym} 5300 0 0 0 {name=l251 lab=ptail}
C {lab_pin.sym} 5300 30 0 0 {name=l252 lab=sink}
T {wide: weak inversion, gm} 5320 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5720 0 0 0 {name=M63 l=0.5u w=32u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5740 -30 0 0 {name=l253 lab=ptail}
C {lab_pin.sym} 5700 0 0 0 {name=l254 lab=dump}
C {lab_pin.sym} 5740 0 0 0 {name=l255 lab=ptail}
C {lab_pin.sym} 5740 30 0 0 {name=l256 lab=fold}
T {matches M62} 5760 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4400 160 0 0 {name=M64 l=1u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4420 130 0 0 {name=l257 lab=vdd}
C {lab_pin.sym} 4380 160 0 0 {name=l258 lab=wing}
C {lab_pin.sym} 4420 160 0 0 {name=l259 lab=vdd}
C {lab_pin.sym} 4420 190 0 0 {name=l260 lab=wing}
T {W/L 16: n-pair out of triode at vdd - 0.3 V} 4440 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4840 160 0 0 {name=M65 l=1u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4860 130 0 0 {name=l261 lab=vdd}
C {lab_pin.sym} 4820 160 0 0 {name=l262 lab=source}
C {lab_pin.sym} 4860 160 0 0 {name=l263 lab=vdd}
C {lab_pin.sym} 4860 190 0 0 {name=l264 lab=source}
T {matches M64} 4880 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5280 320 0 0 {name=M66 l=1u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5300 290 0 0 {name=l265 lab=vdd}
C {lab_pin.sym} 5260 320 0 0 {name=l266 lab=wing}
C {lab_pin.sym} 5300 320 0 0 {name=l267 lab=vdd}
C {lab_pin.sym} 5300 350 0 0 {name=l268 lab=sink}
T {1:1, folds the n-pair left side} 5320 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5720 320 0 0 {name=M67 l=1u w=16u ng=1 m=6 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5740 290 0 0 {name=l269 lab=vdd}
C {lab_pin.sym} 5700 320 0 0 {name=l270 lab=source}
C {lab_pin.sym} 5740 320 0 0 {name=l271 lab=vdd}
C {lab_pin.sym} 5740 350 0 0 {name=l272 lab=dump}
T {6x output: Gm and drive} 5760 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5280 640 0 0 {name=M68 l=2u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5300 610 0 0 {name=l273 lab=sink}
C {lab_pin.sym} 5260 640 0 0 {name=l274 lab=sink}
C {lab_pin.sym} 5300 640 0 0 {name=l275 lab=vss}
C {lab_pin.sym} 5300 670 0 0 {name=l276 lab=vss}
T {diode, input down to 0.3 V} 5320 630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4840 640 0 0 {name=M69 l=2u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4860 610 0 0 {name=l277 lab=fold}
C {lab_pin.sym} 4820 640 0 0 {name=l278 lab=fold}
C {lab_pin.sym} 4860 640 0 0 {name=l279 lab=vss}
C {lab_pin.sym} 4860 670 0 0 {name=l280 lab=vss}
T {matches M68} 4880 630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4400 640 0 0 {name=M70 l=2u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4420 610 0 0 {name=l281 lab=foldmid}
C {lab_pin.sym} 4380 640 0 0 {name=l282 lab=fold}
C {lab_pin.sym} 4420 640 0 0 {name=l283 lab=vss}
C {lab_pin.sym} 4420 670 0 0 {name=l284 lab=vss}
T {1:1, folds the p-pair right side} 4440 630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5720 480 0 0 {name=M71 l=1u w=16u ng=1 m=6 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5740 450 0 0 {name=l285 lab=dump}
C {lab_pin.sym} 5700 480 0 0 {name=l286 lab=mcas}
C {lab_pin.sym} 5740 480 0 0 {name=l287 lab=vss}
C {lab_pin.sym} 5740 510 0 0 {name=l288 lab=sinkmid}
T {cascode on mcas: M72 at the Vds of M68} 5760 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5720 640 0 0 {name=M72 l=2u w=8u ng=1 m=6 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5740 610 0 0 {name=l289 lab=sinkmid}
C {lab_pin.sym} 5700 640 0 0 {name=l290 lab=sink}
C {lab_pin.sym} 5740 640 0 0 {name=l291 lab=vss}
C {lab_pin.sym} 5740 670 0 0 {name=l292 lab=vss}
T {6x output: Gm and drive} 5760 630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4400 480 0 0 {name=M122 l=1u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4420 450 0 0 {name=l517 lab=source}
C {lab_pin.sym} 4380 480 0 0 {name=l518 lab=mcas}
C {lab_pin.sym} 4420 480 0 0 {name=l519 lab=vss}
C {lab_pin.sym} 4420 510 0 0 {name=l520 lab=foldmid}
T {cascode on mcas, 8u: least dump offset} 4440 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5280 800 0 0 {name=M123 l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5300 770 0 0 {name=l521 lab=mcopy}
C {lab_pin.sym} 5260 800 0 0 {name=l522 lab=sink}
C {lab_pin.sym} 5300 800 0 0 {name=l523 lab=vss}
C {lab_pin.sym} 5300 830 0 0 {name=l524 lab=vss}
T {half copy of M68: follows its current} 5320 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5280 960 0 0 {name=M124 l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5300 930 0 0 {name=l525 lab=vdd}
C {lab_pin.sym} 5260 960 0 0 {name=l526 lab=mcopy}
C {lab_pin.sym} 5300 960 0 0 {name=l527 lab=vdd}
C {lab_pin.sym} 5300 990 0 0 {name=l528 lab=mcopy}
T {mirror into the mcas diodes} 5320 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5720 800 0 0 {name=M125 l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5740 770 0 0 {name=l529 lab=vdd}
C {lab_pin.sym} 5700 800 0 0 {name=l530 lab=mcopy}
C {lab_pin.sym} 5740 800 0 0 {name=l531 lab=vdd}
C {lab_pin.sym} 5740 830 0 0 {name=l532 lab=mcas}
T {matches M124} 5760 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5280 1120 0 0 {name=M126 l=1u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5300 1090 0 0 {name=l533 lab=mcas}
C {lab_pin.sym} 5260 1120 0 0 {name=l534 lab=mcas}
C {lab_pin.sym} 5300 1120 0 0 {name=l535 lab=vss}
C {lab_pin.sym} 5300 1150 0 0 {name=l536 lab=mcasm}
T {M71's density: one Vgs above} 5320 1110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5720 1120 0 0 {name=M127 l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5740 1090 0 0 {name=l537 lab=mcasm}
C {lab_pin.sym} 5700 1120 0 0 {name=l538 lab=mcasm}
C {lab_pin.sym} 5740 1120 0 0 {name=l539 lab=vss}
C {lab_pin.sym} 5740 1150 0 0 {name=l540 lab=vss}
T {M68's density: its Vds} 5760 1110 0 0 0.2 0.2 {}
T {---- Force ----} 6120 -70 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 6160 0 0 0 {name=M73 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 6180 -30 0 0 {name=l293 lab=low}
C {lab_pin.sym} 6140 0 0 0 {name=l294 lab=force0b}
C {lab_pin.sym} 6180 0 0 0 {name=l295 lab=vss}
C {lab_pin.sym} 6180 30 0 0 {name=l296 lab=vctrl}
T {gate load only} 6200 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 6600 0 0 0 {name=M74 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 6620 -30 0 0 {name=l297 lab=vctrl}
C {lab_pin.sym} 6580 0 0 0 {name=l298 lab=force0}
C {lab_pin.sym} 6620 0 0 0 {name=l299 lab=vdd}
C {lab_pin.sym} 6620 30 0 0 {name=l300 lab=low}
T {gate load only} 6640 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 6160 160 0 0 {name=M75 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 6180 130 0 0 {name=l301 lab=low}
C {lab_pin.sym} 6140 160 0 0 {name=l302 lab=force0}
C {lab_pin.sym} 6180 160 0 0 {name=l303 lab=vss}
C {lab_pin.sym} 6180 190 0 0 {name=l304 lab=vlo}
T {gate load only} 6200 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 6600 160 0 0 {name=M76 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 6620 130 0 0 {name=l305 lab=vlo}
C {lab_pin.sym} 6580 160 0 0 {name=l306 lab=force0b}
C {lab_pin.sym} 6620 160 0 0 {name=l307 lab=vdd}
C {lab_pin.sym} 6620 190 0 0 {name=l308 lab=low}
T {gate load only} 6640 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 6160 320 0 0 {name=M77 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 6180 290 0 0 {name=l309 lab=high}
C {lab_pin.sym} 6140 320 0 0 {name=l310 lab=force0b}
C {lab_pin.sym} 6180 320 0 0 {name=l311 lab=vss}
C {lab_pin.sym} 6180 350 0 0 {name=l312 lab=vmid}
T {gate load only} 6200 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 6600 320 0 0 {name=M78 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 6620 290 0 0 {name=l313 lab=vmid}
C {lab_pin.sym} 6580 320 0 0 {name=l314 lab=force0}
C {lab_pin.sym} 6620 320 0 0 {name=l315 lab=vdd}
C {lab_pin.sym} 6620 350 0 0 {name=l316 lab=high}
T {gate load only} 6640 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 6160 480 0 0 {name=M79 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 6180 450 0 0 {name=l317 lab=high}
C {lab_pin.sym} 6140 480 0 0 {name=l318 lab=force0}
C {lab_pin.sym} 6180 480 0 0 {name=l319 lab=vss}
C {lab_pin.sym} 6180 510 0 0 {name=l320 lab=vhi}
T {gate load only} 6200 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 6600 480 0 0 {name=M80 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 6620 450 0 0 {name=l321 lab=vhi}
C {lab_pin.sym} 6580 480 0 0 {name=l322 lab=force0b}
C {lab_pin.sym} 6620 480 0 0 {name=l323 lab=vdd}
C {lab_pin.sym} 6620 510 0 0 {name=l324 lab=high}
T {gate load only} 6640 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 6160 640 0 0 {name=M81 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 6180 610 0 0 {name=l325 lab=buffer}
C {lab_pin.sym} 6140 640 0 0 {name=l326 lab=force1b}
C {lab_pin.sym} 6180 640 0 0 {name=l327 lab=vss}
C {lab_pin.sym} 6180 670 0 0 {name=l328 lab=low}
T {gate load only} 6200 630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 6600 640 0 0 {name=M82 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 6620 610 0 0 {name=l329 lab=low}
C {lab_pin.sym} 6580 640 0 0 {name=l330 lab=force1}
C {lab_pin.sym} 6620 640 0 0 {name=l331 lab=vdd}
C {lab_pin.sym} 6620 670 0 0 {name=l332 lab=buffer}
T {gate load only} 6640 630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 6160 800 0 0 {name=M83 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 6180 770 0 0 {name=l333 lab=buffer}
C {lab_pin.sym} 6140 800 0 0 {name=l334 lab=force1}
C {lab_pin.sym} 6180 800 0 0 {name=l335 lab=vss}
C {lab_pin.sym} 6180 830 0 0 {name=l336 lab=high}
T {gate load only} 6200 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 6600 800 0 0 {name=M84 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 6620 770 0 0 {name=l337 lab=high}
C {lab_pin.sym} 6580 800 0 0 {name=l338 lab=force1b}
C {lab_pin.sym} 6620 800 0 0 {name=l339 lab=vdd}
C {lab_pin.sym} 6620 830 0 0 {name=l340 lab=buffer}
T {gate load only} 6640 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 7040 0 0 0 {name=M85 l=0.13u w=12u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 7060 -30 0 0 {name=l341 lab=vctrl}
C {lab_pin.sym} 7020 0 0 0 {name=l342 lab=forced}
C {lab_pin.sym} 7060 0 0 0 {name=l343 lab=vss}
C {lab_pin.sym} 7060 30 0 0 {name=l344 lab=dump}
T {wide: 136 uA of force current, low R at vmid} 7080 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 7480 0 0 0 {name=M86 l=0.13u w=24u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 7500 -30 0 0 {name=l345 lab=dump}
C {lab_pin.sym} 7460 0 0 0 {name=l346 lab=forcedb}
C {lab_pin.sym} 7500 0 0 0 {name=l347 lab=vdd}
C {lab_pin.sym} 7500 30 0 0 {name=l348 lab=vctrl}
T {wide: 136 uA of force current, low R at vmid} 7520 -10 0 0 0.2 0.2 {}
