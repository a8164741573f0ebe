v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {--------------------------------------------
 cqc_pfd.sch   Tri-state phase-frequency detector
--------------------------------------------} -200 -400 0 0 0.3 0.3 {}
C {iopin.sym} -200 -300 0 0 {name=p1 lab=vdd}
C {iopin.sym} -200 -280 0 0 {name=p2 lab=vss}
C {ipin.sym} -200 -260 0 0 {name=p3 lab=pd}
C {ipin.sym} -200 -240 0 0 {name=p4 lab=ref}
C {ipin.sym} -200 -220 0 0 {name=p5 lab=fb}
C {opin.sym} -200 -200 0 0 {name=p6 lab=up}
C {opin.sym} -200 -180 0 0 {name=p7 lab=upb}
C {opin.sym} -200 -160 0 0 {name=p8 lab=dn}
C {opin.sym} -200 -140 0 0 {name=p9 lab=dnb}
T {--------------
  Flip-flops
--------------} -40 -120 0 0 0.25 0.25 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 100 0 0 0 {name=x1 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 10 -20 0 0 {name=l1 lab=ref}
C {lab_pin.sym} 10 0 0 0 {name=l2 lab=vdd}
C {lab_pin.sym} 10 20 0 0 {name=l3 lab=reset_n}
C {lab_pin.sym} 190 -20 0 1 {name=l4 lab=up_q}
C {lab_pin.sym} 190 0 0 1 {name=l5 lab=up_q_n}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 100 200 0 0 {name=x2 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 10 180 0 0 {name=l6 lab=fb}
C {lab_pin.sym} 10 200 0 0 {name=l7 lab=vdd}
C {lab_pin.sym} 10 220 0 0 {name=l8 lab=reset_n}
C {lab_pin.sym} 190 180 0 1 {name=l9 lab=dn_q}
C {lab_pin.sym} 190 200 0 1 {name=l10 lab=dn_q_n}
T {--------------
  Reset path
--------------} -40 330 0 0 0.25 0.25 {}
C {sg13g2_stdcells/sg13g2_and2_1.sym} 100 450 0 0 {name=x3 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 40 430 0 0 {name=l11 lab=up_q}
C {lab_pin.sym} 40 470 0 0 {name=l12 lab=dn_q}
C {lab_pin.sym} 160 450 0 1 {name=l13 lab=both}
C {sg13g2_stdcells/sg13g2_dlygate4sd2_1.sym} 300 450 0 0 {name=x4 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 260 450 0 0 {name=l14 lab=both}
C {lab_pin.sym} 340 450 0 1 {name=l15 lab=both_late}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 500 450 0 0 {name=x5 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 440 430 0 0 {name=l16 lab=both_late}
C {lab_pin.sym} 440 470 0 0 {name=l17 lab=pd}
C {lab_pin.sym} 560 450 0 1 {name=l18 lab=reset_n}
T {--------------
  Up outputs
--------------} 760 -120 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=M1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 0 0 0 {name=l19 lab=up_q}
C {lab_pin.sym} 820 30 0 1 {name=l20 lab=up_i}
C {lab_pin.sym} 820 -30 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 820 0 0 1 {name=l22 lab=vdd}
T {2x nmos: equal edges} 850 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 100 0 0 {name=M2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 100 0 0 {name=l23 lab=up_q}
C {lab_pin.sym} 820 70 0 1 {name=l24 lab=up_i}
C {lab_pin.sym} 820 130 0 1 {name=l25 lab=vss}
C {lab_pin.sym} 820 100 0 1 {name=l26 lab=vss}
T {first of two} 850 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1050 0 0 0 {name=M3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1030 0 0 0 {name=l27 lab=up_i}
C {lab_pin.sym} 1070 30 0 1 {name=l28 lab=up}
C {lab_pin.sym} 1070 -30 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} 1070 0 0 1 {name=l30 lab=vdd}
T {2x nmos: equal edges} 1100 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1050 100 0 0 {name=M4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1030 100 0 0 {name=l31 lab=up_i}
C {lab_pin.sym} 1070 70 0 1 {name=l32 lab=up}
C {lab_pin.sym} 1070 130 0 1 {name=l33 lab=vss}
C {lab_pin.sym} 1070 100 0 1 {name=l34 lab=vss}
T {drives pump switch} 1100 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 250 0 0 {name=M5 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 250 0 0 {name=l35 lab=vdd}
C {lab_pin.sym} 820 220 0 1 {name=l36 lab=upb_i}
C {lab_pin.sym} 820 280 0 1 {name=l37 lab=up_q}
C {lab_pin.sym} 820 250 0 1 {name=l38 lab=vss}
T {pass gate: matches inverter} 850 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 350 0 0 {name=M6 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 350 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 820 380 0 1 {name=l40 lab=upb_i}
C {lab_pin.sym} 820 320 0 1 {name=l41 lab=up_q}
C {lab_pin.sym} 820 350 0 1 {name=l42 lab=vdd}
T {pass gate: matches inverter} 850 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1050 250 0 0 {name=M7 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1030 250 0 0 {name=l43 lab=upb_i}
C {lab_pin.sym} 1070 280 0 1 {name=l44 lab=upb}
C {lab_pin.sym} 1070 220 0 1 {name=l45 lab=vdd}
C {lab_pin.sym} 1070 250 0 1 {name=l46 lab=vdd}
T {2x nmos: equal edges} 1100 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1050 350 0 0 {name=M8 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1030 350 0 0 {name=l47 lab=upb_i}
C {lab_pin.sym} 1070 320 0 1 {name=l48 lab=upb}
C {lab_pin.sym} 1070 380 0 1 {name=l49 lab=vss}
C {lab_pin.sym} 1070 350 0 1 {name=l50 lab=vss}
T {drives pump switch} 1100 340 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1250 30 0 0 {name=C1 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1250 0 0 1 {name=l51 lab=up}
C {lab_pin.sym} 1250 60 0 1 {name=l52 lab=vss}
T {wire to pump, est.} 1280 20 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1250 280 0 0 {name=C2 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1250 250 0 1 {name=l53 lab=upb}
C {lab_pin.sym} 1250 310 0 1 {name=l54 lab=vss}
T {wire to pump, est.} 1280 270 0 0 0.2 0.2 {}
T {----------------
  Down outputs
----------------} 760 480 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 600 0 0 {name=M9 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 600 0 0 {name=l55 lab=dn_q}
C {lab_pin.sym} 820 630 0 1 {name=l56 lab=dn_i}
C {lab_pin.sym} 820 570 0 1 {name=l57 lab=vdd}
C {lab_pin.sym} 820 600 0 1 {name=l58 lab=vdd}
T {2x nmos: equal edges} 850 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 700 0 0 {name=M10 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 700 0 0 {name=l59 lab=dn_q}
C {lab_pin.sym} 820 670 0 1 {name=l60 lab=dn_i}
C {lab_pin.sym} 820 730 0 1 {name=l61 lab=vss}
C {lab_pin.sym} 820 700 0 1 {name=l62 lab=vss}
T {first of two} 850 690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1050 600 0 0 {name=M11 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1030 600 0 0 {name=l63 lab=dn_i}
C {lab_pin.sym} 1070 630 0 1 {name=l64 lab=dn}
C {lab_pin.sym} 1070 570 0 1 {name=l65 lab=vdd}
C {lab_pin.sym} 1070 600 0 1 {name=l66 lab=vdd}
T {2x nmos: equal edges} 1100 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1050 700 0 0 {name=M12 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1030 700 0 0 {name=l67 lab=dn_i}
C {lab_pin.sym} 1070 670 0 1 {name=l68 lab=dn}
C {lab_pin.sym} 1070 730 0 1 {name=l69 lab=vss}
C {lab_pin.sym} 1070 700 0 1 {name=l70 lab=vss}
T {drives pump switch} 1100 690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 850 0 0 {name=M13 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 850 0 0 {name=l71 lab=vdd}
C {lab_pin.sym} 820 820 0 1 {name=l72 lab=dnb_i}
C {lab_pin.sym} 820 880 0 1 {name=l73 lab=dn_q}
C {lab_pin.sym} 820 850 0 1 {name=l74 lab=vss}
T {pass gate: matches inverter} 850 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 950 0 0 {name=M14 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 950 0 0 {name=l75 lab=vss}
C {lab_pin.sym} 820 980 0 1 {name=l76 lab=dnb_i}
C {lab_pin.sym} 820 920 0 1 {name=l77 lab=dn_q}
C {lab_pin.sym} 820 950 0 1 {name=l78 lab=vdd}
T {pass gate: matches inverter} 850 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1050 850 0 0 {name=M15 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1030 850 0 0 {name=l79 lab=dnb_i}
C {lab_pin.sym} 1070 880 0 1 {name=l80 lab=dnb}
C {lab_pin.sym} 1070 820 0 1 {name=l81 lab=vdd}
C {lab_pin.sym} 1070 850 0 1 {name=l82 lab=vdd}
T {2x nmos: equal edges} 1100 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1050 950 0 0 {name=M16 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1030 950 0 0 {name=l83 lab=dnb_i}
C {lab_pin.sym} 1070 920 0 1 {name=l84 lab=dnb}
C {lab_pin.sym} 1070 980 0 1 {name=l85 lab=vss}
C {lab_pin.sym} 1070 950 0 1 {name=l86 lab=vss}
T {drives pump switch} 1100 940 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1250 630 0 0 {name=C3 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1250 600 0 1 {name=l87 lab=dn}
C {lab_pin.sym} 1250 660 0 1 {name=l88 lab=vss}
T {wire to pump, est.} 1280 620 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1250 880 0 0 {name=C4 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1250 850 0 1 {name=l89 lab=dnb}
C {lab_pin.sym} 1250 910 0 1 {name=l90 lab=vss}
T {wire to pump, est.} 1280 870 0 0 0.2 0.2 {}
