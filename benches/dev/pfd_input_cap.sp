cqc_pfd development deck: charge drawn by the ref input against a kit flip-flop clock pin
* ----------------------------------------------------------------------------
* pfd_input_cap.sp   Input capacitance of ref, rising and falling
* ----------------------------------------------------------------------------
.include $ROOT/build/xschem/cqc_pfd.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* ----------------------------------------------------------------------------
* Supplies; fb held low and pd released, so ref sets up once and stays set
* ----------------------------------------------------------------------------
vdd     vdd    0  {vdd}
vpd     pd     0  0
vfb     fb     0  0

* ----------------------------------------------------------------------------
* Each input driven by its own ideal source with 50 ps edges
* ----------------------------------------------------------------------------
vref    ref    0  pulse(0 {vdd} 2n 50p 50p 5n 10n)
vclk    clk    0  pulse(0 {vdd} 2n 50p 50p 5n 10n)
xpfd    vdd 0 pd ref fb up upb dn dnb cqc_pfd
xff     q qn clk vdd vdd vdd 0 sg13g2_dfrbp_1

.control
tran 1p 19n 0 5p
* Charge into each input over its rising and falling edge, over vdd
meas tran q_ref_rise integ i(vref) from=1.9n to=2.6n
meas tran q_ref_fall integ i(vref) from=6.9n to=7.6n
meas tran q_clk_rise integ i(vclk) from=1.9n to=2.6n
meas tran q_clk_fall integ i(vclk) from=6.9n to=7.6n
let vdd_v = v(vdd)[0]
let c_ref_rise_ff = -q_ref_rise / vdd_v * 1e15
let c_ref_fall_ff = q_ref_fall / vdd_v * 1e15
let c_clk_rise_ff = -q_clk_rise / vdd_v * 1e15
let c_clk_fall_ff = q_clk_fall / vdd_v * 1e15
print c_ref_rise_ff c_ref_fall_ff c_clk_rise_ff c_clk_fall_ff
.endc
.end
