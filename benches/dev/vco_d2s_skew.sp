customquadclock D2S delay from each ring crossing to its clock
* ----------------------------------------------------------------------------
* vco_d2s_skew.sp   D2S delays on the real ring taps (development bench)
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
* Band 11 at 0.605 V runs near 576 MHz at tt. With a mismatch model header the
* spread of the four rising delays is the buffers' share of the spacing error.
vdd      vdd      0 {vdd}
vbench   bench    0 {vdd}
vpd      pd       0 0
vctrl    vctrl    0 0.605
vband0   band0    0 {vdd}
vband1   band1    0 {vdd}
vband2   band2    0 0
vband3   band3    0 {vdd}
xbias    bench 0 pd vlo vmid vhi icp ivco ipre cqc_bias
xicp     icp  icp  bench bench sg13_lv_pmos w=4u l=1u ng=1 m=1
xipre    ipre ipre bench bench sg13_lv_pmos w=4u l=1u ng=1 m=1
xvco     vdd 0 pd 0 vctrl band0 band1 band2 band3 ivco clk0 clk90 clk180 clk270 inj injb byp cqc_vco
xload0   clk0    bench 0 cqc_serializer_load
xload90  clk90   bench 0 cqc_serializer_load
xload180 clk180  bench 0 cqc_serializer_load
xload270 clk270  bench 0 cqc_serializer_load
xinj     injout  inj  bench 0 sg13g2_inv_2
xinjb    injbout injb bench 0 sg13g2_inv_1
xinjwire  inj  0 cparasitic C=8f
xinjbwire injb 0 cparasitic C=5f
xbyp     bypout  byp  bench 0 sg13g2_inv_1
xbypwire byp     0 cparasitic C=5f
.ic v(xvco.outp0)={vdd} v(xvco.outn0)=0

* ----------------------------------------------------------------------------
* Delays after the fifth cycle
* ----------------------------------------------------------------------------
.option method=trap
.csparam half={vdd/2}
.control
save v(clk0) v(clk90) v(clk180) v(clk270) v(xvco.outp0) v(xvco.outn0) v(xvco.outp2) v(xvco.outn2)
tran 5p 12n 0 5p
meas tran rise0  when v(xvco.outp0)=v(xvco.outn0) rise=5
meas tran rise1  when v(xvco.outp0)=v(xvco.outn0) rise=6
meas tran fall0  when v(xvco.outp0)=v(xvco.outn0) fall=5
meas tran rise2  when v(xvco.outp2)=v(xvco.outn2) rise=5
meas tran fall2  when v(xvco.outp2)=v(xvco.outn2) fall=5
meas tran up0    when v(clk0)=half   rise=1 from=$&rise0
meas tran down0  when v(clk0)=half   fall=1 from=$&fall0
meas tran up180  when v(clk180)=half rise=1 from=$&fall0
meas tran down180 when v(clk180)=half fall=1 from=$&rise0
meas tran up90   when v(clk90)=half  rise=1 from=$&rise2
meas tran down90 when v(clk90)=half  fall=1 from=$&fall2
meas tran up270  when v(clk270)=half rise=1 from=$&fall2
meas tran down270 when v(clk270)=half fall=1 from=$&rise2
let mhz         = 1e-6/(rise1-rise0)
let rise_ps_0   = (up0-rise0)*1e12
let fall_ps_0   = (down0-fall0)*1e12
let rise_ps_90  = (up90-rise2)*1e12
let fall_ps_90  = (down90-fall2)*1e12
let rise_ps_180 = (up180-fall0)*1e12
let fall_ps_180 = (down180-rise0)*1e12
let rise_ps_270 = (up270-fall2)*1e12
let fall_ps_270 = (down270-rise2)*1e12
print mhz rise_ps_0 rise_ps_90 rise_ps_180 rise_ps_270 fall_ps_0 fall_ps_90 fall_ps_180 fall_ps_270
.endc
.end
