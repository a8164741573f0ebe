v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {--------------------------------------------
 cqc_fbsel.sch   Feedback and monitor select
--------------------------------------------} -200 -400 0 0 0.3 0.3 {}
C {iopin.sym} -200 -300 0 0 {name=p1 lab=vdd}
C {iopin.sym} -200 -280 0 0 {name=p2 lab=vss}
C {ipin.sym} -200 -260 0 0 {name=p3 lab=sel}
C {ipin.sym} -200 -240 0 0 {name=p4 lab=pre}
C {ipin.sym} -200 -220 0 0 {name=p5 lab=byp}
C {opin.sym} -200 -200 0 0 {name=p6 lab=div}
C {opin.sym} -200 -180 0 0 {name=p7 lab=mon}
T {-----------------------
  Loop divider source
-----------------------} -40 -120 0 0 0.25 0.25 {}
C {sg13g2_stdcells/sg13g2_mux2_1.sym} 100 0 0 0 {name=x1 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 60 -20 0 0 {name=l1 lab=pre}
C {lab_pin.sym} 60 20 0 0 {name=l2 lab=byp}
C {lab_pin.sym} 60 60 0 0 {name=l3 lab=sel}
C {lab_pin.sym} 140 0 0 1 {name=l4 lab=div}
C {sg13g2_pr/cap_cpara.sym} 250 30 0 0 {name=C1 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 250 0 0 1 {name=l5 lab=div}
C {lab_pin.sym} 250 60 0 1 {name=l6 lab=vss}
T {wire to tspc, est.} 280 20 0 0 0.2 0.2 {}
T {------------------
  Monitor source
------------------} -40 180 0 0 0.25 0.25 {}
C {sg13g2_stdcells/sg13g2_mux2_1.sym} 100 300 0 0 {name=x2 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 60 280 0 0 {name=l7 lab=byp}
C {lab_pin.sym} 60 320 0 0 {name=l8 lab=pre}
C {lab_pin.sym} 60 360 0 0 {name=l9 lab=sel}
C {lab_pin.sym} 140 300 0 1 {name=l10 lab=mon}
C {sg13g2_pr/cap_cpara.sym} 250 330 0 0 {name=C2 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 250 300 0 1 {name=l11 lab=mon}
C {lab_pin.sym} 250 360 0 1 {name=l12 lab=vss}
T {wire to mondiv, est.} 280 320 0 0 0.2 0.2 {}
