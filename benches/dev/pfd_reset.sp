cqc_pfd development deck: reset pulse, linearity near zero and complement skew
* ----------------------------------------------------------------------------
* pfd_reset.sp   PFD at four phase offsets, 48 MHz
* ----------------------------------------------------------------------------
.include $ROOT/build/xschem/cqc_pfd.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* ----------------------------------------------------------------------------
* Supplies and pd
* ----------------------------------------------------------------------------
vdut    vdut   0  {vdd}
vload   vload  0  {vdd}
vhalf   half   0  {vdd/2}
vpd     pd_s   0  pulse({vdd} 0 3n 100p 100p 1 2)
rpd     pd_s   pd 300

* ----------------------------------------------------------------------------
* Reference and feedback through 300 ohm, 80 ps edges
* ----------------------------------------------------------------------------
.param period=20.8333n
vref0   sref0  0  pulse(0 {vdd} 5n       80p 80p {period/2-80p} {period})
vref1   sref1  0  pulse(0 {vdd} 5n       80p 80p {period/2-80p} {period})
vref2   sref2  0  pulse(0 {vdd} 5n       80p 80p {period/2-80p} {period})
vref3   sref3  0  pulse(0 {vdd} 5n       80p 80p {period/2-80p} {period})
vfb0    sfb0   0  pulse(0 {vdd} 5n       80p 80p {period/2-80p} {period})
vfb1    sfb1   0  pulse(0 {vdd} 5.02n    80p 80p {period/2-80p} {period})
vfb2    sfb2   0  pulse(0 {vdd} 4.98n    80p 80p {period/2-80p} {period})
vfb3    sfb3   0  pulse(0 {vdd} 6n       80p 80p {period/2-80p} {period})
rref0   sref0  ref0 300
rref1   sref1  ref1 300
rref2   sref2  ref2 300
rref3   sref3  ref3 300
rfb0    sfb0   fb0  300
rfb1    sfb1   fb1  300
rfb2    sfb2   fb2  300
rfb3    sfb3   fb3  300

* ----------------------------------------------------------------------------
* PFDs: fb aligned, 20 ps late, 20 ps early, 1 ns late
* ----------------------------------------------------------------------------
x0      vdut   0 pd ref0 fb0 up0 upb0 dn0 dnb0 cqc_pfd
x1      vload  0 pd ref1 fb1 up1 upb1 dn1 dnb1 cqc_pfd
x2      vload  0 pd ref2 fb2 up2 upb2 dn2 dnb2 cqc_pfd
x3      vload  0 pd ref3 fb3 up3 upb3 dn3 dnb3 cqc_pfd

* Pump switch inputs: a kit inverter and 5 fF on every output
xu0  lu0  up0  vload 0 sg13g2_inv_1
xv0  lv0  upb0 vload 0 sg13g2_inv_1
xd0  ld0  dn0  vload 0 sg13g2_inv_1
xe0  le0  dnb0 vload 0 sg13g2_inv_1
xu1  lu1  up1  vload 0 sg13g2_inv_1
xv1  lv1  upb1 vload 0 sg13g2_inv_1
xd1  ld1  dn1  vload 0 sg13g2_inv_1
xe1  le1  dnb1 vload 0 sg13g2_inv_1
xu2  lu2  up2  vload 0 sg13g2_inv_1
xv2  lv2  upb2 vload 0 sg13g2_inv_1
xd2  ld2  dn2  vload 0 sg13g2_inv_1
xe2  le2  dnb2 vload 0 sg13g2_inv_1
xu3  lu3  up3  vload 0 sg13g2_inv_1
xv3  lv3  upb3 vload 0 sg13g2_inv_1
xd3  ld3  dn3  vload 0 sg13g2_inv_1
xe3  le3  dnb3 vload 0 sg13g2_inv_1
cu0  up0  0 5f
cv0  upb0 0 5f
cd0  dn0  0 5f
ce0  dnb0 0 5f
cu1  up1  0 5f
cv1  upb1 0 5f
cd1  dn1  0 5f
ce1  dnb1 0 5f
cu2  up2  0 5f
cv2  upb2 0 5f
cd2  dn2  0 5f
ce2  dnb2 0 5f
cu3  up3  0 5f
cv3  upb3 0 5f
cd3  dn3  0 5f
ce3  dnb3 0 5f

.save v(half) v(vdut) i(vdut) v(ref0) v(pd) v(up0) v(upb0) v(dn0) v(dnb0) v(up1) v(dn1) v(up2) v(dn2) v(up3) v(dn3)
.tran 10p 47n
.options method=trap

* ----------------------------------------------------------------------------
* Checks, on the second reference edge
* ----------------------------------------------------------------------------
.control
run
let half = v(half)[0]

* Outputs held low under pd
meas tran held max v(up0) from=0.5n to=2.9n
meas tran held_dn max v(dn0) from=0.5n to=2.9n

* Reset pulse with fb aligned
meas tran width_up trig v(up0) val=$&half rise=2 targ v(up0) val=$&half fall=2
meas tran width_dn trig v(dn0) val=$&half rise=2 targ v(dn0) val=$&half fall=2
meas tran peak_up max v(up0) from=25n to=27n
meas tran skew_up_dn trig v(up0) val=$&half rise=2 targ v(dn0) val=$&half rise=2
meas tran skew_up_rise trig v(up0) val=$&half rise=2 targ v(upb0) val=$&half fall=2
meas tran skew_up_fall trig v(up0) val=$&half fall=2 targ v(upb0) val=$&half rise=2
meas tran skew_dn_rise trig v(dn0) val=$&half rise=2 targ v(dnb0) val=$&half fall=2
meas tran skew_dn_fall trig v(dn0) val=$&half fall=2 targ v(dnb0) val=$&half rise=2
meas tran delay trig v(ref0) val=$&half rise=2 targ v(up0) val=$&half rise=2

* Net width with fb 20 ps late, 20 ps early and 1 ns late
meas tran up1 trig v(up1) val=$&half rise=2 targ v(up1) val=$&half fall=2
meas tran dn1 trig v(dn1) val=$&half rise=2 targ v(dn1) val=$&half fall=2
meas tran up2 trig v(up2) val=$&half rise=2 targ v(up2) val=$&half fall=2
meas tran dn2 trig v(dn2) val=$&half rise=2 targ v(dn2) val=$&half fall=2
meas tran up3 trig v(up3) val=$&half rise=2 targ v(up3) val=$&half fall=2
meas tran dn3 trig v(dn3) val=$&half rise=2 targ v(dn3) val=$&half fall=2
let net1 = up1 - dn1
let net2 = up2 - dn2
let net3 = up3 - dn3

meas tran current avg i(vdut) from=25n to=45.8333n
let power_uw = -current * v(vdut)[0] * 1e6
print held held_dn width_up width_dn peak_up skew_up_dn skew_up_rise skew_up_fall skew_dn_rise skew_dn_fall delay net1 net2 net3 power_uw

if held > 0.1 or held_dn > 0.1
  echo "Error: outputs not held low under pd"
end
if abs(skew_up_rise) > 8p or abs(skew_up_fall) > 8p or abs(skew_dn_rise) > 8p or abs(skew_dn_fall) > 8p
  echo "Error: complement skew over 8 ps"
end
if abs(net1 - 20p) > 5p or abs(net2 + 20p) > 5p or abs(net3 - 1n) > 20p
  echo "Error: net pulse width off near zero phase"
end
.endc
.end
