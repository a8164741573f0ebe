customquadclock pump current across the control window
* ----------------------------------------------------------------------------
* pump_window.sp   Pump current against vctrl, both modes
* ----------------------------------------------------------------------------
.include $ROOT/build/xschem/cqc_bias.spice
.include $ROOT/build/xschem/cqc_cp.spice

* ----------------------------------------------------------------------------
* Supplies, controls and cells
* ----------------------------------------------------------------------------
vdd   vdd   0 {vdd}
vpd   pd    0 0
vup   up    0 0
vupb  upb   0 {vdd}
vdn   dn    0 0
vdnb  dnb   0 {vdd}
vmode mode  0 0
vt0   trim0 0 {vdd}
vt1   trim1 0 {vdd}
vt2   trim2 0 {vdd}
vt3   trim3 0 0
vf0   force0 0 0
vf1   force1 0 0
vctrl vctrl 0 0.6
xbias vdd 0 pd vlo vmid vhi icp ivco ipre cqc_bias
xcp   vdd 0 pd up upb dn dnb mode trim0 trim1 trim2 trim3 force0 force1 icp vlo vmid vhi vctrl cqc_cp
vload load 0 {vdd}
xivco ivco ivco load load sg13_lv_pmos w=4u l=1u ng=1 m=1
xipre ipre ipre load load sg13_lv_pmos w=4u l=1u ng=1 m=1

.control
op
print v(xcp.dump) v(xcp.nbias) v(xcp.pbias) v(icp) v(xcp.ndrain) v(xcp.pdrain) v(xcp.buffer)
print i(vctrl) i(vdd)
* idle leakage, then up, then down, at N = 8
dc vctrl 0.255 0.96 0.015
let idle = i(vctrl)*1e6
alter vup {vdd}
alter vupb 0
dc vctrl 0.255 0.96 0.015
let iup8 = i(vctrl)*1e6
alter vup 0
alter vupb {vdd}
alter vdn {vdd}
alter vdnb 0
dc vctrl 0.255 0.96 0.015
let idn8 = -i(vctrl)*1e6
alter vmode {vdd}
dc vctrl 0.255 0.96 0.015
let idn12 = -i(vctrl)*1e6
alter vdn 0
alter vdnb {vdd}
alter vup {vdd}
alter vupb 0
dc vctrl 0.255 0.96 0.015
let iup12 = i(vctrl)*1e6
print dc1.idle dc2.iup8 dc3.idn8 dc5.iup12 dc4.idn12
.endc
.end
