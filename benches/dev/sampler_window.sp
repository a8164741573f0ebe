cqc_sampler development deck: trim steps, window and decisions
* ----------------------------------------------------------------------------
* sampler_window.sp   Sampler trim table and early, inside, late cases
* ----------------------------------------------------------------------------
.include $ROOT/build/xschem/cqc_sampler.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* ----------------------------------------------------------------------------
* Supplies, pd and trim codes
* ----------------------------------------------------------------------------
vdut    vdut   0  {vdd}
vload   vload  0  {vdd}
vhalf   half   0  {vdd/2}
vhigh   high   0  {vdd}
vpd     pd_s   0  pulse({vdd} 0 2n 100p 100p 1 2)
rpd     pd_s   pd 300

* ----------------------------------------------------------------------------
* Prescaler clock 288 MHz, reference edge at 12 ns, through 300 ohm
* ----------------------------------------------------------------------------
vclk    sclk   0  pulse(0 {vdd} 1n 60p 60p 1.6761n 3.4722n)
vref    sref   0  pulse(0 {vdd} 11.97n 60p 60p 10.3567n 20.8333n)
rclk    sclk   clk  300
rref    sref   ref  300

* Injecting tap, 576 MHz; each rising edge sits at 1 ns plus its offset after a clock edge
.param before=0 inside=0 after=0
vbefore sbefore 0 pulse(0 {vdd} {1n+before} 60p 60p 0.808n 1.7361n)
vinside sinside 0 pulse(0 {vdd} {1n+inside} 60p 60p 0.808n 1.7361n)
vafter  safter  0 pulse(0 {vdd} {1n+after}  60p 60p 0.808n 1.7361n)
vfixed  sfixed  0 pulse(0 {vdd} 1.3n        60p 60p 0.808n 1.7361n)
rbefore sbefore before_inj 300
rinside sinside inside_inj 300
rafter  safter  after_inj  300
rfixed  sfixed  fixed_inj  300

* ----------------------------------------------------------------------------
* Eight trim codes, then three placements of the inj edge at code 3
* ----------------------------------------------------------------------------
x0      vload  0 pd clk fixed_inj ref 0 0    0    0    early0 late0 slip0 cqc_sampler
x1      vload  0 pd clk fixed_inj ref 0 high 0    0    early1 late1 slip1 cqc_sampler
x2      vload  0 pd clk fixed_inj ref 0 0    high 0    early2 late2 slip2 cqc_sampler
x3      vload  0 pd clk fixed_inj ref 0 high high 0    early3 late3 slip3 cqc_sampler
x4      vload  0 pd clk fixed_inj ref 0 0    0    high early4 late4 slip4 cqc_sampler
x5      vload  0 pd clk fixed_inj ref 0 high 0    high early5 late5 slip5 cqc_sampler
x6      vload  0 pd clk fixed_inj ref 0 0    high high early6 late6 slip6 cqc_sampler
x7      vload  0 pd clk fixed_inj ref 0 high high high early7 late7 slip7 cqc_sampler
xbefore vload  0 pd clk before_inj ref 0 high high 0    before_early before_late slip_before cqc_sampler
xinside vdut   0 pd clk inside_inj ref 0 high high 0    inside_early inside_late slip_inside cqc_sampler
xafter  vload  0 pd clk after_inj ref 0 high high 0    after_early after_late slip_after cqc_sampler

.save v(clk) v(half) v(fixed_inj) v(x0.tap) v(vdut) i(vdut) v(x0.clock1) v(x0.clock2) v(x1.clock1) v(x1.clock2) v(x2.clock1) v(x2.clock2) v(x3.clock1) v(x3.clock2) v(x4.clock1) v(x4.clock2) v(x5.clock1) v(x5.clock2) v(x6.clock1) v(x6.clock2) v(x7.clock1) v(x7.clock2) v(before_early) v(before_late) v(inside_early) v(inside_late) v(after_early) v(after_late)
.options method=trap

* ----------------------------------------------------------------------------
* Checks
* ----------------------------------------------------------------------------
.control
tran 5p 6n
let half = v(half)[0]

* Latch clock delay and window at each code
meas tran delay0 trig v(clk) val=$&half rise=1 targ v(x0.clock1) val=$&half rise=1
meas tran window0 trig v(x0.clock1) val=$&half rise=1 targ v(x0.clock2) val=$&half rise=1
meas tran delay1 trig v(clk) val=$&half rise=1 targ v(x1.clock1) val=$&half rise=1
meas tran window1 trig v(x1.clock1) val=$&half rise=1 targ v(x1.clock2) val=$&half rise=1
meas tran delay2 trig v(clk) val=$&half rise=1 targ v(x2.clock1) val=$&half rise=1
meas tran window2 trig v(x2.clock1) val=$&half rise=1 targ v(x2.clock2) val=$&half rise=1
meas tran delay3 trig v(clk) val=$&half rise=1 targ v(x3.clock1) val=$&half rise=1
meas tran window3 trig v(x3.clock1) val=$&half rise=1 targ v(x3.clock2) val=$&half rise=1
meas tran delay4 trig v(clk) val=$&half rise=1 targ v(x4.clock1) val=$&half rise=1
meas tran window4 trig v(x4.clock1) val=$&half rise=1 targ v(x4.clock2) val=$&half rise=1
meas tran delay5 trig v(clk) val=$&half rise=1 targ v(x5.clock1) val=$&half rise=1
meas tran window5 trig v(x5.clock1) val=$&half rise=1 targ v(x5.clock2) val=$&half rise=1
meas tran delay6 trig v(clk) val=$&half rise=1 targ v(x6.clock1) val=$&half rise=1
meas tran window6 trig v(x6.clock1) val=$&half rise=1 targ v(x6.clock2) val=$&half rise=1
meas tran delay7 trig v(clk) val=$&half rise=1 targ v(x7.clock1) val=$&half rise=1
meas tran window7 trig v(x7.clock1) val=$&half rise=1 targ v(x7.clock2) val=$&half rise=1
meas tran tap trig v(fixed_inj) val=$&half rise=1 targ v(x0.tap) val=$&half rise=1
let step = (delay7 - delay0) / 7
print delay0 delay1 delay2 delay3 delay4 delay5 delay6 delay7
print window0 window1 window2 window3 window4 window5 window6 window7 step tap

* Delayed inj edge 100 ps before latch 1, mid-window, and 100 ps after latch 2
let early_offset = delay3 - tap - 100p
let inside_offset = delay3 - tap + window3 / 2
let late_offset = delay3 - tap + window3 + 100p
alterparam before = $&early_offset
alterparam inside = $&inside_offset
alterparam after = $&late_offset
reset
tran 5p 14n
let half = v(half)[0]
meas tran before_early find v(before_early) at=13.5n
meas tran before_late find v(before_late) at=13.5n
meas tran inside_early find v(inside_early) at=13.5n
meas tran inside_late find v(inside_late) at=13.5n
meas tran after_early find v(after_early) at=13.5n
meas tran after_late find v(after_late) at=13.5n
meas tran held max v(inside_late) from=1n to=1.9n
meas tran current avg i(vdut) from=4.4722n to=11.4166n
let power_uw = -current * v(vdut)[0] * 1e6
print before_early before_late inside_early inside_late after_early after_late power_uw

if before_early < half or before_late > half
  echo "Error: an early inj edge is not reported as early"
end
if inside_early > half or inside_late > half
  echo "Error: an inj edge inside the window is reported outside"
end
if after_early > half or after_late < half
  echo "Error: a late inj edge is not reported as late"
end
.endc
.end
