v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------
 cqc_lf.sch   Second-order loop filter
------------------------------------------------} -200 -420 0 0 0.3 0.3 {}
C {iopin.sym} -200 -280 0 0 {name=p1 lab=vctrl}
C {iopin.sym} -200 -260 0 0 {name=p2 lab=vss}
T {---- Filter ----} -40 -70 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=R1 w=1e-6 l=50.25e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=vctrl}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=plate}
T {13 kOhm, width of the pump reference rppd} 40 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 440 160 0 0 {name=C1 model=cap_cmim w=50e-6 l=51.2e-6 m=12 spiceprefix=X}
C {lab_pin.sym} 440 130 0 0 {name=l3 lab=plate}
C {lab_pin.sym} 440 190 0 0 {name=l4 lab=vss}
T {46 pF, 12 x 50x51.2 um} 480 150 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 880 0 0 0 {name=C2 model=cap_cmim w=50e-6 l=51.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 880 -30 0 0 {name=l5 lab=vctrl}
C {lab_pin.sym} 880 30 0 0 {name=l6 lab=vss}
T {3.85 pF ripple pole} 920 -10 0 0 0.2 0.2 {}
T {MIM area about 33,300 um2 (C1 30,700, C2 2,560)} -200 -120 0 0 0.25 0.25 {}
