customquadclock PFD, pump and filter with the reference 2 ns ahead
* ----------------------------------------------------------------------------
* pump_pfd.sp   Pump polarity and charge per cycle behind the PFD
* ----------------------------------------------------------------------------
.include $ROOT/build/xschem/cqc_bias.spice
.include $ROOT/build/xschem/cqc_pfd.spice
.include $ROOT/build/xschem/cqc_cp.spice
.include $ROOT/build/xschem/cqc_lf.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* ----------------------------------------------------------------------------
* Supplies and static controls
* ----------------------------------------------------------------------------
vdd   vdd   0 {vdd}
vpd   pd    0 0
vmode mode  0 {vdd}
vt0   trim0 0 {vdd}
vt1   trim1 0 {vdd}
vt2   trim2 0 {vdd}
vt3   trim3 0 0
vf0   force0 0 0
vf1   force1 0 0

* ----------------------------------------------------------------------------
* Reference and feedback at 48 MHz, fb 2 ns late (100 ps edges, 500 Ohm)
* ----------------------------------------------------------------------------
.param period = 20.833n
vref refsource 0 pulse(0 {vdd} 5n 100p 100p {period/2} {period})
vfb  fbsource  0 pulse(0 {vdd} 7n 100p 100p {period/2} {period})
rref refsource ref 500
rfb  fbsource  fb  500
xpfd  vdd 0 pd ref fb up upb dn dnb cqc_pfd
xbias vdd 0 pd vlo vmid vhi icp ivco ipre cqc_bias
xcp   vdd 0 pd up upb dn dnb mode trim0 trim1 trim2 trim3 force0 force1 icp vlo vmid vhi vctrl cqc_cp
vsense vctrl filter 0
xlf   filter 0 cqc_lf
vload load 0 {vdd}
xivco ivco ivco load load sg13_lv_pmos w=4u l=1u ng=1 m=1
xipre ipre ipre load load sg13_lv_pmos w=4u l=1u ng=1 m=1
.ic v(vctrl)=0.6

.control
tran 10p 160n
meas tran charge integ i(vsense) from=67.5n to=150.833n
meas tran upwidth trig v(up) val=0.6 rise=4 targ v(up) val=0.6 fall=4
meas tran dnwidth trig v(dn) val=0.6 rise=4 targ v(dn) val=0.6 fall=4
let charge_fc = charge*1e15/4
let expected_fc = (upwidth - dnwidth)*21e-6*1e15
print charge_fc expected_fc
.endc
.end
