customquadclock force levels into the loop filter
* ----------------------------------------------------------------------------
* pump_force.sp   Force steps into the loop filter
* ----------------------------------------------------------------------------
.include $ROOT/build/xschem/cqc_bias.spice
.include $ROOT/build/xschem/cqc_cp.spice
.include $ROOT/build/xschem/cqc_lf.spice

* ----------------------------------------------------------------------------
* Supplies and static controls
* ----------------------------------------------------------------------------
vdd   vdd   0 {vdd}
vpd   pd    0 0
vup   up    0 0
vupb  upb   0 {vdd}
vdn   dn    0 0
vdnb  dnb   0 {vdd}
vmode mode  0 {vdd}
vt0   trim0 0 {vdd}
vt1   trim1 0 {vdd}
vt2   trim2 0 {vdd}
vt3   trim3 0 0

* ----------------------------------------------------------------------------
* Force sequence: mid, high, low, mid, off (100 ps edges, 1 kOhm source)
* Settling is timed to 20 mV of the bias level, which covers the force offset.
* ----------------------------------------------------------------------------
vf0 f0 0 pwl(0 0 0.5u 0 0.5001u {vdd} 6.5u {vdd} 6.5001u 0)
vf1 f1 0 pwl(0 {vdd} 3.5u {vdd} 3.5001u 0 6.5u 0 6.5001u {vdd} 9.5u {vdd} 9.5001u 0)
rf0 f0 force0 1k
rf1 f1 force1 1k
xbias vdd 0 pd vlo vmid vhi icp ivco ipre cqc_bias
xcp   vdd 0 pd up upb dn dnb mode trim0 trim1 trim2 trim3 force0 force1 icp vlo vmid vhi vctrl cqc_cp
xlf   vctrl 0 cqc_lf
vload load 0 {vdd}
xivco ivco ivco load load sg13_lv_pmos w=4u l=1u ng=1 m=1
xipre ipre ipre load load sg13_lv_pmos w=4u l=1u ng=1 m=1

.control
tran 2n 11u
meas tran vhigh find v(vctrl) at=1.5u
meas tran vlow find v(vctrl) at=4.5u
meas tran vmiddle find v(vctrl) at=7.5u
meas tran vhold find v(vctrl) at=11u
let near_high = v(vhi) - 0.02
let near_low = v(vlo) + 0.02
let near_mid = v(vmid) - 0.02
meas tran thigh when v(vctrl)=near_high rise=1 td=0.5u
meas tran tlow when v(vctrl)=near_low fall=1 td=3.5u
meas tran tmid when v(vctrl)=near_mid rise=1 td=6.5u
let settle_high_us = (thigh - 0.5e-6)*1e6
let settle_low_us = (tlow - 3.5e-6)*1e6
let settle_mid_us = (tmid - 6.5e-6)*1e6
print settle_high_us settle_low_us settle_mid_us
wrdata force.txt v(vctrl) v(xlf.plate) v(xcp.dump)
.endc
.end
