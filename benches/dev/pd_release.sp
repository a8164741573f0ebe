customquadclock control path after power-down
* ----------------------------------------------------------------------------
* pd_release.sp   vctrl and vbp after pd falls, ring headers as load
* ----------------------------------------------------------------------------
.include $ROOT/build/xschem/cqc_bias.spice
.include $ROOT/build/xschem/cqc_cp.spice
.include $ROOT/build/xschem/cqc_lf.spice
.include $ROOT/build/xschem/cqc_vco_vi.spice

* ----------------------------------------------------------------------------
* Supplies and the logic's reset codes: pump idle, trim 7, force mid, band 8
* ----------------------------------------------------------------------------
vdd    vdd   0 {vdd}
vup    up    0 0
vupb   upb   0 {vdd}
vdn    dn    0 0
vdnb   dnb   0 {vdd}
vmode  mode  0 {vdd}
vt0    trim0 0 {vdd}
vt1    trim1 0 {vdd}
vt2    trim2 0 {vdd}
vt3    trim3 0 0
vf0    force0 0 0
vf1    force1 0 {vdd}
vband0 band0 0 0
vband1 band1 0 0
vband2 band2 0 0
vband3 band3 0 {vdd}

* pd from the operating point until 10 us (100 ps edge, 1 kOhm)
vpd   pdsource 0 pwl(0 {vdd} 10u {vdd} 10.0001u 0)
rpd   pdsource pd 1k

* ----------------------------------------------------------------------------
* Bias, pump, filter and V-I converter; four ring headers load vbp
* ----------------------------------------------------------------------------
xbias vdd 0 pd vlo vmid vhi icp ivco ipre cqc_bias
xcp   vdd 0 pd up upb dn dnb mode trim0 trim1 trim2 trim3 force0 force1 icp vlo vmid vhi vctrl cqc_cp
xlf   vctrl 0 cqc_lf
xvi   vdd 0 pd vctrl band0 band1 band2 band3 ivco vbp pdb bandb0 bandb1 bandb2 bandb3 cqc_vco_vi
vring ring 0 {vdd/2}
xh0   ring vbp vdd vdd sg13_lv_pmos w=40u l=0.26u ng=4 m=1
xh1   ring vbp vdd vdd sg13_lv_pmos w=40u l=0.26u ng=4 m=1
xh2   ring vbp vdd vdd sg13_lv_pmos w=40u l=0.26u ng=4 m=1
xh3   ring vbp vdd vdd sg13_lv_pmos w=40u l=0.26u ng=4 m=1
vload load 0 {vdd}
xipre ipre ipre load load sg13_lv_pmos w=4u l=1u ng=1 m=1

.options method=gear

* Standby levels, then vctrl and vbp at the end of the sequencer's 1024 reset
* cycles (21.3 us after release) against their levels 40 us after release.
.control
tran 10n 50u
meas tran vctrl_pd  find v(vctrl) at=9.9u
meas tran vbp_pd    find v(vbp) at=9.9u
meas tran vctrl_end find v(vctrl) at=50u
meas tran vbp_end   find v(vbp) at=50u
meas tran vctrl_rst find v(vctrl) at=31.3u
meas tran vbp_rst   find v(vbp) at=31.3u
let vctrl_error = abs(v(vctrl) - vctrl_end)
let vbp_error = abs(v(vbp) - vbp_end)
meas tran vctrl_settled when vctrl_error=1e-3 fall=last
meas tran vbp_settled   when vbp_error=1e-3 fall=last
.endc
.end
