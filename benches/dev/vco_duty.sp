customquadclock VCO duty and phase spacing of the four clocks
* ----------------------------------------------------------------------------
* vco_duty.sp   Clock duty and spacing (development bench)
* ----------------------------------------------------------------------------
.include $ROOT/build/xschem/cqc_bias.spice
.include $ROOT/build/xschem/cqc_vco_vi.spice
.include $ROOT/build/xschem/cqc_vco_stage.spice
.include $ROOT/build/xschem/cqc_d2s.spice
.include $ROOT/spice/cqc_vco.spice
.include $ROOT/spice/serializer_load.spice
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* ----------------------------------------------------------------------------
* Supplies, codes and loads
* ----------------------------------------------------------------------------
vdd      vdd      0 {vdd}
vbias    vddbias  0 {vdd}
vload    vddload  0 {vdd}
vpd      pd       0 0
vctrl    vctrl    0 {vdd/2}
vband0   band0    0 0
vband1   band1    0 {vdd}
vband2   band2    0 0
vband3   band3    0 {vdd}
xbias    vddbias 0 pd vlo vmid vhi icp ivco ipre cqc_bias
xvco     vdd 0 pd 0 vctrl band0 band1 band2 band3 ivco clk0 clk90 clk180 clk270 inj injb byp cqc_vco
xload0   clk0    vddload 0 cqc_serializer_load
xload90  clk90   vddload 0 cqc_serializer_load
xload180 clk180  vddload 0 cqc_serializer_load
xload270 clk270  vddload 0 cqc_serializer_load
xinj     injout  inj  vddload 0 sg13g2_inv_2
xinjb    injbout injb vddload 0 sg13g2_inv_2
xbyp     bypout  byp  vddload 0 sg13g2_inv_1
.ic v(xvco.outp0)={vdd} v(xvco.outn0)=0

* ----------------------------------------------------------------------------
* Edges after the bias has settled
* ----------------------------------------------------------------------------
.option method=trap
.csparam vdd_half={vdd/2}
.control
save v(clk0) v(clk90) v(clk180) v(clk270) v(xvco.outp0) v(xvco.outn0)
tran 10p 20n 0 10p
let ring = v(xvco.outp0) - v(xvco.outn0)
meas tran ring_rise when ring=0 rise=1 from=12n
meas tran ring_fall when ring=0 fall=1 from=$&ring_rise
meas tran clk0_rise when v(clk0)=$&vdd_half rise=1 from=$&ring_rise
meas tran clk0_fall when v(clk0)=$&vdd_half fall=1 from=$&ring_fall
meas tran clk0_next when v(clk0)=$&vdd_half rise=2 from=$&ring_rise
meas tran clk90_rise when v(clk90)=$&vdd_half rise=1 from=$&clk0_rise
meas tran clk180_rise when v(clk180)=$&vdd_half rise=1 from=$&clk0_rise
meas tran clk270_rise when v(clk270)=$&vdd_half rise=1 from=$&clk0_rise
let period = clk0_next - clk0_rise
let duty = 100*(clk0_fall - clk0_rise)/period
let rise_delay_ps = 1e12*(clk0_rise - ring_rise)
let fall_delay_ps = 1e12*(clk0_fall - ring_fall)
let phase90 = 360*(clk90_rise - clk0_rise)/period
let phase180 = 360*(clk180_rise - clk0_rise)/period
let phase270 = 360*(clk270_rise - clk0_rise)/period
let f_mhz = 1e-6/period
print f_mhz duty rise_delay_ps fall_delay_ps phase90 phase180 phase270
.endc
.end
