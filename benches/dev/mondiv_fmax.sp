cqc_mondiv development deck: division from 1 to 3 GHz
* ----------------------------------------------------------------------------
* mondiv_fmax.sp   Monitor divider speed limit
* ----------------------------------------------------------------------------
.include $ROOT/build/xschem/cqc_mondiv.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* ----------------------------------------------------------------------------
* Supplies and control
* ----------------------------------------------------------------------------
vdd     vdd    0  {vdd}
vhalf   half   0  {vdd/2}
vpd     pd_s   0  pulse({vdd} 0 1n 100p 100p 1 2)
rpd     pd_s   pd 300
vmode   mode1  0  {vdd}

* ----------------------------------------------------------------------------
* Clocks through 300 ohm, 40 ps edges
* ----------------------------------------------------------------------------
v1      s1     0  pulse(0 {vdd} 0 40p 40p {1n/2-40p} 1n)
v2      s2     0  pulse(0 {vdd} 0 40p 40p {0.5n/2-40p} 0.5n)
v3      s3     0  pulse(0 {vdd} 0 40p 40p {0.333n/2-40p} 0.333n)
r1      s1     in1    300
r2      s2     in2    300
r3      s3     in3    300

* ----------------------------------------------------------------------------
* Dividers, each loaded by a kit flop clock
* ----------------------------------------------------------------------------
x1      vdd 0 pd in1    out1    cqc_mondiv
xf1     q1   qn1   out1    0 vdd vdd 0 sg13g2_dfrbp_1
x2      vdd 0 pd in2    out2    cqc_mondiv
xf2     q2   qn2   out2    0 vdd vdd 0 sg13g2_dfrbp_1
x3      vdd 0 pd in3    out3    cqc_mondiv
xf3     q3   qn3   out3    0 vdd vdd 0 sg13g2_dfrbp_1

.save v(half) v(out1) v(out2) v(out3)
.tran 5p 14n
.options method=trap

* ----------------------------------------------------------------------------
* Checks: output period against the input period times N
* ----------------------------------------------------------------------------
.control
run
let half = v(half)[0]
meas tran p1 trig v(out1) val=$&half rise=2 targ v(out1) val=$&half rise=4
let ratio1 = p1 / (2 * 4 * 1n)
meas tran p2 trig v(out2) val=$&half rise=2 targ v(out2) val=$&half rise=5
let ratio2 = p2 / (3 * 4 * 0.5n)
meas tran p3 trig v(out3) val=$&half rise=2 targ v(out3) val=$&half rise=6
let ratio3 = p3 / (4 * 4 * 0.333n)
print ratio1 ratio2 ratio3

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
if wrong > 0
  echo "Error: wrong count at a test frequency"
end
.endc
.end
