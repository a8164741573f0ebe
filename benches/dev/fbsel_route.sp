cqc_fbsel development deck: routing in both settings and delay
* ----------------------------------------------------------------------------
* fbsel_route.sp   Feedback select with sel low, then high
* ----------------------------------------------------------------------------
.include $ROOT/build/xschem/cqc_fbsel.spice
.include $ROOT/build/xschem/cqc_tspc.spice
.include $ROOT/build/xschem/cqc_mondiv.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* ----------------------------------------------------------------------------
* Supplies and select
* ----------------------------------------------------------------------------
vdut    vdut   0  {vdd}
vload   vload  0  {vdd}
vhalf   half   0  {vdd/2}
vsel    sel_s  0  pulse(0 {vdd} 20n 100p 100p 1 2)
rsel    sel_s  sel  300

* ----------------------------------------------------------------------------
* Prescaler at 288 MHz, bypass at 192 MHz, through 300 ohm
* ----------------------------------------------------------------------------
vpre    spre   0  pulse(0 {vdd} 0 60p 60p 1.6761n 3.4722n)
vbyp    sbyp   0  pulse(0 {vdd} 0.5n 60p 60p 2.5442n 5.2083n)
rpre    spre   pre  300
rbyp    sbyp   byp  300

* ----------------------------------------------------------------------------
* Select loaded by the loop divider and the monitor
* ----------------------------------------------------------------------------
x1      vdut   0 sel pre byp div mon cqc_fbsel
xdiv    vload  0 0 vload div fb cqc_tspc
xmon    vload  0 0 mon monout cqc_mondiv

.save v(half) v(vdut) i(vdut) v(sel) v(pre) v(byp) v(div) v(mon)
.tran 10p 40n
.options method=trap

* ----------------------------------------------------------------------------
* Checks: div follows pre, then byp; mon the reverse
* ----------------------------------------------------------------------------
.control
run
let half = v(half)[0]
meas tran div_low  trig v(div) val=$&half rise=2 targ v(div) val=$&half rise=4
meas tran mon_low  trig v(mon) val=$&half rise=2 targ v(mon) val=$&half rise=4
meas tran div_high trig v(div) val=$&half rise=8 targ v(div) val=$&half rise=10
meas tran mon_high trig v(mon) val=$&half rise=8 targ v(mon) val=$&half rise=10
meas tran delay_rise trig v(pre) val=$&half rise=2 targ v(div) val=$&half rise=2
meas tran delay_fall trig v(pre) val=$&half fall=2 targ v(div) val=$&half fall=2
print div_low mon_low div_high mon_high delay_rise delay_fall

if abs(div_low - 6.9444n) > 20p or abs(mon_low - 10.4166n) > 20p
  echo "Error: sel low routes the wrong source"
end
if abs(div_high - 10.4166n) > 20p or abs(mon_high - 6.9444n) > 20p
  echo "Error: sel high routes the wrong source"
end
.endc
.end
