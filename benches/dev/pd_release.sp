customquadclock control path after power-down
* ----------------------------------------------------------------------------
* pd_release.sp   Header gates through standby and the reset wait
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

* Settled with settle high, then pd from 10 us to 30 us, then the sequencer's
* 1024-cycle reset wait (21.3 us) with settle high, then settle low
vpd     pdsource 0 pwl(0 0 10u 0 10.0001u {vdd} 30u {vdd} 30.0001u 0)
rpd     pdsource pd 1k
vsettle settlesource 0 pwl(0 {vdd} 9u {vdd} 9.0001u 0 30u 0 30.0001u {vdd} 51.3u {vdd} 51.3001u 0)
rsettle settlesource settle 1k

* ----------------------------------------------------------------------------
* Bias, pump, filter and V-I converter; the four stages' headers load the gates
* ----------------------------------------------------------------------------
xbias vdd 0 pd vlo vmid vhi icp ivco ipre cqc_bias
xcp   vdd 0 pd up upb dn dnb mode trim0 trim1 trim2 trim3 force0 force1 icp vlo vmid vhi vctrl cqc_cp
xlf   vctrl 0 cqc_lf
xvi   vdd 0 pd settle vctrl band0 band1 band2 band3 ivco vbf vbc pdb bandb0 bandb1 bandb2 bandb3 cqc_vco_vi
vhead head 0 {vdd - 0.22}
xf0   head vbf vdd vdd sg13_lv_pmos w=64u l=0.5u ng=8 m=1
xf1   head vbf vdd vdd sg13_lv_pmos w=64u l=0.5u ng=8 m=1
xf2   head vbf vdd vdd sg13_lv_pmos w=64u l=0.5u ng=8 m=1
xf3   head vbf vdd vdd sg13_lv_pmos w=64u l=0.5u ng=8 m=1
xc0   head vbc vdd vdd sg13_lv_pmos w=60u l=1u ng=6 m=1
xc1   head vbc vdd vdd sg13_lv_pmos w=60u l=1u ng=6 m=1
xc2   head vbc vdd vdd sg13_lv_pmos w=60u l=1u ng=6 m=1
xc3   head vbc vdd vdd sg13_lv_pmos w=60u l=1u ng=6 m=1
vload load 0 {vdd}
xipre ipre ipre load load sg13_lv_pmos w=4u l=1u ng=1 m=1

.options method=gear

* vbf before pd, at its end and at the end of the reset wait, against its level
* 20 us after settle falls; vbc and vctrl likewise
.control
tran 10n 72u
meas tran vbf_before  find v(vbf) at=9.9u
meas tran vbf_pd      find v(vbf) at=29.9u
meas tran vbf_rst     find v(vbf) at=51.2u
meas tran vbf_end     find v(vbf) at=71.9u
meas tran vbc_rst     find v(vbc) at=51.2u
meas tran vbc_end     find v(vbc) at=71.9u
meas tran vctrl_rst   find v(vctrl) at=51.2u
meas tran vctrl_end   find v(vctrl) at=71.9u
let vbf_error = abs(v(vbf) - vbf_end)
meas tran vbf_settled when vbf_error=1e-3 fall=last
.endc
.end
