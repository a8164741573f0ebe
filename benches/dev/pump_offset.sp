customquadclock forced-output offset and transconductance at each level
* ----------------------------------------------------------------------------
* pump_offset.sp   Force buffer offset and Gm at vlo, vmid, vhi
* ----------------------------------------------------------------------------
.include $ROOT/build/xschem/cqc_bias.spice
.include $ROOT/build/xschem/cqc_cp.spice

* ----------------------------------------------------------------------------
* Supplies, static controls, vctrl held by a source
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
vf0   force0 0 {vdd}
vf1   force1 0 0
vctrl vctrl 0 0.3
xbias vdd 0 pd vlo vmid vhi icp ivco ipre cqc_bias
xcp   vdd 0 pd up upb dn dnb mode trim0 trim1 trim2 trim3 force0 force1 icp vlo vmid vhi vctrl cqc_cp
vload load 0 {vdd}
xivco ivco ivco load load sg13_lv_pmos w=4u l=1u ng=1 m=1
xipre ipre ipre load load sg13_lv_pmos w=4u l=1u ng=1 m=1

* ----------------------------------------------------------------------------
* Output current 5 mV either side of each level gives Gm and the offset
* ----------------------------------------------------------------------------
.control
op
let below = v(vlo) - 0.005
let above = v(vlo) + 0.005
alter vctrl = $&below
op
let a = i(vctrl)
alter vctrl = $&op1.above
op
let gm_lo_ms = (op2.a - i(vctrl))/0.01*1e3
let offset_lo_mv = (op2.a/(op2.a - i(vctrl))*0.01 - 0.005)*1e3
print gm_lo_ms offset_lo_mv

alter vf0 dc = 0
alter vf1 dc = {vdd}
alter vctrl = $&op1.below
op
let below = v(vmid) - 0.005
let above = v(vmid) + 0.005
alter vctrl = $&below
op
let a = i(vctrl)
alter vctrl = $&op4.above
op
let gm_mid_ms = (op5.a - i(vctrl))/0.01*1e3
let offset_mid_mv = (op5.a/(op5.a - i(vctrl))*0.01 - 0.005)*1e3
print gm_mid_ms offset_mid_mv

alter vf0 dc = {vdd}
op
let below = v(vhi) - 0.005
let above = v(vhi) + 0.005
alter vctrl = $&below
op
let a = i(vctrl)
alter vctrl = $&op7.above
op
let gm_hi_ms = (op8.a - i(vctrl))/0.01*1e3
let offset_hi_mv = (op8.a/(op8.a - i(vctrl))*0.01 - 0.005)*1e3
print gm_hi_ms offset_hi_mv
.endc
.end
