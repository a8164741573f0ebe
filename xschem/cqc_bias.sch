v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------
 cqc_bias.sch   Bias currents, force levels and pump reference
------------------------------------------------} -200 -420 0 0 0.3 0.3 {}
C {iopin.sym} -200 -280 0 0 {name=p1 lab=vdd}
C {iopin.sym} -200 -260 0 0 {name=p2 lab=vss}
C {ipin.sym} -200 -240 0 0 {name=p3 lab=pd}
C {opin.sym} -200 -220 0 0 {name=p4 lab=vlo}
C {opin.sym} -200 -200 0 0 {name=p5 lab=vmid}
C {opin.sym} -200 -180 0 0 {name=p6 lab=vhi}
C {iopin.sym} -200 -160 0 0 {name=p7 lab=icp}
C {iopin.sym} -200 -140 0 0 {name=p8 lab=ivco}
C {iopin.sym} -200 -120 0 0 {name=p9 lab=ipre}
T {---- Power-down ----} -40 -70 0 0 0.3 0.3 {}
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
C {sg13g2_pr/sg13_lv_pmos.sym} 0 320 0 0 {name=M3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 290 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} -20 320 0 0 {name=l10 lab=pdb}
C {lab_pin.sym} 20 320 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 20 350 0 0 {name=l12 lab=vp}
T {clamp: PMOS gates off} 40 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 480 0 0 {name=M4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 450 0 0 {name=l13 lab=vn}
C {lab_pin.sym} -20 480 0 0 {name=l14 lab=pd}
C {lab_pin.sym} 20 480 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 20 510 0 0 {name=l16 lab=vss}
T {clamp: NMOS gates off} 40 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 640 0 0 {name=M5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 610 0 0 {name=l17 lab=kick}
C {lab_pin.sym} -20 640 0 0 {name=l18 lab=pd}
C {lab_pin.sym} 20 640 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 20 670 0 0 {name=l20 lab=vss}
T {start-up held off in pd} 40 630 0 0 0.2 0.2 {}
T {---- Start-up ----} 400 -70 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 0 0 0 {name=M6 l=10u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 460 -30 0 0 {name=l21 lab=vdd}
C {lab_pin.sym} 420 0 0 0 {name=l22 lab=pd}
C {lab_pin.sym} 460 0 0 0 {name=l23 lab=vdd}
C {lab_pin.sym} 460 30 0 0 {name=l24 lab=kick}
T {weak pull-up, about 0.1 uA} 480 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 160 0 0 {name=M7 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 460 130 0 0 {name=l25 lab=kick}
C {lab_pin.sym} 420 160 0 0 {name=l26 lab=vn}
C {lab_pin.sym} 460 160 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 460 190 0 0 {name=l28 lab=vss}
T {beats the pull-up once biased} 480 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 320 0 0 {name=M8 l=1u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 460 290 0 0 {name=l29 lab=vp}
C {lab_pin.sym} 420 320 0 0 {name=l30 lab=kick}
C {lab_pin.sym} 460 320 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 460 350 0 0 {name=l32 lab=vn}
T {kick current into the core} 480 310 0 0 0.2 0.2 {}
T {---- Beta multiplier ----} 840 -70 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 0 0 0 {name=M9 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 900 -30 0 0 {name=l33 lab=vdd}
C {lab_pin.sym} 860 0 0 0 {name=l34 lab=vp}
C {lab_pin.sym} 900 0 0 0 {name=l35 lab=vdd}
C {lab_pin.sym} 900 30 0 0 {name=l36 lab=vn}
T {5 uA a branch, long L: supply rejection} 920 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1320 0 0 0 {name=M10 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1340 -30 0 0 {name=l37 lab=vdd}
C {lab_pin.sym} 1300 0 0 0 {name=l38 lab=vp}
C {lab_pin.sym} 1340 0 0 0 {name=l39 lab=vdd}
C {lab_pin.sym} 1340 30 0 0 {name=l40 lab=vp}
T {diode, matches M9} 1360 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 160 0 0 {name=M11 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 900 130 0 0 {name=l41 lab=vn}
C {lab_pin.sym} 860 160 0 0 {name=l42 lab=vn}
C {lab_pin.sym} 900 160 0 0 {name=l43 lab=vss}
C {lab_pin.sym} 900 190 0 0 {name=l44 lab=vss}
T {unit: matches the output mirrors} 920 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1320 160 0 0 {name=M12 l=2u w=2u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1340 130 0 0 {name=l45 lab=vp}
C {lab_pin.sym} 1300 160 0 0 {name=l46 lab=vn}
C {lab_pin.sym} 1340 160 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 1340 190 0 0 {name=l48 lab=degen}
T {4 units: K = 4} 1360 150 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1320 320 0 0 {name=R1 w=1e-6 l=74e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1320 290 0 0 {name=l49 lab=degen}
C {lab_pin.sym} 1320 350 0 0 {name=l50 lab=vss}
T {sets 5 uA with K = 4} 1360 310 0 0 0.2 0.2 {}
T {---- Outputs ----} 1720 -70 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1760 160 0 0 {name=M13 l=2u w=2u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 130 0 0 {name=l51 lab=ivco}
C {lab_pin.sym} 1740 160 0 0 {name=l52 lab=vn}
C {lab_pin.sym} 1780 160 0 0 {name=l53 lab=vss}
C {lab_pin.sym} 1780 190 0 0 {name=l54 lab=vss}
T {4 units: 20 uA} 1800 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 160 0 0 {name=M14 l=2u w=2u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 130 0 0 {name=l55 lab=ipre}
C {lab_pin.sym} 2180 160 0 0 {name=l56 lab=vn}
C {lab_pin.sym} 2220 160 0 0 {name=l57 lab=vss}
C {lab_pin.sym} 2220 190 0 0 {name=l58 lab=vss}
T {4 units: 20 uA} 2240 150 0 0 0.2 0.2 {}
T {---- Force levels ----} 2600 -70 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2640 0 0 0 {name=M15 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2660 -30 0 0 {name=l59 lab=vdd}
C {lab_pin.sym} 2620 0 0 0 {name=l60 lab=pd}
C {lab_pin.sym} 2660 0 0 0 {name=l61 lab=vdd}
C {lab_pin.sym} 2660 30 0 0 {name=l62 lab=top}
T {wide: drop under 1 mV} 2680 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2640 160 0 0 {name=R2 w=1e-6 l=116e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2640 130 0 0 {name=l63 lab=top}
C {lab_pin.sym} 2640 190 0 0 {name=l64 lab=vhi}
T {30 kOhm: 10 uA in the divider} 2680 150 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2640 320 0 0 {name=R3 w=1e-6 l=116e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2640 290 0 0 {name=l65 lab=vhi}
C {lab_pin.sym} 2640 350 0 0 {name=l66 lab=vmid}
T {30 kOhm, equal quarters of vdd} 2680 310 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2640 480 0 0 {name=R4 w=1e-6 l=116e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2640 450 0 0 {name=l67 lab=vmid}
C {lab_pin.sym} 2640 510 0 0 {name=l68 lab=vlo}
T {30 kOhm} 2680 470 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2640 640 0 0 {name=R5 w=1e-6 l=116e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2640 610 0 0 {name=l69 lab=vlo}
C {lab_pin.sym} 2640 670 0 0 {name=l70 lab=bottom}
T {30 kOhm} 2680 630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2640 800 0 0 {name=M16 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2660 770 0 0 {name=l71 lab=bottom}
C {lab_pin.sym} 2620 800 0 0 {name=l72 lab=pdb}
C {lab_pin.sym} 2660 800 0 0 {name=l73 lab=vss}
C {lab_pin.sym} 2660 830 0 0 {name=l74 lab=vss}
T {wide: drop under 1 mV} 2680 790 0 0 0.2 0.2 {}
T {---- Pump reference ----} 3040 -70 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3080 0 0 0 {name=M17 l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3100 -30 0 0 {name=l75 lab=vdd}
C {lab_pin.sym} 3060 0 0 0 {name=l76 lab=vp}
C {lab_pin.sym} 3100 0 0 0 {name=l77 lab=vdd}
C {lab_pin.sym} 3100 30 0 0 {name=l78 lab=tail}
T {half of M10: 2.5 uA tail} 3120 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3080 160 0 0 {name=M18 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3100 130 0 0 {name=l79 lab=tail}
C {lab_pin.sym} 3060 160 0 0 {name=l80 lab=sense}
C {lab_pin.sym} 3100 160 0 0 {name=l81 lab=tail}
C {lab_pin.sym} 3100 190 0 0 {name=l82 lab=fold}
T {wide pair: offset, headroom} 3120 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3520 160 0 0 {name=M19 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3540 130 0 0 {name=l83 lab=tail}
C {lab_pin.sym} 3500 160 0 0 {name=l84 lab=vlo}
C {lab_pin.sym} 3540 160 0 0 {name=l85 lab=tail}
C {lab_pin.sym} 3540 190 0 0 {name=l86 lab=first}
T {matches M18} 3560 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3080 320 0 0 {name=M20 l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3100 290 0 0 {name=l87 lab=fold}
C {lab_pin.sym} 3060 320 0 0 {name=l88 lab=fold}
C {lab_pin.sym} 3100 320 0 0 {name=l89 lab=vss}
C {lab_pin.sym} 3100 350 0 0 {name=l90 lab=vss}
T {long L: mirror offset} 3120 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3520 320 0 0 {name=M21 l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3540 290 0 0 {name=l91 lab=first}
C {lab_pin.sym} 3500 320 0 0 {name=l92 lab=fold}
C {lab_pin.sym} 3540 320 0 0 {name=l93 lab=vss}
C {lab_pin.sym} 3540 350 0 0 {name=l94 lab=vss}
T {matches M20} 3560 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3960 0 0 0 {name=M22 l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3980 -30 0 0 {name=l95 lab=vdd}
C {lab_pin.sym} 3940 0 0 0 {name=l96 lab=vp}
C {lab_pin.sym} 3980 0 0 0 {name=l97 lab=vdd}
C {lab_pin.sym} 3980 30 0 0 {name=l98 lab=drive}
T {2.5 uA second-stage load} 4000 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3960 160 0 0 {name=M23 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3980 130 0 0 {name=l99 lab=drive}
C {lab_pin.sym} 3940 160 0 0 {name=l100 lab=first}
C {lab_pin.sym} 3980 160 0 0 {name=l101 lab=vss}
C {lab_pin.sym} 3980 190 0 0 {name=l102 lab=vss}
T {2x M21: balanced first stage} 4000 150 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3960 320 0 0 {name=C1 model=cap_cmim w=14e-6 l=14e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3960 290 0 0 {name=l103 lab=drive}
C {lab_pin.sym} 3960 350 0 0 {name=l104 lab=first}
T {0.3 pF Miller: 20 MHz unity gain} 4000 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3960 480 0 0 {name=M24 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3980 450 0 0 {name=l105 lab=drive}
C {lab_pin.sym} 3940 480 0 0 {name=l106 lab=pd}
C {lab_pin.sym} 3980 480 0 0 {name=l107 lab=vss}
C {lab_pin.sym} 3980 510 0 0 {name=l108 lab=vss}
T {pd: icp off} 4000 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4400 160 0 0 {name=M25 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4420 130 0 0 {name=l109 lab=icp}
C {lab_pin.sym} 4380 160 0 0 {name=l110 lab=drive}
C {lab_pin.sym} 4420 160 0 0 {name=l111 lab=vss}
C {lab_pin.sym} 4420 190 0 0 {name=l112 lab=sense}
T {follower: 17.5 uA} 4440 150 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 4400 320 0 0 {name=R6 w=1e-6 l=66.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 4400 290 0 0 {name=l113 lab=sense}
C {lab_pin.sym} 4400 350 0 0 {name=l114 lab=vss}
T {17.1 kOhm, same rppd width as the filter} 4440 310 0 0 0.2 0.2 {}
