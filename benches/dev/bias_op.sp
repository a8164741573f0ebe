customquadclock bias operating point with diode loads
* ----------------------------------------------------------------------------
* bias_op.sp   Bias levels and currents, on and powered down
* ----------------------------------------------------------------------------
.include $ROOT/build/xschem/cqc_bias.spice

* ----------------------------------------------------------------------------
* Supplies and stand-in consumers
* ----------------------------------------------------------------------------
vdd  vdd  0 {vdd}
vload load 0 {vdd}
vpd  pd   0 0
xbias vdd 0 pd vlo vmid vhi icp ivco ipre cqc_bias
xicp  icp  icp  load load sg13_lv_pmos w=4u l=1u ng=1 m=1
xivco ivco ivco load load sg13_lv_pmos w=4u l=1u ng=1 m=1
xipre ipre ipre load load sg13_lv_pmos w=4u l=1u ng=1 m=1

.control
op
let icp_ua   = @n.xbias.xm25.nsg13_lv_nmos[ids]*1e6
let ivco_ua  = @n.xbias.xm13.nsg13_lv_nmos[ids]*1e6
let core_ua  = @n.xbias.xm11.nsg13_lv_nmos[ids]*1e6
let power_uw = -i(vdd)*{vdd}*1e6
print v(vlo) v(vmid) v(vhi) v(xbias.sense) v(xbias.drive) v(xbias.kick)
print icp_ua ivco_ua core_ua power_uw
alter vpd {vdd}
op
let down_uw = -(i(vdd) + i(vload))*{vdd}*1e6
print down_uw
.endc
.end
