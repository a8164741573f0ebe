customquadclock behavioural loop, 576 MHz, 2 ns reference phase error
* ----------------------------------------------------------------------------
* loop_behavioural.sp   Behavioural charge-pump loop, development bench
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* Loop parameters
* ----------------------------------------------------------------------------
.param fref   = 48e6
.param icp    = 21u
.param kvco   = 340e6
.param fvco   = 576e6
.param vstart = {vdd/2}
.param rz     = 10k
.param cz     = 60p
.param cp     = 5p
.param lag    = 2n
.param edge   = 100p

* ----------------------------------------------------------------------------
* Reference, real edges
* ----------------------------------------------------------------------------
vref ref 0 pulse(0 {vdd} 0 {edge} {edge} {0.5/fref-edge} {1/fref})
aref [ref] [ref_d] into_logic

* ----------------------------------------------------------------------------
* Tri-state PFD
* ----------------------------------------------------------------------------
ahigh high pullup
aupff high ref_d NULL reset up upb dff
adnff high fb_sensed NULL reset dn dnb dff
afbsense [fb] [fb_sensed] into_logic
areset [up dn] reset reset_and

* ----------------------------------------------------------------------------
* Charge pump and filter
* ----------------------------------------------------------------------------
apump [up dn] [upa dna] to_analog
bpump 0 vctrl i={icp}*(v(upa)-v(dna))
rz vctrl vz {rz}
cz vz 0 {cz}
cp vctrl 0 {cp}

* ----------------------------------------------------------------------------
* VCO, ILFD divide by 2, TSPC divide by 6
* ----------------------------------------------------------------------------
bexcess 0 excess i={kvco}*(v(vctrl)-{vstart})
cexcess excess 0 1
bvco vco 0 v={vdd/2}*(1+tanh(8*sin(2*pi*({fvco}*time+v(excess)))))
avco [vco] [vco_d] into_logic
adiv2 vco_d pre_d half
adivn pre_d fb_d sixth
afb [fb_d] [fb] to_supply

* ----------------------------------------------------------------------------
* Models
* ----------------------------------------------------------------------------
* XSPICE gates and bridges default to 1 ns delays, so every delay is set here.
.model into_logic adc_bridge(in_low={vdd/2-1m} in_high={vdd/2+1m} rise_delay=1p fall_delay=1p)
.model to_analog  dac_bridge(out_low=0 out_high=1 t_rise=50p t_fall=50p)
.model to_supply  dac_bridge(out_low=0 out_high={vdd} t_rise=50p t_fall=50p)
.model pullup     d_pullup(load=0)
.model dff        d_dff(clk_delay=30p set_delay=30p reset_delay=30p rise_delay=10p fall_delay=10p ic=0)
.model reset_and  d_and(rise_delay=250p fall_delay=30p)
.model half       d_fdiv(div_factor=2 high_cycles=1 i_count=0 rise_delay=10p fall_delay=10p)
.model sixth      d_fdiv(div_factor=6 high_cycles=3 i_count=0 rise_delay=10p fall_delay=10p)

.ic v(vctrl)={vstart} v(vz)={vstart} v(excess)=0
.csparam supply = {vdd}
.csparam period = {1/fref}
.csparam lag    = {lag}
.csparam edge   = {edge}
.options method=trap

* ----------------------------------------------------------------------------
* Run: locate the first fb edge, then lag the reference by 2 ns
* ----------------------------------------------------------------------------
.control
let mid = supply / 2
let width = period / 2 - edge
alter vref pulse = [ 0 0 0 $&edge $&edge $&width $&period ]
tran 20p 25n uic
meas tran first_fb when v(fb)=$&mid rise=1
let start = first_fb + lag - edge / 2
reset
alter vref pulse = [ 0 $&supply $&start $&edge $&edge $&width $&period ]
tran 20p 2u 0 5p uic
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
wrdata loop_behavioural.txt v(vctrl)
.endc
.end
