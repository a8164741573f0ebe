customquadclock bias start-up from a supply ramp and from power-down
* ----------------------------------------------------------------------------
* bias_startup.sp   Start-up leg: supply ramp, then pd release
* ----------------------------------------------------------------------------
.include $ROOT/build/xschem/cqc_bias.spice

* ----------------------------------------------------------------------------
* Supply ramp over 1 us, pd pulse from 4 to 6 us (100 ps edges, 1 kOhm)
* ----------------------------------------------------------------------------
vdd   vdd  0 pwl(0 0 1u {vdd})
vload load 0 pwl(0 0 1u {vdd})
vpd   pdsource 0 pwl(0 0 4u 0 4.0001u {vdd} 6u {vdd} 6.0001u 0)
rpd   pdsource pd 1k
xbias vdd 0 pd vlo vmid vhi icp ivco ipre cqc_bias
vsicp  load sicp  0
vsivco load sivco 0
xicp  icp  icp  sicp  sicp  sg13_lv_pmos w=4u l=1u ng=1 m=1
xivco ivco ivco sivco sivco sg13_lv_pmos w=4u l=1u ng=1 m=1
xipre ipre ipre load load sg13_lv_pmos w=4u l=1u ng=1 m=1

* The trapezoidal rule rang step to step on the stand-ins' gate charge while
* pd held them off, and read 4.86 uA at ff_wcs where the devices carried nA.
.options method=gear

.control
tran 5n 10u
meas tran icp_ramp_a  find i(vsicp) at=3.9u
meas tran ivco_ramp_a find i(vsivco) at=3.9u
meas tran icp_down_a  find i(vsicp) at=5.9u
meas tran icp_back_a  find i(vsicp) at=9.9u
meas tran ivco_back_a find i(vsivco) at=9.9u
.endc
.end
