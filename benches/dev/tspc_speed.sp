cqc_tspc development deck: division, delay and power in both modes
* ----------------------------------------------------------------------------
* tspc_speed.sp   Loop divider at 288 and 192 MHz
* ----------------------------------------------------------------------------
.include $ROOT/build/xschem/cqc_tspc.spice
.include $ROOT/build/xschem/cqc_pfd.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* ----------------------------------------------------------------------------
* Supplies and control
* ----------------------------------------------------------------------------
vdut    vdut   0  {vdd}
vload   vload  0  {vdd}
vhalf   half   0  {vdd/2}
vpd     pd_s   0  pulse({vdd} 0 2n 100p 100p 1 2)
rpd     pd_s   pd 300
vmode   mode1  0  {vdd}

* ----------------------------------------------------------------------------
* Clocks through 300 ohm, 60 ps edges
* ----------------------------------------------------------------------------
v1   s1   0 pulse(0 {vdd} 0 60p 60p {3.4722n/2-60p} 3.4722n)
v2   s2   0 pulse(0 {vdd} 0 60p 60p {5.2083n/2-60p} 5.2083n)
r1   s1   in1   300
r2   s2   in2   300

* ----------------------------------------------------------------------------
* Dividers, each loaded by a PFD fb input and a kit flop clock
* ----------------------------------------------------------------------------
x1   vdut  0 pd mode1 in1   out1   cqc_tspc
x2   vload 0 pd 0     in2   out2   cqc_tspc
xp1   vload 0 0 ref out1   up1   upb1   dn1   dnb1   cqc_pfd
xf1   q1   qn1   out1   0 vload vload 0 sg13g2_dfrbp_1
xp2   vload 0 0 ref out2   up2   upb2   dn2   dnb2   cqc_pfd
xf2   q2   qn2   out2   0 vload vload 0 sg13g2_dfrbp_1
vref ref 0 0

.save v(half) v(vdut) i(vdut) v(in1) v(out1) v(in2) v(out2)
.tran 10p 52n
.options method=trap

* ----------------------------------------------------------------------------
* Checks
* ----------------------------------------------------------------------------
.control
run
let half = v(half)[0]

* Output period against the input period times N
meas tran p1 trig v(out1) val=$&half rise=2 targ v(out1) val=$&half rise=3
let ratio1 = p1 / (6 * 3.4722n)
meas tran p2 trig v(out2) val=$&half rise=2 targ v(out2) val=$&half rise=3
let ratio2 = p2 / (4 * 5.2083n)
print ratio1 ratio2

* Delay, first edge after pd and power at 288 MHz
meas tran first when v(out1)=$&half rise=1
meas tran delay trig v(in1) val=$&half fall=7 targ v(out1) val=$&half rise=2
meas tran start when v(out1)=$&half rise=2
meas tran stop when v(out1)=$&half rise=3
meas tran current avg i(vdut) from=$&start to=$&stop
let power_uw = -current * v(vdut)[0] * 1e6
print first delay power_uw

if abs(ratio1 - 1) > 0.002
  echo "Error: no division by 6 at 288 MHz"
end
if abs(ratio2 - 1) > 0.002
  echo "Error: no division by 4 at 192 MHz"
end
.endc
.end
