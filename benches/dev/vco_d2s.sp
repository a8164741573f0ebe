customquadclock D2S duty, delay and power on a stand-in tap
* ----------------------------------------------------------------------------
* vco_d2s.sp   D2S duty, delay and power (development bench)
* ----------------------------------------------------------------------------
.include $ROOT/build/xschem/cqc_d2s.spice
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.param freq=576e6 period={1/freq} swing={0.75*vdd} edge={0.25*period}

* ----------------------------------------------------------------------------
* Supplies and tap
* ----------------------------------------------------------------------------
* Trapezoids through 1 kOhm and 20 fF stand in for a ring tap.
vdd    vdd   0  {vdd}
vload  vddl  0  {vdd}
vpos   sp    0  pulse(0 {swing} 0 {edge} {edge} {period/2-edge} {period})
vneg   sn    0  pulse({swing} 0 0 {edge} {edge} {period/2-edge} {period})
rpos   sp    inp  1k
rneg   sn    inn  1k
cpos   inp   0  20f
cneg   inn   0  20f

* ----------------------------------------------------------------------------
* Buffer and serializer load
* ----------------------------------------------------------------------------
xd2s   vdd 0 0 inp inn out cqc_d2s
xload1 ser out vddl 0 sg13g2_inv_2
xload2 ser out vddl 0 sg13g2_inv_2
cwire  out 0  30f

.tran 2p 20n
.option method=trap
.meas tran rise1 when v(out)={vdd/2} rise=8
.meas tran fall1 when v(out)={vdd/2} fall=8
.meas tran rise2 when v(out)={vdd/2} rise=9
.meas tran duty  param='100*(fall1-rise1)/(rise2-rise1)'
.meas tran tin   when v(inp)=v(inn) rise=8
.meas tran delay param='rise1-tin'
.meas tran ivdd  avg i(vdd) from=10n to=20n
.meas tran power param='-1e3*ivdd*vdd'
.end
