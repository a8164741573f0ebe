v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {--------------------------------------------------------
 cqc_vco_vi.sch   Control voltage to split ring header bias
--------------------------------------------------------} -200 -400 0 0 0.3 0.3 {}
C {iopin.sym} -200 -300 0 0 {name=p1 lab=vdd}
C {iopin.sym} -200 -280 0 0 {name=p2 lab=vss}
C {ipin.sym} -200 -260 0 0 {name=p3 lab=pd}
C {ipin.sym} -200 -240 0 0 {name=p4 lab=settle}
C {ipin.sym} -200 -220 0 0 {name=p5 lab=vctrl}
C {ipin.sym} -200 -200 0 0 {name=p6 lab=band0}
C {ipin.sym} -200 -180 0 0 {name=p7 lab=band1}
C {ipin.sym} -200 -160 0 0 {name=p8 lab=band2}
C {ipin.sym} -200 -140 0 0 {name=p9 lab=band3}
C {iopin.sym} -200 -120 0 0 {name=p10 lab=ivco}
C {opin.sym} -200 -100 0 0 {name=p11 lab=vbf}
C {opin.sym} -200 -80 0 0 {name=p12 lab=vbc}
C {opin.sym} -200 -60 0 0 {name=p13 lab=pdb}
C {opin.sym} -200 -40 0 0 {name=p14 lab=bandb0}
C {opin.sym} -200 -20 0 0 {name=p15 lab=bandb1}
C {opin.sym} -200 0 0 0 {name=p16 lab=bandb2}
C {opin.sym} -200 20 0 0 {name=p17 lab=bandb3}
T {Control inverters} 0 -320 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -200 0 0 {name=M1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 -230 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 120 -170 0 0 {name=l2 lab=pdb}
C {lab_pin.sym} 80 -200 0 0 {name=l3 lab=pd}
C {lab_pin.sym} 120 -200 0 0 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 0 0 0 {name=M2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 -30 0 0 {name=l5 lab=pdb}
C {lab_pin.sym} 120 30 0 0 {name=l6 lab=vss}
C {lab_pin.sym} 80 0 0 0 {name=l7 lab=pd}
C {lab_pin.sym} 120 0 0 0 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -200 0 0 {name=M3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -230 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 420 -170 0 0 {name=l10 lab=bandb0}
C {lab_pin.sym} 380 -200 0 0 {name=l11 lab=band0}
C {lab_pin.sym} 420 -200 0 0 {name=l12 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=M4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l13 lab=bandb0}
C {lab_pin.sym} 420 30 0 0 {name=l14 lab=vss}
C {lab_pin.sym} 380 0 0 0 {name=l15 lab=band0}
C {lab_pin.sym} 420 0 0 0 {name=l16 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -200 0 0 {name=M5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -230 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} 720 -170 0 0 {name=l18 lab=bandb1}
C {lab_pin.sym} 680 -200 0 0 {name=l19 lab=band1}
C {lab_pin.sym} 720 -200 0 0 {name=l20 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 0 0 0 {name=M6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 -30 0 0 {name=l21 lab=bandb1}
C {lab_pin.sym} 720 30 0 0 {name=l22 lab=vss}
C {lab_pin.sym} 680 0 0 0 {name=l23 lab=band1}
C {lab_pin.sym} 720 0 0 0 {name=l24 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -200 0 0 {name=M7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -230 0 0 {name=l25 lab=vdd}
C {lab_pin.sym} 1020 -170 0 0 {name=l26 lab=bandb2}
C {lab_pin.sym} 980 -200 0 0 {name=l27 lab=band2}
C {lab_pin.sym} 1020 -200 0 0 {name=l28 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 0 0 0 {name=M8 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 0 {name=l29 lab=bandb2}
C {lab_pin.sym} 1020 30 0 0 {name=l30 lab=vss}
C {lab_pin.sym} 980 0 0 0 {name=l31 lab=band2}
C {lab_pin.sym} 1020 0 0 0 {name=l32 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -200 0 0 {name=M9 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 -230 0 0 {name=l33 lab=vdd}
C {lab_pin.sym} 1320 -170 0 0 {name=l34 lab=bandb3}
C {lab_pin.sym} 1280 -200 0 0 {name=l35 lab=band3}
C {lab_pin.sym} 1320 -200 0 0 {name=l36 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 0 0 0 {name=M10 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 -30 0 0 {name=l37 lab=bandb3}
C {lab_pin.sym} 1320 30 0 0 {name=l38 lab=vss}
C {lab_pin.sym} 1280 0 0 0 {name=l39 lab=band3}
C {lab_pin.sym} 1320 0 0 0 {name=l40 lab=vss}
T {Filter bypass enable} 1600 -320 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 -200 0 0 {name=M11 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 -230 0 0 {name=l41 lab=vdd}
C {lab_pin.sym} 1720 -170 0 0 {name=l42 lab=fastb}
C {lab_pin.sym} 1680 -200 0 0 {name=l43 lab=settle}
C {lab_pin.sym} 1720 -200 0 0 {name=l44 lab=vdd}
T {settle and not pd} 1740 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 0 0 0 {name=M12 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 -30 0 0 {name=l45 lab=vdd}
C {lab_pin.sym} 1720 30 0 0 {name=l46 lab=fastb}
C {lab_pin.sym} 1680 0 0 0 {name=l47 lab=pdb}
C {lab_pin.sym} 1720 0 0 0 {name=l48 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 -200 0 0 {name=M13 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 -230 0 0 {name=l49 lab=fastb}
C {lab_pin.sym} 2020 -170 0 0 {name=l50 lab=nand}
C {lab_pin.sym} 1980 -200 0 0 {name=l51 lab=settle}
C {lab_pin.sym} 2020 -200 0 0 {name=l52 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 0 0 0 {name=M14 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 0 {name=l53 lab=nand}
C {lab_pin.sym} 2020 30 0 0 {name=l54 lab=vss}
C {lab_pin.sym} 1980 0 0 0 {name=l55 lab=pdb}
C {lab_pin.sym} 2020 0 0 0 {name=l56 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 -200 0 0 {name=M15 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2320 -230 0 0 {name=l57 lab=vdd}
C {lab_pin.sym} 2320 -170 0 0 {name=l58 lab=fast}
C {lab_pin.sym} 2280 -200 0 0 {name=l59 lab=fastb}
C {lab_pin.sym} 2320 -200 0 0 {name=l60 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 0 0 0 {name=M16 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 -30 0 0 {name=l61 lab=fast}
C {lab_pin.sym} 2320 30 0 0 {name=l62 lab=vss}
C {lab_pin.sym} 2280 0 0 0 {name=l63 lab=fastb}
C {lab_pin.sym} 2320 0 0 0 {name=l64 lab=vss}
T {Gain leg enables} 2600 -320 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 -200 0 0 {name=M17 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2720 -230 0 0 {name=l65 lab=vdd}
C {lab_pin.sym} 2720 -170 0 0 {name=l66 lab=enp0}
C {lab_pin.sym} 2680 -200 0 0 {name=l67 lab=band0}
C {lab_pin.sym} 2720 -200 0 0 {name=l68 lab=vdd}
T {band bit clear and pd clear} 2740 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 0 0 0 {name=M18 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2720 -30 0 0 {name=l69 lab=enp0}
C {lab_pin.sym} 2720 30 0 0 {name=l70 lab=en0}
C {lab_pin.sym} 2680 0 0 0 {name=l71 lab=pd}
C {lab_pin.sym} 2720 0 0 0 {name=l72 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 -200 0 0 {name=M19 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 -230 0 0 {name=l73 lab=en0}
C {lab_pin.sym} 3020 -170 0 0 {name=l74 lab=vss}
C {lab_pin.sym} 2980 -200 0 0 {name=l75 lab=band0}
C {lab_pin.sym} 3020 -200 0 0 {name=l76 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 0 0 0 {name=M20 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 -30 0 0 {name=l77 lab=en0}
C {lab_pin.sym} 3020 30 0 0 {name=l78 lab=vss}
C {lab_pin.sym} 2980 0 0 0 {name=l79 lab=pd}
C {lab_pin.sym} 3020 0 0 0 {name=l80 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3300 -200 0 0 {name=M21 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3320 -230 0 0 {name=l81 lab=vdd}
C {lab_pin.sym} 3320 -170 0 0 {name=l82 lab=enp1}
C {lab_pin.sym} 3280 -200 0 0 {name=l83 lab=band1}
C {lab_pin.sym} 3320 -200 0 0 {name=l84 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 3300 0 0 0 {name=M22 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3320 -30 0 0 {name=l85 lab=enp1}
C {lab_pin.sym} 3320 30 0 0 {name=l86 lab=en1}
C {lab_pin.sym} 3280 0 0 0 {name=l87 lab=pd}
C {lab_pin.sym} 3320 0 0 0 {name=l88 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 -200 0 0 {name=M23 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3620 -230 0 0 {name=l89 lab=en1}
C {lab_pin.sym} 3620 -170 0 0 {name=l90 lab=vss}
C {lab_pin.sym} 3580 -200 0 0 {name=l91 lab=band1}
C {lab_pin.sym} 3620 -200 0 0 {name=l92 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 0 0 0 {name=M24 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3620 -30 0 0 {name=l93 lab=en1}
C {lab_pin.sym} 3620 30 0 0 {name=l94 lab=vss}
C {lab_pin.sym} 3580 0 0 0 {name=l95 lab=pd}
C {lab_pin.sym} 3620 0 0 0 {name=l96 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3900 -200 0 0 {name=M25 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3920 -230 0 0 {name=l97 lab=vdd}
C {lab_pin.sym} 3920 -170 0 0 {name=l98 lab=enp2}
C {lab_pin.sym} 3880 -200 0 0 {name=l99 lab=band2}
C {lab_pin.sym} 3920 -200 0 0 {name=l100 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 3900 0 0 0 {name=M26 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3920 -30 0 0 {name=l101 lab=enp2}
C {lab_pin.sym} 3920 30 0 0 {name=l102 lab=en2}
C {lab_pin.sym} 3880 0 0 0 {name=l103 lab=pd}
C {lab_pin.sym} 3920 0 0 0 {name=l104 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 4200 -200 0 0 {name=M27 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4220 -230 0 0 {name=l105 lab=en2}
C {lab_pin.sym} 4220 -170 0 0 {name=l106 lab=vss}
C {lab_pin.sym} 4180 -200 0 0 {name=l107 lab=band2}
C {lab_pin.sym} 4220 -200 0 0 {name=l108 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 4200 0 0 0 {name=M28 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4220 -30 0 0 {name=l109 lab=en2}
C {lab_pin.sym} 4220 30 0 0 {name=l110 lab=vss}
C {lab_pin.sym} 4180 0 0 0 {name=l111 lab=pd}
C {lab_pin.sym} 4220 0 0 0 {name=l112 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 4500 -200 0 0 {name=M29 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4520 -230 0 0 {name=l113 lab=vdd}
C {lab_pin.sym} 4520 -170 0 0 {name=l114 lab=enp3}
C {lab_pin.sym} 4480 -200 0 0 {name=l115 lab=band3}
C {lab_pin.sym} 4520 -200 0 0 {name=l116 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 4500 0 0 0 {name=M30 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4520 -30 0 0 {name=l117 lab=enp3}
C {lab_pin.sym} 4520 30 0 0 {name=l118 lab=en3}
C {lab_pin.sym} 4480 0 0 0 {name=l119 lab=pd}
C {lab_pin.sym} 4520 0 0 0 {name=l120 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 4800 -200 0 0 {name=M31 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4820 -230 0 0 {name=l121 lab=en3}
C {lab_pin.sym} 4820 -170 0 0 {name=l122 lab=vss}
C {lab_pin.sym} 4780 -200 0 0 {name=l123 lab=band3}
C {lab_pin.sym} 4820 -200 0 0 {name=l124 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 4800 0 0 0 {name=M32 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4820 -30 0 0 {name=l125 lab=en3}
C {lab_pin.sym} 4820 30 0 0 {name=l126 lab=vss}
C {lab_pin.sym} 4780 0 0 0 {name=l127 lab=pd}
C {lab_pin.sym} 4820 0 0 0 {name=l128 lab=vss}
T {Bias input and band reference} 5100 -320 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5200 -200 0 0 {name=M33 l=3u w=24u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5220 -230 0 0 {name=l129 lab=vdd}
C {lab_pin.sym} 5220 -170 0 0 {name=l130 lab=ivco}
C {lab_pin.sym} 5180 -200 0 0 {name=l131 lab=ivco}
C {lab_pin.sym} 5220 -200 0 0 {name=l132 lab=vdd}
T {long: matches the mix} 5240 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5200 0 0 0 {name=M34 l=3u w=12u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5220 -30 0 0 {name=l133 lab=vdd}
C {lab_pin.sym} 5220 30 0 0 {name=l134 lab=mirror}
C {lab_pin.sym} 5180 0 0 0 {name=l135 lab=mirror}
C {lab_pin.sym} 5220 0 0 0 {name=l136 lab=vdd}
T {band reference} 5240 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5500 -200 0 0 {name=M35 l=3u w=12u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5520 -230 0 0 {name=l137 lab=vdd}
C {lab_pin.sym} 5520 -170 0 0 {name=l138 lab=drain}
C {lab_pin.sym} 5480 -200 0 0 {name=l139 lab=mirror}
C {lab_pin.sym} 5520 -200 0 0 {name=l140 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 5500 0 0 0 {name=M36 l=1u w=12u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5520 -30 0 0 {name=l141 lab=mirror}
C {lab_pin.sym} 5520 30 0 0 {name=l142 lab=top}
C {lab_pin.sym} 5480 0 0 0 {name=l143 lab=drain}
C {lab_pin.sym} 5520 0 0 0 {name=l144 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 5800 -200 0 0 {name=M37 l=1u w=12u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5820 -230 0 0 {name=l145 lab=drain}
C {lab_pin.sym} 5820 -170 0 0 {name=l146 lab=vss}
C {lab_pin.sym} 5780 -200 0 0 {name=l147 lab=top}
C {lab_pin.sym} 5820 -200 0 0 {name=l148 lab=vss}
T {Vgs across R: falls when hot} 5840 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 5820 0 0 0 {name=R1 w=0.5e-6 l=70e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 5820 -30 0 0 {name=l149 lab=top}
C {lab_pin.sym} 5820 30 0 0 {name=l150 lab=vss}
T {36 kOhm} 5840 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 6100 -200 0 0 {name=M38 l=10u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 6120 -230 0 0 {name=l151 lab=vdd}
C {lab_pin.sym} 6120 -170 0 0 {name=l152 lab=drain}
C {lab_pin.sym} 6080 -200 0 0 {name=l153 lab=pd}
C {lab_pin.sym} 6120 -200 0 0 {name=l154 lab=vdd}
T {weak: off in pd} 6140 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 6100 0 0 0 {name=M39 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 6120 -30 0 0 {name=l155 lab=drain}
C {lab_pin.sym} 6120 30 0 0 {name=l156 lab=vss}
C {lab_pin.sym} 6080 0 0 0 {name=l157 lab=pd}
C {lab_pin.sym} 6120 0 0 0 {name=l158 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 6400 -200 0 0 {name=M40 l=3u w=3.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 6420 -230 0 0 {name=l159 lab=vdd}
C {lab_pin.sym} 6420 -170 0 0 {name=l160 lab=mix}
C {lab_pin.sym} 6380 -200 0 0 {name=l161 lab=ivco}
C {lab_pin.sym} 6420 -200 0 0 {name=l162 lab=vdd}
T {rising share: sets the drift} 6440 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 6400 0 0 0 {name=M41 l=3u w=16.3u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 6420 -30 0 0 {name=l163 lab=vdd}
C {lab_pin.sym} 6420 30 0 0 {name=l164 lab=mix}
C {lab_pin.sym} 6380 0 0 0 {name=l165 lab=mirror}
C {lab_pin.sym} 6420 0 0 0 {name=l166 lab=vdd}
T {falling share} 6440 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 6700 -200 0 0 {name=M42 l=3u w=12u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 6720 -230 0 0 {name=l167 lab=mix}
C {lab_pin.sym} 6720 -170 0 0 {name=l168 lab=mixb}
C {lab_pin.sym} 6680 -200 0 0 {name=l169 lab=mix}
C {lab_pin.sym} 6720 -200 0 0 {name=l170 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 6700 0 0 0 {name=M43 l=3u w=12u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 6720 -30 0 0 {name=l171 lab=mixb}
C {lab_pin.sym} 6720 30 0 0 {name=l172 lab=vss}
C {lab_pin.sym} 6680 0 0 0 {name=l173 lab=mixb}
C {lab_pin.sym} 6720 0 0 0 {name=l174 lab=vss}
C {sg13g2_pr/rppd.sym} 7020 -200 0 0 {name=R2 w=0.5e-6 l=125e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 7020 -230 0 0 {name=l175 lab=mixb}
C {lab_pin.sym} 7020 -170 0 0 {name=l176 lab=filtered_mixb}
T {65 kOhm: 160 kHz with 15 pF} 7040 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 7020 0 0 0 {name=C1 model=cap_cmim w=50e-6 l=50e-6 m=4 spiceprefix=X}
C {lab_pin.sym} 7020 -30 0 0 {name=l177 lab=filtered_mixb}
C {lab_pin.sym} 7020 30 0 0 {name=l178 lab=vss}
T {15 pF} 7040 -10 0 0 0.2 0.2 {}
T {Fixed share: legs into the fixed diode} 7300 -320 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 7400 -200 0 0 {name=M44 l=3u w=63.34u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 7420 -230 0 0 {name=l179 lab=fbase}
C {lab_pin.sym} 7420 -170 0 0 {name=l180 lab=vss}
C {lab_pin.sym} 7380 -200 0 0 {name=l181 lab=filtered_mixb}
C {lab_pin.sym} 7420 -200 0 0 {name=l182 lab=vss}
T {base: band 0 at 310 MHz} 7440 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 7400 0 0 0 {name=M45 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 7420 -30 0 0 {name=l183 lab=vfd}
C {lab_pin.sym} 7420 30 0 0 {name=l184 lab=fbase}
C {lab_pin.sym} 7380 0 0 0 {name=l185 lab=pdb}
C {lab_pin.sym} 7420 0 0 0 {name=l186 lab=vss}
T {switch} 7440 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 7700 -200 0 0 {name=M46 l=3u w=3.928u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 7720 -230 0 0 {name=l187 lab=fleg0}
C {lab_pin.sym} 7720 -170 0 0 {name=l188 lab=vss}
C {lab_pin.sym} 7680 -200 0 0 {name=l189 lab=filtered_mixb}
C {lab_pin.sym} 7720 -200 0 0 {name=l190 lab=vss}
T {binary, weighted to the steps} 7740 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 7700 0 0 0 {name=M47 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 7720 -30 0 0 {name=l191 lab=vfd}
C {lab_pin.sym} 7720 30 0 0 {name=l192 lab=fleg0}
C {lab_pin.sym} 7680 0 0 0 {name=l193 lab=band0}
C {lab_pin.sym} 7720 0 0 0 {name=l194 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 8000 -200 0 0 {name=M48 l=3u w=7.856u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 8020 -230 0 0 {name=l195 lab=fleg1}
C {lab_pin.sym} 8020 -170 0 0 {name=l196 lab=vss}
C {lab_pin.sym} 7980 -200 0 0 {name=l197 lab=filtered_mixb}
C {lab_pin.sym} 8020 -200 0 0 {name=l198 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 8000 0 0 0 {name=M49 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 8020 -30 0 0 {name=l199 lab=vfd}
C {lab_pin.sym} 8020 30 0 0 {name=l200 lab=fleg1}
C {lab_pin.sym} 7980 0 0 0 {name=l201 lab=band1}
C {lab_pin.sym} 8020 0 0 0 {name=l202 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 8300 -200 0 0 {name=M50 l=3u w=15.71u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 8320 -230 0 0 {name=l203 lab=fleg2}
C {lab_pin.sym} 8320 -170 0 0 {name=l204 lab=vss}
C {lab_pin.sym} 8280 -200 0 0 {name=l205 lab=filtered_mixb}
C {lab_pin.sym} 8320 -200 0 0 {name=l206 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 8300 0 0 0 {name=M51 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 8320 -30 0 0 {name=l207 lab=vfd}
C {lab_pin.sym} 8320 30 0 0 {name=l208 lab=fleg2}
C {lab_pin.sym} 8280 0 0 0 {name=l209 lab=band2}
C {lab_pin.sym} 8320 0 0 0 {name=l210 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 8600 -200 0 0 {name=M52 l=3u w=31.42u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 8620 -230 0 0 {name=l211 lab=fleg3}
C {lab_pin.sym} 8620 -170 0 0 {name=l212 lab=vss}
C {lab_pin.sym} 8580 -200 0 0 {name=l213 lab=filtered_mixb}
C {lab_pin.sym} 8620 -200 0 0 {name=l214 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 8600 0 0 0 {name=M53 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 8620 -30 0 0 {name=l215 lab=vfd}
C {lab_pin.sym} 8620 30 0 0 {name=l216 lab=fleg3}
C {lab_pin.sym} 8580 0 0 0 {name=l217 lab=band3}
C {lab_pin.sym} 8620 0 0 0 {name=l218 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 8900 -200 0 0 {name=M54 l=0.5u w=32u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 8920 -230 0 0 {name=l219 lab=vdd}
C {lab_pin.sym} 8920 -170 0 0 {name=l220 lab=vfd}
C {lab_pin.sym} 8880 -200 0 0 {name=l221 lab=vfd}
C {lab_pin.sym} 8920 -200 0 0 {name=l222 lab=vdd}
T {1:8 of the fixed headers} 8940 -210 0 0 0.2 0.2 {}
T {Fixed gate filter} 9200 -320 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 9300 -200 0 0 {name=M55 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 9320 -230 0 0 {name=l223 lab=vfd}
C {lab_pin.sym} 9320 -170 0 0 {name=l224 lab=isolated}
C {lab_pin.sym} 9280 -200 0 0 {name=l225 lab=pdb}
C {lab_pin.sym} 9320 -200 0 0 {name=l226 lab=vss}
T {opens in pd: holds vbf} 9340 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 9300 0 0 0 {name=M56 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 9320 -30 0 0 {name=l227 lab=isolated}
C {lab_pin.sym} 9320 30 0 0 {name=l228 lab=vfd}
C {lab_pin.sym} 9280 0 0 0 {name=l229 lab=pd}
C {lab_pin.sym} 9320 0 0 0 {name=l230 lab=vdd}
C {sg13g2_pr/rppd.sym} 9620 -200 0 0 {name=R3 w=0.5e-6 l=389e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 9620 -230 0 0 {name=l231 lab=isolated}
C {lab_pin.sym} 9620 -170 0 0 {name=l232 lab=vbf}
T {200 kOhm: 10 kHz, and 1 mV at 5 nA of leakage} 9640 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 9620 0 0 0 {name=C2 model=cap_cmim w=80e-6 l=80e-6 m=8 spiceprefix=X}
C {lab_pin.sym} 9620 -30 0 0 {name=l233 lab=vbf}
C {lab_pin.sym} 9620 30 0 0 {name=l234 lab=vdd}
T {77 pF to vdd: small kicks from the headers, rejects supply} 9640 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 9900 -200 0 0 {name=M57 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 9920 -230 0 0 {name=l235 lab=vfd}
C {lab_pin.sym} 9920 -170 0 0 {name=l236 lab=vbf}
C {lab_pin.sym} 9880 -200 0 0 {name=l237 lab=fast}
C {lab_pin.sym} 9920 -200 0 0 {name=l238 lab=vss}
T {bypass: vbf within 1 mV in 3.9 us from vdd (ss), long for low leakage} 9940 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 9900 0 0 0 {name=M58 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 9920 -30 0 0 {name=l239 lab=vbf}
C {lab_pin.sym} 9920 30 0 0 {name=l240 lab=vfd}
C {lab_pin.sym} 9880 0 0 0 {name=l241 lab=fastb}
C {lab_pin.sym} 9920 0 0 0 {name=l242 lab=vdd}
T {Controlled diode} 10200 -320 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 10300 -200 0 0 {name=M59 l=1u w=240u ng=24 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 10320 -230 0 0 {name=l243 lab=vdd}
C {lab_pin.sym} 10320 -170 0 0 {name=l244 lab=vbc}
C {lab_pin.sym} 10280 -200 0 0 {name=l245 lab=vbc}
C {lab_pin.sym} 10320 -200 0 0 {name=l246 lab=vdd}
T {1:1 with the controlled headers, wide: vbc high for the legs} 10340 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 10300 0 0 0 {name=M60 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 10320 -30 0 0 {name=l247 lab=vdd}
C {lab_pin.sym} 10320 30 0 0 {name=l248 lab=vbc}
C {lab_pin.sym} 10280 0 0 0 {name=l249 lab=pdb}
C {lab_pin.sym} 10320 0 0 0 {name=l250 lab=vdd}
T {headers off in pd} 10340 -10 0 0 0.2 0.2 {}
T {Transconductor: base and gain legs, in circuit when the band bit is 0} 10600 -320 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 10700 -200 0 0 {name=M61 l=0.5u w=96u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 10720 -230 0 0 {name=l251 lab=vbc}
C {lab_pin.sym} 10720 -170 0 0 {name=l252 lab=tbase}
C {lab_pin.sym} 10680 -200 0 0 {name=l253 lab=vctrl}
C {lab_pin.sym} 10720 -200 0 0 {name=l254 lab=vss}
T {base: Kvco of band 15} 10740 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 10720 0 0 0 {name=R5 w=4e-6 l=37.81e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 10720 -30 0 0 {name=l255 lab=tbase}
C {lab_pin.sym} 10720 30 0 0 {name=l256 lab=sbase}
T {2.6 kOhm sets the gain} 10740 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 10700 200 0 0 {name=M62 l=0.13u w=24u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 10720 170 0 0 {name=l257 lab=sbase}
C {lab_pin.sym} 10720 230 0 0 {name=l258 lab=vss}
C {lab_pin.sym} 10680 200 0 0 {name=l259 lab=pdb}
C {lab_pin.sym} 10720 200 0 0 {name=l260 lab=vss}
T {switch below R: full drive} 10740 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 11000 -200 0 0 {name=M63 l=0.5u w=8.88u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 11020 -230 0 0 {name=l261 lab=vbc}
C {lab_pin.sym} 11020 -170 0 0 {name=l262 lab=tleg0}
C {lab_pin.sym} 10980 -200 0 0 {name=l263 lab=vctrl}
C {lab_pin.sym} 11020 -200 0 0 {name=l264 lab=vss}
T {1/11 of base, binary: Kvco flat} 11040 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 11020 0 0 0 {name=R6 w=0.5e-6 l=51.09e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 11020 -30 0 0 {name=l265 lab=tleg0}
C {lab_pin.sym} 11020 30 0 0 {name=l266 lab=sleg0}
C {sg13g2_pr/sg13_lv_nmos.sym} 11000 200 0 0 {name=M64 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 11020 170 0 0 {name=l267 lab=sleg0}
C {lab_pin.sym} 11020 230 0 0 {name=l268 lab=vss}
C {lab_pin.sym} 10980 200 0 0 {name=l269 lab=en0}
C {lab_pin.sym} 11020 200 0 0 {name=l270 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 11300 -200 0 0 {name=M65 l=0.5u w=17.76u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 11320 -230 0 0 {name=l271 lab=vbc}
C {lab_pin.sym} 11320 -170 0 0 {name=l272 lab=tleg1}
C {lab_pin.sym} 11280 -200 0 0 {name=l273 lab=vctrl}
C {lab_pin.sym} 11320 -200 0 0 {name=l274 lab=vss}
C {sg13g2_pr/rppd.sym} 11320 0 0 0 {name=R7 w=1e-6 l=51.09e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 11320 -30 0 0 {name=l275 lab=tleg1}
C {lab_pin.sym} 11320 30 0 0 {name=l276 lab=sleg1}
C {sg13g2_pr/sg13_lv_nmos.sym} 11300 200 0 0 {name=M66 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 11320 170 0 0 {name=l277 lab=sleg1}
C {lab_pin.sym} 11320 230 0 0 {name=l278 lab=vss}
C {lab_pin.sym} 11280 200 0 0 {name=l279 lab=en1}
C {lab_pin.sym} 11320 200 0 0 {name=l280 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 11600 -200 0 0 {name=M67 l=0.5u w=35.52u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 11620 -230 0 0 {name=l281 lab=vbc}
C {lab_pin.sym} 11620 -170 0 0 {name=l282 lab=tleg2}
C {lab_pin.sym} 11580 -200 0 0 {name=l283 lab=vctrl}
C {lab_pin.sym} 11620 -200 0 0 {name=l284 lab=vss}
C {sg13g2_pr/rppd.sym} 11620 0 0 0 {name=R8 w=2e-6 l=51.09e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 11620 -30 0 0 {name=l285 lab=tleg2}
C {lab_pin.sym} 11620 30 0 0 {name=l286 lab=sleg2}
C {sg13g2_pr/sg13_lv_nmos.sym} 11600 200 0 0 {name=M68 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 11620 170 0 0 {name=l287 lab=sleg2}
C {lab_pin.sym} 11620 230 0 0 {name=l288 lab=vss}
C {lab_pin.sym} 11580 200 0 0 {name=l289 lab=en2}
C {lab_pin.sym} 11620 200 0 0 {name=l290 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 11900 -200 0 0 {name=M69 l=0.5u w=71.04u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 11920 -230 0 0 {name=l291 lab=vbc}
C {lab_pin.sym} 11920 -170 0 0 {name=l292 lab=tleg3}
C {lab_pin.sym} 11880 -200 0 0 {name=l293 lab=vctrl}
C {lab_pin.sym} 11920 -200 0 0 {name=l294 lab=vss}
C {sg13g2_pr/rppd.sym} 11920 0 0 0 {name=R9 w=4e-6 l=51.09e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 11920 -30 0 0 {name=l295 lab=tleg3}
C {lab_pin.sym} 11920 30 0 0 {name=l296 lab=sleg3}
C {sg13g2_pr/sg13_lv_nmos.sym} 11900 200 0 0 {name=M70 l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 11920 170 0 0 {name=l297 lab=sleg3}
C {lab_pin.sym} 11920 230 0 0 {name=l298 lab=vss}
C {lab_pin.sym} 11880 200 0 0 {name=l299 lab=en3}
C {lab_pin.sym} 11920 200 0 0 {name=l300 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 12200 -200 0 0 {name=M71 l=1u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 12220 -230 0 0 {name=l301 lab=vctrl}
C {lab_pin.sym} 12220 -170 0 0 {name=l302 lab=vss}
C {lab_pin.sym} 12180 -200 0 0 {name=l303 lab=pd}
C {lab_pin.sym} 12220 -200 0 0 {name=l304 lab=vss}
T {weak pull-down in pd} 12240 -210 0 0 0.2 0.2 {}
