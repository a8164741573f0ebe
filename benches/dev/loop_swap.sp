customquadclock loop with blocks swapped to transistors one at a time, 576 MHz
* ----------------------------------------------------------------------------
* loop_swap.sp   Mixed behavioural and transistor loop, development bench
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* Which blocks are transistors (1) or behavioural (0)
* ----------------------------------------------------------------------------
.param pfd_cells       = 1
.param pump_cells      = 1
.param filter_cells    = 1
.param divider_cells   = 1

* ----------------------------------------------------------------------------
* Loop parameters
* ----------------------------------------------------------------------------
.param fref   = 48e6
.param icp    = 21u
.param kvco   = 340e6
.param fvco   = 576e6
.param vstart = {vdd/2}
.param lag    = 2n
.param edge   = 100p

.include $ROOT/build/xschem/cqc_pfd.spice
.include $ROOT/build/xschem/cqc_lf.spice
.include $ROOT/build/xschem/cqc_bias.spice
.include $ROOT/build/xschem/cqc_cp.spice
.include $ROOT/build/xschem/cqc_fbsel.spice
.include $ROOT/build/xschem/cqc_tspc.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* ----------------------------------------------------------------------------
* Supplies and codes
* ----------------------------------------------------------------------------
vdd   vdd    0 {vdd}
vpd   pd     0 0
vmode mode   0 {vdd}
vsel  fb_sel 0 0

* ----------------------------------------------------------------------------
* Reference: 50 ohm source, 100 ps edges, kit buffer
* ----------------------------------------------------------------------------
vref ref_source 0 pulse(0 {vdd} 0 {edge} {edge} {0.5/fref-edge} {1/fref})
rref ref_source ref_pad 50
xrefbuf ref ref_pad vdd 0 sg13g2_buf_2

* ----------------------------------------------------------------------------
* PFD
* ----------------------------------------------------------------------------
.if (pfd_cells == 1)
xpfd vdd 0 pd ref fb up upb dn dnb cqc_pfd
.else
aref [ref fb] [ref_d fb_d] into_logic
ahigh high pullup
aupff high ref_d NULL reset up_d upb_d dff
adnff high fb_d  NULL reset dn_d dnb_d dff
areset [up_d dn_d] reset reset_and
apfd [up_d upb_d dn_d dnb_d] [up upb dn dnb] to_supply
.endif

* ----------------------------------------------------------------------------
* Pump and filter
* ----------------------------------------------------------------------------
.if (pump_cells == 1)
xbias vdd 0 pd vlo vmid vhi icp ivco ipre cqc_bias
xpump vdd 0 pd up upb dn dnb mode vdd vdd vdd 0 0 0 icp vlo vmid vhi vctrl cqc_cp
* stand-ins for the VCO's and prescaler's bias diodes
xivco ivco ivco vdd vdd sg13_lv_pmos w=4u l=1u ng=1 m=1
xipre ipre ipre vdd vdd sg13_lv_pmos w=4u l=1u ng=1 m=1
.else
bpump 0 vctrl i={icp}*(v(up)-v(dn))/{vdd}
.endif
.if (filter_cells == 1)
xfilter vctrl 0 cqc_lf
.ic v(xfilter.plate)={vstart}
.else
rz vctrl plate 10k
cz plate 0 60p
cp vctrl 0 5p
.ic v(plate)={vstart}
.endif

* ----------------------------------------------------------------------------
* VCO, behavioural
* ----------------------------------------------------------------------------
* Behavioural dividers are read off the VCO phase, so no bridge adds a time
* step of jitter to fb. Their first rising edge is two VCO cycles in, away
* from the operating point.
bexcess 0 excess i={kvco}*(v(vctrl)-{vstart})
cexcess excess 0 1
bvco  inj  0 v={vdd/2}*(1+tanh(8*sin(2*pi*({fvco}*time+v(excess)))))
bvcob injb 0 v={vdd}-v(inj)

* ----------------------------------------------------------------------------
* Prescaler, behavioural
* ----------------------------------------------------------------------------
bpre pre 0 v={vdd/2}*(1+tanh(20*sin(pi*({fvco}*time+v(excess)-2))))

* ----------------------------------------------------------------------------
* Feedback select and loop divider
* ----------------------------------------------------------------------------
.if (divider_cells == 1)
xselect vdd 0 fb_sel pre bypass divider_in monitor_in cqc_fbsel
xdivider vdd 0 pd mode divider_in fb cqc_tspc
vbypass bypass 0 0
.else
bfb fb 0 v={vdd/2}*(1+tanh(60*sin(pi/6*({fvco}*time+v(excess)-2))))
.endif

* ----------------------------------------------------------------------------
* Models
* ----------------------------------------------------------------------------
* XSPICE gates and bridges default to 1 ns delays, so every delay is set here.
.model into_logic adc_bridge(in_low={vdd/2-1m} in_high={vdd/2+1m} rise_delay=1p fall_delay=1p)
.model to_supply  dac_bridge(out_low=0 out_high={vdd} t_rise=40p t_fall=40p)
.model pullup     d_pullup(load=0)
.model dff        d_dff(clk_delay=30p set_delay=30p reset_delay=30p rise_delay=10p fall_delay=10p ic=0)
.model reset_and  d_and(rise_delay=250p fall_delay=30p)

.ic v(vctrl)={vstart} v(excess)=0
.csparam supply = {vdd}
.csparam period = {1/fref}
.csparam lag    = {lag}
.csparam edge   = {edge}
.options method=trap
.save v(ref) v(fb) v(vctrl)

* ----------------------------------------------------------------------------
* Run: locate the first fb edge, then lag the reference by 2 ns
* ----------------------------------------------------------------------------
* The pre-run's single reference edge at 22 ns only times the input buffer.
.control
let mid = supply / 2
let width = period / 2 - edge
alter vref pulse = [ 0 $&supply 22n $&edge $&edge $&width $&period ]
tran 20p 25n
meas tran first_fb when v(fb)=$&mid rise=1
meas tran buffer_delay when v(ref)=$&mid rise=1
let buffer_delay = buffer_delay - 22n
if first_fb > 21n
  echo Error: first fb edge at $&first_fb is after the timing edge
end
let start = first_fb + lag - buffer_delay
reset
alter vref pulse = [ 0 $&supply $&start $&edge $&edge $&width $&period ]
tran 20p 2u 0 20p

* ----------------------------------------------------------------------------
* Phase error per reference cycle, last 20 cycles judged
* ----------------------------------------------------------------------------
let k = 1
let worst = 0
let settled = 0
while k <= 94
  meas tran tr when v(ref)=$&mid rise=$&k
  meas tran tf when v(fb)=$&mid rise=$&k
  let error = (tr - tf) * 1e12
  if k % 4 eq 1
    echo cycle $&k phase_error_ps $&error
  end
  if abs(error) > 100
    let settled = tr * 1e9
  end
  if k > 74
    if abs(error) > worst
      let worst = abs(error)
    end
  end
  let k = k + 1
end
echo settled_ns = $&settled
echo lock_ps = $&worst
.endc
.end
