# Loop bring-up

The loop was first closed with every block behavioural, and the blocks were then replaced by their transistor leaves one group at a time, keeping the loop locking at tt after each step.
Every step locks at 576 MHz (mode 1) from a 2 ns reference phase error, with the reference 2 ns behind the first fb edge found by a pre-run from the same initial state.
Phase error is read at vdd/2 on the reference (after its kit buffer) and on fb, and the last 20 reference cycles before 2 us are judged.

## 1 Behavioural loop

`benches/dev/loop_behavioural.sp` uses XSPICE flip-flops for the PFD, a B-source pump of 21 uA, the filter as ideal R and C, a VCO phase integrator with Kvco = 340 MHz/V and XSPICE dividers by 2 and 6.
It settles to within 100 ps at 1.27 us and holds 48 ps over the last 20 cycles (`build/run/loop/behavioural`, tt).
A continuous-time model of the same loop settles at 1.30 us, so the plan's 1.1 us is about 15 % optimistic.
The tail after the first overshoot decays with the filter zero (about 0.6 us), so at 2 us the loop is still 15 to 45 ps from its final phase.

Two modelling errors were found on the way.
The XSPICE controlled oscillator (`d_osc`) samples its control input too coarsely for the short proportional kicks of the pump, which shows as a slower tail (98 ps instead of 48 ps), so the VCO is an integrator of excess phase driving a sine instead.
The phase detector first took fb before its analog copy, so the measured phase was 30 ps away from the phase the loop actually nulled, and both now see the same node.

## 2 Swaps

`benches/dev/loop_swap.sp` holds the mixed loop, with one switch per block group.
Behavioural dividers there are read off the VCO phase, so no bridge adds a time step of jitter to fb.
The following table lists the swaps in the order they were made.
All runs are at tt, in `build/run/loop/`.

| step | transistor blocks | settled to 100 ps | last 20 cycles | run |
|------|-------------------|-------------------|----------------|-----|
| 0 | none | 1.27 us | 48 ps | `behavioural` |
| 1 | cqc_pfd | 1.17 us | 18 ps | `swap_pfd` |
| 2 | + cqc_lf, cqc_fbsel, cqc_tspc | 1.21 us | 33 ps | `swap_divider` |
| 3 | + cqc_bias, cqc_cp | 1.32 us | 60 ps | `swap_pump` |
| 4 | + cqc_vco, cqc_prescaler, cqc_div2, cqc_mondiv, cqc_sampler | see section 3 | see section 3 | `tt_loop` |

Step 1 first failed because the behavioural fb crossed vdd/2 exactly at the operating point, so the PFD missed the first fb edge and pumped up for a whole reference cycle.
The behavioural dividers now make their first edge two VCO cycles in.

Step 2 first started with `uic`, which left the internal node of each cap_cmim at 0 V while the `.ic` set vctrl.
The filter discharged vctrl to 0 V within a nanosecond and the loop never recovered.
Every mixed and transistor run now starts from an operating point with vctrl, the filter plate and one ring node held by `.ic`.

Step 3 slows the tail: the error is still -27 ps at cycle 93, against -2 ps in step 2, so the last 20 cycles rise from 33 to 60 ps.

The VCO and the prescaler went in together, in the whole transistor loop of `cqc.benches.loop`, because a behavioural prescaler behind a transistor VCO needs a bridge with a time step of jitter.

## 3 Whole loop on transistors

The loop bench's preset for vctrl comes from the VCO bench's curve, and it is checked against clk0 just before the first fb edge of the pre-run.
After that edge the PFD holds dn until the reference arrives, so a frequency taken later in the pre-run reads 10 MHz low.

At tt the whole loop on transistors locks from the 2 ns error.
The following table gives the figures of that run (`build/run/loop/tt_loop`, every leaf as transistors, preset band 12, prescaler code 64 with cap code 1, pump trim 4).

| figure | value |
|--------|-------|
| Kvco at vdd/2, band 12 | 370 MHz/V |
| pump current, mode 1, trim 4 | 20.98 uA |
| clk0 before the first fb edge, vctrl 0.498 V | 575.9 MHz |
| settled to 100 ps | 1.32 us |
| overshoot | +544 ps |
| largest error over the last 20 cycles | 55 ps |
| power at 576 MHz, serializer loads excluded | 2.05 mW |
| reference spur, from vctrl ripple | -77 dBc |
| CPU time of the 2 us run | 3499 s |

The prescaler in that run is an earlier revision of its schematic, and the current one has not yet been run in the whole loop.
The error grows to 2.28 ns at the second reference edge, because the VCO is still settling from the operating point during the first cycle.
The run takes 58 minutes of CPU, so the specification's two-run alternative applies at every corner.
Ten reference cycles on transistors at ss and ff (`short_ss`, `short_ff`) and at 384 MHz (`mode0`) give exactly N clk0 cycles per fb cycle and a first vctrl step of the right sign.
At ff the start-up disturbance is larger, and the error jumps from 0.30 to 1.25 ns at the second edge before the loop pulls it back to 0.24 ns by the tenth.

## 4 Loop bench under signoff

With the redesigned D2S and the current prescaler, the loop bench was run through `signoff sim signoff/customquadclock.toml loop --corner tt,ss,ff`.
The prescaler preset comes from the middle of the lock edges that the free-running curve predicts, confirmed by one locked run.

| figure | tt | ss |
|--------|----|----|
| band, Kvco at vdd/2 | 11, 354 MHz/V | 15, 254 MHz/V |
| pump current at trim 4 | 21.0 uA | 17.7 uA |
| prescaler code, cap code | 63, 1 | 83, 1 |
| largest error over the last 20 cycles | 47.8 ps | 196 ps |
| power at 576 MHz, serializer loads excluded | 2.94 mW | 2.19 mW |
| reference spur, from vctrl ripple | -80 dBc | -72 dBc |
| CPU time of the 2 us run | 3775 s | 3127 s |

At ss the overshoot reaches 720 ps and the tail decays slowly, since the loop gain at trim 4 is 0.63 of nominal.
The gain check would raise the pump trim there, and the bench does not preset it yet.
The ff run had not finished when these figures were taken.
In the ten 384 MHz cycles the first fb cycle at tt holds 9 VCO cycles, because the prescaler is still pulling in after the start, and every later cycle holds 8.
