customquadclock ring start after a long power-down
* ----------------------------------------------------------------------------
* vco_pd_start.sp   Ring and buffers from standby, pd released at 0.2 us
* ----------------------------------------------------------------------------
.include $ROOT/build/xschem/cqc_bias.spice
.include $ROOT/build/xschem/cqc_vco_vi.spice
.include $ROOT/build/xschem/cqc_vco_stage.spice
.include $ROOT/build/xschem/cqc_d2s.spice
.include $ROOT/spice/cqc_vco.spice
.include $ROOT/spice/serializer_load.spice
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* ----------------------------------------------------------------------------
* Supplies, band 8 at vdd/2; pd from the operating point until 0.2 us
* ----------------------------------------------------------------------------
vdd      vdd      0 {vdd}
vload    vddload  0 {vdd}
vctrl    vctrl    0 {vdd/2}
vband0   band0    0 0
vband1   band1    0 0
vband2   band2    0 0
vband3   band3    0 {vdd}
vpd      pdsource 0 pwl(0 {vdd} 0.2u {vdd} 0.2001u 0)
rpd      pdsource pd 1k

* The source holds vctrl, so the V-I converter's pull-down on it only draws
* current during pd, and the run shows the ring and the header bias alone.
xbias    vddload 0 pd vlo vmid vhi icp ivco ipre cqc_bias
xicp     icp  icp  vddload vddload sg13_lv_pmos w=4u l=1u ng=1 m=1
xipre    ipre ipre vddload vddload sg13_lv_pmos w=4u l=1u ng=1 m=1
xvco     vdd 0 pd 0 vctrl band0 band1 band2 band3 ivco clk0 clk90 clk180 clk270 inj injb byp cqc_vco
xload0   clk0    vddload 0 cqc_serializer_load
xload90  clk90   vddload 0 cqc_serializer_load
xload180 clk180  vddload 0 cqc_serializer_load
xload270 clk270  vddload 0 cqc_serializer_load
xinj     injout  inj  vddload 0 sg13g2_inv_2
xinjb    injbout injb vddload 0 sg13g2_inv_2
xbyp     bypout  byp  vddload 0 sg13g2_inv_1

.options method=trap rshunt=1e10

* Standby clocks, the first clock edge, then the frequency and the lag of
* clk90 behind clk0 (in degrees, modulo 360) from 1.2 us on, while vbp still
* settles.
.control
tran 40p 1.5u 0 40p
meas tran clk0_pd   find v(clk0) at=0.19u
meas tran clk90_pd  find v(clk90) at=0.19u
meas tran first     when v(clk0)=0.6 rise=1 td=0.2u
meas tran start     when v(clk0)=0.6 rise=1 td=1.2u
meas tran quarter   when v(clk90)=0.6 rise=2 td=1.2u
meas tran stop      when v(clk0)=0.6 rise=51 td=1.2u
let mhz = 50 / (stop - start) / 1e6
let spacing = 360 * (quarter - start) * 50 / (stop - start)
print mhz spacing
.endc
.end
