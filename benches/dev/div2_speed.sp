cqc_div2 development deck: division, delay, power and speed
* ----------------------------------------------------------------------------
* div2_speed.sp   Bypass divider from 576 MHz to 5 GHz
* ----------------------------------------------------------------------------
.include $ROOT/build/xschem/cqc_div2.spice
.include $ROOT/build/xschem/cqc_fbsel.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* ----------------------------------------------------------------------------
* Supplies and control
* ----------------------------------------------------------------------------
vdut    vdut   0  {vdd}
vload   vload  0  {vdd}
vhalf   half   0  {vdd/2}
vpd     pd_s   0  pulse({vdd} 0 2n 100p 100p 1 2)
rpd     pd_s   pd 300

* ----------------------------------------------------------------------------
* Clocks through 300 ohm, 60 ps edges
* ----------------------------------------------------------------------------
.param t1=1.7361n t2=1n t3=0.5n t4=0.333n t5=0.25n t6=0.2n
v1  s1 0 pulse(0 {vdd} 0 60p 60p {t1/2-60p} {t1})
v2  s2 0 pulse(0 {vdd} 0 60p 60p {t2/2-60p} {t2})
v3  s3 0 pulse(0 {vdd} 0 60p 60p {t3/2-60p} {t3})
v4  s4 0 pulse(0 {vdd} 0 60p 60p {t4/2-60p} {t4})
v5  s5 0 pulse(0 {vdd} 0 60p 60p {t5/2-60p} {t5})
v6  s6 0 pulse(0 {vdd} 0 60p 60p {t6/2-60p} {t6})
r1  s1 in1 300
r2  s2 in2 300
r3  s3 in3 300
r4  s4 in4 300
r5  s5 in5 300
r6  s6 in6 300

* ----------------------------------------------------------------------------
* Dividers, each loaded by a feedback select
* ----------------------------------------------------------------------------
x1  vdut  0 pd in1 out1 cqc_div2
x2  vload 0 pd in2 out2 cqc_div2
x3  vload 0 pd in3 out3 cqc_div2
x4  vload 0 pd in4 out4 cqc_div2
x5  vload 0 pd in5 out5 cqc_div2
x6  vload 0 pd in6 out6 cqc_div2
xl1 vload 0 0 pre1 out1 div1 mon1 cqc_fbsel
xl2 vload 0 0 pre2 out2 div2 mon2 cqc_fbsel
xl3 vload 0 0 pre3 out3 div3 mon3 cqc_fbsel
xl4 vload 0 0 pre4 out4 div4 mon4 cqc_fbsel
xl5 vload 0 0 pre5 out5 div5 mon5 cqc_fbsel
xl6 vload 0 0 pre6 out6 div6 mon6 cqc_fbsel
vp1 pre1 0 0
vp2 pre2 0 0
vp3 pre3 0 0
vp4 pre4 0 0
vp5 pre5 0 0
vp6 pre6 0 0

.tran 2p 24n
.options method=trap

* ----------------------------------------------------------------------------
* Checks
* ----------------------------------------------------------------------------
.control
run
let half = v(half)[0]

* Output periods from the third rising edge after pd
meas tran p1 trig v(out1) val=$&half rise=3 targ v(out1) val=$&half rise=5
meas tran p2 trig v(out2) val=$&half rise=3 targ v(out2) val=$&half rise=9
meas tran p3 trig v(out3) val=$&half rise=3 targ v(out3) val=$&half rise=13
meas tran p4 trig v(out4) val=$&half rise=3 targ v(out4) val=$&half rise=13
meas tran p5 trig v(out5) val=$&half rise=3 targ v(out5) val=$&half rise=13
meas tran p6 trig v(out6) val=$&half rise=3 targ v(out6) val=$&half rise=13
let ratio1 = p1 / (2 * 2 * 1.7361n)
let ratio2 = p2 / (6 * 2 * 1n)
let ratio3 = p3 / (10 * 2 * 0.5n)
let ratio4 = p4 / (10 * 2 * 0.333n)
let ratio5 = p5 / (10 * 2 * 0.25n)
let ratio6 = p6 / (10 * 2 * 0.2n)
print ratio1 ratio2 ratio3 ratio4 ratio5 ratio6

* First output edge: the first falling input edge after pd falls
meas tran first when v(out1)=$&half rise=1
meas tran delay trig v(in1) val=$&half fall=4 targ v(out1) val=$&half cross=3
meas tran start when v(out1)=$&half rise=3
meas tran stop when v(out1)=$&half rise=5
meas tran current avg i(vdut) from=$&start to=$&stop
let power_uw = -current * v(vdut)[0] * 1e6
print first delay power_uw

* 5 GHz is a probe of the limit and is printed only
let wrong = 0
if abs(ratio1 - 1) > 0.005
  let wrong = wrong + 1
end
if abs(ratio2 - 1) > 0.005
  let wrong = wrong + 1
end
if abs(ratio3 - 1) > 0.005
  let wrong = wrong + 1
end
if abs(ratio4 - 1) > 0.005
  let wrong = wrong + 1
end
if abs(ratio5 - 1) > 0.005
  let wrong = wrong + 1
end
if wrong > 0
  echo "Error: wrong count at or below 4 GHz"
end
.endc
.end
