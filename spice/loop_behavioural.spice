* ----------------------------------------------------------------------------
* loop_behavioural.spice   Behavioural oscillator and loop divider, bench only
* ----------------------------------------------------------------------------

* The oscillator's frequency is a quadratic in vctrl - vmid (c0, c1, c2 in Hz,
* Hz/V and Hz/V^2), and fb is a square wave at 1/n of its phase. fb_source has
* edges of about 100 ps and must drive a kit buffer through a source resistance.
.subckt cqc_loop_behavioural vctrl fb_source
+ vdd=1.2 vmid=0.6 c0=576e6 c1=340e6 c2=0 target=576e6 n=12 offset=0 sharpness=73

* Excess phase in VCO cycles against the target, so the node stays small and
* the simulator's relative tolerance does not blur it. The input draws no current.
bexcess 0 excess i={c0-target}+{c1}*(v(vctrl)-{vmid})+{c2}*(v(vctrl)-{vmid})*(v(vctrl)-{vmid})
cexcess excess 0 1

* Divider by n, first rising edge where the phase reaches offset cycles of fb
bfb fb_source 0 v={vdd/2}*(1+tanh({sharpness}*sin(2*pi*(({target}*time+v(excess))/{n}-{offset}))))
.ends cqc_loop_behavioural
