customquadclock pump current at the trim's end codes across the control window
* ----------------------------------------------------------------------------
* pump_trim_window.sp   End-code pump current and matching over vctrl
* ----------------------------------------------------------------------------
.include $ROOT/build/xschem/cqc_bias.spice
.include $ROOT/build/xschem/cqc_cp.spice

* ----------------------------------------------------------------------------
* Supplies, controls and cells (N = 12, the larger current)
* ----------------------------------------------------------------------------
vdd   vdd   0 {vdd}
vpd   pd    0 0
vup   up    0 0
vupb  upb   0 {vdd}
vdn   dn    0 0
vdnb  dnb   0 {vdd}
vmode mode  0 {vdd}
vt0   trim0 0 0
vt1   trim1 0 0
vt2   trim2 0 0
vt3   trim3 0 0
vf0   force0 0 0
vf1   force1 0 0
vctrl vctrl 0 0.6
xbias vdd 0 pd vlo vmid vhi icp ivco ipre cqc_bias
xcp   vdd 0 pd up upb dn dnb mode trim0 trim1 trim2 trim3 force0 force1 icp vlo vmid vhi vctrl cqc_cp
vload load 0 {vdd}
xivco ivco ivco load load sg13_lv_pmos w=4u l=1u ng=1 m=1
xipre ipre ipre load load sg13_lv_pmos w=4u l=1u ng=1 m=1

* ----------------------------------------------------------------------------
* Up and down current at 0.30 V, vdd/2 and vdd - 0.30 V, codes 0, 7 and 15
* ----------------------------------------------------------------------------
.control
op
let supply = v(vdd)
let half = supply / 2
let high = supply - 0.30
set supply = $&supply
set half = $&half
set high = $&high
foreach code 0 7 15
  if $code = 0
    alter vt0 dc = 0
    alter vt1 dc = 0
    alter vt2 dc = 0
    alter vt3 dc = 0
  end
  if $code = 7
    alter vt0 dc = $supply
    alter vt1 dc = $supply
    alter vt2 dc = $supply
    alter vt3 dc = 0
  end
  if $code = 15
    alter vt0 dc = $supply
    alter vt1 dc = $supply
    alter vt2 dc = $supply
    alter vt3 dc = $supply
  end
  foreach point 0.30 $half $high
    alter vctrl dc = $point
    alter vup dc = $supply
    alter vupb dc = 0
    alter vdn dc = 0
    alter vdnb dc = $supply
    op
    let up_ua = i(vctrl) * 1e6
    set up = $&up_ua
    alter vup dc = 0
    alter vupb dc = $supply
    alter vdn dc = $supply
    alter vdnb dc = 0
    op
    let down_ua = -i(vctrl) * 1e6
    let mismatch_pct = 200 * ($up - down_ua) / ($up + down_ua)
    echo "code $code vctrl $point up $up down $&down_ua mismatch $&mismatch_pct %"
  end
end
.endc
.end
