* ----------------------------------------------------------------------------
* prescaler_lock_point.sp   Prescaler lock at one code and input
* ----------------------------------------------------------------------------
* Code 54, cap code 1, mode 0 at 384 MHz.
* Development bench: python3 -m cqc.run benches/dev/prescaler_lock_point.sp --corner tt --dir build/run/NAME
.include $ROOT/build/xschem/cqc_prescaler.spice
.include $ROOT/build/xschem/cqc_d2s.spice
.param fin=384e6

* ----------------------------------------------------------------------------
* Supplies, bias and controls
* ----------------------------------------------------------------------------
vdd       vdd  0 {vdd}
iref      vdd mirror 20u
xmirror   mirror mirror 0 0 sg13_lv_nmos w=2u l=2u ng=1 m=4
xsink     ipre   mirror 0 0 sg13_lv_nmos w=2u l=2u ng=1 m=4
rpd       pd     0   1k
rinj_en   inj_en vdd 1k
rmode     mode   0   1k
rcap0     cap0   vdd 1k
rcap1     cap1   0   1k
rcur0     cur0   0   1k
rcur1     cur1   vdd 1k
rcur2     cur2   vdd 1k
rcur3     cur3   0   1k
rcur4     cur4   vdd 1k
rcur5     cur5   vdd 1k
rcur6     cur6   0   1k

* ----------------------------------------------------------------------------
* Injecting tap through its buffers
* ----------------------------------------------------------------------------
vtap_p    tap_p_source 0 sin({vdd/2} 0.35 {fin} 0 0 0)
vtap_n    tap_n_source 0 sin({vdd/2} 0.35 {fin} 0 0 180)
rtap_p    tap_p_source tap_p 2k
rtap_n    tap_n_source tap_n 2k
xinj      vdd 0 pd tap_p tap_n inj  cqc_d2s
xinjb     vdd 0 pd tap_n tap_p injb cqc_d2s

* ----------------------------------------------------------------------------
* Prescaler and its load
* ----------------------------------------------------------------------------
xpre      vdd 0 pd inj injb inj_en mode cap0 cap1 cur0 cur1 cur2 cur3 cur4 cur5 cur6 ipre out cqc_prescaler
xload_p   load out vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 m=1
xload_n   load out 0   0   sg13_lv_nmos w=2u l=0.13u ng=1 m=1


.save v(out) v(inj) v(xpre.ap) v(xpre.an) v(xpre.bp) v(xpre.bn)
.options method=trap
.tran 50p 300n
.control
run
meas tran early_period trig v(out) val=0.6 rise=10 targ v(out) val=0.6 rise=30
meas tran late_period  trig v(out) val=0.6 rise=30 targ v(out) val=0.6 rise=50
let early_ratio = early_period*384e6/20/2
let late_ratio  = late_period*384e6/20/2
print early_ratio late_ratio
.endc
.end
