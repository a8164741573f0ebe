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
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -200 0 0 {name=M1 l=3u w=24u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 -230 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 120 -170 0 0 {name=l2 lab=ivco}
C {lab_pin.sym} 80 -200 0 0 {name=l3 lab=ivco}
C {lab_pin.sym} 120 -200 0 0 {name=l4 lab=vdd}
T {long: matches M14} 140 -210 0 0 0.2 0.2 {}
T {Transconductor} 300 -320 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -200 0 0 {name=M2 l=3u w=192u ng=24 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -230 0 0 {name=l5 lab=vdd}
C {lab_pin.sym} 320 -170 0 0 {name=l6 lab=gate}
C {lab_pin.sym} 280 -200 0 0 {name=l7 lab=gate}
C {lab_pin.sym} 320 -200 0 0 {name=l8 lab=vdd}
T {4x the base leg: quiet gain path} 340 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -80 0 0 {name=M3 l=0.5u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -110 0 0 {name=l9 lab=gate}
C {lab_pin.sym} 320 -50 0 0 {name=l10 lab=source}
C {lab_pin.sym} 280 -80 0 0 {name=l11 lab=vctrl}
C {lab_pin.sym} 320 -80 0 0 {name=l12 lab=vss}
T {long: flicker} 340 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 320 20 0 0 {name=R1 w=4e-6 l=95e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 320 -10 0 0 {name=l13 lab=source}
C {lab_pin.sym} 320 50 0 0 {name=l14 lab=vss}
T {sets the gain} 340 10 0 0 0.2 0.2 {}
T {Gain legs, weighted like the capacitors} 600 -320 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -200 0 0 {name=M4 l=3u w=96u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -230 0 0 {name=l15 lab=vdd}
C {lab_pin.sym} 620 -170 0 0 {name=l16 lab=leggainbase}
C {lab_pin.sym} 580 -200 0 0 {name=l17 lab=gate}
C {lab_pin.sym} 620 -200 0 0 {name=l18 lab=vdd}
T {base capacitance share} 640 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -80 0 0 {name=M5 l=0.13u w=32u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -110 0 0 {name=l19 lab=leggainbase}
C {lab_pin.sym} 620 -50 0 0 {name=l20 lab=sum}
C {lab_pin.sym} 580 -80 0 0 {name=l21 lab=pd}
C {lab_pin.sym} 620 -80 0 0 {name=l22 lab=vdd}
T {switch} 640 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -200 0 0 {name=M6 l=3u w=2.286u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -230 0 0 {name=l23 lab=vdd}
C {lab_pin.sym} 920 -170 0 0 {name=l24 lab=leggain0}
C {lab_pin.sym} 880 -200 0 0 {name=l25 lab=gate}
C {lab_pin.sym} 920 -200 0 0 {name=l26 lab=vdd}
T {unit fingers: binary} 940 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -80 0 0 {name=M7 l=0.13u w=0.762u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -110 0 0 {name=l27 lab=leggain0}
C {lab_pin.sym} 920 -50 0 0 {name=l28 lab=sum}
C {lab_pin.sym} 880 -80 0 0 {name=l29 lab=band0}
C {lab_pin.sym} 920 -80 0 0 {name=l30 lab=vdd}
T {switch} 940 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -200 0 0 {name=M8 l=3u w=4.572u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -230 0 0 {name=l31 lab=vdd}
C {lab_pin.sym} 1220 -170 0 0 {name=l32 lab=leggain1}
C {lab_pin.sym} 1180 -200 0 0 {name=l33 lab=gate}
C {lab_pin.sym} 1220 -200 0 0 {name=l34 lab=vdd}
T {unit fingers: binary} 1240 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -80 0 0 {name=M9 l=0.13u w=1.524u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -110 0 0 {name=l35 lab=leggain1}
C {lab_pin.sym} 1220 -50 0 0 {name=l36 lab=sum}
C {lab_pin.sym} 1180 -80 0 0 {name=l37 lab=band1}
C {lab_pin.sym} 1220 -80 0 0 {name=l38 lab=vdd}
T {switch} 1240 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -200 0 0 {name=M10 l=3u w=9.144u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 -230 0 0 {name=l39 lab=vdd}
C {lab_pin.sym} 1520 -170 0 0 {name=l40 lab=leggain2}
C {lab_pin.sym} 1480 -200 0 0 {name=l41 lab=gate}
C {lab_pin.sym} 1520 -200 0 0 {name=l42 lab=vdd}
T {unit fingers: binary} 1540 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -80 0 0 {name=M11 l=0.13u w=3.048u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 -110 0 0 {name=l43 lab=leggain2}
C {lab_pin.sym} 1520 -50 0 0 {name=l44 lab=sum}
C {lab_pin.sym} 1480 -80 0 0 {name=l45 lab=band2}
C {lab_pin.sym} 1520 -80 0 0 {name=l46 lab=vdd}
T {switch} 1540 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -200 0 0 {name=M12 l=3u w=18.288u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -230 0 0 {name=l47 lab=vdd}
C {lab_pin.sym} 1820 -170 0 0 {name=l48 lab=leggain3}
C {lab_pin.sym} 1780 -200 0 0 {name=l49 lab=gate}
C {lab_pin.sym} 1820 -200 0 0 {name=l50 lab=vdd}
T {unit fingers: binary} 1840 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -80 0 0 {name=M13 l=0.13u w=6.096u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -110 0 0 {name=l51 lab=leggain3}
C {lab_pin.sym} 1820 -50 0 0 {name=l52 lab=sum}
C {lab_pin.sym} 1780 -80 0 0 {name=l53 lab=band3}
C {lab_pin.sym} 1820 -80 0 0 {name=l54 lab=vdd}
T {switch} 1840 -90 0 0 0.2 0.2 {}
T {Band legs, rising with the band code} 2100 -320 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 -200 0 0 {name=M16 l=3u w=34.68u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 -230 0 0 {name=l55 lab=vdd}
C {lab_pin.sym} 2420 -170 0 0 {name=l56 lab=legbandbase}
C {lab_pin.sym} 2380 -200 0 0 {name=l57 lab=filtered_fixed}
C {lab_pin.sym} 2420 -200 0 0 {name=l58 lab=vdd}
T {sets band 0 with M4} 2440 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 -80 0 0 {name=M17 l=0.13u w=11.56u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 -110 0 0 {name=l59 lab=legbandbase}
C {lab_pin.sym} 2420 -50 0 0 {name=l60 lab=sum}
C {lab_pin.sym} 2380 -80 0 0 {name=l61 lab=pd}
C {lab_pin.sym} 2420 -80 0 0 {name=l62 lab=vdd}
T {switch} 2440 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 -200 0 0 {name=M18 l=3u w=4.86u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2720 -230 0 0 {name=l63 lab=vdd}
C {lab_pin.sym} 2720 -170 0 0 {name=l64 lab=legband0}
C {lab_pin.sym} 2680 -200 0 0 {name=l65 lab=filtered_fixed}
C {lab_pin.sym} 2720 -200 0 0 {name=l66 lab=vdd}
T {unit fingers: evens band steps} 2740 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 -80 0 0 {name=M19 l=0.13u w=1.62u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2720 -110 0 0 {name=l67 lab=legband0}
C {lab_pin.sym} 2720 -50 0 0 {name=l68 lab=sum}
C {lab_pin.sym} 2680 -80 0 0 {name=l69 lab=bandb0}
C {lab_pin.sym} 2720 -80 0 0 {name=l70 lab=vdd}
T {switch} 2740 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 -200 0 0 {name=M20 l=3u w=9.72u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 -230 0 0 {name=l71 lab=vdd}
C {lab_pin.sym} 3020 -170 0 0 {name=l72 lab=legband1}
C {lab_pin.sym} 2980 -200 0 0 {name=l73 lab=filtered_fixed}
C {lab_pin.sym} 3020 -200 0 0 {name=l74 lab=vdd}
T {unit fingers: evens band steps} 3040 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 -80 0 0 {name=M21 l=0.13u w=3.24u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 -110 0 0 {name=l75 lab=legband1}
C {lab_pin.sym} 3020 -50 0 0 {name=l76 lab=sum}
C {lab_pin.sym} 2980 -80 0 0 {name=l77 lab=bandb1}
C {lab_pin.sym} 3020 -80 0 0 {name=l78 lab=vdd}
T {switch} 3040 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3300 -200 0 0 {name=M22 l=3u w=19.44u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3320 -230 0 0 {name=l79 lab=vdd}
C {lab_pin.sym} 3320 -170 0 0 {name=l80 lab=legband2}
C {lab_pin.sym} 3280 -200 0 0 {name=l81 lab=filtered_fixed}
C {lab_pin.sym} 3320 -200 0 0 {name=l82 lab=vdd}
T {unit fingers: evens band steps} 3340 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3300 -80 0 0 {name=M23 l=0.13u w=6.48u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3320 -110 0 0 {name=l83 lab=legband2}
C {lab_pin.sym} 3320 -50 0 0 {name=l84 lab=sum}
C {lab_pin.sym} 3280 -80 0 0 {name=l85 lab=bandb2}
C {lab_pin.sym} 3320 -80 0 0 {name=l86 lab=vdd}
T {switch} 3340 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 -200 0 0 {name=M24 l=3u w=38.88u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3620 -230 0 0 {name=l87 lab=vdd}
C {lab_pin.sym} 3620 -170 0 0 {name=l88 lab=legband3}
C {lab_pin.sym} 3580 -200 0 0 {name=l89 lab=filtered_fixed}
C {lab_pin.sym} 3620 -200 0 0 {name=l90 lab=vdd}
T {unit fingers: evens band steps} 3640 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 -80 0 0 {name=M25 l=0.13u w=12.96u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3620 -110 0 0 {name=l91 lab=legband3}
C {lab_pin.sym} 3620 -50 0 0 {name=l92 lab=sum}
C {lab_pin.sym} 3580 -80 0 0 {name=l93 lab=bandb3}
C {lab_pin.sym} 3620 -80 0 0 {name=l94 lab=vdd}
T {switch} 3640 -90 0 0 0.2 0.2 {}
T {Header reference} 3900 -320 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3900 40 0 0 {name=M26 l=3u w=24u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3920 10 0 0 {name=l95 lab=sum}
C {lab_pin.sym} 3920 70 0 0 {name=l96 lab=vss}
C {lab_pin.sym} 3880 40 0 0 {name=l97 lab=sum}
C {lab_pin.sym} 3920 40 0 0 {name=l98 lab=vss}
T {diode: sums the legs} 3940 30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4200 40 0 0 {name=M27 l=3u w=51.6u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4220 10 0 0 {name=l99 lab=vbp}
C {lab_pin.sym} 4220 70 0 0 {name=l100 lab=vss}
C {lab_pin.sym} 4180 40 0 0 {name=l101 lab=sum}
C {lab_pin.sym} 4220 40 0 0 {name=l102 lab=vss}
T {2.15x: sets band centres} 4240 30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4200 -200 0 0 {name=M28 l=0.26u w=20.8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4220 -230 0 0 {name=l103 lab=vdd}
C {lab_pin.sym} 4220 -170 0 0 {name=l104 lab=vbp}
C {lab_pin.sym} 4180 -200 0 0 {name=l105 lab=vbp}
C {lab_pin.sym} 4220 -200 0 0 {name=l106 lab=vdd}
T {1/1.92 of one header: noise} 4240 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4500 -200 0 0 {name=M29 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4520 -230 0 0 {name=l107 lab=vdd}
C {lab_pin.sym} 4520 -170 0 0 {name=l108 lab=vbp}
C {lab_pin.sym} 4480 -200 0 0 {name=l109 lab=pdb}
C {lab_pin.sym} 4520 -200 0 0 {name=l110 lab=vdd}
T {pd: headers off} 4540 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4500 40 0 0 {name=M30 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4520 10 0 0 {name=l111 lab=sum}
C {lab_pin.sym} 4520 70 0 0 {name=l112 lab=vss}
C {lab_pin.sym} 4480 40 0 0 {name=l113 lab=pd}
C {lab_pin.sym} 4520 40 0 0 {name=l114 lab=vss}
T {pd: legs off} 4540 30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4500 160 0 0 {name=M76 l=1u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4520 130 0 0 {name=l312 lab=vctrl}
C {lab_pin.sym} 4520 190 0 0 {name=l313 lab=vss}
C {lab_pin.sym} 4480 160 0 0 {name=l314 lab=pd}
C {lab_pin.sym} 4520 160 0 0 {name=l315 lab=vss}
T {pd: vctrl low, M3 off; long: no leak} 4540 150 0 0 0.2 0.2 {}
T {Control inverters} 4800 -320 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4800 -200 0 0 {name=M31 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4820 -230 0 0 {name=l115 lab=vdd}
C {lab_pin.sym} 4820 -170 0 0 {name=l116 lab=pdb}
C {lab_pin.sym} 4780 -200 0 0 {name=l117 lab=pd}
C {lab_pin.sym} 4820 -200 0 0 {name=l118 lab=vdd}
T {min: static logic} 4840 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4800 -80 0 0 {name=M32 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4820 -110 0 0 {name=l119 lab=pdb}
C {lab_pin.sym} 4820 -50 0 0 {name=l120 lab=vss}
C {lab_pin.sym} 4780 -80 0 0 {name=l121 lab=pd}
C {lab_pin.sym} 4820 -80 0 0 {name=l122 lab=vss}
T {min: static logic} 4840 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5000 -200 0 0 {name=M33 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5020 -230 0 0 {name=l123 lab=vdd}
C {lab_pin.sym} 5020 -170 0 0 {name=l124 lab=bandb0}
C {lab_pin.sym} 4980 -200 0 0 {name=l125 lab=band0}
C {lab_pin.sym} 5020 -200 0 0 {name=l126 lab=vdd}
T {min: static logic} 5040 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5000 -80 0 0 {name=M34 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5020 -110 0 0 {name=l127 lab=bandb0}
C {lab_pin.sym} 5020 -50 0 0 {name=l128 lab=vss}
C {lab_pin.sym} 4980 -80 0 0 {name=l129 lab=band0}
C {lab_pin.sym} 5020 -80 0 0 {name=l130 lab=vss}
T {min: static logic} 5040 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5200 -200 0 0 {name=M35 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5220 -230 0 0 {name=l131 lab=vdd}
C {lab_pin.sym} 5220 -170 0 0 {name=l132 lab=bandb1}
C {lab_pin.sym} 5180 -200 0 0 {name=l133 lab=band1}
C {lab_pin.sym} 5220 -200 0 0 {name=l134 lab=vdd}
T {min: static logic} 5240 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5200 -80 0 0 {name=M36 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5220 -110 0 0 {name=l135 lab=bandb1}
C {lab_pin.sym} 5220 -50 0 0 {name=l136 lab=vss}
C {lab_pin.sym} 5180 -80 0 0 {name=l137 lab=band1}
C {lab_pin.sym} 5220 -80 0 0 {name=l138 lab=vss}
T {min: static logic} 5240 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5400 -200 0 0 {name=M37 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5420 -230 0 0 {name=l139 lab=vdd}
C {lab_pin.sym} 5420 -170 0 0 {name=l140 lab=bandb2}
C {lab_pin.sym} 5380 -200 0 0 {name=l141 lab=band2}
C {lab_pin.sym} 5420 -200 0 0 {name=l142 lab=vdd}
T {min: static logic} 5440 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5400 -80 0 0 {name=M38 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5420 -110 0 0 {name=l143 lab=bandb2}
C {lab_pin.sym} 5420 -50 0 0 {name=l144 lab=vss}
C {lab_pin.sym} 5380 -80 0 0 {name=l145 lab=band2}
C {lab_pin.sym} 5420 -80 0 0 {name=l146 lab=vss}
T {min: static logic} 5440 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5600 -200 0 0 {name=M39 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5620 -230 0 0 {name=l147 lab=vdd}
C {lab_pin.sym} 5620 -170 0 0 {name=l148 lab=bandb3}
C {lab_pin.sym} 5580 -200 0 0 {name=l149 lab=band3}
C {lab_pin.sym} 5620 -200 0 0 {name=l150 lab=vdd}
T {min: static logic} 5640 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5600 -80 0 0 {name=M40 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5620 -110 0 0 {name=l151 lab=bandb3}
C {lab_pin.sym} 5620 -50 0 0 {name=l152 lab=vss}
C {lab_pin.sym} 5580 -80 0 0 {name=l153 lab=band3}
C {lab_pin.sym} 5620 -80 0 0 {name=l154 lab=vss}
T {min: static logic} 5640 -90 0 0 0.2 0.2 {}
T {Falling-with-temperature reference} 0 160 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 280 0 0 {name=M70 l=3u w=12u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 250 0 0 {name=l155 lab=vdd}
C {lab_pin.sym} 120 310 0 0 {name=l156 lab=mirror}
C {lab_pin.sym} 80 280 0 0 {name=l157 lab=mirror}
C {lab_pin.sym} 120 280 0 0 {name=l158 lab=vdd}
T {diode: Vgs/R current} 140 270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 280 0 0 {name=M71 l=3u w=12u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 250 0 0 {name=l159 lab=vdd}
C {lab_pin.sym} 420 310 0 0 {name=l160 lab=drain}
C {lab_pin.sym} 380 280 0 0 {name=l161 lab=mirror}
C {lab_pin.sym} 420 280 0 0 {name=l162 lab=vdd}
T {matches M70} 440 270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 400 0 0 {name=M72 l=1u w=12u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 370 0 0 {name=l163 lab=mirror}
C {lab_pin.sym} 120 430 0 0 {name=l164 lab=top}
C {lab_pin.sym} 80 400 0 0 {name=l165 lab=drain}
C {lab_pin.sym} 120 400 0 0 {name=l166 lab=vss}
T {wide: headroom at ss, -40 C} 140 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 400 0 0 {name=M73 l=1u w=12u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 370 0 0 {name=l167 lab=drain}
C {lab_pin.sym} 420 430 0 0 {name=l168 lab=vss}
C {lab_pin.sym} 380 400 0 0 {name=l169 lab=top}
C {lab_pin.sym} 420 400 0 0 {name=l170 lab=vss}
T {its Vgs sets the current} 440 390 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 120 520 0 0 {name=R2 w=0.5e-6 l=70e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 120 490 0 0 {name=l171 lab=top}
C {lab_pin.sym} 120 550 0 0 {name=l172 lab=vss}
T {Vgs/R share} 140 510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 280 0 0 {name=M74 l=10u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 250 0 0 {name=l173 lab=vdd}
C {lab_pin.sym} 720 310 0 0 {name=l174 lab=drain}
C {lab_pin.sym} 680 280 0 0 {name=l175 lab=pd}
C {lab_pin.sym} 720 280 0 0 {name=l176 lab=vdd}
T {weak: start-up, off in pd} 740 270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 400 0 0 {name=M75 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 370 0 0 {name=l177 lab=drain}
C {lab_pin.sym} 720 430 0 0 {name=l178 lab=vss}
C {lab_pin.sym} 680 400 0 0 {name=l179 lab=pd}
C {lab_pin.sym} 720 400 0 0 {name=l180 lab=vss}
T {pd: reference off} 740 390 0 0 0.2 0.2 {}
T {Band current reference} 1000 160 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 280 0 0 {name=M14 l=3u w=5.7u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 250 0 0 {name=l181 lab=vdd}
C {lab_pin.sym} 1120 310 0 0 {name=l182 lab=mix}
C {lab_pin.sym} 1080 280 0 0 {name=l183 lab=ivco}
C {lab_pin.sym} 1120 280 0 0 {name=l184 lab=vdd}
T {rising share: sets the drift} 1140 270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 280 0 0 {name=M47 l=3u w=12.54u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 250 0 0 {name=l185 lab=vdd}
C {lab_pin.sym} 1420 310 0 0 {name=l186 lab=mix}
C {lab_pin.sym} 1380 280 0 0 {name=l187 lab=mirror}
C {lab_pin.sym} 1420 280 0 0 {name=l188 lab=vdd}
T {falling share: sets the drift} 1440 270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 400 0 0 {name=M48 l=3u w=12u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 370 0 0 {name=l189 lab=mix}
C {lab_pin.sym} 1120 430 0 0 {name=l190 lab=mixb}
C {lab_pin.sym} 1080 400 0 0 {name=l191 lab=mix}
C {lab_pin.sym} 1120 400 0 0 {name=l192 lab=vss}
T {cascode diode} 1140 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 520 0 0 {name=M49 l=3u w=12u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 490 0 0 {name=l193 lab=mixb}
C {lab_pin.sym} 1120 550 0 0 {name=l194 lab=vss}
C {lab_pin.sym} 1080 520 0 0 {name=l195 lab=mixb}
C {lab_pin.sym} 1120 520 0 0 {name=l196 lab=vss}
T {diode} 1140 510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 400 0 0 {name=M50 l=3u w=12u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 370 0 0 {name=l197 lab=fixed}
C {lab_pin.sym} 1420 430 0 0 {name=l198 lab=fixedc}
C {lab_pin.sym} 1380 400 0 0 {name=l199 lab=mix}
C {lab_pin.sym} 1420 400 0 0 {name=l200 lab=vss}
T {cascode: matches M49 drain} 1440 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 520 0 0 {name=M51 l=3u w=12u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 490 0 0 {name=l201 lab=fixedc}
C {lab_pin.sym} 1420 550 0 0 {name=l202 lab=vss}
C {lab_pin.sym} 1380 520 0 0 {name=l203 lab=filtered_mixb}
C {lab_pin.sym} 1420 520 0 0 {name=l204 lab=vss}
T {matches M49, filtered gate} 1440 510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 280 0 0 {name=M52 l=3u w=24u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 250 0 0 {name=l205 lab=vdd}
C {lab_pin.sym} 1720 310 0 0 {name=l206 lab=fixed}
C {lab_pin.sym} 1680 280 0 0 {name=l207 lab=fixed}
C {lab_pin.sym} 1720 280 0 0 {name=l208 lab=vdd}
T {diode for the band legs} 1740 270 0 0 0.2 0.2 {}
T {Mid-window replica} 2000 160 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 280 0 0 {name=M41 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 250 0 0 {name=l209 lab=vdd}
C {lab_pin.sym} 2120 310 0 0 {name=l210 lab=divtop}
C {lab_pin.sym} 2080 280 0 0 {name=l211 lab=pd}
C {lab_pin.sym} 2120 280 0 0 {name=l212 lab=vdd}
T {wide: no offset at vdd/2} 2140 270 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2120 400 0 0 {name=R3 w=0.5e-6 l=100e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2120 370 0 0 {name=l213 lab=divtop}
C {lab_pin.sym} 2120 430 0 0 {name=l214 lab=half}
T {equal halves: vdd/2} 2140 390 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2120 520 0 0 {name=R4 w=0.5e-6 l=100e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2120 490 0 0 {name=l215 lab=half}
C {lab_pin.sym} 2120 550 0 0 {name=l216 lab=vss}
T {equal halves: vdd/2} 2140 510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 400 0 0 {name=M43 l=0.5u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 370 0 0 {name=l217 lab=rep}
C {lab_pin.sym} 2420 430 0 0 {name=l218 lab=srep}
C {lab_pin.sym} 2380 400 0 0 {name=l219 lab=half}
C {lab_pin.sym} 2420 400 0 0 {name=l220 lab=vss}
T {matches M3} 2440 390 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2420 520 0 0 {name=R5 w=4e-6 l=95e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2420 490 0 0 {name=l221 lab=srep}
C {lab_pin.sym} 2420 550 0 0 {name=l222 lab=vss}
T {matches R1} 2440 510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 280 0 0 {name=M44 l=3u w=192u ng=24 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 250 0 0 {name=l223 lab=vdd}
C {lab_pin.sym} 2420 310 0 0 {name=l224 lab=rep}
C {lab_pin.sym} 2380 280 0 0 {name=l225 lab=rep}
C {lab_pin.sym} 2420 280 0 0 {name=l226 lab=vdd}
T {matches M2} 2440 270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 280 0 0 {name=M45 l=3u w=192u ng=24 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2720 250 0 0 {name=l227 lab=vdd}
C {lab_pin.sym} 2720 310 0 0 {name=l228 lab=gate}
C {lab_pin.sym} 2680 280 0 0 {name=l229 lab=filtered_rep}
C {lab_pin.sym} 2720 280 0 0 {name=l230 lab=vdd}
T {cancels M3 at vdd/2, filtered} 2740 270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 400 0 0 {name=M46 l=3u w=49.44u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 370 0 0 {name=l231 lab=gate}
C {lab_pin.sym} 3020 430 0 0 {name=l232 lab=offc}
C {lab_pin.sym} 2980 400 0 0 {name=l233 lab=mix}
C {lab_pin.sym} 3020 400 0 0 {name=l234 lab=vss}
T {cascode: matches M49 drain} 3040 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 520 0 0 {name=M53 l=3u w=49.44u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 490 0 0 {name=l235 lab=offc}
C {lab_pin.sym} 3020 550 0 0 {name=l236 lab=vss}
C {lab_pin.sym} 2980 520 0 0 {name=l237 lab=filtered_mixb}
C {lab_pin.sym} 3020 520 0 0 {name=l238 lab=vss}
T {offset: filtered gate} 3040 510 0 0 0.2 0.2 {}
T {Bias filters} 3400 160 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 3420 280 0 0 {name=R6 w=0.5e-6 l=125e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3420 250 0 0 {name=l300 lab=mixb}
C {lab_pin.sym} 3420 310 0 0 {name=l301 lab=filtered_mixb}
T {65 kOhm: 160 kHz corner with 15 pF} 3440 270 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3420 400 0 0 {name=C1 model=cap_cmim w=50e-6 l=50e-6 m=4 spiceprefix=X}
C {lab_pin.sym} 3420 370 0 0 {name=l302 lab=filtered_mixb}
C {lab_pin.sym} 3420 430 0 0 {name=l303 lab=vss}
T {15 pF: settles within the reset wait} 3440 390 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3720 280 0 0 {name=R7 w=0.5e-6 l=125e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3720 250 0 0 {name=l304 lab=fixed}
C {lab_pin.sym} 3720 310 0 0 {name=l305 lab=filtered_fixed}
T {65 kOhm: 160 kHz corner with 15 pF} 3740 270 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3720 400 0 0 {name=C2 model=cap_cmim w=50e-6 l=50e-6 m=4 spiceprefix=X}
C {lab_pin.sym} 3720 370 0 0 {name=l306 lab=filtered_fixed}
C {lab_pin.sym} 3720 430 0 0 {name=l307 lab=vdd}
T {15 pF: settles within the reset wait} 3740 390 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 4020 280 0 0 {name=R8 w=0.5e-6 l=125e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 4020 250 0 0 {name=l308 lab=rep}
C {lab_pin.sym} 4020 310 0 0 {name=l309 lab=filtered_rep}
T {65 kOhm: 160 kHz corner with 15 pF} 4040 270 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 4020 400 0 0 {name=C3 model=cap_cmim w=50e-6 l=50e-6 m=4 spiceprefix=X}
C {lab_pin.sym} 4020 370 0 0 {name=l310 lab=filtered_rep}
C {lab_pin.sym} 4020 430 0 0 {name=l311 lab=vdd}
T {15 pF: settles within the reset wait} 4040 390 0 0 0.2 0.2 {}
