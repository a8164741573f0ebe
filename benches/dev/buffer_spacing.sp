customquadclock buffer development deck: loaded clock spacing and duty at 576 MHz
* ----------------------------------------------------------------------------
* buffer_spacing.sp   Loaded clock spacing and duty, one mode
* ----------------------------------------------------------------------------
.include $ROOT/build/xschem/cqc_bias.spice
.include $ROOT/build/xschem/cqc_vco_vi.spice
.include $ROOT/build/xschem/cqc_vco_stage.spice
.include $ROOT/build/xschem/cqc_d2s.spice
.include $ROOT/build/xschem/cqc_div2.spice
.include $ROOT/build/xschem/cqc_lf.spice
.include $ROOT/spice/cqc_vco.spice
.include $ROOT/spice/serializer_load.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* Band 11 at 0.605 V gives 576.5 MHz at tt (buffer bench, tt, no mismatch).
.param vhold=0.605

* ----------------------------------------------------------------------------
* Supplies, codes and control voltage
* ----------------------------------------------------------------------------
vdd      vdd      0 {vdd}
vbench   bench    0 {vdd}
vpd      pd_s     0 0
rpd      pd_s     pd 1k
vband0   band0_s  0 {vdd}
rband0   band0_s  band0 1k
vband1   band1_s  0 {vdd}
rband1   band1_s  band1 1k
vband2   band2_s  0 0
rband2   band2_s  band2 1k
vband3   band3_s  0 {vdd}
rband3   band3_s  band3 1k
vhold    hold     0 {vhold}
xhold    hold     vctrl 0 rppd w=1e-6 l=38.65e-6 m=1 b=0
xfilter  vctrl    0 cqc_lf

* ----------------------------------------------------------------------------
* Bias, oscillator and loads
* ----------------------------------------------------------------------------
xbias    vdd 0 pd vlo vmid vhi icp ivco ipre cqc_bias
xicp     icp  icp  vdd vdd sg13_lv_pmos w=4u l=1u ng=1 m=1
xipre    ipre ipre vdd vdd sg13_lv_pmos w=4u l=1u ng=1 m=1
xvco     vdd 0 pd 0 vctrl band0 band1 band2 band3 ivco clk0 clk90 clk180 clk270 inj injb byp cqc_vco
xload0   clk0   bench 0 cqc_serializer_load
xload90  clk90  bench 0 cqc_serializer_load
xload180 clk180 bench 0 cqc_serializer_load
xload270 clk270 bench 0 cqc_serializer_load
xinj     inj_out  inj  bench 0 sg13g2_inv_2
xinjb    injb_out injb bench 0 sg13g2_inv_1
xinjwire  inj  0 cparasitic C=8f
xinjbwire injb 0 cparasitic C=5f
xbypass  vdd 0 pd byp bypass cqc_div2
xbypwire byp    0 cparasitic C=5f
xdivwire bypass 0 cparasitic C=5f
.ic v(xvco.outp0)={vdd} v(xvco.outn0)=0

* ----------------------------------------------------------------------------
* Edges over 20 cycles after 6 ns
* ----------------------------------------------------------------------------
vhalf    half     0 {vdd/2}
.option method=trap
.control
save v(clk0) v(clk90) v(clk180) v(clk270) v(half)
tran 8.68p 44n 0 8.68p
let level = v(half)[0]
meas tran rise0   when v(clk0)=$&level   rise=1  from=6n
meas tran rise20  when v(clk0)=$&level   rise=21 from=6n
meas tran fall0   when v(clk0)=$&level   fall=1  from=$&rise0
meas tran rise90  when v(clk90)=$&level  rise=1  from=$&rise0
meas tran rise180 when v(clk180)=$&level rise=1  from=$&rise0
meas tran rise270 when v(clk270)=$&level rise=1  from=$&rise0
let cycle      = (rise20 - rise0) / 20
let duty0      = 100 * (fall0 - rise0) / cycle
let spacing90  = 360 * (rise90 - rise0) / cycle
let spacing180 = 360 * (rise180 - rise90) / cycle
let spacing270 = 360 * (rise270 - rise180) / cycle
print cycle duty0 spacing90 spacing180 spacing270
.endc
.end
