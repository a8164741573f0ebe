cqc_mondiv development deck: division, delay and power
* ----------------------------------------------------------------------------
* mondiv_speed.sp   Monitor divider at 288 and 192 MHz
* ----------------------------------------------------------------------------
.include $ROOT/build/xschem/cqc_mondiv.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* ----------------------------------------------------------------------------
* Supplies and pd
* ----------------------------------------------------------------------------
vdut    vdut   0  {vdd}
vload   vload  0  {vdd}
vhalf   half   0  {vdd/2}
vpd     pd_s   0  pulse({vdd} 0 2n 100p 100p 1 2)
rpd     pd_s   pd 300

* ----------------------------------------------------------------------------
* Clocks through 300 ohm, 60 ps edges
* ----------------------------------------------------------------------------
v1      s1     0  pulse(0 {vdd} 0 60p 60p 1.6761n 3.4722n)
v2      s2     0  pulse(0 {vdd} 0 60p 60p 2.5442n 5.2083n)
r1      s1     in1  300
r2      s2     in2  300

* ----------------------------------------------------------------------------
* Dividers, each loaded by a kit flop clock
* ----------------------------------------------------------------------------
x1      vdut   0 pd in1 out1 cqc_mondiv
x2      vload  0 pd in2 out2 cqc_mondiv
xf1     q1 qn1 out1 0 vload vload 0 sg13g2_dfrbp_1
xf2     q2 qn2 out2 0 vload vload 0 sg13g2_dfrbp_1

.save v(half) v(vdut) i(vdut) v(in1) v(out1) v(in2) v(out2)
.tran 10p 48n
.options method=trap

* ----------------------------------------------------------------------------
* Checks
* ----------------------------------------------------------------------------
.control
run
let half = v(half)[0]

* Output periods from the second rising edge after pd
meas tran p1 trig v(out1) val=$&half rise=2 targ v(out1) val=$&half rise=4
meas tran p2 trig v(out2) val=$&half rise=2 targ v(out2) val=$&half rise=3
let ratio1 = p1 / (2 * 4 * 3.4722n)
let ratio2 = p2 / (4 * 5.2083n)

* First edge after pd, delay and power at 288 MHz
meas tran first when v(out1)=$&half rise=1
meas tran delay trig v(in1) val=$&half fall=5 targ v(out1) val=$&half rise=2
meas tran start when v(out1)=$&half rise=2
meas tran stop when v(out1)=$&half rise=4
meas tran current avg i(vdut) from=$&start to=$&stop
let power_uw = -current * v(vdut)[0] * 1e6
print ratio1 ratio2 first delay power_uw

if abs(ratio1 - 1) > 0.002 or abs(ratio2 - 1) > 0.002
  echo "Error: no division by 4"
end
.endc
.end
