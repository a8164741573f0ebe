customquadclock pump driven by PFD-like pulses into the loop filter
* ----------------------------------------------------------------------------
* pump_pulse.sp   Pump pulses, dump node and vctrl ripple
* ----------------------------------------------------------------------------
.include $ROOT/build/xschem/cqc_bias.spice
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
* Pulses: up 1.25 ns, dn 0.25 ns (reset overlap), 48 MHz, through kit inverters
* ----------------------------------------------------------------------------
.param period = 20.833n
vupn upn 0 pulse(0 {vdd} 2n 50p 50p 1.2n {period})
vdnn dnn 0 pulse(0 {vdd} 3n 50p 50p 0.2n {period})
xup1 upb upn vdd 0 sg13g2_inv_1
xup2 up  upb vdd 0 sg13g2_inv_1
xdn1 dnb dnn vdd 0 sg13g2_inv_1
xdn2 dn  dnb vdd 0 sg13g2_inv_1
xbias vdd 0 pd vlo vmid vhi icp ivco ipre cqc_bias
xcp   vdd 0 pd up upb dn dnb mode trim0 trim1 trim2 trim3 force0 force1 icp vlo vmid vhi vctrl cqc_cp
vsense vctrl filter 0
xlf   filter 0 cqc_lf
vload load 0 {vdd}
xivco ivco ivco load load sg13_lv_pmos w=4u l=1u ng=1 m=1
xipre ipre ipre load load sg13_lv_pmos w=4u l=1u ng=1 m=1
.ic v(vctrl)=0.45

.control
tran 10p 300n
meas tran charge integ i(vsense) from=112.5n to=279.166n
meas tran upwidth trig v(up) val=0.6 rise=6 targ v(up) val=0.6 fall=6
meas tran dnwidth trig v(dn) val=0.6 rise=6 targ v(dn) val=0.6 fall=6
meas tran dumpmax max v(xcp.dump) from=200n to=300n
meas tran dumpmin min v(xcp.dump) from=200n to=300n
let charge_fc = charge*1e15/8
let expected_fc = (upwidth - dnwidth)*21e-6*1e15
print charge_fc expected_fc
wrdata pulse.txt v(vctrl) v(xcp.dump) v(xlf.plate) i(vsense)
.endc
.end
