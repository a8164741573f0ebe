cqc_pfd development deck: reset pulse, linearity near zero, complement skew and pd
* ----------------------------------------------------------------------------
* pfd_reset.sp   PFD at four phase offsets and in pd, 48 MHz
* ----------------------------------------------------------------------------
.include $ROOT/build/xschem/cqc_pfd.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* ----------------------------------------------------------------------------
* Supplies and pd
* ----------------------------------------------------------------------------
vdut    vdut   0  {vdd}
vload   vload  0  {vdd}
vheld   vheld  0  {vdd}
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
vref4   sref4  0  pulse(0 {vdd} 5n       80p 80p {period/2-80p} {period})
vfb4    sfb4   0  pulse(0 {vdd} 5.5n     80p 80p {period/2-80p} {period})
rref0   sref0  ref0 300
rref1   sref1  ref1 300
rref2   sref2  ref2 300
rref3   sref3  ref3 300
rfb0    sfb0   fb0  300
rfb1    sfb1   fb1  300
rfb2    sfb2   fb2  300
rfb3    sfb3   fb3  300
rref4   sref4  ref4 300
rfb4    sfb4   fb4  300

* ----------------------------------------------------------------------------
* PFDs: fb aligned, 20 ps late, 20 ps early, 1 ns late, and one held in pd
* ----------------------------------------------------------------------------
x0      vdut   0 pd ref0 fb0 up0 upb0 dn0 dnb0 cqc_pfd
x1      vload  0 pd ref1 fb1 up1 upb1 dn1 dnb1 cqc_pfd
x2      vload  0 pd ref2 fb2 up2 upb2 dn2 dnb2 cqc_pfd
x3      vload  0 pd ref3 fb3 up3 upb3 dn3 dnb3 cqc_pfd
x4      vheld  0 vheld ref4 fb4 up4 upb4 dn4 dnb4 cqc_pfd

* Pump switch inputs: one 12 um steering switch a output, channel held near its
* operating point in the pump (pdrain 0.65 V, ndrain 0.58 V at tt)
vpsw    psw    0  0.65
vnsw    nsw    0  0.58
xsup0  psw up0 psw vload sg13_lv_pmos w=12u l=0.13u ng=1 m=1
xsupb0  psw upb0 psw vload sg13_lv_pmos w=12u l=0.13u ng=1 m=1
xsdn0  nsw dn0 nsw 0 sg13_lv_nmos w=12u l=0.13u ng=1 m=1
xsdnb0  nsw dnb0 nsw 0 sg13_lv_nmos w=12u l=0.13u ng=1 m=1
xsup1  psw up1 psw vload sg13_lv_pmos w=12u l=0.13u ng=1 m=1
xsupb1  psw upb1 psw vload sg13_lv_pmos w=12u l=0.13u ng=1 m=1
xsdn1  nsw dn1 nsw 0 sg13_lv_nmos w=12u l=0.13u ng=1 m=1
xsdnb1  nsw dnb1 nsw 0 sg13_lv_nmos w=12u l=0.13u ng=1 m=1
xsup2  psw up2 psw vload sg13_lv_pmos w=12u l=0.13u ng=1 m=1
xsupb2  psw upb2 psw vload sg13_lv_pmos w=12u l=0.13u ng=1 m=1
xsdn2  nsw dn2 nsw 0 sg13_lv_nmos w=12u l=0.13u ng=1 m=1
xsdnb2  nsw dnb2 nsw 0 sg13_lv_nmos w=12u l=0.13u ng=1 m=1
xsup3  psw up3 psw vload sg13_lv_pmos w=12u l=0.13u ng=1 m=1
xsupb3  psw upb3 psw vload sg13_lv_pmos w=12u l=0.13u ng=1 m=1
xsdn3  nsw dn3 nsw 0 sg13_lv_nmos w=12u l=0.13u ng=1 m=1
xsdnb3  nsw dnb3 nsw 0 sg13_lv_nmos w=12u l=0.13u ng=1 m=1
xsup4  psw up4 psw vload sg13_lv_pmos w=12u l=0.13u ng=1 m=1
xsupb4  psw upb4 psw vload sg13_lv_pmos w=12u l=0.13u ng=1 m=1
xsdn4  nsw dn4 nsw 0 sg13_lv_nmos w=12u l=0.13u ng=1 m=1
xsdnb4  nsw dnb4 nsw 0 sg13_lv_nmos w=12u l=0.13u ng=1 m=1

.save v(half) v(vdut) i(vdut) i(vheld) v(up4) v(dn4) v(ref0) v(pd) v(up0) v(upb0) v(dn0) v(dnb0) v(up1) v(dn1) v(up2) v(dn2) v(up3) v(dn3)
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
meas tran held_up4 max v(up4) from=0.5n to=46n
meas tran held_dn4 max v(dn4) from=0.5n to=46n

* Supply current under pd, clocks stopped and running
meas tran pd_static avg i(vdut) from=1n to=2.9n
meas tran pd_running avg i(vheld) from=25n to=45.8333n
let pd_static_na = -pd_static * 1e9
let pd_running_uw = -pd_running * v(vdut)[0] * 1e6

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
print held held_dn held_up4 held_dn4 pd_static_na pd_running_uw width_up width_dn peak_up skew_up_dn skew_up_rise skew_up_fall skew_dn_rise skew_dn_fall delay net1 net2 net3 power_uw

if held > 0.1 or held_dn > 0.1 or held_up4 > 0.1 or held_dn4 > 0.1
  echo "Error: outputs not held low under pd"
end
* The final inverters rise slower than they fall, so each complement overlaps its true output by
* the same few ps at both edges, which leaves the pump's charge alone. A complement shifted against
* its true output changes the charge, so the sum of the two skews is held tighter.
let shift_up = skew_up_rise + skew_up_fall
let shift_dn = skew_dn_rise + skew_dn_fall
print shift_up shift_dn
if abs(skew_up_rise) > 15p or abs(skew_up_fall) > 15p or abs(skew_dn_rise) > 15p or abs(skew_dn_fall) > 15p
  echo "Error: complement skew over 15 ps"
end
if abs(shift_up) > 4p or abs(shift_dn) > 4p
  echo "Error: complement shifted by over 4 ps"
end
* up and dn drive different switch gates, so their widths at vdd/2 differ by a few ps at every
* lag; the lag's own part, half of net1 - net2, is what the check holds.
let lag_response = (net1 - net2) / 2
print lag_response
if abs(lag_response - 20p) > 5p or abs(net3 - 1n) > 20p
  echo "Error: net pulse width off near zero phase"
end
.endc
.end
