v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {--------------------------------------------
 cqc_refbuf.sch   Reference and fb clock receiver
--------------------------------------------} -200 -400 0 0 0.3 0.3 {}
C {iopin.sym} -200 -300 0 0 {name=p1 lab=vdd}
C {iopin.sym} -200 -280 0 0 {name=p2 lab=vss}
C {ipin.sym} -200 -260 0 0 {name=p3 lab=pd}
C {ipin.sym} -200 -240 0 0 {name=p4 lab=in}
C {opin.sym} -200 -220 0 0 {name=p5 lab=out}
C {opin.sym} -200 -200 0 0 {name=p6 lab=aux}
T {----------------------------
  Input stage, gated by pd
----------------------------} -40 -120 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=pd}
C {lab_pin.sym} 20 30 0 1 {name=l2 lab=stack}
C {lab_pin.sym} 20 -30 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {2x M2: adds little to the stack} 50 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 100 0 0 {name=M2 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 100 0 0 {name=l5 lab=in}
C {lab_pin.sym} 20 130 0 1 {name=l6 lab=in_n}
C {lab_pin.sym} 20 70 0 1 {name=l7 lab=stack}
C {lab_pin.sym} 20 100 0 1 {name=l8 lab=vdd}
T {2.5x nmos: threshold at vdd/2} 50 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=M3 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 200 0 0 {name=l9 lab=in}
C {lab_pin.sym} 20 170 0 1 {name=l10 lab=in_n}
C {lab_pin.sym} 20 230 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 20 200 0 1 {name=l12 lab=vss}
T {small: about 3 fF on in} 50 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=M4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 300 0 0 {name=l13 lab=pd}
C {lab_pin.sym} 20 270 0 1 {name=l14 lab=in_n}
C {lab_pin.sym} 20 330 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 20 300 0 1 {name=l16 lab=vss}
T {holds in_n low in pd, min} 50 290 0 0 0.2 0.2 {}
T {In pd, in_n is held low and both outputs high, so no rising clock edge leaves the cell when pd is released.} -40 400 0 0 0.2 0.2 {}
T {----------------------------------
  Restoring stage and hysteresis
----------------------------------} 360 -120 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=M5 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 0 0 0 {name=l17 lab=in_n}
C {lab_pin.sym} 420 30 0 1 {name=l18 lab=sharp}
C {lab_pin.sym} 420 -30 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 420 0 0 1 {name=l20 lab=vdd}
T {2x nmos: equal edges} 450 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 100 0 0 {name=M6 l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 100 0 0 {name=l21 lab=in_n}
C {lab_pin.sym} 420 70 0 1 {name=l22 lab=sharp}
C {lab_pin.sym} 420 130 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 420 100 0 1 {name=l24 lab=vss}
T {light load on in_n} 450 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 250 0 0 {name=M7 l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 250 0 0 {name=l25 lab=sharp}
C {lab_pin.sym} 420 280 0 1 {name=l26 lab=in_n}
C {lab_pin.sym} 420 220 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 420 250 0 1 {name=l28 lab=vdd}
T {weak feedback: 90 mV hysteresis at tt} 450 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 350 0 0 {name=M8 l=1u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 350 0 0 {name=l29 lab=sharp}
C {lab_pin.sym} 420 320 0 1 {name=l30 lab=in_n}
C {lab_pin.sym} 420 380 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 420 350 0 1 {name=l32 lab=vss}
T {weak feedback: 90 mV hysteresis at tt} 450 340 0 0 0.2 0.2 {}
T {The feedback pair makes the first two stages a Schmitt trigger (48 to 205 mV of hysteresis over the corners),} 360 450 0 0 0.2 0.2 {}
T {so a slow or noisy edge on in gives one clean edge.} 360 470 0 0 0.2 0.2 {}
T {-----------------
  Shared driver
-----------------} 760 -120 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=M9 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 0 0 0 {name=l33 lab=sharp}
C {lab_pin.sym} 820 30 0 1 {name=l34 lab=drive_n}
C {lab_pin.sym} 820 -30 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} 820 0 0 1 {name=l36 lab=vdd}
T {2x nmos: equal edges} 850 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 100 0 0 {name=M10 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 100 0 0 {name=l37 lab=sharp}
C {lab_pin.sym} 820 70 0 1 {name=l38 lab=drive_n}
C {lab_pin.sym} 820 130 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 820 100 0 1 {name=l40 lab=vss}
T {drives both output stages} 850 90 0 0 0.2 0.2 {}
T {-----------------
  Output stages
-----------------} 1160 -120 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=M11 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 0 0 0 {name=l41 lab=drive_n}
C {lab_pin.sym} 1220 30 0 1 {name=l42 lab=out}
C {lab_pin.sym} 1220 -30 0 1 {name=l43 lab=vdd}
C {lab_pin.sym} 1220 0 0 1 {name=l44 lab=vdd}
T {2x nmos: equal edges} 1250 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 100 0 0 {name=M12 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 100 0 0 {name=l45 lab=drive_n}
C {lab_pin.sym} 1220 70 0 1 {name=l46 lab=out}
C {lab_pin.sym} 1220 130 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 1220 100 0 1 {name=l48 lab=vss}
T {one flip-flop clock and wire} 1250 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 250 0 0 {name=M13 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 250 0 0 {name=l49 lab=drive_n}
C {lab_pin.sym} 1220 280 0 1 {name=l50 lab=aux}
C {lab_pin.sym} 1220 220 0 1 {name=l51 lab=vdd}
C {lab_pin.sym} 1220 250 0 1 {name=l52 lab=vdd}
T {2x nmos: equal edges} 1250 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 350 0 0 {name=M14 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 350 0 0 {name=l53 lab=drive_n}
C {lab_pin.sym} 1220 320 0 1 {name=l54 lab=aux}
C {lab_pin.sym} 1220 380 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 1220 350 0 1 {name=l56 lab=vss}
T {four flip-flop clocks and wire} 1250 340 0 0 0.2 0.2 {}
T {out and aux have their own stages, so the load on aux does not reach the edge on out.} 1160 450 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1500 30 0 0 {name=C1 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1500 0 0 1 {name=l57 lab=out}
C {lab_pin.sym} 1500 60 0 1 {name=l58 lab=vss}
T {wire to PFD, est.} 1530 20 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1500 280 0 0 {name=C2 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1500 250 0 1 {name=l59 lab=aux}
C {lab_pin.sym} 1500 310 0 1 {name=l60 lab=vss}
T {wire to sampler, est.} 1530 270 0 0 0.2 0.2 {}
